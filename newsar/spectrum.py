"""Static and dynamic figures of a code record: histogram DNL and INL, coherent-FFT SNDR."""

import math
from dataclasses import dataclass

import numpy as np

BITS = 10
MIN_HITS_PER_CODE = 16
MIN_FFT_LENGTH = 256

# A coherent tone puts no more than quantisation noise into the bins beside it.
# Leakage from a tone off its bin by d bins is about d squared there, so -60 dBc
# flags a record that is off by a thousandth of a bin or more.
LEAKAGE_LIMIT_DBC = -60.0


class SpectrumError(ValueError):
    """Code record that a figure cannot be made from."""


def checked_codes(codes, bits=BITS, minimum=1):
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size == 0:
        raise SpectrumError("the record is empty or not one-dimensional")
    if record.size < minimum:
        raise SpectrumError("the record holds %d codes, at least %d are needed" % (record.size, minimum))
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    if np.any(record != np.round(record)):
        raise SpectrumError("the record holds a code that is not a whole number")
    if record.min() < 0 or record.max() > 2**bits - 1:
        raise SpectrumError("the record holds a code outside 0 to %d" % (2**bits - 1))
    return record.astype(np.int64)


# HISTOGRAM LINEARITY

@dataclass
class Linearity:
    dnl: np.ndarray        # per code, LSB; NaN outside the inner codes
    inl: np.ndarray        # per code at its upper transition, LSB, end-point fit; NaN outside the inner codes
    dnl_worst: float       # largest |DNL| of the inner codes
    inl_worst: float       # largest |INL| of the inner codes
    missing: int           # inner codes that never occurred
    unreached: int         # codes beyond the lowest and highest that occurred
    lowest: int
    highest: int


def _histogram(codes, bits):
    """Counts of every code, and the end codes that take the overdrive."""
    record = checked_codes(codes, bits, MIN_HITS_PER_CODE * 2**bits)
    counts = np.bincount(record, minlength=2**bits)
    lowest, highest = int(record.min()), int(record.max())
    if highest - lowest < 3:
        raise SpectrumError("the record spans fewer than two inner codes")
    return record, counts, lowest, highest


def _linearity(widths, counts, lowest, highest):
    """DNL and INL from the widths of the inner codes lowest + 1 .. highest - 1."""
    lsb = widths.mean()
    if not lsb > 0:
        raise SpectrumError("the record does not span the inner codes")
    dnl_inner = widths / lsb - 1.0

    # The mean width is the LSB, so the line through the first and last inner
    # transitions is the ideal one and INL is the running sum of DNL.
    inl_inner = np.cumsum(dnl_inner)

    dnl = np.full(counts.size, np.nan)
    inl = np.full(counts.size, np.nan)
    dnl[lowest + 1:highest] = dnl_inner
    inl[lowest + 1:highest] = inl_inner
    return Linearity(dnl=dnl, inl=inl,
                     dnl_worst=float(np.max(np.abs(dnl_inner))),
                     inl_worst=float(np.max(np.abs(inl_inner))),
                     missing=int(np.count_nonzero(counts[lowest + 1:highest] == 0)),
                     unreached=int(lowest + counts.size - 1 - highest),
                     lowest=lowest, highest=highest)


def ramp_linearity(codes, bits=BITS):
    """DNL and INL from the histogram of a uniform ramp that overdrives both ends."""
    _, counts, lowest, highest = _histogram(codes, bits)
    return _linearity(counts[lowest + 1:highest].astype(float), counts, lowest, highest)


def sine_linearity(codes, bits=BITS):
    """DNL and INL from the histogram of a sine that overdrives both ends.

    The transition into code k lies at -cos(pi * H_k / N) of the amplitude, with
    H_k the count of codes below k, whatever the offset of the sine.
    """
    record, counts, lowest, highest = _histogram(codes, bits)
    below = np.cumsum(counts)[lowest:highest]
    transitions = -np.cos(math.pi * below / record.size)
    return _linearity(np.diff(transitions), counts, lowest, highest)


# COHERENT FFT

@dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_bin: int
    signal_dbfs: float


def sine_spectrum(codes, cycles=None, bits=BITS):
    """SNDR, SFDR and ENOB of a coherently sampled sine, rectangular window.

    Noise and distortion are every bin from 1 to N/2 except the signal bin.
    With cycles given, the signal must lie in that bin.
    """
    record = checked_codes(codes, bits, MIN_FFT_LENGTH).astype(float)
    length = record.size
    spectrum = np.fft.rfft(record - record.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    if length % 2 == 0:
        power[-1] *= 0.5   # the Nyquist bin appears once in a real record
    if not power.sum() > 0:
        raise SpectrumError("the record holds no signal")

    signal = int(np.argmax(power))
    if cycles is not None and signal != cycles:
        raise SpectrumError("the largest tone is in bin %d, not in bin %d" % (signal, cycles))
    neighbours = [power[k] for k in (signal - 1, signal + 1) if 1 <= k < power.size]
    if neighbours and 10 * math.log10(max(max(neighbours), 1e-300) / power[signal]) > LEAKAGE_LIMIT_DBC:
        raise SpectrumError("the tone leaks into the bins beside it, so the record is not coherent")

    rest = power.copy()
    rest[signal] = 0.0
    noise = rest.sum()
    if not noise > 0:
        raise SpectrumError("the record holds no noise, so SNDR is unbounded")
    sndr = 10 * math.log10(power[signal] / noise)
    sfdr = 10 * math.log10(power[signal] / rest.max())
    amplitude = 2 * math.sqrt(power[signal]) / length
    full_scale = 2**bits / 2
    return Spectrum(sndr_db=sndr, sfdr_db=sfdr, enob=(sndr - 1.76) / 6.02, signal_bin=signal,
                    signal_dbfs=20 * math.log10(amplitude / full_scale))
