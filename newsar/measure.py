"""Measurements on converter results: DC error, gain and the ngspice event tables."""

import math
import os
import re
from pathlib import Path

import numpy as np

FULL_SCALE_V = 2.0
CODES = 1024
MID_CODE = 512
LSB_V = FULL_SCALE_V / CODES


class MeasurementError(ValueError):
    """Input that a measurement cannot use."""


# DC ERROR WITH ONE BEST-FIT GAIN

def dc_error(inputs_v, codes, lsb_v=LSB_V, mid_code=MID_CODE):
    """Worst DC error in LSB after one best-fit gain, and that gain.

    The offset stays in the error. The gain is the least-squares slope of
    (code - mid_code) against the ideal code step input/lsb_v.
    """
    inputs = np.asarray(inputs_v, dtype=float)
    outputs = np.asarray(codes, dtype=float)
    if inputs.ndim != 1 or outputs.ndim != 1 or len(inputs) != len(outputs):
        raise MeasurementError("inputs and codes must be equal-length lists")
    if len(inputs) < 2:
        raise MeasurementError("at least two DC points are needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("inputs and codes must be finite numbers")
    if np.any(outputs < 0) or np.any(outputs > CODES - 1) or np.any(outputs != np.round(outputs)):
        raise MeasurementError("codes must be whole numbers from 0 to %d" % (CODES - 1))

    ideal = inputs / lsb_v
    spread = float(np.dot(ideal, ideal))
    if spread == 0.0:
        raise MeasurementError("the inputs do not span any range")
    gain = float(np.dot(outputs - mid_code, ideal)) / spread
    errors = outputs - mid_code - gain * ideal
    return float(np.max(np.abs(errors))), gain


def gain_error_pct(gain):
    return 100.0 * (gain - 1.0)


# NGSPICE EVENT TABLES

_NUMBER = re.compile(r"^[-+]?\d+(\.\d*)?([eE][-+]?\d+)?$")
_STATE = {"0": 0, "1": 1, "U": None, "Z": None}


def parse_eprint(text):
    """Event history of the nodes in one ngspice `eprint` table.

    Returns {node: [(time, level), ...]} with level 0, 1 or None (unknown).
    """
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "**** Results Data ****")
    except StopIteration:
        raise MeasurementError("no eprint table in the text") from None

    position = start + 1
    while position < len(lines) and lines[position].strip() != "Time or Step":
        position += 1
    position += 1
    nodes = []
    while position < len(lines) and lines[position].strip():
        nodes.append(lines[position].strip())
        position += 1
    if not nodes:
        raise MeasurementError("eprint table names no node")

    history = {node: [] for node in nodes}
    for line in lines[position:]:
        fields = line.split()
        if not fields:
            if any(history.values()):
                break
            continue
        if fields[0].startswith("****"):
            break
        if len(fields) != len(nodes) + 1 or not _NUMBER.match(fields[0]):
            raise MeasurementError("garbled eprint row: %r" % line)
        time = float(fields[0])
        for node, field in zip(nodes, fields[1:]):
            level = field[:-1] if len(field) == 2 else None
            if level not in _STATE:
                raise MeasurementError("garbled eprint value %r" % field)
            history[node].append((time, _STATE[level]))
    if not any(history.values()):
        raise MeasurementError("eprint table has no rows")
    return history


def level_at(history, time):
    """Level of one node's event history just after `time`."""
    level = None
    for event_time, event_level in history:
        if event_time > time:
            break
        level = event_level
    return level


def edges(history, level):
    """Times at which one node's event history moves to `level` from the other level."""
    found = []
    previous = None
    for time, value in history:
        if value == level and previous == 1 - level:
            found.append(time)
        previous = value
    return found


def rising_edges(history):
    return edges(history, 1)


def falling_edges(history):
    return edges(history, 0)


def bus_value(histories, names, time):
    """Unsigned value of a bus, names listed from MSB to LSB; None if any bit is unknown."""
    value = 0
    for name in names:
        level = level_at(histories[name], time)
        if level is None:
            return None
        value = 2 * value + level
    return value


# ANALOG WAVEFORMS

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, which repeats the time before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise MeasurementError("%s has %d columns, expected %d" % (path, data.shape[1], 2 * len(columns)))
    if not np.all(np.isfinite(data)):
        raise MeasurementError("%s holds values that are not finite" % path)
    waves = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        waves[name] = data[:, 2 * index + 1]
    return waves


def window(waves, name, start, stop):
    time = waves["time"]
    chosen = (time >= start) & (time <= stop)
    if not np.any(chosen):
        raise MeasurementError("no samples of %s between %g and %g s" % (name, start, stop))
    return time[chosen], waves[name][chosen]


def mean_over(waves, name, start, stop):
    time, values = window(waves, name, start, stop)
    if time[-1] <= time[0]:
        raise MeasurementError("window of %s is empty" % name)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def value_at(waves, name, time):
    series = waves["time"]
    if time < series[0] or time > series[-1]:
        raise MeasurementError("%s has no sample at %g s" % (name, time))
    return float(np.interp(time, series, waves[name]))


def signoff_paths():
    """Run folder, corner header and cell netlist that the sign-off tool hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasurementError("%s is not set" % missing) from None
