"""Block simulations in ngspice that give the behavioural model its parameters."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from newsar.measure import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NOISE_DECK = BENCHES / "comparator_noise.sp"
INCLUDES = (BENCHES / "model_front_end.spice", ROOT / "spice" / "wire_loads.spice")
DECKS = {
    "weights": "model_weights.sp",
    "charge": "model_charge.sp",
    "tracking": "model_tracking.sp",
    "noise": "model_noise.sp",
    "offset": "model_offset.sp",
}
PRECHARGE_DECK = "model_precharge.sp"
PRECHARGE_FRAMES = "precharge_frames.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
NGSPICE_ERROR = re.compile(r"^(Error|ERROR)\b|\berror:|Timestep too small|singular matrix", re.MULTILINE)
BOLTZMANN = 1.380649e-23

# bottom-plate pins of dac_array in the controller's lower bit order
PLATES = ["b1", "b2", "b3", "b4", "b5", "b6", "b7", "bs4", "bs2", "bs1", "bsx", "bsta", "bstb", "bsq"]
SIDES = ["p", "n"]

# TOP-PLATE CHARGE
# The junctions on the top plates and the preamplifier's gates make the
# top-plate capacitance depend on each plate's own voltage, by about 0.5 %
# between 0.4 and 0.9 V at tt. A step taken from 1.375 V is then about 1 mV
# smaller than the same step from 0.9 V, which is where the weight transient
# reads it. Each side's charge is swept from about 0.3 to 1.5 V with the other
# side floating at 0.9 V, and the model takes every step from that curve at
# the voltage where it happens.
VCM = 0.9
SWEEP_CURRENT = 10e-6
SWEEP_START = 10e-9
SWEEP_DOWN = 160e-9         # 0.9 V to about 0.3 V on 2.6 pF, the slow corner's top plate
SWEEP_BIN_V = 0.01
SWEEP_LOW_V = 0.3
SWEEP_HIGH_V = 1.5

# STEP TIMING
# The instants here are written out in the decks under benches/ and must be
# changed with them. The top plates float from 8 ns. Each bottom plate is
# lowered for 3 ns and restored for 3 ns, and the top plate is read before,
# during and after, so a slow drift from switch leakage cancels.
FIRST_STEP = 12e-9
STEP_PERIOD = 6e-9
STEP_LOW = 3e-9
READ_GUARD = 0.2e-9
CHARGE_CURRENT = 10e-6
CHARGE_TIME = 10e-9

TONE_HZ = 4e6
TONE_AMPLITUDE = 0.5
TONE_START = 300e-9
TRACK_SETTLE = 550e-9
TRACK_STOP = 1050e-9

# HOLD TIMING
# Each DC input is tracked for two cycles and held for one, as the input gate
# sees it in conversion, and read 4 ns into the hold, before the input moves.
CYCLE = 9.62e-9
HOLD_INPUTS_V = np.linspace(-0.95, 0.95, 9)
HOLD_FIRST = 2 * CYCLE
HOLD_PERIOD = 3 * CYCLE
HOLD_READ = 4e-9
HOLD_ORDER = 3

# PRECHARGE TIMING
# Frames follow one another as in the controller, but each keeps its bottom
# plates lowered for two cycles only, one cycle after its gates open. The
# residue is read half a cycle after the gates open, before the measured
# capacitor falls. Edges are those of the co-simulation bridge.
PRECHARGE_START_CYCLES = 3
PRECHARGE_LOWER_CYCLES = 1
PRECHARGE_RESTORE_CYCLES = 3
PRECHARGE_READ_CYCLES = 0.5
LOGIC_EDGE = 80e-12


@dataclass
class Array:
    """Differential top-plate step per lowered capacitor from 0.9 V, as a fraction of vref."""
    steps_p: np.ndarray
    steps_n: np.ndarray
    top_capacitance_p: float     # F, everything on the floating top plate
    top_capacitance_n: float
    charge_p: tuple = None       # (volts, charge) of the top plate, capacitance 1 at 0.9 V, None if linear
    charge_n: tuple = None

    def fixed_units(self, unit_index=PLATES.index("b7")):
        """Top-plate capacitance that no bottom plate switches (Cp), in units of C7, mean of both sides."""
        sides = []
        for steps in (self.steps_p, self.steps_n):
            sides.append((1.0 - float(np.sum(steps))) / float(steps[unit_index]))
        return 0.5 * (sides[0] + sides[1])


@dataclass
class Tracking:
    """Tracking time constant of each sampling path, tau(v) = sum c_k (v - 0.9)^k,
    and the held error, held minus input difference = sum e_k d^k with d the input difference."""
    tau_p: tuple
    tau_n: tuple
    hd2_dbc: float
    hd3_dbc: float
    held_error: tuple = (0.0,)


@dataclass
class Comparator:
    offset_v: float              # input-referred, at trim code 32
    trim_step_v: float           # offset removed by one trim code
    noise_v: float               # rms in conversion, an estimate from .noise
    noise_cal_v: float           # rms with quiet high, as in calibration frames


# NGSPICE

def noise_deck():
    """benches/comparator_noise.sp with the header and netlist after its title, as signoff runs it."""
    title, body = NOISE_DECK.read_text().split("\n", 1)
    return "\n".join([title, ".include header.spice", ".include netlist.spice", body])


def place(run_dir, header, netlist):
    """Fill run_dir with the decks and what they include: the corner's header and netlist by fixed names."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    for name, target in (("header.spice", header), ("netlist.spice", netlist)):
        link = run_dir / name
        target = Path(target).resolve()
        if link.resolve() == target:
            continue
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(os.path.relpath(target, run_dir.resolve()))
    for source in INCLUDES:
        shutil.copyfile(source, run_dir / source.name)
    for name, deck in DECKS.items():
        if name != "noise":
            shutil.copyfile(BENCHES / deck, run_dir / deck)
    shutil.copyfile(BENCHES / PRECHARGE_DECK, run_dir / PRECHARGE_DECK)
    (run_dir / DECKS["noise"]).write_text(noise_deck())


def run_deck(run_dir, name, deck=None):
    """Start the deck of one block, one thread, in run_dir. Returns the running process."""
    log = open(Path(run_dir) / (name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck or DECKS[name]], cwd=run_dir, stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    process.log_file = log
    return process


def finish(run_dir, name, process):
    code = process.wait()
    process.log_file.close()
    log_path = Path(run_dir) / (name + ".log")
    text = log_path.read_text(errors="replace")
    if code != 0:
        raise MeasurementError("ngspice exited with %d, see %s" % (code, log_path))
    fault = NGSPICE_ERROR.search(text)
    if fault:
        raise MeasurementError("ngspice reported %r, see %s" % (fault.group(0), log_path))
    return text


def run_all(run_dir, names, parallel=2):
    """Run the decks of the named blocks at most `parallel` at a time; returns {name: log text}."""
    logs = {}
    pending = list(names)
    running = []
    while pending or running:
        while pending and len(running) < parallel:
            name = pending.pop(0)
            running.append((name, run_deck(run_dir, name)))
        name, process = running.pop(0)
        logs[name] = finish(run_dir, name, process)
    return logs


def printed(log_text, name):
    match = re.search(r"^%s\s*=\s*(\S+)" % re.escape(name), log_text, flags=re.MULTILINE)
    if not match:
        raise MeasurementError("the run printed no %s" % name)
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasurementError("%s = %s is not a number" % (name, match.group(1))) from None
    if not math.isfinite(value):
        raise MeasurementError("%s is not finite" % name)
    return value


def header_parameter(header, name):
    match = re.search(r"^\.param\s+%s\s*=\s*(\S+)" % name, Path(header).read_text(), flags=re.MULTILINE)
    if not match:
        raise MeasurementError("the header sets no %s" % name)
    return float(match.group(1))


# (a) CAPACITOR WEIGHTS

def read_weights(run_dir, vref, name="weights"):
    waves = read_wrdata(Path(run_dir) / (name + ".dat"), ["topp", "topn"])
    time = waves["time"]

    def at(name, moment):
        if moment < time[0] or moment > time[-1]:
            raise MeasurementError("%s.dat ends before %g s" % (name, moment))
        return float(np.interp(moment, time, waves[name]))

    def difference(moment):
        return at("topp", moment) - at("topn", moment)

    steps = {}
    index = 0
    for side in SIDES:
        values = []
        for _ in PLATES:
            start = FIRST_STEP + index * STEP_PERIOD
            before = difference(start - READ_GUARD)
            during = difference(start + STEP_LOW - READ_GUARD)
            after = difference(start + STEP_PERIOD - READ_GUARD)
            change = during - 0.5 * (before + after)
            values.append(-change / vref if side == "p" else change / vref)
            index += 1
        steps[side] = np.array(values)
    if np.any(steps["p"] <= 0) or np.any(steps["n"] <= 0):
        raise MeasurementError("a capacitor step has the wrong sign or none, see %s.dat" % name)

    charge_start = FIRST_STEP + index * STEP_PERIOD
    capacitance = {}
    for number, side in enumerate(SIDES):
        start = charge_start + number * 2 * CHARGE_TIME
        rise = at("top" + side, start + CHARGE_TIME + 2 * READ_GUARD) - at("top" + side, start - READ_GUARD)
        if not rise > 0:
            raise MeasurementError("the top plate %s did not charge" % side)
        capacitance[side] = CHARGE_CURRENT * CHARGE_TIME / rise
    return Array(steps_p=steps["p"], steps_n=steps["n"],
                 top_capacitance_p=capacitance["p"], top_capacitance_n=capacitance["n"])


# (b) COMPARATOR NOISE AND OFFSET

OFFSET_CODES = (0, 32, 63)


def read_comparator(noise_log, offset_log):
    noise = printed(noise_log, "noise_mv") * 1e-3
    noise_cal = printed(noise_log, "noise_cal_mv") * 1e-3
    gain = printed(offset_log, "gain")
    if not gain > 1:
        raise MeasurementError("preamplifier gain %g is too small to refer an offset to its input" % gain)
    referred = {code: printed(offset_log, "out_%d" % code) / gain for code in OFFSET_CODES}
    step = (referred[OFFSET_CODES[0]] - referred[OFFSET_CODES[-1]]) / (OFFSET_CODES[-1] - OFFSET_CODES[0])
    if not step > 0:
        raise MeasurementError("the trim moves the offset the wrong way or not at all")

    # the latch offset is left out, divided down by the preamplifier gain
    return Comparator(offset_v=referred[32], trim_step_v=step, noise_v=noise, noise_cal_v=noise_cal)


# (c) SAMPLING-SWITCH TRACKING

def hold_starts():
    return [HOLD_FIRST + index * HOLD_PERIOD + 2 * CYCLE for index in range(len(HOLD_INPUTS_V))]


def harmonic(values, time, order):
    omega = 2 * math.pi * TONE_HZ * order
    return 2 * complex(np.mean(values * np.cos(omega * time)), np.mean(values * np.sin(omega * time)))


def read_held_error(waves):
    """Polynomial of the held minus the input difference against the input difference."""
    time = waves["time"]
    reads = [hold + HOLD_READ for hold in hold_starts()]
    if time[0] > reads[0] or time[-1] < reads[-1]:
        raise MeasurementError("tracking.dat does not cover the DC holds")
    held = np.array([np.interp(moment, time, waves["topp"]) - np.interp(moment, time, waves["topn"])
                     for moment in reads])
    error = held - HOLD_INPUTS_V
    if np.max(np.abs(error)) > 0.05:
        raise MeasurementError("held error of %.3g V is no sampling error, see tracking.dat" % np.max(np.abs(error)))
    coefficients = np.polynomial.polynomial.polyfit(HOLD_INPUTS_V, error, HOLD_ORDER)
    return tuple(float(value) for value in coefficients)


def read_tracking(run_dir):
    waves = read_wrdata(Path(run_dir) / "tracking.dat", ["topp", "topn"])
    held_error = read_held_error(waves)
    time = waves["time"]

    # two whole periods, closing sample dropped
    chosen = (time >= TRACK_SETTLE) & (time < TRACK_SETTLE + 2 / TONE_HZ - 1e-12)
    if np.count_nonzero(chosen) < 1000:
        raise MeasurementError("tracking.dat holds too few samples")
    time = time[chosen]
    omega = 2 * math.pi * TONE_HZ
    tau = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        top = waves["top" + side][chosen]
        source = 0.9 + sign * TONE_AMPLITUDE * np.sin(omega * (time - TONE_START))
        slope = np.gradient(top, time)

        # source - top = tau(top) * d(top)/dt, tau quadratic in (top - 0.9)
        offset = top - 0.9
        basis = np.column_stack([slope, slope * offset, slope * offset**2])
        coefficients, *_ = np.linalg.lstsq(basis, source - top, rcond=None)
        if not coefficients[0] > 0:
            raise MeasurementError("tracking time constant of side %s is not positive" % side)
        tau[side] = tuple(float(value) for value in coefficients)

    difference = waves["topp"][chosen] - waves["topn"][chosen]
    first = abs(harmonic(difference, time, 1))
    hd2 = 20 * math.log10(abs(harmonic(difference, time, 2)) / first)
    hd3 = 20 * math.log10(abs(harmonic(difference, time, 3)) / first)
    return Tracking(tau_p=tau["p"], tau_n=tau["n"], hd2_dbc=hd2, hd3_dbc=hd3, held_error=held_error)


# (d) KT/C

def ktc_rms_v(capacitance, temperature_c):
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


# (e) TOP-PLATE CHARGE

def sweep_segments():
    """(start, stop, current) of the current into each top plate: down, up past 1.4 V, back to 0.9 V."""
    segments = {}
    moment = SWEEP_START
    for side in SIDES:
        segments[side] = [(moment, moment + SWEEP_DOWN, -SWEEP_CURRENT),
                          (moment + SWEEP_DOWN, moment + 3 * SWEEP_DOWN, SWEEP_CURRENT),
                          (moment + 3 * SWEEP_DOWN, moment + 4 * SWEEP_DOWN, -SWEEP_CURRENT)]
        moment += 4 * SWEEP_DOWN + SWEEP_START
    return segments


def read_charge(run_dir):
    """Each side's top-plate charge against its own voltage, in volts of its capacitance at 0.9 V.

    The capacitance is read from the rate of the difference, so the small
    share that the preamplifier carries to the other plate is counted.
    """
    waves = read_wrdata(Path(run_dir) / "charge.dat", ["topp", "topn"])
    time = waves["time"]
    bins = np.arange(SWEEP_LOW_V, SWEEP_HIGH_V + SWEEP_BIN_V / 2, SWEEP_BIN_V)
    tables = {}
    for side, segments in sweep_segments().items():
        other = "n" if side == "p" else "p"
        own = waves["top" + side]
        rate = np.gradient(own - waves["top" + other], time)
        volts, capacitance = [], []
        for begin, end, current in segments:
            chosen = (time > begin + 1e-9) & (time < end - 1e-9)
            if np.count_nonzero(chosen) < 100:
                raise MeasurementError("charge.dat holds too few samples of the %s sweep" % side)
            if not np.all(rate[chosen] * current > 0):
                raise MeasurementError("top plate %s did not follow its sweep current, see charge.dat" % side)
            volts.append(own[chosen])
            capacitance.append(current / rate[chosen])
        volts, capacitance = np.concatenate(volts), np.concatenate(capacitance)
        table = []
        for centre in bins:
            inside = np.abs(volts - centre) <= SWEEP_BIN_V / 2
            if np.any(inside):
                table.append((centre, float(np.median(capacitance[inside]))))
        grid = np.array([entry[0] for entry in table])
        values = np.array([entry[1] for entry in table])
        if len(grid) < 2 or grid[0] > 0.4 or grid[-1] < 1.4:
            raise MeasurementError("the %s sweep covers only %.2f to %.2f V" % (side, grid.min(), grid.max()))
        values = values / float(np.interp(VCM, grid, values))
        charge = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))])
        charge -= float(np.interp(VCM, grid, charge))
        tables[side] = (grid, charge)
    return tables


# (f) PRECHARGE RESIDUE
# Each calibration frame starts by restoring the previous frame's bottom
# plates while the calibration gates pull both top plates to vcm. At the slow
# corner the gates and the drivers' restore have not settled when the gates
# open, and the difference left over is sampled with the frame. The deck
# replays the frames of one calibration, each with the plates that it ended
# with, from a table that the model writes.

@dataclass
class Frame:
    """One calibration frame: its precharge in cycles and the capacitors lowered when it ends."""
    precharge_cycles: int
    lowered_p: tuple
    lowered_n: tuple


def precharge_schedule(frames, period):
    """Gate openings, lowering and restore instants and read instants of each frame, in seconds."""
    if not frames:
        raise MeasurementError("no calibration frame to precharge")
    schedule = []
    moment = PRECHARGE_START_CYCLES * period
    for index, frame in enumerate(frames):
        if index:
            moment += frame.precharge_cycles * period
        schedule.append({"open": moment, "lower": moment + PRECHARGE_LOWER_CYCLES * period,
                         "restore": moment + PRECHARGE_RESTORE_CYCLES * period,
                         "read": moment + PRECHARGE_READ_CYCLES * period})
        moment += PRECHARGE_RESTORE_CYCLES * period
    return schedule


def logic_pwl(changes, initial=False):
    """PWL points of a logic level that starts at `initial` and takes each (time, high) in turn."""
    points = ["0 %s" % ("{vddd}" if initial else "0")]
    level = initial
    for moment, high in changes:
        if high == level:
            continue
        before, after = ("0", "{vddd}") if high else ("{vddd}", "0")
        points.append("%.6gn %s %.6gn %s" % (moment * 1e9, before, (moment + LOGIC_EDGE) * 1e9, after))
        level = high
    return "pwl(%s)" % " ".join(points)


def write_precharge_frames(path, frames, period, label=""):
    """Frame table of the precharge deck: sample_cal, each driver input and the run's stop time."""
    schedule = precharge_schedule(frames, period)
    stop = schedule[-1]["read"] + PRECHARGE_READ_CYCLES * period
    lines = ["* frame table written by python -m newsar.model%s, clock period %.6g ns" % (label, period * 1e9),
             ".csparam precharge_stop=%.6g" % stop]

    # gates on from the start, off at every opening, on again at every restore
    changes = []
    for times in schedule:
        changes += [(times["open"], False), (times["restore"], True)]
    lines.append("vsample_cal sample_cal_s 0 %s" % logic_pwl(changes[:-1], initial=True))

    # the last frame's own plates are never restored inside the run
    for side in SIDES:
        for cap, plate in enumerate(PLATES):
            changes = []
            for frame, times in list(zip(frames, schedule))[:-1]:
                if cap in (frame.lowered_p if side == "p" else frame.lowered_n):
                    changes += [(times["lower"], True), (times["restore"], False)]
            name = "l%s%s" % (side, plate[1:])
            lines.append("v%s %s_s 0 %s" % (name, name, logic_pwl(changes)))
    Path(path).write_text("\n".join(lines) + "\n")
    return schedule


def read_precharge(run_dir, schedule):
    """Top-plate difference, P minus N, half a cycle after each frame's gates open."""
    waves = read_wrdata(Path(run_dir) / "precharge.dat", ["topp", "topn"])
    time = waves["time"]
    residues = []
    for times in schedule:
        moment = times["read"]
        if moment < time[0] or moment > time[-1]:
            raise MeasurementError("precharge.dat ends before %g s" % moment)
        residues.append(float(np.interp(moment, time, waves["topp"]) - np.interp(moment, time, waves["topn"])))
    if max(abs(value) for value in residues) > 0.05:
        raise MeasurementError("a precharge residue of %.3g V is no settling error, see precharge.dat"
                               % max(abs(value) for value in residues))
    return tuple(residues)


def precharge_residues(run_dir, frames, period, label=""):
    """Run the precharge deck on the frames of one calibration; the residue of each frame, in volts."""
    schedule = write_precharge_frames(Path(run_dir) / PRECHARGE_FRAMES, frames, period, label)
    process = run_deck(run_dir, "precharge", PRECHARGE_DECK)
    printed(finish(run_dir, "precharge", process), "precharge_done")
    return read_precharge(run_dir, schedule)


# ALL BLOCKS

def read_conversion_weights(run_dir, vref, logs):
    for name in ("weights", "charge"):
        printed(logs[name], name + "_done")
    array = read_weights(run_dir, vref)
    tables = read_charge(run_dir)
    array.charge_p, array.charge_n = tables["p"], tables["n"]
    return array


BLOCKS = tuple(DECKS)


def read_all(run_dir, vref, logs):
    """Array, tracking and comparator from the finished block runs and their logs."""
    printed(logs["tracking"], "tracking_done")
    return (read_conversion_weights(run_dir, vref, logs), read_tracking(run_dir),
            read_comparator(logs["noise"], logs["offset"]))


def extract_all(run_dir, header, netlist, vref):
    place(run_dir, header, netlist)
    return read_all(run_dir, vref, run_all(run_dir, BLOCKS))
