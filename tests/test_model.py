import csv
import math
import time
from pathlib import Path

import numpy as np
import pytest

from newsar import converter, extract, model, spectrum
from newsar.measure import MeasurementError
from newsar.model import C1, C7, LSB_V, S1, UNIT_LSB

RANGE_V = 0.95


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
    assert registers["weight_c1_lsb"] == pytest.approx(46 * UNIT_LSB, abs=0.07)
    assert registers["weight_c2_lsb"] == pytest.approx(25 * UNIT_LSB, abs=0.07)
    assert registers["weight_c3_lsb"] == pytest.approx(13 * UNIT_LSB, abs=0.07)
    assert registers["weight_sub_lsb"] == pytest.approx(0.6875, abs=0.01)


# CODE SCALE
# An array of 98 main units, a sub-DAC of 1.0 or 1.1 units through the bridge
# and a top-plate parasitic Cp, all in units, with 99.3 + Cp units in total.

def unit_array(sub_dac_cu, parasitic_cu, c7_error=0.0):
    units = np.array(list(model.MAIN_UNITS) + [units * sub_dac_cu / 8 for units in model.SUB_UNITS])
    units[C7] *= 1 + c7_error
    steps = units / (99.3 + parasitic_cu)
    return model.FrontEnd(steps_p=steps.copy(), steps_n=steps.copy())


def array_range_v(analog):
    return analog.vref * analog.steps_p[:S1 + 1].sum()


@pytest.mark.parametrize("sub_dac_cu", [1.0, 1.1])
def test_095_v_stays_inside_codes_1_to_1022_at_the_largest_parasitic(sub_dac_cu):
    codes = model.Converter(unit_array(sub_dac_cu, 3.5)).codes(np.array([-0.95, 0.95]))
    assert codes[0] >= 1 and codes[1] <= 1022
    # close to 512.5 + 0.95 V (99.3 + Cp) in units of 83/16 LSB
    assert np.abs(codes - (512.5 + np.array([-1, 1]) * 0.95 * 102.8 * UNIT_LSB)).max() <= 1.5


# A heavy C7 makes every other weight lighter in LSB, the worst case for the ends.
@pytest.mark.parametrize("parasitic_cu", [0.0, 3.5])
@pytest.mark.parametrize("c7_error", [0.0, 0.003])
def test_inputs_beyond_the_array_clip_to_exactly_0_and_1023(parasitic_cu, c7_error):
    analog = unit_array(1.0, parasitic_cu, c7_error)
    beyond = array_range_v(analog) + 2 * LSB_V
    codes = model.Converter(analog).codes(np.array([-1.2, -beyond, beyond, 1.2]))
    assert list(codes) == [0, 0, 1023, 1023]


def test_codes_clip_where_the_sum_leaves_the_code_range():
    controller = model.Controller()
    bias = model.CODE_BIAS
    sums = np.array([-bias - 1, -bias, 2**21 - bias - 1, 2**21 - bias])
    assert list(controller.correct(sums)) == [0, 0, 1023, 1023]
    assert list(controller.correct(np.array([0]))) == [512]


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
    assert converter.registers()["weight_c1_lsb"] == pytest.approx(46 * UNIT_LSB + 1, abs=0.1)
    inputs = slow_ramp()
    codes = converter.codes(inputs)
    found, centres = code_centres(inputs, codes)

    # The sub unit is stored from a whole count of eighth units, here 1.1 %
    # heavy, which alone moves some code centres by 0.5 LSB.
    assert np.max(np.abs(centres[1:-1] - (found[1:-1] - 512))) <= 0.6
    assert inner_codes_all_present(codes)


def test_light_c1_is_removed_by_calibration():
    converter = model.Converter(heavy_c1(-1.0))
    assert converter.registers()["weight_c1_lsb"] == pytest.approx(46 * UNIT_LSB - 1, abs=0.1)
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


# The sub-DAC frames reach 75 eighth units, about 6.45 LSB, against C7 at
# 5.2 LSB, so the offset left after the trim must stay below about 1.2 LSB.
@pytest.mark.parametrize("offset_lsb", [1.1, -1.0])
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

@pytest.mark.parametrize("eighths", [116, 121, 124, 139])
def test_sub_unit_divider_rounds(eighths):
    controller = model.Controller()
    controller.divide([-(eighths // 2), eighths - eighths // 2])
    assert controller.weight_sub == int(64 * 332 / eighths + 0.5)
    assert not controller.cal_fault


# Ten quotient bits hold a sub unit below 4 LSB, that is C7 above 20 eighths.
@pytest.mark.parametrize("eighths, overflow", [(21, False), (20, True), (0, True)])
def test_sub_unit_divider_saturates(eighths, overflow):
    controller = model.Controller()
    controller.divide([-(eighths // 2), eighths - eighths // 2])
    assert controller.cal_fault == overflow
    assert controller.weight_sub == (1023 if overflow else int(64 * 332 / eighths + 0.5))


def test_stored_weight_rounds_and_clips():
    controller = model.Controller()
    # 230.03 LSB measured as -230.03 and +230.03 in 1/2048 LSB, N sum with its rounding half
    sum_p, sum_n = -471101, 471101 + model.WEIGHT_ROUND
    assert controller.stored_weight(sum_p, sum_n) == round(230.03 * 64)
    assert controller.stored_weight(10, -10) == 0
    assert controller.stored_weight(-2**22, 2**22) == 2**15 - 1


# A plain SAR in LSB, with the final decision worth half of S1, on weights
# that the registers hold exactly.
def reference_codes(weights_lsb, sub_unit_lsb, inputs_lsb):
    steps = list(weights_lsb) + [4 * sub_unit_lsb, 2 * sub_unit_lsb, sub_unit_lsb]
    codes = []
    for residue in inputs_lsb:
        total = 0.0
        for step in steps:
            sign = 1.0 if residue > 0 else -1.0
            total += sign * step
            residue -= sign * step
        total += (1.0 if residue > 0 else -1.0) * sub_unit_lsb / 2
        codes.append(min(max(math.floor(512.5 + total), 0), 1023))
    return np.array(codes)


def test_noise_off_gives_exactly_the_codes_of_a_plain_sar():
    analog = model.nominal_front_end(noise_v=1e-3, noise_cal_v=1e-3, ktc_v=1e-4).quiet()
    converter = model.Converter(analog, calibrated=False)
    inputs = np.linspace(-1.05, 1.05, 4001)
    weights = [units * UNIT_LSB for units in model.MAIN_UNITS]
    expected = reference_codes(weights, 176 / 256, inputs / LSB_V)
    assert np.array_equal(converter.codes(inputs), expected)


# CALIBRATION NOISE

def test_measurement_frames_take_their_own_noise():
    # The trim search and the measurement frames run in the quiet setting and
    # the offset frames in the conversion setting, so the conversion noise
    # moves the stored offset but neither the trim nor the weights, and the
    # calibration noise moves both.
    weights = ("weight_c1_lsb", "weight_c2_lsb", "weight_c3_lsb", "weight_sub_lsb", "trim")
    quiet = model.Converter(model.nominal_front_end()).registers()
    still = [model.Converter(model.nominal_front_end(noise_v=1e-3, noise_cal_v=0.0,
                                                    rng=np.random.default_rng(seed))).registers()
             for seed in range(6)]
    for registers in still:
        assert [registers[name] for name in weights] == [quiet[name] for name in weights]
    assert len({registers["code_bias_lsb"] for registers in still}) > 1

    moved = [model.Converter(model.nominal_front_end(noise_cal_v=1e-3, rng=np.random.default_rng(seed)))
             .registers() for seed in range(6)]
    assert len({registers["trim"] for registers in moved}) > 1
    stored = [registers["weight_c1_lsb"] for registers in moved]
    assert np.std(stored) > 0.05


def test_calibration_noise_defaults_to_the_comparator_noise():
    analog = model.nominal_front_end(noise_v=0.4e-3)
    assert analog.calibrating().noise_v == 0.4e-3
    assert model.nominal_front_end(noise_v=0.4e-3, noise_cal_v=0.2e-3).calibrating().noise_v == 0.2e-3


# DNL OF KNOWN ERRORS
# Inside a C7 segment a code holds one or two grid points of the sub unit, so
# the ideal array shows at least max(1 - S1, 2 S1 - 1). Where C7 or a larger
# capacitor changes its decision the two segments cut the grid at different
# places, and a code can narrow further.

@pytest.mark.parametrize("sub_unit_lsb", [0.6875, 0.7305])
def test_ideal_array_dnl_is_that_of_a_plain_sar(sub_unit_lsb):
    analog = model.nominal_front_end(sub_unit_lsb=sub_unit_lsb)
    inputs = model.ramp_inputs(2**18)
    weights = [units * UNIT_LSB for units in model.MAIN_UNITS]
    plain = spectrum.ramp_linearity(reference_codes(weights, round(sub_unit_lsb * 256) / 256, inputs / LSB_V))
    ideal = model.ideal_linearity(analog)
    assert ideal.dnl_worst == pytest.approx(plain.dnl_worst, abs=0.02)
    assert ideal.dnl_worst >= max(1 - sub_unit_lsb, 2 * sub_unit_lsb - 1) - 0.02


# A stored C1 that is e too heavy moves the codes above mid-scale up by e and
# those below down by e. With e = 3 LSB, four sub units of 0.75 LSB, the grid
# keeps its place, so codes 510 to 514 go missing and every other code keeps
# the DNL that it had, three codes away.
def test_stored_c1_error_opens_a_gap_at_mid_scale_only():
    analog = model.nominal_front_end(sub_unit_lsb=0.75)
    reference = model.ideal_linearity(analog)
    converter = model.Converter(analog, calibrated=False)
    converter.controller.weight_sub = 192
    converter.controller.weight_c1 += 3 * 64
    codes = converter.codes(model.ramp_inputs())
    linearity = spectrum.ramp_linearity(codes)

    assert linearity.missing == 5
    assert not np.any(np.isin(np.arange(510, 515), codes))
    assert np.allclose(linearity.dnl[519:1000], reference.dnl[516:997], atol=0.02)
    assert np.allclose(linearity.dnl[25:506], reference.dnl[28:509], atol=0.02)


def test_model_prints_the_stored_weight_errors():
    analog = model.nominal_front_end()
    analog.steps_p[C1] *= 1.002
    analog.steps_n[C1] *= 1.002
    _, extra = model.figures(analog)
    truth = model.true_weights(analog)
    assert truth["c1"] == pytest.approx(46 * UNIT_LSB * 1.002)
    assert extra["c1_error_lsb"] == pytest.approx(extra["weight_c1_lsb"] - truth["c1"])
    assert abs(extra["c1_error_lsb"]) < 0.15
    weights = [units * UNIT_LSB for units in model.MAIN_UNITS]
    plain = spectrum.ramp_linearity(reference_codes(weights, 176 / 256, model.ramp_inputs(2**18) / LSB_V))
    assert extra["dnl_ideal_lsb"] == pytest.approx(plain.dnl_worst, abs=0.02)


# AGAINST THE RTL
# The array of the Verilator logic bench, with its per-side errors or whole
# units, a 1.5 Cu bridge and 2 Cu of top-plate parasitic.

BENCH_MAIN_P = [46.10, 24.95, 13.03, 7.003, 3.998, 2.002, 0.999]
BENCH_MAIN_N = [45.94, 25.08, 12.97, 6.997, 4.003, 1.998, 1.001]
BENCH_CASES = Path(__file__).parent / "cases" / "logic_bench_registers.csv"
BENCH_INPUTS = {
    "ramp": np.linspace(-0.95, 0.95, 97),
    "clip": np.array([-1.2, -1.0, -0.99, -0.5, 0.0, 0.5, 0.99, 1.0, 1.2]),
    "none": np.array([]),
}


def bench_cases():
    with open(BENCH_CASES) as table:
        return list(csv.DictReader(line for line in table if not line.startswith("#")))


def bench_array(sub_dac, c1_extra, c3_extra, exact):
    main_p = [float(units) for units in model.MAIN_UNITS] if exact else BENCH_MAIN_P
    main_n = [float(units) for units in model.MAIN_UNITS] if exact else BENCH_MAIN_N
    sub_p = sub_dac / 8 * (1.0 if exact else 1.004)
    sub_n = sub_dac / 8 * (1.0 if exact else 0.997)
    coupling_p = np.array(main_p + [units * sub_p for units in model.SUB_UNITS])
    coupling_n = np.array(main_n + [units * sub_n for units in model.SUB_UNITS])
    for side in (coupling_p, coupling_n):
        side[C1] += c1_extra
        side[model.C3] += c3_extra
    total_p = 2.0 + 1.5 * (1 - sub_p) + coupling_p[:7].sum()
    total_n = 2.0 + 1.5 * (1 - sub_n) + coupling_n[:7].sum()
    return coupling_p / total_p, coupling_n / total_n


def test_bench_cases_are_there():
    names = [case["case"] for case in bench_cases()]
    assert len(names) >= 8 and "c3_midway" in names and "offset_pos40" in names


@pytest.mark.parametrize("case", bench_cases(), ids=lambda case: case["case"])
def test_registers_and_codes_match_the_rtl_bench(case):
    steps_p, steps_n = bench_array(float(case["sub_dac_cu"]), float(case["c1_extra_cu"]),
                                   float(case["c3_extra_cu"]), case["exact"] == "1")
    analog = model.FrontEnd(steps_p=steps_p, steps_n=steps_n, offset_v=float(case["offset_mv"]) * 1e-3)
    converter = model.Converter(analog)
    control = converter.controller
    assert control.trim == int(case["trim"])
    assert int(control.cal_fault) == int(case["cal_fault"])
    for name in ("weight_c1", "weight_c2", "weight_c3", "weight_sub", "code_bias"):
        assert getattr(control, name) == int(case[name]), name

    # checksum of the codes in bench order, the first code counted once
    codes = converter.codes(BENCH_INPUTS[case["inputs"]]).astype(np.int64)
    checksum = int(np.sum((np.arange(codes.size) + 1) * codes))
    assert checksum == int(case["code_checksum"])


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


# AGAINST THE TRANSISTORS

DC_LEVELS_V = [-0.95, -0.31, 0.33, 0.95]


def nominal_array():
    analog = model.nominal_front_end()
    return extract.Array(steps_p=analog.steps_p, steps_n=analog.steps_n, top_capacitance_p=1.7e-12,
                         top_capacitance_n=1.7e-12)


def test_fine_codes_of_exact_weights_are_the_input_in_lsb():
    inputs = np.linspace(-0.95, 0.95, 77)
    converter = model.Converter(model.nominal_front_end(), calibrated=False)
    assert converter.fine_codes(inputs) == pytest.approx(512.5 + inputs / LSB_V, abs=1e-9)
    codes = converter.codes(inputs)
    half_step = model.RESET_WEIGHTS["sub"] / 256 / 2
    assert np.all(np.abs(converter.fine_codes(inputs) - (codes + 0.5)) <= 0.5 + half_step)


def test_fine_code_adds_weights_by_side_and_the_residual():
    controller = model.Controller()
    lsb = 2e-3
    up = [True] + [False] * 9
    down = [False] + [True] * 9
    first = controller.fine_of(up, 0.5e-3, lsb) - controller.fine_of(down, 0.5e-3, lsb)
    lower = sum(controller.weight(cap) for cap in model.CONVERSION_CAPS[1:])
    assert first == pytest.approx(2 * (controller.weight(model.C1) - lower) / 2048)
    assert controller.fine_of(up, 0.5e-3, lsb) - controller.fine_of(up, -0.5e-3, lsb) == pytest.approx(0.5)


def dc_conversions(codes):
    return [(1e-6 * index, level, code) for index, (level, code) in enumerate(zip(DC_LEVELS_V, codes))]


def test_model_difference_gives_the_code_and_fine_differences(capsys):
    analog = model.front_end(nominal_array())
    converter_model = model.Converter(analog.quiet())
    codes = [int(code) for code in converter_model.codes(np.array(DC_LEVELS_V))]
    fine = [float(value) for value in converter_model.fine_codes(np.array(DC_LEVELS_V))]
    for shift, fine_shift in (([0, 0, 0, 0], [0.0, 0.0, 0.0, 0.0]), ([0, 1, 0, -2], [0.1, -0.3, 0.6, -0.2])):
        transistor = [code + step for code, step in zip(codes, shift)]
        measured = [value + step for value, step in zip(fine, fine_shift)]
        coarse, fine_difference = converter.model_difference(analog, dc_conversions(transistor), measured)
        assert coarse == max(abs(step) for step in shift)
        assert fine_difference == pytest.approx(max(abs(step) for step in fine_shift), abs=1e-9)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("model: ")]
    assert len(lines) == 8 and all(" fine " in line for line in lines)


def test_model_difference_of_an_empty_or_unequal_dc_set_fails():
    analog = model.front_end(nominal_array())
    with pytest.raises(MeasurementError, match="no DC input"):
        converter.model_difference(analog, [], [])
    with pytest.raises(MeasurementError, match="3 fine codes for 4"):
        converter.model_difference(analog, dc_conversions([9, 348, 687, 1015]), [9.5, 348.5, 687.5])


# TRANSISTOR FINE CODE

TCLK = 1 / 104e6


def plate_waves(falls, residual):
    """Top plates read at the middle of each decision cycle: falls[k] lowers P (True) or N by 10 mV,
    each plate wobbling by 0.1 mV the other way, and the last difference is `residual`."""
    plate_p, plate_n = [0.9], [0.9]
    for on_p in falls:
        plate_p.append(plate_p[-1] - (10e-3 if on_p else -0.1e-3))
        plate_n.append(plate_n[-1] - (-0.1e-3 if on_p else 10e-3))
    shift = residual - (plate_p[-1] - plate_n[-1])
    time = np.array([(index + 0.5) * TCLK for index in range(len(plate_p))])
    return {"time": time, "topp": np.array(plate_p) + shift, "topn": np.array(plate_n)}


def test_plate_decisions_read_which_plate_fell_and_the_residual():
    falls = [True, False, False, True, True, False, True, False, False, True]
    decisions, residual = converter.plate_decisions(plate_waves(falls, 0.3e-3), 0.0, TCLK)
    assert decisions == falls and residual == pytest.approx(0.3e-3)
    decisions, _ = converter.plate_decisions(plate_waves([not fall for fall in falls], -0.3e-3), 0.0, TCLK)
    assert decisions == [not fall for fall in falls]


def test_plate_decisions_without_a_fall_fail():
    waves = plate_waves([True] * 10, 0.0)
    waves["topp"][3:] = waves["topp"][2]
    waves["topn"][3:] = waves["topn"][2]
    with pytest.raises(MeasurementError, match="no top plate fell after decision 3"):
        converter.plate_decisions(waves, 0.0, TCLK)


def test_transistor_fine_code_uses_the_printed_weights():
    printed = {"cal_c1": 238.7812, "cal_c2": 130.0938, "cal_c3": 67.5156, "cal_sub_unit": 0.66797}
    controller = converter.stored_controller(printed)
    assert (controller.weight_c1, controller.weight_c2, controller.weight_c3, controller.weight_sub) == (
        15282, 8326, 4321, 171)
    falls = [True] + [False] * 9
    fine = converter.transistor_fine_codes(plate_waves(falls, 1e-3), [(0.0, 0.5, 700)], TCLK, controller, 2e-3)
    assert fine == [pytest.approx(float(controller.fine_of(falls, 1e-3, 2e-3)))]
    del printed["cal_c2"]
    with pytest.raises(MeasurementError, match="printed no cal_c2"):
        converter.stored_controller(printed)
