"""Whole-converter bench: calibrate, then convert the DC set on transistors.

Run by signoff as a command bench. It composes benches/converter.sp with the
corner header and the cell netlist, runs ngspice in $SIGNOFF_DIR and prints
the figures as `name = number`.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from newsar import delays, extract, measure, model
from newsar.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "converter.sp"
CORE = ROOT / "spice" / "newsar_core.spice"
WIRES = ROOT / "spice" / "wire_loads.spice"
COSIM = ROOT / "build" / "cosim" / "newsar_cosim.so"
CODE_BITS = ["code%d" % bit for bit in range(9, -1, -1)]
WAVES = ["vinp", "vinn", "topp", "topn", "subp", "subn", "vref", "vcm", "i_vdda", "i_vref"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
VCM = 0.9
NGSPICE_ERROR = re.compile(r"^(Error|ERROR)\b|\berror:|Timestep too small|singular matrix", re.MULTILINE)


# DECK

def compose(header, netlist, fclk, output_delays):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.param fclk=\S+", ".param fclk=%.6g" % fclk, body, count=1, flags=re.MULTILINE)
    body = body.replace('simulation="newsar_cosim.so"', 'simulation="%s"' % COSIM)
    return "\n".join([
        title,
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % WIRES,
        ".include %s" % CORE,
        delays.models(output_delays),
        body,
    ])


def simulate(run_dir, deck):
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "converter.sp").write_text(deck)
    log_path = run_dir / "converter.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "converter.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError("ngspice exited with %d, see %s" % (result.returncode, log_path))
    fault = NGSPICE_ERROR.search(log_text)
    if fault:
        raise MeasurementError("ngspice reported %r, see %s" % (fault.group(0), log_path))
    return log_text


# ANALYSIS

def conversions(events, waves, tclk):
    """(sampling instant, differential input, code) for each conversion whose input was settled."""
    sample_falls = measure.falling_edges(events["xdut.sample_d"])
    found = []
    for valid_time in measure.rising_edges(events["valid"]):
        earlier = [time for time in sample_falls if time < valid_time]
        if not earlier:
            continue
        instant = earlier[-1]
        code = measure.bus_value(events, CODE_BITS, valid_time + 1e-12)
        if code is None:
            raise MeasurementError("code unknown at valid %.4g s" % valid_time)
        now = measure.value_at(waves, "vinp", instant) - measure.value_at(waves, "vinn", instant)
        before = (measure.value_at(waves, "vinp", instant - 2 * tclk)
                  - measure.value_at(waves, "vinn", instant - 2 * tclk))
        if abs(now - before) < 0.05 * measure.LSB_V:
            found.append((instant, now, code))
    return found


def dc_set(found, levels):
    """Last settled conversion of each nominal DC level."""
    chosen = []
    for level in levels:
        near = [entry for entry in found if abs(entry[1] - level) < 0.01]
        if not near:
            raise MeasurementError("no settled conversion of the %+.3f V input" % level)
        chosen.append(near[-1])
    return chosen


def analyse(events, waves, tclk, vref_nominal, levels, log_text):
    figures = {}
    found = conversions(events, waves, tclk)
    chosen = dc_set(found, levels)
    inputs = [entry[1] for entry in chosen]
    codes = [entry[2] for entry in chosen]
    error, gain = measure.dc_error(inputs, codes)
    figures["dc_set"] = chosen
    figures["dc_error_lsb"] = error
    figures["gain_error_pct"] = measure.gain_error_pct(gain)
    for level, code in zip(levels, codes):
        figures["code_at_%s" % ("m%03d" % round(-100 * level) if level < 0 else "p%03d" % round(100 * level))] = code

    # calibration and first code
    releases = measure.rising_edges(events["xdut.rst_n_d"])
    done = measure.rising_edges(events["cal_done"])
    valids = measure.rising_edges(events["valid"])
    if not releases or not done or not valids:
        raise MeasurementError("reset release, cal_done or valid never rose")
    controller_edges = [time for time in measure.rising_edges(events["xdut.clk_d"]) if time > releases[0]]
    figures["first_code_cycles"] = sum(1 for time in controller_edges if time <= valids[0] + 1e-12)
    figures["cal_fault"] = measure.level_at(events["cal_fault"], waves["time"][-1])

    # power while converting
    start, stop = valids[0], float(waves["time"][-1])
    vdda_current = -measure.mean_over(waves, "i_vdda", start, stop)
    vref_current = -measure.mean_over(waves, "i_vref", start, stop)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    figures["power_mw"] = 1e3 * (vdd * vdda_current + vref_nominal * vref_current)
    figures["vdda_ma"] = 1e3 * vdda_current
    figures["vref_ua"] = 1e6 * vref_current

    # comparator common mode, reference and sub node while converting
    first_cm, last_cm, droop, sub_low = [], [], 0.0, np.inf
    for instant, _, _ in chosen:
        first = instant + 0.5 * tclk
        last = instant + 10.5 * tclk
        first_cm.append(0.5 * (measure.value_at(waves, "topp", first) + measure.value_at(waves, "topn", first)))
        last_cm.append(0.5 * (measure.value_at(waves, "topp", last) + measure.value_at(waves, "topn", last)))
        for moment in [instant] + [instant + (k + 0.5) * tclk for k in range(11)]:
            droop = max(droop, abs(measure.value_at(waves, "vref", moment) - vref_nominal))
        for node in ("subp", "subn"):
            _, values = measure.window(waves, node, instant, instant + 11 * tclk)
            sub_low = min(sub_low, float(values.min()))
    figures["cm_first_v"] = max(first_cm)
    figures["cm_last_v"] = min(last_cm)
    figures["vref_droop_mv"] = 1e3 * droop
    figures["sub_min_v"] = sub_low

    # calibration samples: vcm_gen at each one, and the offset frames' lowest common mode
    calibration = [time for time in measure.falling_edges(events["xdut.sample_cal_d"]) if time < done[0]]
    if len(calibration) < 3:
        raise MeasurementError("fewer than three calibration samples before cal_done")
    figures["vcm_error_mv"] = 1e3 * max(abs(measure.value_at(waves, "vcm", time) - VCM) for time in calibration)
    offset_low = np.inf
    for start, stop in zip(calibration[:2], calibration[1:3]):
        _, top_p = measure.window(waves, "topp", start, stop - 1.2 * tclk)
        _, top_n = measure.window(waves, "topn", start, stop - 1.2 * tclk)
        offset_low = min(offset_low, float(np.min(0.5 * (top_p + top_n))))
    figures["cm_offset_min_v"] = offset_low

    # stored calibration results printed by the co-simulation wrapper
    for name, value in re.findall(r"^cal: (\w+) = (\S+)", log_text, flags=re.MULTILINE):
        figures["cal_" + name] = float(value)
    return figures


def plate_decisions(waves, instant, tclk):
    """Side lowered after each of the first ten decisions of a conversion, True for P, read from
    which top plate fell, and the top-plate difference that the last decision sees."""
    reads = [instant + (index + 0.5) * tclk for index in range(len(model.CONVERSION_CAPS) + 1)]
    plate_p = [measure.value_at(waves, "topp", moment) for moment in reads]
    plate_n = [measure.value_at(waves, "topn", moment) for moment in reads]
    decisions = []
    for index in range(len(model.CONVERSION_CAPS)):
        fall_p = plate_p[index] - plate_p[index + 1]
        fall_n = plate_n[index] - plate_n[index + 1]
        if max(fall_p, fall_n) <= 0.0:
            raise MeasurementError("no top plate fell after decision %d of the conversion at %.4g s"
                                   % (index + 1, instant))
        decisions.append(fall_p > fall_n)
    return decisions, plate_p[-1] - plate_n[-1]


def stored_controller(figures):
    """A controller holding the weights that the co-simulation printed at cal_done."""
    try:
        controller = model.Controller()
        controller.weight_c1 = round(figures["cal_c1"] * (1 << model.WEIGHT_FRACTION))
        controller.weight_c2 = round(figures["cal_c2"] * (1 << model.WEIGHT_FRACTION))
        controller.weight_c3 = round(figures["cal_c3"] * (1 << model.WEIGHT_FRACTION))
        controller.weight_sub = round(figures["cal_sub_unit"] * (1 << model.SUB_FRACTION))
    except KeyError as missing:
        raise MeasurementError("the co-simulation printed no %s" % missing.args[0]) from None
    return controller


def transistor_fine_codes(waves, dc_set, tclk, controller, lsb_v):
    """The transistor codes as real numbers before the final rounding, as Controller.fine_of defines them."""
    fine = []
    for instant, _, _ in dc_set:
        decisions, residual = plate_decisions(waves, instant, tclk)
        fine.append(float(controller.fine_of(decisions, residual, lsb_v)))
    return fine


def model_difference(analog, dc_set, transistor_fine):
    """Largest difference between the model's codes, noise off, and the transistor codes, and the
    same for the codes before their final rounding."""
    if not dc_set:
        raise MeasurementError("no DC input to compare the model with")
    if len(transistor_fine) != len(dc_set):
        raise MeasurementError("%d fine codes for %d DC inputs" % (len(transistor_fine), len(dc_set)))
    inputs = np.array([entry[-2] for entry in dc_set])
    converter = model.Converter(analog.quiet())
    predicted = [int(code) for code in converter.codes(inputs)]
    fine = [float(value) for value in converter.fine_codes(inputs)]
    for level, entry, code, real, measured in zip(inputs, dc_set, predicted, fine, transistor_fine):
        print("model: %+.4f V transistor %d fine %.3f model %d fine %.3f" % (level, entry[-1], measured, code, real))
    coarse = max(abs(code - entry[-1]) for code, entry in zip(predicted, dc_set))
    return float(coarse), float(max(abs(real - measured) for real, measured in zip(fine, transistor_fine)))


def levels_of(deck_text):
    match = re.search(r"^\.param dc1=(\S+) dc2=(\S+) dc3=(\S+) dc4=(\S+)", deck_text, flags=re.MULTILINE)
    if not match:
        raise MeasurementError("the deck names no DC set")
    return [float(value) for value in match.groups()]


def main():
    try:
        run_dir, header, netlist = measure.signoff_paths()
    except MeasurementError as missing:
        print("converter: %s" % missing, file=sys.stderr)
        return 2
    fclk = float(os.environ.get("SIGNOFF_FCLK", "104e6"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    if not COSIM.exists():
        print("converter: %s is missing, run make cosim" % COSIM, file=sys.stderr)
        return 2

    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        output_delays = delays.table()[corner]
    except KeyError:
        print("converter: no controller delays for corner %r in %s" % (corner, delays.TABLE), file=sys.stderr)
        return 2
    except (MeasurementError, OSError) as failure:
        print("converter: %s" % failure, file=sys.stderr)
        return 2

    try:
        deck = compose(header, netlist, fclk, output_delays)
        log_text = simulate(run_dir, deck)
        events = measure.parse_eprint(log_text)
        waves = measure.read_wrdata(run_dir / "converter.dat", WAVES)
        figures = analyse(events, waves, 1.0 / fclk, vref, levels_of(deck), log_text)
        array, tracking, comparator = extract.extract_all(run_dir / "model_blocks", header, netlist, vref)
        analog = model.front_end(array, tracking, comparator, vref)
        analog = model.with_precharge(analog, run_dir / "model_blocks", 1.0 / fclk)
        dc_set = figures.pop("dc_set")
        transistor_fine = transistor_fine_codes(waves, dc_set, 1.0 / fclk, stored_controller(figures),
                                               analog.code_lsb_v())
        figures["top_fixed_cu"] = array.fixed_units()
        figures["model_diff_lsb"], figures["model_diff_fine_lsb"] = model_difference(analog, dc_set, transistor_fine)
    except (ValueError, OSError, KeyError) as failure:
        print("converter: %s" % failure, file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, float):
            print("%s = %.6g" % (name, value))
        else:
            print("%s = %s" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
