import csv
import time
from pathlib import Path

import numpy as np
import pytest

from newsar import model, spectrum
from newsar.model import C1, LSB_V

RANGE_V = 0.95     # the array reaches about 495 LSB either side of mid-scale


def slow_ramp(samples=2**17):
    return model.ramp_inputs(samples, RANGE_V)


def code_centres(inputs_v, codes):
    """Mean input of each code that occurred, in LSB from mid-scale, against the code."""
    found = np.unique(codes)
    centres = np.array([inputs_v[codes == code].mean() / LSB_V for code in found])
    return found, centres


def inner_codes_all_present(codes):
    found = np.unique(codes)
    return found[-1] - found[0] + 1 == found.size


# IDEAL ARRAY

def test_ideal_array_codes_sit_on_their_ideal_centres():
    converter = model.Converter(model.nominal_front_end())
    inputs = slow_ramp()
    codes = converter.codes(inputs)
    found, centres = code_centres(inputs, codes)

    # the end codes take what lies beyond the ramp, so they are left out
    error = centres[1:-1] - (found[1:-1] - 512)
    assert np.max(np.abs(error)) <= 0.5
    assert inner_codes_all_present(codes)
    assert not converter.controller.cal_fault


def test_ideal_array_stores_its_own_weights():
    converter = model.Converter(model.nominal_front_end())
    registers = converter.registers()
    assert registers["weight_c1_lsb"] == pytest.approx(230.0, abs=0.07)
    assert registers["weight_c2_lsb"] == pytest.approx(125.0, abs=0.07)
    assert registers["weight_c3_lsb"] == pytest.approx(65.0, abs=0.07)
    assert registers["weight_sub_lsb"] == pytest.approx(0.6875, abs=0.01)


def test_ideal_array_reaches_495_lsb_either_side():
    codes = model.Converter(model.nominal_front_end()).codes(np.array([-1.2, 1.2]))
    assert np.max(np.abs(codes - [17, 1007])) <= 1


# CAPACITOR ERROR

def heavy_c1(extra_lsb):
    analog = model.nominal_front_end()
    analog.steps_p[C1] += extra_lsb * LSB_V / analog.vref
    analog.steps_n[C1] += extra_lsb * LSB_V / analog.vref
    return analog


def test_heavy_c1_breaks_the_nominal_weights():
    codes = model.Converter(heavy_c1(1.0), calibrated=False).codes(slow_ramp())
    found, centres = code_centres(slow_ramp(), codes)
    assert np.max(np.abs(centres[1:-1] - (found[1:-1] - 512))) > 0.9


def test_heavy_c1_is_removed_by_calibration():
    converter = model.Converter(heavy_c1(1.0))
    assert converter.registers()["weight_c1_lsb"] == pytest.approx(231.0, abs=0.1)
    inputs = slow_ramp()
    codes = converter.codes(inputs)
    found, centres = code_centres(inputs, codes)

    # The sub unit is stored from a whole count of quarter units, here 0.6 %
    # heavy, which alone moves some code centres by 0.5 LSB.
    assert np.max(np.abs(centres[1:-1] - (found[1:-1] - 512))) <= 0.6
    assert inner_codes_all_present(codes)


def test_light_c1_is_removed_by_calibration():
    converter = model.Converter(heavy_c1(-1.0))
    assert converter.registers()["weight_c1_lsb"] == pytest.approx(229.0, abs=0.1)
    assert inner_codes_all_present(converter.codes(slow_ramp()))


# COMPARATOR OFFSET

DC_SET_V = np.array([-0.9, -0.3, -0.01, 0.0, 0.01, 0.3, 0.9])


@pytest.mark.parametrize("offset_v", [20e-3, -15e-3])
def test_offset_within_the_trim_range_is_trimmed_and_removed(offset_v):
    reference = model.Converter(model.nominal_front_end()).codes(DC_SET_V)
    converter = model.Converter(model.nominal_front_end(offset_v=offset_v))
    trim = converter.registers()["trim"]
    assert abs(offset_v - (trim - 32) * 0.9e-3) <= 0.9e-3
    assert np.max(np.abs(converter.codes(DC_SET_V) - reference)) <= 1


# The sub-DAC frames reach 37 quarter units, about 6.4 LSB, against C7 at 5 LSB,
# so the offset left after the trim must stay below about 1.3 LSB.
@pytest.mark.parametrize("offset_lsb", [1.2, -1.0])
def test_offset_without_trim_is_removed_by_the_offset_frames(offset_lsb):
    analog = model.nominal_front_end(offset_v=offset_lsb * LSB_V, trim_step_v=0.0)
    converter = model.Converter(analog)
    assert converter.registers()["code_bias_lsb"] == pytest.approx(512.5 - offset_lsb, abs=0.4)
    ideal = 512 + DC_SET_V / LSB_V
    assert np.max(np.abs(converter.codes(DC_SET_V) - ideal)) <= 1.0

    uncorrected = model.Converter(analog, calibrated=False).codes(DC_SET_V)
    assert np.max(np.abs(uncorrected - ideal)) > 0.9 * abs(offset_lsb)


def test_offset_beyond_the_array_sets_cal_fault():
    converter = model.Converter(model.nominal_front_end(offset_v=0.3))
    assert converter.controller.cal_fault


# FIXED POINT

@pytest.mark.parametrize("quarters", [40, 58, 59, 73])
def test_sub_unit_divider_rounds(quarters):
    controller = model.Controller()
    controller.divide([-(quarters // 2), quarters - quarters // 2])
    assert controller.weight_sub == int(10240 / quarters + 0.5)


def test_stored_weight_rounds_and_clips():
    controller = model.Controller()
    # 230.03 LSB measured as -230.03 and +230.03 in 1/1024 LSB, N sum with its rounding half
    sum_p, sum_n = -235551, 235551 + model.WEIGHT_ROUND
    assert controller.stored_weight(sum_p, sum_n) == round(230.03 * 16)
    assert controller.stored_weight(10, -10) == 0
    assert controller.stored_weight(-2**22, 2**22) == 2**14 - 1


# AGAINST THE RTL
# The array of the Verilator logic bench, with its per-side errors, a 1.5 Cu
# bridge and 2 Cu of top-plate parasitic. Its C7 sets the LSB at 5.

BENCH_MAIN_P = [46.10, 24.95, 13.03, 7.003, 3.998, 2.002, 0.999]
BENCH_MAIN_N = [45.94, 25.08, 12.97, 6.997, 4.003, 1.998, 1.001]
BENCH_CASES = Path(__file__).parent / "cases" / "logic_bench_registers.csv"


def bench_cases():
    with open(BENCH_CASES) as table:
        return list(csv.DictReader(line for line in table if not line.startswith("#")))


def bench_array(sub_dac, c1_extra):
    sub_p, sub_n = sub_dac / 8 * 1.004, sub_dac / 8 * 0.997
    coupling_p = np.array(BENCH_MAIN_P + [units * sub_p for units in model.SUB_UNITS])
    coupling_n = np.array(BENCH_MAIN_N + [units * sub_n for units in model.SUB_UNITS])
    coupling_p[C1] += c1_extra
    coupling_n[C1] += c1_extra
    total_p = 2.0 + 1.5 * (1 - sub_p) + coupling_p[:7].sum()
    total_n = 2.0 + 1.5 * (1 - sub_n) + coupling_n[:7].sum()
    steps_p, steps_n = coupling_p / total_p, coupling_n / total_n
    lsb = (steps_p[model.C7] + steps_n[model.C7]) / 2 / 5
    truth = (steps_p + steps_n) / 2 / lsb
    return steps_p, steps_n, truth


@pytest.mark.parametrize("case", bench_cases(), ids=lambda case: case["case"])
def test_stored_registers_match_the_rtl_bench(case):
    steps_p, steps_n, truth = bench_array(float(case["sub_dac_cu"]), float(case["c1_extra_cu"]))
    analog = model.FrontEnd(steps_p=steps_p, steps_n=steps_n, offset_v=float(case["offset_mv"]) * 1e-3)
    registers = model.Converter(analog).registers()
    assert registers["trim"] == int(case["trim"])
    assert registers["cal_fault"] == int(case["cal_fault"])
    for name, index in (("c1", C1), ("c2", model.C2), ("c3", model.C3), ("sub_unit", model.S1)):
        stored = registers["weight_sub_lsb" if name == "sub_unit" else "weight_%s_lsb" % name]
        assert stored - truth[index] == pytest.approx(float(case["%s_error_lsb" % name]), abs=1e-4)


# WHOLE RUN WITHOUT EXTRACTION

def test_figures_from_given_parameters_run_quickly():
    analog = model.nominal_front_end(noise_v=0.3e-3, ktc_v=43e-6, offset_v=4e-3,
                                     tau_p=(0.7e-9, 1.5e-9, 0.7e-9), tau_n=(0.7e-9, 1.5e-9, 0.7e-9))
    start = time.monotonic()
    locked, extra = model.figures(analog)
    assert time.monotonic() - start < 5.0
    assert locked["dnl_lsb"] < 0.7
    assert locked["sndr_db"] > 55
    assert extra["inner_missing_codes"] == 0
    assert 45 < extra["sfdr_db"] < 75   # tracking distortion of the given curve


def test_noise_lowers_sndr_as_expected():
    quiet = spectrum.sine_spectrum(model.Converter(model.nominal_front_end()).codes(model.sine_inputs()[0]))
    noise_lsb = 1.0
    noisy_analog = model.nominal_front_end(noise_v=noise_lsb * LSB_V)
    noisy = spectrum.sine_spectrum(model.Converter(noisy_analog).codes(model.sine_inputs()[0]))
    amplitude_lsb = 10 ** (-0.5 / 20) / LSB_V
    ceiling = 10 * np.log10(amplitude_lsb**2 / 2 / noise_lsb**2)
    assert noisy.sndr_db < quiet.sndr_db - 3
    assert noisy.sndr_db == pytest.approx(ceiling, abs=1.5)
