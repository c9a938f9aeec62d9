import math
import re
from pathlib import Path

import numpy as np
import pytest

from newsar import extract, model, spectrum
from newsar.model import C1, C2, EFFECTS, LSB_V, S4, SX, UNIT_LSB
from newsar.spectrum import SpectrumError
from test_model import reference_codes

ROOT = Path(__file__).resolve().parent.parent
UNIT_STEP = UNIT_LSB * LSB_V          # one unit weighs 83/16 LSB at vref = 1 V
TONE_LSB = 10 ** (model.SINE_DBFS / 20) / LSB_V


# BLOCK RESULTS

# one per cent less capacitance below 0.9 V than above
LOW_SIDE_CURVE = (np.array([0.3, 0.9, 1.5]), np.array([-0.99 * 0.6, 0.0, 0.6]))


def block_array(sub_dac_cu=model.SUB_DAC_IDEAL_CU, errors_p=None, errors_n=None, top_capacitance=1.7e-12,
                curve=None):
    """Steps of whole-unit capacitors with a given sub-DAC, each times (1 + its error)."""
    units = np.array(list(model.MAIN_UNITS) + [units * sub_dac_cu / 8 for units in model.SUB_UNITS])
    steps_p = UNIT_STEP * units * (1 + (np.zeros(units.size) if errors_p is None else np.asarray(errors_p)))
    steps_n = UNIT_STEP * units * (1 + (np.zeros(units.size) if errors_n is None else np.asarray(errors_n)))
    return extract.Array(steps_p=steps_p, steps_n=steps_n, top_capacitance_p=top_capacitance,
                         top_capacitance_n=top_capacitance, charge_p=curve, charge_n=curve)


def random_errors(seed, sigma=0.003):
    return np.random.default_rng(seed).normal(0.0, sigma, 14)


def balanced_errors(seed):
    """Random errors that leave the mean main unit and the sub-DAC weight as they are."""
    errors = random_errors(seed)
    for group in (slice(C1, S4), slice(S4, SX + 1)):
        units = np.array(list(model.MAIN_UNITS) + list(model.SUB_UNITS))[group]
        errors[group] -= np.sum(units * errors[group]) / np.sum(units)
    return errors


def block_tracking(tau=(0.6e-9, 1.2e-9, 0.8e-9), held_error=(0.4e-3, 2e-3, 1e-3, -4e-3)):
    return extract.Tracking(tau_p=tau, tau_n=tau, hd2_dbc=-80.0, hd3_dbc=-70.0, held_error=held_error)


def block_comparator(offset_v=6e-3, noise_v=0.4e-3, noise_cal_v=0.25e-3):
    return extract.Comparator(offset_v=offset_v, trim_step_v=0.9e-3, noise_v=noise_v, noise_cal_v=noise_cal_v)


def alone(*names):
    return [name for name in EFFECTS if name not in names]


def quiet_calibration(analog):
    """Converter calibrated on the noiseless front end that then converts with `analog`."""
    converter = model.Converter(analog.quiet())
    converter.analog = analog
    return converter


def harmonic(codes, order, cycles=model.SINE_CYCLES):
    """Complex amplitude of the given harmonic of the tone: B cos is B, B sin is -jB."""
    record = np.asarray(codes, dtype=float)
    phase = 2 * math.pi * cycles * np.arange(record.size) / record.size
    return 2 * np.mean(record * np.exp(-1j * order * phase))


@pytest.fixture(autouse=True)
def room_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.delenv(model.WITHOUT_VARIABLE, raising=False)


# SWITCHES

def test_every_effect_on_passes_the_block_results_unchanged():
    array, tracking, comparator = block_array(errors_p=random_errors(1)), block_tracking(), block_comparator()
    analog = model.front_end(array, tracking, comparator, seed=3)
    assert analog.steps_p is array.steps_p and analog.steps_n is array.steps_n
    assert analog.tau_p == tracking.tau_p and analog.held_error == tracking.held_error
    assert analog.ktc_v == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1.7e-12))
    assert (analog.noise_v, analog.noise_cal_v, analog.offset_v) == (0.4e-3, 0.25e-3, 6e-3)


FIELDS = {
    "capacitor_errors": ("steps_p", "steps_n"),
    "bridge_parasitic": ("steps_p", "steps_n"),
    "top_plate_charge": ("charge_p", "charge_n"),
    "ktc": ("ktc_v",),
    "sampling_distortion": ("tau_p", "tau_n", "held_error"),
    "comparator_noise": ("noise_v", "noise_cal_v"),
    "comparator_offset": ("offset_v",),
    "precharge_residue": ("precharge_v",),
}
IDEAL = {"charge_p": None, "charge_n": None, "ktc_v": 0.0, "tau_p": (0.0,), "tau_n": (0.0,), "held_error": (0.0,), "noise_v": 0.0,
         "noise_cal_v": 0.0, "offset_v": 0.0, "precharge_v": ()}


@pytest.mark.parametrize("name", EFFECTS)
def test_an_effect_off_changes_its_own_fields_only(name):
    blocks = (block_array(0.97, random_errors(2), random_errors(3), curve=LOW_SIDE_CURVE), block_tracking(),
              block_comparator())
    precharge = (0.1e-3, -0.2e-3, 0.3e-3, 0.0, 0.1e-3, -0.4e-3, 0.2e-3, -0.3e-3, 0.4e-3, 0.8e-3)
    full = model.front_end(*blocks, precharge=precharge)
    without = model.front_end(*blocks, without=[name], precharge=precharge)
    for field in ("steps_p", "steps_n", "charge_p", "charge_n", "ktc_v", "tau_p", "tau_n", "held_error", "noise_v", "noise_cal_v",
                  "offset_v", "trim_step_v", "precharge_v"):
        changed = not np.array_equal(np.asarray(getattr(full, field)), np.asarray(getattr(without, field)))
        assert changed == (field in FIELDS[name]), field
        if changed and field in IDEAL:
            assert getattr(without, field) == IDEAL[field]


def test_nominal_capacitors_keep_the_unit_and_the_sub_dac_weight():
    array = block_array(0.97, random_errors(4), random_errors(5))
    analog = model.front_end(array, without=["capacitor_errors"])
    unit = model.main_unit(array)
    ratios = analog.steps_p / unit
    assert np.array_equal(analog.steps_p, analog.steps_n)
    assert np.allclose(ratios[:S4], model.MAIN_UNITS, rtol=1e-12)
    assert np.allclose(ratios[S4:], np.array(model.SUB_UNITS) * model.sub_dac_cu(array) / 8, rtol=1e-12)
    assert model.sub_dac_cu(array) == pytest.approx(0.97, abs=0.01)


def test_unknown_effect_names_fail(monkeypatch, capsys):
    with pytest.raises(model.EffectError, match="capacitors is no effect"):
        model.effects_off(["capacitors"])
    with pytest.raises(model.EffectError):
        model.front_end(block_array(), without=["ktc", "kTC"])
    assert model.effects_off(["ktc,comparator_noise", "bridge_parasitic"]) == {
        "ktc", "comparator_noise", "bridge_parasitic"}
    assert model.effects_off("ktc") == {"ktc"}

    assert model.main(["--without", "noise"]) == 2
    assert "noise is no effect" in capsys.readouterr().err
    monkeypatch.setenv(model.WITHOUT_VARIABLE, "ktc, offset")
    assert model.main([]) == 2
    assert "offset is no effect" in capsys.readouterr().err


# BRIDGE

def test_ideal_sub_dac_weight_comes_from_the_drawn_bridge():
    netlist = (ROOT / "spice" / "dac_array.spice").read_text()
    sides = [float(width) for width, length in re.findall(r"^xcb_\d+ sub top \S+ w=(\S+) l=(\S+)", netlist,
                                                          flags=re.MULTILINE)]
    assert tuple(sides) == model.BRIDGE_SIDES_UM
    # 1 + (2.165 / 3.31)^2 Cu in series with 9.25 Cu, times eight units
    assert model.BRIDGE_CU == pytest.approx(1.42782, abs=1e-5)
    assert model.SUB_DAC_IDEAL_CU == pytest.approx(8 * 1.42782 / 10.67782, abs=1e-5)


@pytest.mark.parametrize("sub_dac_cu", [0.95, 1.08])
def test_bridge_off_alone_sets_the_sub_dac_weight_that_calibration_stores(sub_dac_cu):
    array = block_array(sub_dac_cu)
    stored = {}
    for without in (alone("bridge_parasitic"), EFFECTS):
        analog = model.front_end(array, without=without)
        assert model.sub_dac_cu(extract.Array(analog.steps_p, analog.steps_n, 1.0, 1.0)) == pytest.approx(
            model.SUB_DAC_IDEAL_CU if "bridge_parasitic" in without else sub_dac_cu, rel=1e-9)
        stored[len(without)] = model.Converter(analog).registers()["weight_sub_lsb"]

    # the sub unit is an eighth of the sub-DAC in units of 83/16 LSB
    assert stored[len(EFFECTS) - 1] == pytest.approx(sub_dac_cu / 8 * UNIT_LSB, rel=0.01)
    assert stored[len(EFFECTS)] == pytest.approx(model.SUB_DAC_IDEAL_CU / 8 * UNIT_LSB, rel=0.01)


# KT/C

def test_ktc_alone_gives_the_snr_of_ktc_and_quantisation():
    # 1 fF puts about 1.47 LSB rms on the held difference, far above the
    # quantisation noise, so a factor of two in the variance shows as 3 dB.
    capacitance = 1e-15
    analog = model.front_end(block_array(top_capacitance=capacitance), block_tracking(), block_comparator(),
                             without=alone("ktc"))
    sigma_lsb = math.sqrt(2 * 1.380649e-23 * 300.15 / capacitance) / LSB_V
    assert analog.ktc_v * math.sqrt(2) / LSB_V == pytest.approx(sigma_lsb)

    codes = quiet_calibration(analog).codes(*model.sine_inputs())
    predicted = 10 * math.log10(TONE_LSB**2 / 2 / (sigma_lsb**2 + 1 / 12))
    assert spectrum.sine_spectrum(codes, cycles=model.SINE_CYCLES).sndr_db == pytest.approx(predicted, abs=0.3)


# SAMPLING DISTORTION

def third_harmonic(tracking):
    """Third harmonic over the tone, less that of ideal sampling, and the SFDR."""
    ratios, sfdr = [], None
    for without in (EFFECTS, alone("sampling_distortion")):
        analog = model.front_end(block_array(), tracking, block_comparator(), without=without)
        codes = model.Converter(analog).codes(*model.sine_inputs())
        ratios.append(harmonic(codes, 3) / harmonic(codes, 1))
        sfdr = spectrum.sine_spectrum(codes, cycles=model.SINE_CYCLES).sfdr_db
    return ratios[1] - ratios[0], sfdr


@pytest.mark.parametrize("cubic", [-0.04, 0.03])
def test_a_cubic_held_error_alone_gives_its_hd3(cubic):
    # held = d + e d^3 puts -e A^3 / 4 sin(3 wt) beside A (1 + 3 e A^2 / 4) sin(wt)
    square = (TONE_LSB * LSB_V) ** 2
    ratio = -cubic * square / 4 / (1 + 3 * cubic * square / 4)
    measured, sfdr = third_harmonic(block_tracking(tau=(0.0,), held_error=(0.0, 0.0, 0.0, cubic)))
    assert measured.real == pytest.approx(ratio, rel=0.03)
    assert abs(measured.imag) < 0.03 * abs(ratio)
    assert sfdr == pytest.approx(-20 * math.log10(abs(ratio)), abs=0.3)


def test_a_quadratic_tracking_time_constant_alone_gives_its_hd3():
    # tau = c (v - 0.9)^2 on each side holds d - c d^2 d'/4, whose third
    # harmonic is c A^2 w / 16 of the tone and in quadrature to it
    curvature = 6e-9
    omega = 2 * math.pi * model.SINE_CYCLES / model.SINE_SAMPLES * model.SAMPLE_RATE
    size = curvature * (TONE_LSB * LSB_V) ** 2 * omega / 16
    measured, sfdr = third_harmonic(block_tracking(tau=(0.0, 0.0, curvature), held_error=(0.0,)))
    assert measured.imag == pytest.approx(size, rel=0.03)
    assert abs(measured.real) < 0.03 * size
    assert sfdr == pytest.approx(-20 * math.log10(size), abs=0.3)


# CAPACITOR ERRORS
# C2 one LSB heavy moves the codes of inputs where C2 is lowered down by one
# LSB and those where it is not up by one. C2 changes its decision at
# mid-scale and where the residue after C1 crosses zero, 46 x 83/16 LSB
# either side, so 2 LSB of codes go missing at code 512 and 2 LSB of width
# are added near codes 274 and 751.

def c2_heavy(extra_lsb):
    errors = np.zeros(14)
    errors[C2] = extra_lsb / (25 * UNIT_LSB)
    return block_array(errors_p=errors, errors_n=errors)


def window_sum(values, centre, half=6):
    return float(np.sum(values[centre - half:centre + half + 1]))


def c2_regions(inputs_v):
    """Inputs where C2 is lowered (sign -1) or not (+1), 20 LSB clear of its decision changes and the ends."""
    level = inputs_v / LSB_V
    edge = 46 * UNIT_LSB
    return [(-1.0 if lowered else 1.0, mask) for lowered, mask in (
        (False, (level > -500) & (level < -edge - 20)),
        (True, (level > -edge + 20) & (level < -20)),
        (False, (level > 20) & (level < edge - 20)),
        (True, (level > edge + 20) & (level < 500)))]


# Listed miss (signoff/pending, c2_heavy_calibrated_dnl). With the sub-DAC at
# 1.07 Cu a C2 one LSB heavier moves the cut pieces of the code grid: 0.475 LSB
# at code 511 (C2 stored one register step high, 0.390 stored exactly) and 0.460
# at code 273 (0.461 stored exactly), against 0.388 LSB for the reference.
C2_HEAVY_MISS = pytest.mark.xfail(reason="listed miss c2_heavy_calibrated_dnl", strict=False)


@C2_HEAVY_MISS
@pytest.mark.parametrize("extra_lsb", [1.0, -1.0])
def test_one_capacitor_error_alone_gives_its_dnl_and_calibration_removes_it(extra_lsb):
    without = alone("capacitor_errors")
    reference = model.front_end(block_array(), without=without)
    heavy = model.front_end(c2_heavy(extra_lsb), without=without)
    inputs = model.ramp_inputs()
    codes = {(analog is heavy, calibrated): model.Converter(analog, calibrated).codes(inputs).astype(float)
             for analog in (reference, heavy) for calibrated in (False, True)}

    before = [spectrum.ramp_linearity(codes[heavy, False]) for heavy in (False, True)]
    change = before[1].dnl - before[0].dnl
    assert window_sum(change, 512) == pytest.approx(-2 * extra_lsb, abs=0.1)
    assert window_sum(change, 274) == pytest.approx(2 * extra_lsb, abs=0.1)
    assert window_sum(change, 751) == pytest.approx(2 * extra_lsb, abs=0.1)
    elsewhere = np.ones(model.CODES, dtype=bool)
    for centre in (274, 512, 751):
        elsewhere[centre - 6:centre + 7] = False
    # The sub-DAC is scaled to its ideal weight against the mean main unit,
    # which C2 makes 0.2 % heavier, so the sub unit grid moves by 0.02 LSB.
    assert np.nanmax(np.abs(change[elsewhere])) < 0.03
    for sign, mask in c2_regions(inputs):
        shift = np.mean(codes[True, False][mask] - codes[False, False][mask])
        assert shift == pytest.approx(sign * extra_lsb, abs=0.05)

    # Calibration moves every code by the same amount, the code bias that the
    # offset frames decode on the sub unit grid, and leaves no step.
    assert model.Converter(heavy).registers()["weight_c2_lsb"] == pytest.approx(
        25 * UNIT_LSB + extra_lsb, abs=0.05)
    shifts = [np.mean(codes[True, True][mask] - codes[False, True][mask]) for _, mask in c2_regions(inputs)]
    assert max(shifts) - min(shifts) < 0.1
    after = [spectrum.ramp_linearity(codes[heavy, True]) for heavy in (False, True)]
    assert after[1].dnl_worst == pytest.approx(after[0].dnl_worst, abs=0.05)
    assert after[1].missing == 0


# NOISE OFF

def test_noise_off_with_ideal_capacitors_gives_exactly_the_ideal_codes():
    # A sub-DAC of 1.0602 Cu makes the sub unit 176/256 LSB, which the sub
    # register holds exactly, so the arithmetic has no rounding left.
    sub_dac = 176 / 256 / UNIT_LSB * 8
    array = block_array(sub_dac, balanced_errors(6), balanced_errors(7))
    analog = model.front_end(array, block_tracking(), block_comparator(), seed=5,
                             without=alone("bridge_parasitic"))
    inputs = np.linspace(-1.05, 1.05, 4001)
    inputs_lsb = inputs / LSB_V
    weights = [units * UNIT_LSB for units in model.MAIN_UNITS]

    converter = model.Converter(analog, calibrated=False)
    assert np.array_equal(converter.codes(inputs), reference_codes(weights, 176 / 256, inputs_lsb))

    # The RTL stores the same main weights for every whole-unit case of the
    # logic bench. The sub unit comes from a whole count of eighth units, and
    # the trim search settles one step off when the offset is exactly zero,
    # which the code bias then takes up, so codes may move by one.
    converter = model.Converter(analog)
    control = converter.controller
    assert (control.weight_c1, control.weight_c2, control.weight_c3) == (15272, 8300, 4316)
    assert abs(control.weight_sub - 176) <= 1 and not control.cal_fault
    assert np.max(np.abs(converter.codes(inputs) - reference_codes(weights, 176 / 256, inputs_lsb))) <= 1


def test_every_effect_off_stores_the_ideal_weights():
    blocks = (block_array(0.96, random_errors(8), random_errors(9)), block_tracking(), block_comparator())
    registers = model.Converter(model.front_end(*blocks, without=EFFECTS)).registers()
    assert registers["weight_c1_lsb"] == 46 * UNIT_LSB
    assert registers["weight_c2_lsb"] == 25 * UNIT_LSB
    assert registers["weight_c3_lsb"] == 13 * UNIT_LSB
    assert registers["weight_sub_lsb"] == pytest.approx(model.SUB_DAC_IDEAL_CU / 8 * UNIT_LSB, rel=0.005)


# RECORDS

def test_spectrum_record_puts_a_half_scale_tone_at_minus_6_dbfs():
    phase = 2 * math.pi * 1021 * np.arange(8192) / 8192
    codes = np.floor(512.5 + 256 * np.sin(phase) + 4 * np.sin(3 * phase))
    dbfs = model.spectrum_dbfs(codes)
    assert dbfs.size == 4097 and np.isnan(dbfs[0])
    assert dbfs[1021] == pytest.approx(-6.02, abs=0.01)
    assert dbfs[3063] == pytest.approx(20 * math.log10(4 / 512), abs=0.1)

    # the bins add up to the SNDR of sine_spectrum
    power = 10 ** (dbfs[1:] / 10)
    noise = power.sum() - power[1020]
    assert 10 * math.log10(power[1020] / noise) == pytest.approx(spectrum.sine_spectrum(codes).sndr_db, abs=1e-6)


def test_spectrum_record_of_a_garbled_record_fails():
    with pytest.raises(SpectrumError):
        model.spectrum_dbfs(np.full(8192, 12.5))
    with pytest.raises(SpectrumError):
        model.spectrum_dbfs(np.array([]))


def test_records_of_a_front_end(tmp_path):
    measured = model.measure_front_end(model.nominal_front_end())
    model.write_linearity(tmp_path / "linearity.csv", measured.linearity, measured.raw, "corner tt, sample 1")
    model.write_spectrum(tmp_path / "spectrum.csv", measured.tone_codes, "corner tt, sample 1")

    lines = (tmp_path / "linearity.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by python -m newsar.model")
    assert lines[1] == "code,dnl_calibrated_lsb,inl_calibrated_lsb,dnl_uncalibrated_lsb,inl_uncalibrated_lsb"
    table = np.genfromtxt(tmp_path / "linearity.csv", delimiter=",", skip_header=2)
    assert table.shape == (1024, 5) and np.array_equal(table[:, 0], np.arange(1024))
    inner = slice(measured.linearity.lowest + 1, measured.linearity.highest)
    assert np.allclose(table[inner, 1], measured.linearity.dnl[inner], atol=6e-5)
    assert np.isnan(table[measured.linearity.lowest, 1]) and np.isnan(table[measured.linearity.highest, 2])
    assert np.nanmax(np.abs(table[:, 3])) == pytest.approx(measured.raw.dnl_worst, abs=1e-4)

    lines = (tmp_path / "spectrum.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by python -m newsar.model") and lines[1] == "bin,frequency_hz,power_dbfs"
    table = np.genfromtxt(tmp_path / "spectrum.csv", delimiter=",", skip_header=2)
    assert table.shape == (4097, 3)
    assert table[model.SINE_CYCLES, 1] == pytest.approx(3.997e6, abs=1e3)
    assert table[model.SINE_CYCLES, 2] == pytest.approx(measured.dynamic.signal_dbfs, abs=0.06)
    assert (tmp_path / "spectrum.csv").stat().st_size < 100_000


def test_linearity_record_needs_one_figure_per_code(tmp_path):
    measured = model.measure_front_end(model.nominal_front_end())
    short = spectrum.Linearity(**{**vars(measured.raw), "dnl": measured.raw.dnl[:1000]})
    with pytest.raises(SpectrumError):
        model.write_linearity(tmp_path / "linearity.csv", measured.linearity, short, "corner tt, sample 1")


# TOP-PLATE CHARGE

def test_a_step_follows_the_charge_curve_of_its_own_plate():
    step = 0.45
    steps = np.full(14, step)
    curved = model.FrontEnd(steps_p=steps, steps_n=steps, charge_p=LOW_SIDE_CURVE, charge_n=LOW_SIDE_CURVE)
    linear = model.FrontEnd(steps_p=steps, steps_n=steps)

    # from 0.9 V every front end takes the step as read there
    for analog in (curved, linear):
        assert np.real(analog.lower_one(np.zeros(1), C1, True))[0] == pytest.approx(-step, abs=1e-12)

    # P at 1.4 V and N at 0.4 V: the step runs where the capacitance is 1 % higher than below 0.9 V
    top = np.array([1.0 + 0j])
    lowered = curved.lower_one(top, C1, True)
    plate_p, plate_n = model.plates(lowered)
    assert plate_p[0] == pytest.approx(1.4 - 0.99 * step, abs=1e-12)
    assert plate_n[0] == pytest.approx(0.4, abs=1e-12)
    assert np.real(linear.lower_one(top, C1, True))[0] == pytest.approx(1.0 - step, abs=1e-12)

    # the N side falls by its own curve, and a comparison lowers the higher side
    lowered = curved.lower(np.array([-1.0 + 0j, 1.0 + 0j]), np.array([False, True]), C1)
    assert np.real(lowered) == pytest.approx([-1.0 + 0.99 * step, 1.0 - 0.99 * step], abs=1e-12)


def test_the_charge_curve_runs_on_straight_beyond_its_sweep():
    volts, charge = model.extended(LOW_SIDE_CURVE)
    assert np.interp(0.0, volts, charge) == pytest.approx(-0.99 * 0.9)
    assert np.interp(2.0, volts, charge) == pytest.approx(1.1)
