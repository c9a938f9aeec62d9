"""Block simulations in ngspice that give the behavioural model its parameters."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from newsar.measure import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
WIRES = ROOT / "spice" / "wire_loads.spice"
NOISE_DECK = ROOT / "benches" / "comparator_noise.sp"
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
# The top plates float from 8 ns. Each bottom plate is lowered for 3 ns and
# restored for 3 ns, and the top plate is read before, during and after, so a
# slow drift from switch leakage cancels.
FLOAT_START = 8e-9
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
# sees it in conversion, and read 4 ns into the hold. The input moves 5 ns into
# the hold. charge falls just ahead of on and rises 0.35 ns after onb, as
# clock_gen makes it.
CYCLE = 9.62e-9
HOLD_INPUTS_V = np.linspace(-0.95, 0.95, 9)
HOLD_FIRST = 2 * CYCLE
HOLD_PERIOD = 3 * CYCLE
HOLD_READ = 4e-9
HOLD_STEP = 5e-9
HOLD_ORDER = 3
TONE_GATE = 290e-9
EDGE = 0.08e-9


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

def run_deck(run_dir, name, text):
    """Start one ngspice run, one thread, in run_dir. Returns the running process."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / (name + ".sp")).write_text(text)
    log = open(run_dir / (name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=run_dir, stdout=log,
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


def run_all(run_dir, decks, parallel=2):
    """Run {name: text} at most `parallel` at a time; returns {name: log text}."""
    logs = {}
    pending = list(decks.items())
    running = []
    while pending or running:
        while pending and len(running) < parallel:
            name, text = pending.pop(0)
            running.append((name, run_deck(run_dir, name, text)))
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


def opening(title, header, netlist):
    return "\n".join([title, ".include %s" % header, ".include %s" % netlist, ".include %s" % WIRES, ""])


# COMMON FRONT END
# Both arrays with their real top-plate load: the input and calibration
# sampling switches, and the preamplifier with its bias and latch.

FRONT_END = """
* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref 0 {vref}
vvcm vcm 0 %(cm)g

* CALIBRATION GATES OFF
vcon cons 0 0
rcon cons con 50
vconb conbs 0 {vdd}
rconb conbs conb 50
xcalp vcm topp con conb vdda 0 cal_switch
xcaln vcm topn con conb vdda 0 cal_switch

* ARRAYS
xswp inp topp on onb %(charge)s vdda 0 sample_switch
xswn inn topn on onb %(charge)s vdda 0 sample_switch
xarrp topp subp %(plates_p)s 0 dac_array
xarrn topn subn %(plates_n)s 0 dac_array
xresetp subp rstb vref vdda sub_reset
xresetn subn rstb vref vdda sub_reset

* COMPARATOR AT TRIM 32 WITH THE LATCH IN RESET
vtrimhi trimhi 0 {vddd}
vtrimlo trimlo 0 0
xbias pbias nbias vdda 0 bias
xpre topp topn outp outn trimhi trimlo trimlo trimlo trimlo trimlo trimlo pbias nbias vdda 0 preamp
vclk clks 0 0
rclk clks clk 50
xlatch outp outn clk q qb vdda 0 latch
xwires topp topn subp subn outp outn q clk 0 wire_loads
"""


def top_plate_record(analysis, name):
    """Control block that runs one transient and writes both top plates to NAME.dat."""
    return """
.control
set num_threads=1
save topp topn
%s
linearize topp topn
wrdata %s.dat v(topp) v(topn)
echo "%s_done = 1"
quit
.endc
.end
""" % (analysis, name, name)


def plate_nodes(side, driven=True):
    return " ".join(("%s%s" % (plate, side)) if driven else "vref" for plate in PLATES)


# (a) CAPACITOR WEIGHTS

# The input pins sit at the common mode. The sub nodes are reset until 6 ns
# and the input gates open at 8 ns, so the top plates float after that.
RESET_AND_FLOAT = """
* RESET AND FLOAT
rinp vcm inp 50
rinn vcm inn 50
vons ons 0 pwl(0 {vdd} 7.9n {vdd} 8n 0)
ron ons on 50
vonbs onbs 0 pwl(0 0 7.9n 0 8n {vdd})
ronb onbs onb 50
vrstb rstbs 0 pwl(0 0 5.9n 0 6n {vdd})
rrstb rstbs rstb 50
"""


def weights_deck(header, netlist, name="weights"):
    cm = VCM
    lines = [opening("model weights: top-plate step of every capacitor of both arrays, top plates at %g V" % cm,
                     header, netlist)]
    # charge follows onb: low while the input gates track until 8 ns, high once they hold
    lines.append(FRONT_END % {"plates_p": plate_nodes("p"), "plates_n": plate_nodes("n"), "cm": cm,
                              "charge": "onb"})
    lines.append(RESET_AND_FLOAT)
    lines.append("""
* BOTTOM-PLATE STEPS
""")
    index = 0
    for side in SIDES:
        for plate in PLATES:
            start = FIRST_STEP + index * STEP_PERIOD
            lines.append("v%s%s %s%ss 0 pwl(0 {vref} %.4gn {vref} %.4gn 0 %.4gn 0 %.4gn {vref})" % (
                plate, side, plate, side, start * 1e9, (start + 0.1e-9) * 1e9,
                (start + STEP_LOW) * 1e9, (start + STEP_LOW + 0.1e-9) * 1e9))
            lines.append("r%s%s %s%ss %s%s 50" % (plate, side, plate, side, plate, side))
            index += 1

    # known charge into each top plate in turn, for the top-plate capacitance
    charge_start = FIRST_STEP + index * STEP_PERIOD
    for number, side in enumerate(SIDES):
        start = charge_start + number * 2 * CHARGE_TIME
        lines.append("iq%s 0 top%s pwl(0 0 %.4gn 0 %.4gn %g %.4gn %g %.4gn 0)" % (
            side, side, start * 1e9, (start + 0.1e-9) * 1e9, CHARGE_CURRENT,
            (start + CHARGE_TIME) * 1e9, CHARGE_CURRENT, (start + CHARGE_TIME + 0.1e-9) * 1e9))
    stop = charge_start + 4 * CHARGE_TIME + 2e-9
    lines.append(top_plate_record("tran 20p %.4gn" % (stop * 1e9), name))
    return "\n".join(lines)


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

def noise_deck(header, netlist):
    """benches/comparator_noise.sp on this corner, fed from the header's supply values."""
    title, body = NOISE_DECK.read_text().split("\n", 1)
    return opening(title, header, netlist) + body


OFFSET_CODES = (0, 32, 63)


def offset_deck(header, netlist):
    vddd = header_parameter(header, "vddd")
    lines = [opening("model offset: preamplifier input offset and trim step from the operating point",
                     header, netlist)]
    lines.append("""
* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* INPUTS AT 0.9 V COMMON MODE
vcm cm 0 0.9
vdiff drivep cm 0 ac 1
rdrivep drivep inp 50
rdriven cm inn 50

* TRIM BITS, SET FROM THE CONTROL BLOCK
""")
    for bit in range(6):
        lines.append("vt%d trim%d 0 0" % (bit, bit))
    lines.append("""
* PREAMP WITH THE LATCH IN RESET
xbias pbias nbias vdda 0 bias
xpre inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 0 pbias nbias vdda 0 preamp
vclk clks 0 0
rclk clks clk 50
xlatch outp outn clk q qb vdda 0 latch

.control
set num_threads=1
save outp outn
ac lin 1 1e3 1e3
let gain = mag(v(outp) - v(outn))
echo "gain = $&gain"
destroy all
""")
    for code in OFFSET_CODES:
        for bit in range(6):
            lines.append("alter vt%d dc = %g" % (bit, vddd if code >> bit & 1 else 0.0))
        lines.append("op")
        lines.append("let out_%d = v(outp) - v(outn)" % code)
        lines.append('echo "out_%d = $&out_%d"' % (code, code))
        lines.append("destroy all")
    lines.append("quit\n.endc\n.end\n")
    return "\n".join(lines)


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


def pwl(points):
    return "pwl(" + " ".join("%.5gn %.6g" % (moment * 1e9, value) for moment, value in points) + ")"


def phase_sources(vdd):
    """on, onb and charge of the DC holds and the tone, each through 50 ohm."""
    on, onb, charge = [(0, 0)], [(0, vdd)], [(0, vdd)]
    for hold in hold_starts():
        track = hold - 2 * CYCLE
        on += [(track, 0), (track + EDGE, vdd), (hold, vdd), (hold + EDGE, 0)]
        onb += [(track, vdd), (track + EDGE, 0), (hold + 0.05e-9, 0), (hold + 0.05e-9 + EDGE, vdd)]
        charge += [(track - 0.1e-9, vdd), (track - 0.1e-9 + EDGE, 0), (hold + 0.35e-9, 0),
                   (hold + 0.35e-9 + EDGE, vdd)]
    on += [(TONE_GATE, 0), (TONE_GATE + EDGE, vdd)]
    onb += [(TONE_GATE, vdd), (TONE_GATE + EDGE, 0)]
    charge += [(TONE_GATE - 0.1e-9, vdd), (TONE_GATE - 0.1e-9 + EDGE, 0)]
    lines = []
    for name, points in (("on", on), ("onb", onb), ("charge", charge)):
        lines.append("v%ss %ss 0 %s" % (name, name, pwl(points)))
        lines.append("r%s %ss %s 50" % (name, name, name))
    return "\n".join(lines)


def input_sources():
    """DC holds from -0.95 to +0.95 V, then the full-scale tone, each pin through 50 ohm."""
    lines = []
    for side, sign in (("p", 1.0), ("n", -1.0)):
        points = [(0, sign * HOLD_INPUTS_V[0] / 2)]
        for index, hold in enumerate(hold_starts()):
            following = HOLD_INPUTS_V[index + 1] if index + 1 < len(HOLD_INPUTS_V) else 0.0
            points += [(hold + HOLD_STEP, sign * HOLD_INPUTS_V[index] / 2),
                       (hold + HOLD_STEP + 0.2e-9, sign * following / 2)]
        lines.append("vdc%s dc%s 0 %s" % (side, side, pwl(points)))
        lines.append("vin%s s%s dc%s sin(0.9 %g %g %gn)" % (side, side, side, sign * TONE_AMPLITUDE,
                                                           TONE_HZ, TONE_START * 1e9))
        lines.append("rin%s s%s in%s 50" % (side, side, side))
    return "\n".join(lines)


def tracking_deck(header, netlist):
    lines = [opening("model tracking: sampling switches into the arrays, DC holds and a 4 MHz full-scale tone",
                     header, netlist)]
    # the boost capacitors get their own charge phase here, with clock_gen's timing
    lines.append(FRONT_END % {"plates_p": plate_nodes("p", False), "plates_n": plate_nodes("n", False), "cm": VCM,
                              "charge": "charge"})
    lines.append("""
* INPUT GATE PHASES, SUB NODES HELD AT VREF
%(phases)s
vrstb rstbs 0 0
rrstb rstbs rstb 50

* DC HOLDS, THEN THE FULL-SCALE TONE
%(inputs)s

.options reltol=1e-5 vntol=1e-7 abstol=1e-13
""" % {"phases": phase_sources(header_parameter(header, "vdd")), "inputs": input_sources()})
    lines.append(top_plate_record("tran 0.1n %gn 0 0.1n" % (TRACK_STOP * 1e9), "tracking"))
    return "\n".join(lines)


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


def charge_deck(header, netlist):
    lines = [opening("model top-plate charge: each top plate swept from about 0.3 to 1.5 V by a known current",
                     header, netlist)]
    lines.append(FRONT_END % {"plates_p": plate_nodes("p", False), "plates_n": plate_nodes("n", False), "cm": VCM,
                              "charge": "onb"})
    lines.append(RESET_AND_FLOAT)
    lines.append("""
* SWEEP CURRENTS
""")
    stop = 0.0
    for side, segments in sweep_segments().items():
        points = [(0.0, 0.0)]
        for begin, end, current in segments:
            points += [(begin, points[-1][1]), (begin + 0.2e-9, current)]
            stop = end
        points += [(stop, points[-1][1]), (stop + 0.2e-9, 0.0)]
        lines.append("isweep%s 0 top%s %s" % (side, side, pwl(points)))
    lines.append(top_plate_record("tran 0.1n %gn" % ((stop + 2e-9) * 1e9), "charge"))
    return "\n".join(lines)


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


# ALL BLOCKS

def weight_decks(header, netlist):
    return {"weights": weights_deck(header, netlist), "charge": charge_deck(header, netlist)}


def read_conversion_weights(run_dir, vref, logs):
    for name in ("weights", "charge"):
        printed(logs[name], name + "_done")
    array = read_weights(run_dir, vref)
    tables = read_charge(run_dir)
    array.charge_p, array.charge_n = tables["p"], tables["n"]
    return array


def extract_weights(run_dir, header, netlist, vref):
    logs = run_all(run_dir, weight_decks(header, netlist))
    return read_conversion_weights(run_dir, vref, logs)


BLOCKS = ("weights", "charge", "tracking", "noise", "offset")


def read_all(run_dir, vref, logs):
    """Array, tracking and comparator from the finished block runs and their logs."""
    printed(logs["tracking"], "tracking_done")
    return (read_conversion_weights(run_dir, vref, logs), read_tracking(run_dir),
            read_comparator(logs["noise"], logs["offset"]))


def extract_all(run_dir, header, netlist, vref):
    decks = dict(weight_decks(header, netlist))
    decks.update({
        "tracking": tracking_deck(header, netlist),
        "noise": noise_deck(header, netlist),
        "offset": offset_deck(header, netlist),
    })
    return read_all(run_dir, vref, run_all(run_dir, decks))
