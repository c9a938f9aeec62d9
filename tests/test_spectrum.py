import math

import numpy as np
import pytest

from newsar import spectrum
from newsar.spectrum import SpectrumError

CODES = 1024
LENGTH = 8192
CYCLES = 1021   # prime, so every sample falls on its own phase


def quantise(lsb):
    """Ideal 10-bit quantiser of an input given in LSB about mid-scale."""
    return np.clip(np.floor(np.asarray(lsb) + CODES / 2), 0, CODES - 1).astype(int)


def tone(amplitude, cycles=CYCLES, length=LENGTH, third=0.0):
    phase = 2 * math.pi * cycles * np.arange(length) / length
    return amplitude * np.sin(phase) + third * np.sin(3 * phase)


def ramp(hits=64, overdrive=8):
    span = CODES + 2 * overdrive
    steps = span * hits
    return -CODES / 2 - overdrive + (np.arange(steps) + 0.5) / hits


def merged(codes, wide, missing):
    """Transfer in which code `wide` also takes the input range of code `missing`."""
    codes = codes.copy()
    codes[codes == missing] = wide
    return codes


# HISTOGRAM DNL AND INL

def test_ideal_ramp_has_no_dnl_or_inl():
    result = spectrum.ramp_linearity(quantise(ramp()))
    assert result.dnl_worst == pytest.approx(0.0, abs=1e-12)
    assert result.inl_worst == pytest.approx(0.0, abs=1e-12)
    assert result.missing == 0
    assert math.isnan(result.dnl[0]) and math.isnan(result.dnl[-1])


@pytest.mark.parametrize("wide, missing", [(1, 2), (2, 1), (400, 401), (401, 400), (1022, 1021), (1021, 1022)])
def test_wide_code_and_missing_neighbour(wide, missing):
    result = spectrum.ramp_linearity(merged(quantise(ramp()), wide, missing))
    assert result.dnl[wide] == pytest.approx(1.0, abs=1e-9)
    assert result.dnl[missing] == pytest.approx(-1.0, abs=1e-9)
    assert result.dnl_worst == pytest.approx(1.0, abs=1e-9)
    assert result.missing == 1
    others = np.delete(result.dnl[1:-1], [wide - 1, missing - 1])
    assert np.max(np.abs(others)) == pytest.approx(0.0, abs=1e-9)

    # the INL step sits between the two codes, on the side of the first one
    first = min(wide, missing)
    assert result.inl[first] == pytest.approx(1.0 if first == wide else -1.0, abs=1e-9)
    assert result.inl[max(wide, missing)] == pytest.approx(0.0, abs=1e-9)


def test_narrow_code_gives_negative_dnl_of_its_width():
    lsb = ramp()
    codes = quantise(lsb)
    codes[(lsb >= 100.75 - 512) & (lsb < 101 - 512)] = 101   # code 100 loses its top quarter
    result = spectrum.ramp_linearity(codes)
    assert result.dnl[100] == pytest.approx(-0.25, abs=1e-9)
    assert result.dnl[101] == pytest.approx(0.25, abs=1e-9)
    assert result.missing == 0


def test_ideal_sine_histogram():
    length = 2**20
    phase = 2 * math.pi * 104729 * np.arange(length) / length
    result = spectrum.sine_linearity(quantise(530 * np.sin(phase) + 3.3))
    assert result.dnl_worst < 0.03
    assert result.inl_worst < 0.03
    assert result.missing == 0


def test_sine_histogram_wide_and_missing_code():
    length = 2**20
    phase = 2 * math.pi * 104729 * np.arange(length) / length
    codes = merged(quantise(530 * np.sin(phase)), 700, 701)
    result = spectrum.sine_linearity(codes)
    assert result.dnl[700] == pytest.approx(1.0, abs=0.05)
    assert result.dnl[701] == pytest.approx(-1.0, abs=1e-9)
    assert result.missing == 1


# COHERENT FFT

def test_ideal_quantiser_at_full_scale():
    result = spectrum.sine_spectrum(quantise(tone(CODES / 2)), cycles=CYCLES)
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76, abs=0.2)
    assert result.enob == pytest.approx(10.0, abs=0.04)
    assert result.signal_bin == CYCLES


def test_ideal_quantiser_below_full_scale():
    amplitude = CODES / 2 * 10 ** (-0.5 / 20)
    expected = 10 * math.log10((amplitude**2 / 2) / (1 / 12))   # 61.46 dB
    result = spectrum.sine_spectrum(quantise(tone(amplitude)))
    assert result.sndr_db == pytest.approx(expected, abs=0.1)
    assert result.signal_dbfs == pytest.approx(-0.5, abs=0.01)


def test_known_third_harmonic():
    amplitude = 480.0
    third = amplitude * 10 ** (-45 / 20)
    expected = 10 * math.log10((amplitude**2 / 2) / (third**2 / 2 + 1 / 12))
    result = spectrum.sine_spectrum(quantise(tone(amplitude, third=third)), cycles=CYCLES)
    assert result.sndr_db == pytest.approx(expected, abs=0.2)
    assert result.sfdr_db == pytest.approx(45.0, abs=0.2)


def test_wrong_signal_bin_is_refused():
    with pytest.raises(SpectrumError):
        spectrum.sine_spectrum(quantise(tone(480)), cycles=CYCLES + 2)


# RECORDS THAT MUST FAIL

@pytest.mark.parametrize("cycles", [1021.5, 1021.1, 1021.01])
def test_record_that_is_not_coherent(cycles):
    with pytest.raises(SpectrumError):
        spectrum.sine_spectrum(quantise(tone(480, cycles=cycles)))


def bad_records():
    good = quantise(tone(480))
    too_high = good.copy()
    too_high[10] = 1024
    negative = good.copy()
    negative[10] = -1
    with_nan = good.astype(float)
    with_nan[10] = np.nan
    fraction = good.astype(float)
    fraction[10] += 0.5
    return {"too_short": good[:100], "empty": np.array([]), "too_high": too_high,
            "negative": negative, "nan": with_nan, "fraction": fraction}


@pytest.mark.parametrize("name", sorted(bad_records()))
def test_bad_record_fails_the_fft(name):
    with pytest.raises(SpectrumError):
        spectrum.sine_spectrum(bad_records()[name])


@pytest.mark.parametrize("name", sorted(bad_records()))
def test_bad_record_fails_the_histogram(name):
    record = np.asarray(bad_records()[name], dtype=float)
    if record.size:
        record = np.concatenate([quantise(ramp()), record])
    with pytest.raises(SpectrumError):
        spectrum.ramp_linearity(record if name != "too_short" else record[-5000:])


def test_codes_beyond_the_reached_range_are_unreached():
    codes = np.clip(quantise(ramp()), 17, 1007)
    result = spectrum.ramp_linearity(codes)
    assert (result.lowest, result.highest) == (17, 1007)
    assert result.unreached == 33
    assert result.missing == 0
    assert result.dnl_worst == pytest.approx(0.0, abs=1e-12)
