"""Behavioural model of newsar: the extracted arrays and comparator around an exact copy of the controller.

Run by signoff as the command bench `model`, once for each corner and sample.
"""

import argparse
import dataclasses
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from newsar import extract, measure, spectrum
from newsar.measure import MeasurementError
from newsar.spectrum import SpectrumError

CODES = 1024
LSB_V = 2.0 / CODES
VCM = 0.9

# CAPACITOR INDICES, as the controller's lower bits
C1, C2, C3, C4, C5, C6, C7, S4, S2, S1, SX, STA, STB, SQ = range(14)
MAIN_UNITS = (46, 25, 13, 7, 4, 2, 1)
SUB_UNITS = (4, 2, 1, 1, 0.5, 0.5, 0.25)

# FIXED POINT, as rtl/sar_controller.sv
WEIGHT_FRACTION = 6
SUB_FRACTION = 8
SUM_FRACTION = 11
MAIN_SHIFT = SUM_FRACTION - WEIGHT_FRACTION
WEIGHT_WIDTH = 15
SUB_WIDTH = 15
UNIT = 332                  # one unit capacitor in 1/64 LSB
UNIT_LSB = UNIT / (1 << WEIGHT_FRACTION)
WEIGHT_C4_C7 = (7 * UNIT, 4 * UNIT, 2 * UNIT, UNIT)
SUB_DIVIDEND = 2 * 16 * UNIT * (1 << (SUB_FRACTION - WEIGHT_FRACTION))
WEIGHT_ROUND = 1 << MAIN_SHIFT
CODE_BIAS = (512 << SUM_FRACTION) + (1 << (SUM_FRACTION - 1))
RESET_WEIGHTS = {"c1": 46 * UNIT, "c2": 25 * UNIT, "c3": 13 * UNIT, "sub": 176}
TRIM_RESET = 32

# EIGHTH SUB UNITS OF THE SUB-DAC FRAMES
SUB_FRAME_CAPS = (S4, S2, S1, SX, STA, STB, SQ)
SUB_FRAME_EIGHTHS = (32, 16, 8, 8, 4, 4, 2)
SUB_FRAME_FINAL = 1
SUB_SHIFTS = {S4: 5, S2: 4, S1: 3, SX: 3, STA: 2, STB: 2, SQ: 1}

# capacitors bit-cycled after each measured one, final decision not included
MEASURED_CAPS = {
    C3: (C4, C5, C6, S4, S2, S1, STA, STB, SQ),
    C2: (C3, C4, C5, C6, C7, S4, S2, S1, STA, STB, SQ),
    C1: (C2, C3, C4, C5, C6, C7, S4, S2, S1, STA, STB, SQ),
}
DEFERRED = 7                # C3 P decisions from S4 on, final included
DIVIDE_STEPS = 10           # quotient bits of the sub unit divider
CONVERSION_CAPS = (C1, C2, C3, C4, C5, C6, C7, S4, S2, S1)

# PRECHARGE CYCLES OF THE CALIBRATION FRAMES
# offset A and B, sub-DAC P and N, then C3, C2 and C1, P and N
PRECHARGE_CYCLES = (2, 2, 2, 2, 1, 1, 1, 1, 1, 1)
CLOCK_HZ = 104e6

# MEASUREMENT RECORDS
RAMP_SAMPLES = 2**20
RAMP_SPAN_V = 1.06          # beyond full scale on either side, so both end codes fill
SINE_SAMPLES = 8192
SINE_CYCLES = 4093          # prime, 3.997 MHz at 8 MS/s
SINE_DBFS = -0.5
SAMPLE_RATE = 8e6
DEFAULT_SEED = 1

NOISE_NOTE = "note: comparator noise is an estimate from .noise of the preamplifier with the latch as load"

# SUB-DAC WEIGHT WITHOUT PARASITICS
# The bridge plates of dac_array, grown by the PDK's 0.15 um on each drawn
# side, in series with the sub-DAC capacitors at the controller's ratios.
UNIT_SIDE_UM = 3.16
BRIDGE_SIDES_UM = (3.16, 2.015)
MIM_GROWTH_UM = 0.15
BRIDGE_CU = sum(((side + MIM_GROWTH_UM) / (UNIT_SIDE_UM + MIM_GROWTH_UM)) ** 2 for side in BRIDGE_SIDES_UM)
SUB_DAC_UNITS = 8
SUB_DAC_IDEAL_CU = SUB_DAC_UNITS * BRIDGE_CU / (BRIDGE_CU + sum(SUB_UNITS))

EFFECTS = ("capacitor_errors", "bridge_parasitic", "top_plate_charge", "ktc", "sampling_distortion",
           "comparator_noise", "comparator_offset", "precharge_residue")
WITHOUT_VARIABLE = "MODEL_WITHOUT"

LINEARITY_FILE = "model_linearity.csv"
SPECTRUM_FILE = "model_spectrum.csv"


# ANALOG FRONT END

# TOP PLATES
# Each sample's two top plates travel as one complex number: the difference
# in the real part and the common mode's departure from 0.9 V in the
# imaginary part. The controller's arithmetic passes it through unchanged,
# and the charge curves need each plate's own voltage.

def plates(top):
    top = np.asarray(top, dtype=complex)
    common_mode = VCM + top.imag
    return common_mode + top.real / 2, common_mode - top.real / 2


def joined(plate_p, plate_n):
    return (plate_p - plate_n) + 1j * (0.5 * (plate_p + plate_n) - VCM)


def extended(curve):
    """Charge curve with straight ends one volt beyond its sweep."""
    volts, charge = (np.asarray(values, dtype=float) for values in curve)
    low_slope = (charge[1] - charge[0]) / (volts[1] - volts[0])
    high_slope = (charge[-1] - charge[-2]) / (volts[-1] - volts[-2])
    return (np.concatenate([[volts[0] - 1.0], volts, [volts[-1] + 1.0]]),
            np.concatenate([[charge[0] - low_slope], charge, [charge[-1] + high_slope]]))


@dataclass
class FrontEnd:
    """Arrays, sampling and comparator of one corner and mismatch sample, in volts."""
    steps_p: np.ndarray                  # differential step per lowered P capacitor from 0.9 V, fraction of vref
    steps_n: np.ndarray
    vref: float = 1.0
    charge_p: tuple = None               # top-plate charge against voltage, capacitance 1 at 0.9 V; None is linear
    charge_n: tuple = None
    offset_v: float = 0.0                # comparator, referred to its input at trim 32
    trim_step_v: float = 0.9e-3
    noise_v: float = 0.0                 # comparator rms, an estimate from .noise
    noise_cal_v: float = None            # comparator rms in calibration frames, noise_v if None
    ktc_v: float = 0.0                   # sampled rms per side
    tau_p: tuple = (0.0,)                # tracking time constant against (v - VCM), s
    tau_n: tuple = (0.0,)
    held_error: tuple = (0.0,)           # held minus input difference against the input difference, V
    precharge_v: tuple = ()              # top-plate difference at the start of each calibration frame
    rng: np.random.Generator = field(default_factory=lambda: np.random.default_rng(DEFAULT_SEED))

    def quiet(self):
        """The same front end without noise, for DC codes."""
        return dataclasses.replace(self, noise_v=0.0, noise_cal_v=0.0, ktc_v=0.0)

    def calibrating(self):
        """The same front end with the comparator noise of calibration frames, sharing its generator."""
        noise = self.noise_v if self.noise_cal_v is None else self.noise_cal_v
        return dataclasses.replace(self, noise_v=noise)

    def sample(self, difference_v, slope_v_per_s=None):
        """Held top-plate difference for each input, with tracking error, the error left
        when the gates open, and kT/C."""
        difference = np.asarray(difference_v, dtype=float)
        slope = np.zeros_like(difference) if slope_v_per_s is None else np.asarray(slope_v_per_s, dtype=float)
        held = np.polynomial.polynomial.polyval(difference, self.held_error)
        for sign, tau in ((1.0, self.tau_p), (-1.0, self.tau_n)):
            pin = VCM + sign * difference / 2
            lag = np.polynomial.polynomial.polyval(pin - VCM, tau) * sign * slope / 2
            held += sign * (pin - lag)
        return held + self.sampled_noise(difference.shape)

    def sampled_noise(self, shape):
        if self.ktc_v == 0.0:
            return np.zeros(shape)
        return self.rng.normal(0.0, math.sqrt(2.0) * self.ktc_v, shape)

    def frame_start(self, frame):
        """Top-plate difference sampled at the start of calibration frame `frame`, counted from offset A."""
        residue = self.precharge_v[frame] if frame < len(self.precharge_v) else 0.0
        return self.sampled_noise(1) + residue

    def seen(self, top, trim):
        """Top-plate difference as the comparator sees it, offset and trim included, noise not."""
        return np.real(top) + self.offset_v - (trim - TRIM_RESET) * self.trim_step_v

    def decide(self, top, trim):
        """Comparator decisions, True where the P top plate is the higher."""
        seen = self.seen(top, trim)
        if self.noise_v > 0.0:
            seen = seen + self.rng.normal(0.0, self.noise_v, np.shape(top))
        return seen > 0.0

    def fall(self, plate, curve, step):
        """Plate voltage after lowering a capacitor whose step from 0.9 V is `step` (fraction of vref)."""
        if curve is None:
            return plate - self.vref * step
        volts, charge = extended(curve)
        moved = -np.interp(VCM - self.vref * step, volts, charge)
        return np.interp(np.interp(plate, volts, charge) - moved, charge, volts)

    def lower(self, top, comp, cap):
        """Lower capacitor `cap` on the higher side."""
        plate_p, plate_n = plates(top)
        fallen_p = self.fall(plate_p, self.charge_p, self.steps_p[cap])
        fallen_n = self.fall(plate_n, self.charge_n, self.steps_n[cap])
        return joined(np.where(comp, fallen_p, plate_p), np.where(comp, plate_n, fallen_n))

    def lower_one(self, top, cap, on_p):
        return self.lower(top, np.full(np.shape(top), on_p), cap)

    def code_lsb_v(self):
        """One code LSB at the top plates, from the step of C7, which the code unit is anchored to."""
        return self.vref * 0.5 * (self.steps_p[C7] + self.steps_n[C7]) / UNIT_LSB


def nominal_front_end(sub_unit_lsb=RESET_WEIGHTS["sub"] / 256, **options):
    """Front end of ideal capacitors: one main unit is 83/16 LSB, one sub unit 0.6875 LSB."""
    vref = options.pop("vref", 1.0)
    unit = UNIT_LSB * LSB_V / vref
    sub = sub_unit_lsb * LSB_V / vref
    steps = np.array([units * unit for units in MAIN_UNITS] + [units * sub for units in SUB_UNITS])
    return FrontEnd(steps_p=steps.copy(), steps_n=steps.copy(), vref=vref, **options)


# CONTROLLER

class Controller:
    """Frame-level copy of rtl/sar_controller.sv, with its registers and integer arithmetic."""

    def __init__(self):
        self.weight_c1 = RESET_WEIGHTS["c1"]
        self.weight_c2 = RESET_WEIGHTS["c2"]
        self.weight_c3 = RESET_WEIGHTS["c3"]
        self.weight_sub = RESET_WEIGHTS["sub"]
        self.code_bias = CODE_BIAS
        self.trim = TRIM_RESET
        self.cal_fault = False
        self.frames = []                 # extract.Frame of each calibration frame, in order

    # weights in 1/2048 LSB
    def weight(self, cap):
        main = {C1: self.weight_c1, C2: self.weight_c2, C3: self.weight_c3,
                C4: WEIGHT_C4_C7[0], C5: WEIGHT_C4_C7[1], C6: WEIGHT_C4_C7[2], C7: WEIGHT_C4_C7[3]}
        if cap in main:
            return main[cap] << MAIN_SHIFT
        return self.weight_sub << SUB_SHIFTS[cap]

    def final_weight(self, last_cap):
        return self.weight_sub << 2 if last_cap == S1 else self.weight_sub

    def check_saturation(self, decisions):
        stacked = np.array(decisions)
        if np.all(stacked) or not np.any(stacked):
            self.cal_fault = True

    # FRAMES
    def bit_cycle(self, analog, top, caps, magnitudes, final, start):
        """Decide each cap in turn, then the final decision. Returns sums and decisions."""
        total = np.full(np.shape(top), start, dtype=np.int64)
        decisions = []
        for cap, magnitude in zip(caps, magnitudes):
            comp = analog.decide(top, self.trim)
            top = analog.lower(top, comp, cap)
            total += np.where(comp, magnitude, -magnitude)
            decisions.append(comp)
        comp = analog.decide(top, self.trim)
        total += np.where(comp, final, -final)
        decisions.append(comp)
        return total, decisions

    def trim_frame(self, analog):
        trim = 1 << 5
        decisions = []
        for bit in range(5, -1, -1):
            self.trim = trim
            comp = bool(analog.decide(np.zeros(1), trim)[0])
            decisions.append(comp)
            trim = (trim & ~(1 << bit)) | (int(comp) << bit)
            if bit:
                trim |= 1 << (bit - 1)
        self.trim = trim
        self.check_saturation(decisions)

    def record_frame(self, caps, decisions, target=None, on_p=True):
        lowered = {True: [], False: []}
        if target is not None:
            lowered[on_p].append(target)
        for cap, comp in zip(caps, decisions):
            lowered[bool(comp[0])].append(cap)
        self.frames.append(extract.Frame(precharge_cycles=PRECHARGE_CYCLES[len(self.frames)],
                                         lowered_p=tuple(sorted(lowered[True])),
                                         lowered_n=tuple(sorted(lowered[False]))))

    def offset_frame(self, analog):
        top = analog.frame_start(len(self.frames))
        caps = CONVERSION_CAPS
        _, decisions = self.bit_cycle(analog, top, caps, [self.weight(cap) for cap in caps],
                                      self.final_weight(S1), 0)
        self.check_saturation(decisions)
        self.record_frame(caps, decisions)
        return [bool(comp[0]) for comp in decisions]

    def measure_frame(self, analog, target, on_p, caps, magnitudes, final, start):
        top = analog.lower_one(analog.frame_start(len(self.frames)), target, on_p)
        total, decisions = self.bit_cycle(analog, top, caps, magnitudes, final, start)
        self.check_saturation(decisions)
        self.record_frame(caps, decisions, target, on_p)
        return int(total[0]), [bool(comp[0]) for comp in decisions]

    def sub_frames(self, analog):
        """P and N frames of the sub-DAC against C7, in eighth sub units."""
        results = []
        for on_p in (True, False):
            total, _ = self.measure_frame(analog, C7, on_p, SUB_FRAME_CAPS, SUB_FRAME_EIGHTHS,
                                          SUB_FRAME_FINAL, 0)
            results.append(total)
        return results

    def divide(self, results):
        """Restoring divider: the sub unit is 64 x 332 / M in 1/256 LSB, rounded."""
        difference = results[1] - results[0]
        divisor = 2 * (difference & 0xFF) if difference > 0 else 2
        quotient = (SUB_DIVIDEND + divisor // 2) // divisor
        if quotient >= 1 << DIVIDE_STEPS:
            self.cal_fault = True
            quotient = (1 << DIVIDE_STEPS) - 1
        self.weight_sub = quotient

    def stored_weight(self, sum_p, sum_n):
        rounded = (sum_n - sum_p) >> (MAIN_SHIFT + 1)
        return min(max(rounded, 0), (1 << WEIGHT_WIDTH) - 1)

    def measure_main(self, analog, target):
        """P and N frames of one main capacitor, as the weight stored from them."""
        caps = MEASURED_CAPS[target]
        magnitudes = [self.weight(cap) for cap in caps]
        sum_p, _ = self.measure_frame(analog, target, True, caps, magnitudes, self.final_weight(SQ), 0)
        sum_n, _ = self.measure_frame(analog, target, False, caps, magnitudes, self.final_weight(SQ),
                                      WEIGHT_ROUND)
        return self.stored_weight(sum_p, sum_n)

    def replay(self, sum_p, decisions):
        weights = [self.weight_sub << shift for shift in (5, 4, 3, 2, 2, 1, 0)]
        for comp, magnitude in zip(decisions[-DEFERRED:], weights):
            sum_p += magnitude if comp else -magnitude
        return sum_p

    def decode_offset(self, offset_a, offset_b):
        bias = CODE_BIAS
        weights = [self.weight(cap) for cap in CONVERSION_CAPS] + [self.final_weight(S1)]
        for bit_a, bit_b, magnitude in zip(offset_a, offset_b, weights):
            if bit_a == bit_b:
                bias += -magnitude if bit_a else magnitude
        self.code_bias = bias

    def calibrate(self, analog):
        self.frames = []

        # The trim search and the measurement frames run with the preamp in
        # its quiet setting, the offset frames in its conversion setting.
        quiet = analog.calibrating()
        self.trim_frame(quiet)
        offset_a = self.offset_frame(analog)
        offset_b = self.offset_frame(analog)
        analog = quiet
        sub_results = self.sub_frames(analog)

        # C3 P decides its sub-DAC while the divider still runs, so those
        # decisions weigh nothing in the frame and are added afterwards
        caps = MEASURED_CAPS[C3]
        magnitudes = [self.weight(cap) if cap < S4 else 0 for cap in caps]
        sum_p, decisions = self.measure_frame(analog, C3, True, caps, magnitudes, 0, 0)
        self.divide(sub_results)
        sum_p = self.replay(sum_p, decisions)
        sum_n, _ = self.measure_frame(analog, C3, False, caps, [self.weight(cap) for cap in caps],
                                      self.final_weight(SQ), WEIGHT_ROUND)
        self.weight_c3 = self.stored_weight(sum_p, sum_n)

        self.weight_c2 = self.measure_main(analog, C2)
        self.weight_c1 = self.measure_main(analog, C1)
        self.decode_offset(offset_a, offset_b)

    # CONVERSION
    def convert_sums(self, analog, held):
        caps = CONVERSION_CAPS
        total, _ = self.bit_cycle(analog, held, caps, [self.weight(cap) for cap in caps],
                                  self.final_weight(S1), 0)
        return total

    def correct(self, sums):
        fine = sums + self.code_bias
        return np.clip(fine >> SUM_FRACTION, 0, CODES - 1)

    def fine(self, analog, held):
        """Code as a real number before the final rounding, not clipped (fine_of)."""
        top = held
        decisions = []
        for cap in CONVERSION_CAPS:
            comp = analog.decide(top, self.trim)
            top = analog.lower(top, comp, cap)
            decisions.append(comp)
        return self.fine_of(decisions, np.real(top), analog.code_lsb_v())

    def fine_of(self, decisions, residual_v, lsb_v):
        """Fine code from the first ten decisions (True where the P side was lowered) and the
        top-plate difference that the last decision sees.

        The comparator offset is taken as the one that the calibration decoded, so it drops out:
        the code bias is the reset value, and the residual is not shifted.
        """
        total = np.zeros(np.shape(residual_v), dtype=np.int64)
        for cap, comp in zip(CONVERSION_CAPS, decisions):
            total += np.where(comp, self.weight(cap), -self.weight(cap))
        return (total + CODE_BIAS) / (1 << SUM_FRACTION) + np.asarray(residual_v) / lsb_v

    def convert(self, analog, held):
        return self.correct(self.convert_sums(analog, held))


# CONVERTER

class Converter:
    def __init__(self, analog, calibrated=True):
        self.analog = analog
        self.controller = Controller()
        if calibrated:
            self.controller.calibrate(analog)

    def codes(self, difference_v, slope_v_per_s=None):
        held = self.analog.sample(difference_v, slope_v_per_s)
        return self.controller.convert(self.analog, held)

    def fine_codes(self, difference_v, slope_v_per_s=None):
        return self.controller.fine(self.analog, self.analog.sample(difference_v, slope_v_per_s))

    def registers(self):
        control = self.controller
        scale = 1 << WEIGHT_FRACTION
        return {"weight_c1_lsb": control.weight_c1 / scale, "weight_c2_lsb": control.weight_c2 / scale,
                "weight_c3_lsb": control.weight_c3 / scale,
                "weight_sub_lsb": control.weight_sub / (1 << SUB_FRACTION),
                "code_bias_lsb": control.code_bias / (1 << SUM_FRACTION), "trim": control.trim,
                "cal_fault": int(control.cal_fault)}


def ramp_inputs(samples=RAMP_SAMPLES, span=RAMP_SPAN_V):
    return -span + 2 * span * (np.arange(samples) + 0.5) / samples


def sine_inputs(samples=SINE_SAMPLES, cycles=SINE_CYCLES, dbfs=SINE_DBFS, rate=SAMPLE_RATE):
    amplitude = 1.0 * 10 ** (dbfs / 20)
    omega = 2 * math.pi * cycles / samples * rate
    moments = np.arange(samples) / rate
    return amplitude * np.sin(omega * moments), amplitude * omega * np.cos(omega * moments)


def true_weights(analog):
    """C1 to C3 and the sub unit in LSB, on the code scale that C7 sets, mean of both sides."""
    steps = (np.asarray(analog.steps_p) + np.asarray(analog.steps_n)) / 2
    lsb = steps[C7] / UNIT_LSB
    return {"c1": steps[C1] / lsb, "c2": steps[C2] / lsb, "c3": steps[C3] / lsb, "sub_unit": steps[S1] / lsb}


def ideal_linearity(analog):
    """Ramp linearity of whole-unit capacitors with this front end's sub unit, weights stored exactly.

    What is left is the code grid of the sub unit alone.
    """
    sub_unit = true_weights(analog)["sub_unit"]
    converter = Converter(nominal_front_end(sub_unit_lsb=sub_unit, vref=analog.vref), calibrated=False)
    converter.controller.weight_sub = round(sub_unit * (1 << SUB_FRACTION))
    return spectrum.ramp_linearity(converter.codes(ramp_inputs()))


def weight_errors(converter):
    """Stored minus true weight of C1 to C3 and the sub unit, LSB."""
    truth = true_weights(converter.analog)
    registers = converter.registers()
    return {"%s_error_lsb" % name: registers["weight_%s_lsb" % ("sub" if name == "sub_unit" else name)] - value
            for name, value in truth.items()}


@dataclass
class Measurement:
    raw: spectrum.Linearity              # before calibration, reset weights
    linearity: spectrum.Linearity        # after calibration
    ideal: spectrum.Linearity
    tone_codes: np.ndarray               # calibrated
    dynamic: spectrum.Spectrum
    converter: Converter


def measure_front_end(analog):
    """Ramp before and after calibration, ideal-array ramp and the tone, in the order that draws the noise."""
    raw = spectrum.ramp_linearity(Converter(analog, calibrated=False).codes(ramp_inputs()))
    ideal = ideal_linearity(analog)
    converter = Converter(analog)
    linearity = spectrum.ramp_linearity(converter.codes(ramp_inputs()))
    tone, slope = sine_inputs()
    tone_codes = converter.codes(tone, slope)
    dynamic = spectrum.sine_spectrum(tone_codes, cycles=SINE_CYCLES)
    return Measurement(raw=raw, linearity=linearity, ideal=ideal, tone_codes=tone_codes, dynamic=dynamic,
                       converter=converter)


def figures(analog):
    """DNL after and before calibration, missing codes, INL and SNDR of one front end."""
    return summary(measure_front_end(analog))


def summary(measured):
    raw, linearity, ideal = measured.raw, measured.linearity, measured.ideal
    dynamic, converter = measured.dynamic, measured.converter
    return {
        "dnl_lsb": linearity.dnl_worst,
        "dnl_raw_lsb": raw.dnl_worst,
        "missing_codes": linearity.missing + linearity.unreached,
        "inl_lsb": linearity.inl_worst,
        "sndr_db": dynamic.sndr_db,
    }, {"sfdr_db": dynamic.sfdr_db, "enob": dynamic.enob, "raw_missing_codes": raw.missing + raw.unreached,
        "inner_missing_codes": linearity.missing, "lowest_code": linearity.lowest,
        "highest_code": linearity.highest, "dnl_ideal_lsb": ideal.dnl_worst,
        **weight_errors(converter), **converter.registers()}


# RECORDS

def spectrum_dbfs(codes, bits=spectrum.BITS):
    """Power of every bin 0 to N/2 in dB below a full-scale sine, as sine_spectrum weighs the bins.

    Bin 0 is NaN because the mean is removed.
    """
    record = spectrum.checked_codes(codes, bits, spectrum.MIN_FFT_LENGTH).astype(float)
    length = record.size
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    if length % 2 == 0:
        power[-1] *= 0.5
    full_scale = (2**bits / 2 * length / 2) ** 2
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(power / full_scale)
    dbfs[0] = np.nan
    return dbfs


def write_linearity(path, calibrated, uncalibrated, label):
    columns = [calibrated.dnl, calibrated.inl, uncalibrated.dnl, uncalibrated.inl]
    if any(np.shape(column) != (CODES,) for column in columns):
        raise SpectrumError("the linearity does not hold one figure per code")
    with open(path, "w") as record:
        record.write("# generated by python -m newsar.model, %s; DNL and INL in LSB from the ramp histogram, "
                     "nan for the two end codes and any code beyond them, which hold no figure\n" % label)
        record.write("code,dnl_calibrated_lsb,inl_calibrated_lsb,dnl_uncalibrated_lsb,inl_uncalibrated_lsb\n")
        for code in range(CODES):
            # rounded first and added to zero, so that -0.00001 is written as 0.0000
            record.write("%d,%s\n" % (code, ",".join("%.4f" % (round(column[code], 4) + 0.0) for column in columns)))


def write_spectrum(path, codes, label, rate=SAMPLE_RATE):
    dbfs = spectrum_dbfs(codes)
    length = len(codes)
    with open(path, "w") as record:
        record.write("# generated by python -m newsar.model, %s; calibrated codes of the %.1f dBFS tone in bin %d "
                     "of %d, rectangular window, bin 0 nan because the mean is removed\n"
                     % (label, SINE_DBFS, SINE_CYCLES, length))
        record.write("bin,frequency_hz,power_dbfs\n")
        for index, value in enumerate(dbfs):
            record.write("%d,%.0f,%.1f\n" % (index, index * rate / length, value))


# EFFECTS
# Each takes its block results and returns front-end fields. Switched off, an
# effect gives the ideal value of those fields.

class EffectError(ValueError):
    """Name of an effect that the model does not have."""


def main_unit(array):
    """Mean step of one main unit over both arrays, fraction of vref."""
    total = float(np.sum(array.steps_p[:S4]) + np.sum(array.steps_n[:S4]))
    return total / (2 * sum(MAIN_UNITS))


def sub_dac_cu(array):
    """Weight of the eight-unit sub-DAC (S4, S2, S1, SX) through the bridge, in main units, mean of both arrays."""
    total = float(np.sum(array.steps_p[S4:SX + 1]) + np.sum(array.steps_n[S4:SX + 1]))
    return total / (2 * main_unit(array))


def capacitor_errors(array, on=True):
    """The extracted step of every capacitor, or the design's ratios on the extracted unit and sub-DAC weight."""
    if on:
        return {"steps_p": array.steps_p, "steps_n": array.steps_n}
    sub_unit = sub_dac_cu(array) / SUB_DAC_UNITS
    steps = main_unit(array) * np.array(list(MAIN_UNITS) + [units * sub_unit for units in SUB_UNITS])
    return {"steps_p": steps.copy(), "steps_n": steps.copy()}


def bridge_parasitic(array, steps, on=True):
    """Sub-DAC steps as extracted, or scaled to the sub-DAC weight of the bridge without parasitics."""
    if on:
        return steps
    scale = SUB_DAC_IDEAL_CU / sub_dac_cu(array)
    scaled = {}
    for name in ("steps_p", "steps_n"):
        values = np.array(steps[name], dtype=float)
        values[S4:] *= scale
        scaled[name] = values
    return scaled


def top_plate_charge(array, on=True):
    """Charge curves of both top plates, or plates of constant capacitance that take every step as read at 0.9 V."""
    if on:
        return {"charge_p": array.charge_p, "charge_n": array.charge_n}
    return {"charge_p": None, "charge_n": None}


def ktc(array, on=True):
    capacitance = 0.5 * (array.top_capacitance_p + array.top_capacitance_n)
    return {"ktc_v": extract.ktc_rms_v(capacitance, temperature_c()) if on else 0.0}


def sampling_distortion(tracking, on=True):
    """Tracking time constants and the held-error fit of the sampling switches, or ideal sampling."""
    if on:
        return {"tau_p": tracking.tau_p, "tau_n": tracking.tau_n, "held_error": tracking.held_error}
    return {"tau_p": (0.0,), "tau_n": (0.0,), "held_error": (0.0,)}


def comparator_noise(comparator, on=True):
    """Comparator rms noise in conversion and in calibration frames, an estimate from .noise."""
    if on:
        return {"noise_v": comparator.noise_v, "noise_cal_v": comparator.noise_cal_v}
    return {"noise_v": 0.0, "noise_cal_v": 0.0}


def comparator_offset(comparator, on=True):
    """Input offset at trim 32, or none. The trim step is kept, so the trim search still runs."""
    return {"offset_v": comparator.offset_v if on else 0.0, "trim_step_v": comparator.trim_step_v}


def precharge_residue(residues, on=True):
    """Top-plate difference at the start of each calibration frame from the precharge deck, or none."""
    return {"precharge_v": tuple(residues) if on and residues is not None else ()}


def precharge_frames(analog):
    """The calibration frames of this front end with ideal precharge and noise off, as the deck replays them."""
    controller = Controller()
    controller.calibrate(dataclasses.replace(analog.quiet(), precharge_v=()))
    return controller.frames


def with_precharge(analog, run_dir, period=1.0 / CLOCK_HZ, label=""):
    """The same front end with the precharge residues that the deck gives for its own calibration frames."""
    residues = extract.precharge_residues(run_dir, precharge_frames(analog), period, label)
    return dataclasses.replace(analog, **precharge_residue(residues))


def effects_off(names):
    """Checked set of effect names, from option values or a list separated by commas or spaces."""
    off = set()
    for entry in [names] if isinstance(names, str) else names:
        for name in entry.replace(",", " ").split():
            if name not in EFFECTS:
                raise EffectError("%s is no effect of the model, which has %s" % (name, ", ".join(EFFECTS)))
            off.add(name)
    return off


# FROM BLOCK SIMULATIONS

def temperature_c():
    return float(os.environ.get("SIGNOFF_TEMP", "27"))


def clock_hz():
    return float(os.environ.get("SIGNOFF_FCLK") or CLOCK_HZ)


def front_end(array, tracking=None, comparator=None, vref=1.0, seed=DEFAULT_SEED, without=(), precharge=None):
    """Front end of one corner and sample. Effects named in `without` take their ideal values.

    `precharge` holds the residue of each calibration frame (with_precharge runs the deck).
    """
    off = effects_off(without)
    options = {"vref": vref, "rng": np.random.default_rng(seed)}
    steps = capacitor_errors(array, "capacitor_errors" not in off)
    options.update(bridge_parasitic(array, steps, "bridge_parasitic" not in off))
    options.update(top_plate_charge(array, "top_plate_charge" not in off))
    if tracking is not None:
        options.update(sampling_distortion(tracking, "sampling_distortion" not in off))
        options.update(ktc(array, "ktc" not in off))
    if comparator is not None:
        options.update(comparator_noise(comparator, "comparator_noise" not in off))
        options.update(comparator_offset(comparator, "comparator_offset" not in off))
    options.update(precharge_residue(precharge, "precharge_residue" not in off))
    return FrontEnd(**options)


def dc_codes(array, vref, inputs_v, tracking=None, comparator=None):
    """Model codes with noise off, calibration included, for differential DC inputs in volts,
    from the block results of one corner."""
    converter = Converter(front_end(array, tracking, comparator, vref).quiet())
    return [int(code) for code in converter.codes(np.asarray(inputs_v, dtype=float))]


def dc_fine_codes(array, vref, inputs_v, tracking=None, comparator=None):
    """The codes of dc_codes as real numbers before the final rounding (Controller.fine)."""
    converter = Converter(front_end(array, tracking, comparator, vref).quiet())
    return [float(value) for value in converter.fine_codes(np.asarray(inputs_v, dtype=float))]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m newsar.model",
                                     description="Model figures of one corner and sample from block simulations.")
    parser.add_argument("--without", action="append", default=[], metavar="EFFECT",
                        help="take the ideal value of this effect, repeatable: %s. $%s adds more, separated "
                             "by commas or spaces" % (", ".join(EFFECTS), WITHOUT_VARIABLE))
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in STUDIES:
        try:
            return STUDIES[argv[0]](argv[1:])
        except (MeasurementError, OSError) as failure:
            print("model: %s" % failure, file=sys.stderr)
            return 1
    options = arguments(argv)
    try:
        off = effects_off(options.without + [os.environ.get(WITHOUT_VARIABLE, "")])
    except EffectError as unknown:
        print("model: %s" % unknown, file=sys.stderr)
        return 2
    try:
        run_dir, header, netlist = measure.signoff_paths()
    except MeasurementError as missing:
        print("model: %s" % missing, file=sys.stderr)
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or DEFAULT_SEED)
    on = [name for name in EFFECTS if name not in off]
    without = [name for name in EFFECTS if name in off]
    label = "corner %s, sample %d" % (os.environ.get("SIGNOFF_CORNER", "unnamed"), seed)
    if without:
        label += ", without %s" % " ".join(without)

    start = time.monotonic()
    try:
        vref = extract.header_parameter(header, "vref")
        array, tracking, comparator = extract.extract_all(run_dir, header, netlist, vref)
        analog = front_end(array, tracking, comparator, vref, seed, off)
        if "precharge_residue" not in off:
            analog = with_precharge(analog, run_dir, 1.0 / clock_hz(), ", " + label)
        measured = measure_front_end(analog)
        locked, extra = summary(measured)
        write_linearity(run_dir / LINEARITY_FILE, measured.linearity, measured.raw, label)
        write_spectrum(run_dir / SPECTRUM_FILE, measured.tone_codes, label)
    except (MeasurementError, SpectrumError, OSError) as failure:
        print("model: %s" % failure, file=sys.stderr)
        return 1

    for name, value in locked.items():
        if not math.isfinite(value):
            print("model: %s is not finite" % name, file=sys.stderr)
            return 1
    print("dnl_lsb = %.4f" % locked["dnl_lsb"])
    print("dnl_raw_lsb = %.4f" % locked["dnl_raw_lsb"])
    print("missing_codes = %d" % locked["missing_codes"])
    print("inl_lsb = %.4f" % locked["inl_lsb"])
    print("sndr_db = %.3f" % locked["sndr_db"])
    print("note: model effects on: %s" % (", ".join(on) or "none"))
    if without:
        print("note: model effects off, at their ideal values: %s" % ", ".join(without))
    if "comparator_noise" not in off:
        print(NOISE_NOTE)

    # the rest goes to the log only
    details = {
        "comparator_noise_mv": 1e3 * comparator.noise_v,
        "comparator_noise_cal_mv": 1e3 * analog.calibrating().noise_v,
        "comparator_offset_mv": 1e3 * comparator.offset_v,
        "trim_step_mv": 1e3 * comparator.trim_step_v,
        "top_capacitance_ff": 1e15 * 0.5 * (array.top_capacitance_p + array.top_capacitance_n),
        "ktc_uv": 1e6 * analog.ktc_v,
        "track_hd2_dbc": tracking.hd2_dbc,
        "track_hd3_dbc": tracking.hd3_dbc,
        "sub_unit_of_c7": float(np.mean(array.steps_p[S1:SX + 1] / array.steps_p[C7])),
        "sub_dac_cu": sub_dac_cu(array),
        "sub_dac_ideal_cu": SUB_DAC_IDEAL_CU,
        "seconds": time.monotonic() - start,
        **extra,
    }
    for name, value in details.items():
        print("model: %s = %.6g" % (name, value), file=sys.stderr)
    with open(run_dir / "model_details.txt", "w") as record:
        for name, value in {**locked, **details}.items():
            record.write("%s = %.6g\n" % (name, value))
        record.write("steps_p = %s\n" % " ".join("%.6g" % value for value in array.steps_p))
        record.write("steps_n = %s\n" % " ".join("%.6g" % value for value in array.steps_n))
        record.write("precharge_mv = %s\n" % (" ".join("%.4f" % (1e3 * value) for value in analog.precharge_v)
                                                or "none"))
        record.write("effects_on = %s\n" % (" ".join(on) or "none"))
        record.write("effects_off = %s\n" % (" ".join(without) or "none"))
    return 0


# SUB-DAC WEIGHT AND SEED STUDIES
# Outside CI. Both re-use the controller and the ramp of the model bench; the
# seed study reads the block results that a model run left in its folders.

SWEEP_CU = tuple(round(1.0 + 0.005 * step, 3) for step in range(21))
STUDY_SEEDS = 20
DNL_LIMIT_LSB = 0.7
STUDY_TARGET_LSB = 0.6


def stored_exactly(converter):
    """Store the true C1 to C3 and sub unit on the register grids, in place of calibration."""
    truth = true_weights(converter.analog)
    control = converter.controller
    control.weight_c1, control.weight_c2, control.weight_c3 = (
        round(truth[name] * (1 << WEIGHT_FRACTION)) for name in ("c1", "c2", "c3"))
    control.weight_sub = round(truth["sub_unit"] * (1 << SUB_FRACTION))
    return converter


def with_sub_dac(analog, weight_cu):
    """The same front end with its sub-DAC steps scaled to `weight_cu` main units."""
    array = extract.Array(steps_p=analog.steps_p, steps_n=analog.steps_n, top_capacitance_p=1.0,
                          top_capacitance_n=1.0)
    return scaled_sub_dac(analog, weight_cu / sub_dac_cu(array))


def scaled_sub_dac(array, scale):
    """Front end or array with its sub-DAC steps times `scale`."""
    steps = {}
    for name in ("steps_p", "steps_n"):
        values = np.array(getattr(array, name), dtype=float)
        values[S4:] *= scale
        steps[name] = values
    return dataclasses.replace(array, **steps)


def calibrated_dnl(analog):
    linearity = spectrum.ramp_linearity(Converter(analog).codes(ramp_inputs()))
    return linearity.dnl_worst, linearity.missing + linearity.unreached


def worst_codes(linearity, count=3):
    dnl = np.nan_to_num(np.abs(linearity.dnl))
    return [int(code) for code in np.argsort(dnl)[::-1][:count]]


def read_block_results(run_dir):
    """Array, tracking, comparator and vref of one finished model run, from the files it left."""
    run_dir = Path(run_dir)
    logs = {name: (run_dir / (name + ".log")).read_text(errors="replace") for name in extract.BLOCKS}
    header = run_dir / "header.spice"
    vref = extract.header_parameter(header, "vref")
    temperature = re.search(r"^\.temp\s+(\S+)", header.read_text(), flags=re.MULTILINE)
    if not temperature:
        raise MeasurementError("%s sets no temperature" % header)
    return extract.read_all(run_dir, vref, logs) + (vref, float(temperature.group(1)))


def sweep(argv):
    parser = argparse.ArgumentParser(prog="python3 -m newsar.model sweep",
                                     description="Worst DNL against the sub-DAC weight, stored exactly and "
                                                 "after calibration with several noise seeds.")
    parser.add_argument("--run", help="folder of a finished model run whose block results are used, "
                                      "sub-DAC scaled; nominal capacitors if left out")
    parser.add_argument("--seeds", type=int, default=STUDY_SEEDS)
    # defaults from the tt model run of the 1.07 Cu bridge, sample 1
    parser.add_argument("--noise-mv", type=float, default=0.27, help="comparator rms in conversion, nominal only")
    parser.add_argument("--noise-cal-mv", type=float, default=0.18, help="comparator rms in calibration frames, "
                                                                         "nominal only")
    parser.add_argument("--ktc-uv", type=float, default=42.0, help="sampled rms per side, nominal only")
    options = parser.parse_args(argv)

    if options.run:
        array, tracking, comparator, vref, temperature = read_block_results(options.run)
        os.environ["SIGNOFF_TEMP"] = "%g" % temperature
        base = front_end(array, tracking, comparator, vref)
        source = "block results of %s" % options.run
    else:
        base = nominal_front_end(noise_v=options.noise_mv * 1e-3, noise_cal_v=options.noise_cal_mv * 1e-3,
                                 ktc_v=options.ktc_uv * 1e-6)
        source = ("nominal capacitors, comparator %.2f mV (calibration %.2f mV), kT/C %.0f uV"
                  % (options.noise_mv, options.noise_cal_mv, options.ktc_uv))
    print("# %s, %d seeds a point" % (source, options.seeds))
    print("sub_dac_cu,sub_unit_lsb,dnl_exact_lsb,dnl_median_lsb,dnl_worst_lsb,above_limit,missing_codes")
    for weight in SWEEP_CU:
        analog = with_sub_dac(base, weight)
        sub_unit = true_weights(analog)["sub_unit"]
        exact = stored_exactly(Converter(analog.quiet(), calibrated=False))
        exact_dnl = spectrum.ramp_linearity(exact.codes(ramp_inputs())).dnl_worst
        results = [calibrated_dnl(dataclasses.replace(analog, rng=np.random.default_rng(seed)))
                   for seed in range(1, options.seeds + 1)]
        dnl = np.array([result[0] for result in results])
        missing = sum(result[1] for result in results)
        print("%.3f,%.4f,%.3f,%.3f,%.3f,%d,%d" % (weight, sub_unit, exact_dnl, np.median(dnl), dnl.max(),
                                                  np.count_nonzero(dnl > DNL_LIMIT_LSB), missing), flush=True)
    return 0


def seed_study(argv):
    parser = argparse.ArgumentParser(prog="python3 -m newsar.model seeds",
                                     description="Calibrated DNL and SNDR of finished model runs with other "
                                                 "seeds of the noise generator.")
    parser.add_argument("runs", nargs="+", help="folders of finished model runs, one corner and sample each")
    parser.add_argument("--seeds", type=int, default=STUDY_SEEDS)
    parser.add_argument("--target", type=float, default=STUDY_TARGET_LSB,
                        help="worst DNL in LSB above which the study exits with 1")
    parser.add_argument("--sub-dac-scale", type=float, default=1.0,
                        help="scale the extracted sub-DAC steps by this factor, for another bridge")
    options = parser.parse_args(argv)

    print("run,sub_dac_cu,dnl_ideal_lsb,dnl_worst_lsb,dnl_median_lsb,above_limit,missing_codes,sndr_min_db,"
          "worst_codes")
    overall = []
    for run in options.runs:
        array, tracking, comparator, vref, temperature = read_block_results(run)
        os.environ["SIGNOFF_TEMP"] = "%g" % temperature
        array = scaled_sub_dac(array, options.sub_dac_scale)
        dnl, sndr, missing, worst = [], [], 0, None
        for seed in range(1, options.seeds + 1):
            measured = measure_front_end(front_end(array, tracking, comparator, vref, seed))
            dnl.append(measured.linearity.dnl_worst)
            sndr.append(measured.dynamic.sndr_db)
            missing += measured.linearity.missing + measured.linearity.unreached
            if dnl[-1] >= max(dnl):
                worst = worst_codes(measured.linearity)
                ideal = measured.ideal.dnl_worst
        dnl = np.array(dnl)
        overall.extend(dnl)
        print("%s,%.4f,%.3f,%.3f,%.3f,%d,%d,%.2f,%s" % (run, sub_dac_cu(array), ideal, dnl.max(), np.median(dnl),
                                                       np.count_nonzero(dnl > DNL_LIMIT_LSB), missing, min(sndr),
                                                       " ".join(str(code) for code in worst)), flush=True)
    overall = np.array(overall)
    print("worst DNL %.3f LSB over %d calibrations, %d above %.1f LSB"
          % (overall.max(), overall.size, np.count_nonzero(overall > DNL_LIMIT_LSB), DNL_LIMIT_LSB))
    return 0 if overall.max() <= options.target else 1


STUDIES = {"sweep": sweep, "seeds": seed_study}


if __name__ == "__main__":
    sys.exit(main())
