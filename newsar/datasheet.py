import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from newsar import converter, delays, measure, model
from newsar.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("newsar", "dac_array", "sample_switch", "comparator")
CORNERS = ("tt", "ss", "ff")
FIGURE_FOLDER = "datasheet"
DPI = 100

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
LINEARITY_COLUMNS = ["code", "dnl_calibrated_lsb", "inl_calibrated_lsb", "dnl_uncalibrated_lsb",
                     "inl_uncalibrated_lsb"]
SPECTRUM_COLUMNS = ["bin", "frequency_hz", "power_dbfs"]
STATUS = re.compile(r"(met|missed|measured)(?: on the [a-z ]+?)?( \(stretch\))?")
SPICE_SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SOURCE_ELEMENTS = ("rclk", "rinp", "rref", "lref")    # source impedances of the converter bench
FIGURE_LINE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)

# SOURCE OF EACH BENCH'S FIGURES
SOURCES = {
    "converter": "extracted blocks",
    "model": "model",
    "bridge": "extracted array",
    "array_caps": "extracted array",
    "comparator": "extracted comparator",
    "comparator_noise": "extracted comparator, .noise estimate",
    "preamp": "extracted preamp",
    "sample_switch": "extracted switch",
    "startup": "extracted preamp and bias",
    "logic": "RTL",
    "logic_reset": "RTL",
    "flow": "routed logic",
}
DRAWN_FIGURES = ("area_um2", "width_um", "height_um", "wiring_fF")
ROW_SOURCES = {"model_agreement": "model and extracted blocks", "model_fine_agreement": "model and extracted blocks"}
# cell, label, and the configuration and row that report its area
DRAWN_BLOCKS = [("dac_array", "Capacitor array, one side", "newsar", "array_area"),
                ("sample_switch", "Sampling switch, one side", "sample_switch", "sample_switch_area"),
                ("preamp", "Preamplifier", "comparator", "preamp_area"),
                ("latch", "Latch", "comparator", "latch_area"),
                ("bias", "Bias", "comparator", "bias_area")]

# PORTS OF newsar_core
PORTS = {
    "vinp": ("input", "Positive input, sampled on the P array's top plate"),
    "vinn": ("input", "Negative input, sampled on the N array's top plate"),
    "clk": ("input", "Converter clock. The controller acts on its falling edges"),
    "rst_n": ("input", "Active-low reset. Its release starts calibration"),
    "vref_pin": ("input", "Reference, decoupled on chip by cap_mim_m3_1"),
    "vdda": ("supply", "Analog supply"),
    "vddd": ("supply", "Controller and interface supply"),
    "vss": ("ground", "Ground of both supplies"),
    "code": ("output", "Corrected code, registered with valid and held until the next one"),
    "valid": ("output", "High for one cycle when a new code is registered"),
    "cal_done": ("output", "Rises at the end of calibration and stays high until reset"),
    "cal_fault": ("output", "Set when a calibration frame saturates or the sub-unit divider "
                            "overflows, held until reset"),
}

# CALIBRATION FRAMES OF sar_controller
FRAMES = {
    "TRIM": ("offset trim", "comparator trim search on vcm, six bits, with the preamp quiet as in the "
                            "measurement frames"),
    "OFFSET_A": ("offset A", "a conversion of vcm in the conversion setting, the first offset measurement"),
    "OFFSET_B": ("offset B", "the second offset measurement"),
    "SUB_P": ("sub-DAC P", "C7 lowered on P, then resolved by the sub-DAC"),
    "SUB_N": ("sub-DAC N", "the same on N, after which the divider forms the sub unit"),
    "C3_P": ("C3 P", "C3 lowered on P, then C4 to C6 and the sub-DAC bit-cycled"),
    "C3_N": ("C3 N", "the same on N, and the C3 weight is stored"),
    "C2_P": ("C2 P", "C2 lowered on P, then C3 to C7 and the sub-DAC bit-cycled"),
    "C2_N": ("C2 N", "the same on N, and the C2 weight is stored"),
    "C1_P": ("C1 P", "C1 lowered on P, then C2 to C7 and the sub-DAC bit-cycled"),
    "C1_N": ("C1 N", "the same on N, then the C1 weight is stored and the offset decoded"),
    "CONVERT": ("first conversion", "two cycles of sampling, then eleven decisions"),
}


class DatasheetError(Exception):
    """A run folder or project file that the datasheet cannot be made from."""


@dataclass
class Entry:
    where: str
    value: float


@dataclass
class Row:
    config: str
    name: str
    about: str
    entries: list
    limit: str
    unit: str
    status: str
    source: str
    bench: str
    cornerless: bool
    cell: bool = False


# FILES

def required(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError("%s is missing" % path)
    return path


def read_text(path):
    return required(path).read_text(errors="replace")


def log_figures(path):
    """Every `name = number` line of a bench log. A name printed twice with two values is an error."""
    figures = {}
    for name, text in FIGURE_LINE.findall(read_text(path)):
        value = float(text)
        if name in figures and figures[name] != value:
            raise DatasheetError("%s prints %s twice, as %g and %g" % (path, name, figures[name], value))
        figures[name] = value
    return figures


def log_figure(path, name):
    figures = log_figures(path)
    if name not in figures:
        raise DatasheetError("%s has no line `%s = ...`" % (path, name))
    return figures[name]


def run_folder(where):
    """Run folder of a values.csv place: `ff sample 4` is ff_sample_4, `ss temp=-40` is ss_temp_-40."""
    return re.sub(r"[ =]", "_", where.strip())


# SIGN-OFF TABLES

def table_cells(line, path):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError("%s: not a table line: %r" % (path, line))
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError("%s holds no rows" % path)
    header = table_cells(lines[0], path)
    if header != TABLE_COLUMNS:
        raise DatasheetError("%s has the columns %s, expected %s" % (path, header, TABLE_COLUMNS))
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1].strip()):
        raise DatasheetError("%s: the second line is not a table rule" % path)
    rows = []
    for line in lines[2:]:
        cells = table_cells(line, path)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError("%s: %d cells in %r" % (path, len(cells), line))
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def read_values(path):
    values = {}
    with open(required(path), newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError("%s has the header %s, expected %s" % (path, header, VALUE_COLUMNS))
        for line_number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError("%s line %d: %d fields" % (path, line_number, len(fields)))
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError("%s line %d: %r is not a number" % (path, line_number, fields[2])) from None
            if not math.isfinite(value):
                raise DatasheetError("%s line %d: %s is not finite" % (path, line_number, fields[2]))
            values.setdefault(fields[0], []).append(Entry(fields[1], value))
    if not values:
        raise DatasheetError("%s holds no values" % path)
    return values


def read_config(path):
    """[[spec]] rows and [[bench]] entries of a configuration and the files it includes."""
    specs, benches, cells = {}, {}, []
    pending = [Path(path)]
    while pending:
        current = pending.pop()
        try:
            data = tomllib.loads(read_text(current))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError("%s: %s" % (current, error)) from None
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        cells += data.get("library", {}).get("cells", [])
    return specs, benches, cells


def worst(entries, largest):
    """Entry of the largest or the lowest value. The first one wins a tie."""
    if not entries:
        raise DatasheetError("no values to choose the worst from")
    choose = max if largest else min
    return choose(entries, key=lambda entry: entry.value)


def status_text(text, pending):
    match = STATUS.fullmatch(text)
    if not match:
        raise DatasheetError("unknown status %r in the sign-off table" % text)
    words = match.group(1) + (" (stretch)" if match.group(2) else "")
    return words + ", pending" if pending else words


def assemble_rows(config, table, values, specs, benches, cells, pending):
    """Rows of one sign-off table, joined to their values, configuration and source."""
    by_about = {}
    for name, spec in specs.items():
        by_about.setdefault(spec.get("about", name), []).append(name)
    rows, seen = [], set()
    for line in table:
        names = by_about.get(line["Row"], [])
        if len(names) != 1:
            raise DatasheetError("%s table row %r matches %d rows of the configuration"
                                 % (config, line["Row"], len(names)))
        name = names[0]
        if name not in values:
            raise DatasheetError("%s row %s has no values in values.csv" % (config, name))
        entries = values[name]
        values_of_row = [entry.value for entry in entries]
        for column, found in (("Least", min(values_of_row)), ("Greatest", max(values_of_row))):
            try:
                printed = float(line[column])
            except ValueError:
                raise DatasheetError("%s row %s: %s %r is not a number"
                                     % (config, name, column, line[column])) from None
            if not math.isclose(printed, found, rel_tol=2e-4, abs_tol=1e-9):
                raise DatasheetError("%s row %s: the table gives %s %s, values.csv %g"
                                     % (config, name, column, line[column], found))
        bench, figure = specs[name]["figure"].split(".", 1)
        drawn = bench in cells and (bench not in benches or figure in DRAWN_FIGURES)
        if not drawn and bench not in benches:
            raise DatasheetError("%s row %s: %s is neither a bench nor a cell" % (config, name, bench))
        if not drawn and bench not in SOURCES:
            raise DatasheetError("%s row %s: bench %s has no source in newsar.datasheet.SOURCES"
                                 % (config, name, bench))
        source = "drawn cell" if drawn else ROW_SOURCES.get(name, SOURCES[bench])
        rows.append(Row(config=config, name=name, about=line["Row"], entries=entries, limit=line["Limit"],
                        unit=line["Unit"], status=status_text(line["Status"], name in pending),
                        source=source, bench=bench, cornerless=not drawn and "no_corners" in benches[bench],
                        cell=drawn))
        seen.add(name)
    unlisted = [name for name in values if name not in seen]
    if unlisted:
        raise DatasheetError("%s values.csv has rows that table.md lacks: %s" % (config, ", ".join(unlisted)))
    return rows


def pending_rows(report):
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    return {item["name"] for item in items if item.get("pending")}


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError("%s: %s" % (path, error)) from None
    for key in ("verdict", "not_run", "checks", "inputs"):
        if key not in report:
            raise DatasheetError("%s has no %s" % (path, key))
    if report["verdict"] not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError("%s has the verdict %s, which is not that of a whole run"
                             % (path, report["verdict"]))
    return report


# RUN CONDITIONS

def spice_parameters(path):
    text = read_text(path)
    parameters = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, flags=re.MULTILINE):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            parameters[name] = value
    return text, parameters


def number_of(text, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise DatasheetError("%s is %r, not a number" % (what, text)) from None


def corner_conditions(header):
    text, parameters = spice_parameters(header)
    temperature = re.search(r"^\.temp\s+(\S+)", text, flags=re.MULTILINE)
    process = re.search(r"parameters_fet_(\w+)\.spice", text)
    resistors = re.search(r"parameters_res_(\w+)\.spice", text)
    capacitors = re.search(r"parameters_cap_(\w+)\.spice", text)
    if not (temperature and process and resistors and capacitors):
        raise DatasheetError("%s lacks the temperature, process, resistor or capacitor corner" % header)
    for name in ("vdd", "vddd", "vref"):
        if name not in parameters:
            raise DatasheetError("%s sets no %s" % (header, name))
    return {
        "process": process.group(1), "resistors": resistors.group(1), "capacitors": capacitors.group(1),
        "temp": number_of(temperature.group(1), "%s temperature" % header),
        "vdd": number_of(parameters["vdd"], "%s vdd" % header),
        "vddd": number_of(parameters["vddd"], "%s vddd" % header),
        "vref": number_of(parameters["vref"], "%s vref" % header),
    }


def spice_number(text, what):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise DatasheetError("%s is %r, not a number" % (what, text))
    return float(match.group(1)) * SPICE_SCALES[match.group(2) or ""]


def deck_conditions(deck):
    text, parameters = spice_parameters(deck)
    for name in ("fclk", "vcm_in"):
        if name not in parameters:
            raise DatasheetError("%s sets no %s" % (deck, name))
    conditions = {"fclk": number_of(parameters["fclk"], "%s fclk" % deck),
                  "vcm_in": number_of(parameters["vcm_in"], "%s vcm_in" % deck)}
    for element in SOURCE_ELEMENTS:
        match = re.search(r"^%s\s+\S+\s+\S+\s+(\S+)" % element, text, flags=re.MULTILINE)
        if not match:
            raise DatasheetError("%s has no element %s" % (deck, element))
        conditions[element] = spice_number(match.group(1), "%s %s" % (deck, element))
    return conditions


# CONTROLLER SEQUENCE FROM THE RTL

def frame_sequence(rtl_text):
    """Reset synchroniser length, and (phase, cycles, sampling cycles) of every frame up to the first code."""
    enum = re.search(r"typedef enum logic \[\d+:0\] \{([^}]*)\} phase_t;", rtl_text)
    sync = re.search(r"logic \[(\d+):0\] reset_sync;", rtl_text)
    default = re.search(r"frame_length\s*=\s*4'd(\d+);\s*\n\s*first_cap", rtl_text)
    default_open = re.search(r"open_step\s*=\s*4'd(\d+);\s*\n\s*start_step", rtl_text)
    if not (enum and sync and default and default_open):
        raise DatasheetError("rtl/sar_controller.sv: phase list, reset synchroniser or frame defaults not found")
    phases = [name.strip() for name in enum.group(1).split(",") if name.strip()]
    lengths = {phase: int(default.group(1)) for phase in phases}
    opens = {phase: int(default_open.group(1)) for phase in phases}
    for names, body in re.findall(r"^\s*([A-Z0-9_, ]+):\s*begin\s+(.*?)\s+end\s*$", rtl_text, flags=re.MULTILINE):
        length = re.search(r"frame_length = 4'd(\d+);", body)
        opening = re.search(r"open_step = 4'd(\d+);", body)
        for phase in (name.strip() for name in names.split(",")):
            if phase not in lengths:
                continue
            if length:
                lengths[phase] = int(length.group(1))
            if opening:
                opens[phase] = int(opening.group(1))
    unknown = [phase for phase in phases if phase not in FRAMES]
    if unknown or phases[-1] != "CONVERT":
        raise DatasheetError("rtl/sar_controller.sv has phases that the datasheet does not know: %s"
                             % ", ".join(unknown or phases[-1:]))
    return int(sync.group(1)) + 1, [(phase, lengths[phase], opens[phase]) for phase in phases]


def port_list(core_text):
    match = re.search(r"^\.subckt\s+newsar_core\s+(.*?)\n(?!\+)", core_text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError("spice/newsar_core.spice has no .subckt newsar_core line")
    nodes = match.group(1).replace("\n+", " ").split()
    ports, widths = [], {}
    for node in nodes:
        bit = re.fullmatch(r"([a-z_]+?)(\d+)", node)
        name = bit.group(1) if bit and bit.group(1) in PORTS and node not in PORTS else node
        if name not in ports:
            ports.append(name)
        widths[name] = widths.get(name, 0) + 1
    unknown = [port for port in ports if port not in PORTS]
    missing = [port for port in PORTS if port not in ports]
    if unknown or missing:
        raise DatasheetError("newsar_core ports and the datasheet differ: new %s, gone %s"
                             % (unknown or "none", missing or "none"))
    return [(port, widths[port]) for port in ports]


def rtl_outputs(rtl_text):
    head = rtl_text.split(");", 1)[0]
    return {name: int(high) + 1 if high else 1
            for high, name in re.findall(r"output\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", head)}


# MODEL RECORDS

def read_record(path, columns):
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError("%s does not start with a comment line" % path)
    if len(lines) < 3 or lines[1].strip().split(",") != columns:
        raise DatasheetError("%s has no header %s" % (path, ",".join(columns)))
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        fields = line.strip().split(",")
        if len(fields) != len(columns):
            raise DatasheetError("%s line %d: %d fields" % (path, line_number, len(fields)))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError("%s line %d is garbled: %r" % (path, line_number, line)) from None
    return np.array(rows)


def read_linearity(path):
    record = read_record(path, LINEARITY_COLUMNS)
    if record.shape[0] != model.CODES or not np.array_equal(record[:, 0], np.arange(model.CODES)):
        raise DatasheetError("%s must list codes 0 to %d in order" % (path, model.CODES - 1))
    for column in range(1, record.shape[1]):
        if not np.any(np.isfinite(record[:, column])):
            raise DatasheetError("%s has no figure in %s" % (path, LINEARITY_COLUMNS[column]))
    return record


def read_spectrum(path):
    record = read_record(path, SPECTRUM_COLUMNS)
    if record.shape[0] < 3 or not np.array_equal(record[:, 0], np.arange(record.shape[0])):
        raise DatasheetError("%s must list bins from 0 in order" % path)
    if not np.all(np.isfinite(record[1:, 1:])):
        raise DatasheetError("%s holds a value that is not finite above bin 0" % path)
    return record


# CONVERTER WAVEFORMS

def common_mode_trace(corner_dir, fclk, cycles):
    """Comparator common mode through one conversion, timed from the start of its sampling phase.

    The conversion is the settled one whose input lies nearest 0 V.
    """
    tclk = 1.0 / fclk
    try:
        events = measure.parse_eprint(read_text(corner_dir / "converter.log"))
        waves = measure.read_wrdata(required(corner_dir / "converter.dat"), converter.WAVES)
        found = converter.conversions(events, waves, tclk)
        if not found:
            raise DatasheetError("%s: no settled conversion" % corner_dir)
        instant, level, _ = min(found, key=lambda conversion: abs(conversion[1]))
        starts = [time for time in measure.rising_edges(events["xdut.sample_d"]) if time < instant]
        if not starts:
            raise DatasheetError("%s: no sampling phase before %g s" % (corner_dir, instant))
        stop = starts[-1] + cycles * tclk
        time, top_p = measure.window(waves, "topp", starts[-1], stop)
        _, top_n = measure.window(waves, "topn", starts[-1], stop)
    except (MeasurementError, KeyError, OSError) as failure:
        raise DatasheetError("%s: %s" % (corner_dir, failure)) from None
    return time - starts[-1], 0.5 * (top_p + top_n), instant - starts[-1], level


# BRIDGE SWEEP

def bridge_sweep(run_log):
    points = {}
    for name, value in log_figures(run_log).items():
        load = re.fullmatch(r"sub_weight_par(\d+)", name)
        if load:
            points[int(load.group(1))] = value
    if len(points) < 2:
        raise DatasheetError("%s has fewer than two lines `sub_weight_parN = ...`" % run_log)
    return sorted(points.items())


# FIGURE OF MERIT

def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def walden_fom(power_w, sndr_db, rate_hz):
    """Energy per conversion step, P / (2^ENOB fs), in J."""
    if power_w <= 0 or rate_hz <= 0:
        raise DatasheetError("figure of merit needs positive power and rate")
    return power_w / (2 ** enob(sndr_db) * rate_hz)


# FORMATTING

def number(value, digits=4):
    if value == 0:
        return "0"
    if value == round(value) and abs(value) < 1e6:
        return "%d" % round(value)
    exponent = math.floor(math.log10(abs(value)))
    decimals = max(digits - 1 - exponent, 0)
    text = "%.*f" % (decimals, value)
    return text.rstrip("0").rstrip(".") if "." in text else text


def span(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else "%s to %s" % (number(low), number(high))


def where_summary(entries, cornerless):
    if cornerless:
        return "one run"
    corners, samples, conditions, others = [], set(), {}, []
    for entry in entries:
        corner, _, rest = entry.where.partition(" ")
        if corner not in CORNERS:
            others.append(entry.where)
            continue
        if corner not in corners:
            corners.append(corner)
        sample = re.fullmatch(r"sample (\d+)", rest)
        if sample:
            samples.add(int(sample.group(1)))
        for key, value in re.findall(r"(\w+)=(\S+)", rest):
            conditions.setdefault(key, [])
            if value not in conditions[key]:
                conditions[key].append(value)
    if others:
        return ", ".join(dict.fromkeys(others))
    parts = [", ".join(corners)]
    if samples:
        parts.append("%d samples%s" % (len(samples), " each" if len(corners) > 1 else ""))
    for key, found in conditions.items():
        if key == "fclk":
            parts.append("fclk " + " and ".join("%s MHz" % number(float(v) / 1e6) for v in found))
        elif key == "temp":
            parts.append(" and ".join("%s C" % v for v in found))
        else:
            parts.append("%s %s" % (key, " and ".join(found)))
    return ", ".join(parts)


def typical_text(row):
    typical = [entry.value for entry in row.entries if entry.where.split(" ")[0] == "tt"]
    if not typical:
        others = [entry.value for entry in row.entries if entry.where.split(" ")[0] not in CORNERS]
        return span(others) if others else "not at tt"
    return span(typical)


def unit_text(unit):
    return {"um2": "um²"}.get(unit, unit)


def figure_text(about):
    text = re.sub(r"\s*\([^()]*\)$", "", about)
    return text[:1].upper() + text[1:]


def relative(path, start):
    return Path(os.path.relpath(Path(path).resolve(), Path(start).resolve())).as_posix()


def shown(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def md_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# COLLECTION

def git_commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as failure:
        raise DatasheetError("git rev-parse failed: %s" % failure) from None
    return result.stdout.strip()


def changed_inputs(report):
    """Recorded inputs of a run, outside build/, whose files no longer match."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        if name.startswith("build/"):
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def collect(run):
    run = Path(run)
    data = {"run": run, "reports": {}, "rows": []}
    for config in CONFIGS:
        folder = run / config
        if not folder.is_dir():
            raise DatasheetError("%s is missing, make signoff writes it" % folder)
        report = read_report(folder / "report.json")
        specs, benches, cells = read_config(ROOT / "signoff" / ("%s.toml" % config))
        data["reports"][config] = report
        data["rows"] += assemble_rows(config, read_table(folder / "spec" / "table.md"),
                                      read_values(folder / "spec" / "values.csv"),
                                      specs, benches, cells, pending_rows(report))
        if config == "dac_array":
            data["bridge_limit"] = specs["bridge_weight"]["min"]
    data["date"] = datetime.datetime.fromtimestamp(
        max((run / config / "report.json").stat().st_mtime for config in CONFIGS),
        tz=datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    data["commit"] = git_commit()
    data["changed"] = sorted({name for report in data["reports"].values() for name in changed_inputs(report)})

    spec = run / "newsar" / "spec"
    rows = {(row.config, row.name): row for row in data["rows"]}

    def entries(name, config="newsar"):
        if (config, name) not in rows:
            raise DatasheetError("the %s run has no row %s" % (config, name))
        return rows[(config, name)].entries

    # conditions
    data["corners"] = {corner: corner_conditions(spec / "converter" / corner / "header.spice") for corner in CORNERS}
    data["decks"] = {corner: deck_conditions(spec / "converter" / corner / "converter.sp") for corner in CORNERS}
    rtl = read_text(ROOT / "rtl" / "sar_controller.sv")
    data["sync"], data["frames"] = frame_sequence(rtl)
    data["conversion_cycles"] = data["frames"][-1][1]
    data["sampling_cycles"] = data["frames"][-1][2]
    data["rate"] = data["decks"]["tt"]["fclk"] / data["conversion_cycles"]
    data["ports"] = port_list(read_text(ROOT / "spice" / "newsar_core.spice"))
    outputs = rtl_outputs(rtl)
    for port, width in data["ports"]:
        if PORTS[port][0] == "output" and outputs.get(port) != width:
            raise DatasheetError("newsar_core port %s (%d bits) is not an output of sar_controller" % (port, width))

    # model records at the worst corners
    dnl = worst(entries("model_dnl"), largest=True)
    sndr = worst(entries("model_sndr"), largest=False)
    data["dnl_run"], data["dnl_worst"] = dnl.where, dnl.value
    data["sndr_run"], data["sndr_worst"] = sndr.where, sndr.value
    data["linearity"] = read_linearity(spec / "model" / run_folder(dnl.where) / "model_linearity.csv")
    data["spectrum"] = read_spectrum(spec / "model" / run_folder(sndr.where) / "model_spectrum.csv")

    # logic bench
    data["first_code"] = log_figure(spec / "logic" / "tt" / "command.log", "first_code_cycles")
    expected = data["sync"] + sum(length for _, length, _ in data["frames"]) + 1
    if data["first_code"] != expected:
        raise DatasheetError("the logic bench gives the first code at cycle %d, the RTL frames at %d"
                             % (data["first_code"], expected))

    # power and area
    typical = spec / "converter" / "tt" / "command.log"
    data["power_analog_mw"] = data["corners"]["tt"]["vdd"] * log_figure(typical, "vdda_ma")
    data["power_reference_mw"] = data["corners"]["tt"]["vref"] * 1e-3 * log_figure(typical, "vref_ua")
    flow_logs = sorted((spec / "flow").glob("*/command.log"))
    if len(flow_logs) != 1:
        raise DatasheetError("%s holds %d flow runs, expected one" % (spec / "flow", len(flow_logs)))
    data["power_controller_mw"] = log_figure(flow_logs[0], "controller_power_mw")
    data["controller_area_um2"] = log_figure(flow_logs[0], "controller_area_um2")
    data["areas"] = {cell: worst(entries(row, config), largest=True).value for cell, _, config, row in DRAWN_BLOCKS}
    data["gain_error"] = entries("gain_error")
    data["power_total_mw"] = data["power_analog_mw"] + data["power_reference_mw"] + data["power_controller_mw"]
    data["fom_j"] = walden_fom(1e-3 * data["power_total_mw"], data["sndr_worst"], data["rate"])

    # comparator common mode
    data["common_mode"] = {corner: common_mode_trace(spec / "converter" / corner, data["decks"][corner]["fclk"],
                                                     data["conversion_cycles"])
                           for corner in CORNERS}
    limit = rows.get(("newsar", "comparator_common_mode"))
    if limit is None:
        raise DatasheetError("the newsar run has no row comparator_common_mode")
    data["common_mode_limit"] = number_of(limit.limit.replace("at least ", ""), "the comparator_common_mode limit")

    # bridge sweep
    data["bridge"] = {corner: bridge_sweep(run / "dac_array" / "spec" / "bridge" / corner / "run.log")
                      for corner in CORNERS}
    deck = read_text(run / "dac_array" / "spec" / "bridge" / "tt" / "run.sp")
    wire = re.search(r"^csubwire\s+\S+\s+\S+\s+(\S+)", deck, flags=re.MULTILINE)
    if not wire:
        raise DatasheetError("the bridge deck of the run has no csubwire")
    estimate = round(1e15 * spice_number(wire.group(1), "csubwire"))
    loads = {corner: dict(points) for corner, points in data["bridge"].items()}
    if any(estimate not in points for points in loads.values()):
        raise DatasheetError("the bridge runs have no point at the %d fF estimate" % estimate)
    data["bridge_nominal"] = (estimate, min(points[estimate] for points in loads.values()))

    # routed controller delays that the converter runs apply
    try:
        table = delays.table()
    except (MeasurementError, OSError) as failure:
        raise DatasheetError("controller delays: %s" % failure) from None
    data["dac_delays"] = {corner: delays.slowest_dac(table[corner]) for corner in CORNERS}

    # open items
    data["pending"] = read_pending(ROOT / "signoff" / "pending")
    data["layout_png"] = {cell: required(ROOT / "doc" / ("%s.png" % cell)) for cell, *_ in DRAWN_BLOCKS}
    return data


def read_pending(path):
    rows = []
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError("%s: no reason given in %r" % (path, line))
        rows.append((fields[0], fields[1].strip()))
    return rows


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print("wrote %s (%d kB)" % (path, path.stat().st_size // 1024))


def plot_linearity(data, path):
    plt = pyplot()
    record = data["linearity"]
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.6), sharex=True, sharey="row")
    for column, (offset, title) in enumerate(((2, "before calibration"), (0, "after calibration"))):
        for line, label in enumerate(("DNL (LSB)", "INL (LSB)")):
            axis = axes[line][column]
            axis.plot(record[:, 0], record[:, 1 + line + offset], color="C0", linewidth=0.5, antialiased=False)
            axis.grid(True, linewidth=0.3)
            if column == 0:
                axis.set_ylabel(label)
        axes[0][column].set_title("%s, %s" % (data["dnl_run"], title), fontsize=9)
        axes[1][column].set_xlabel("code")
        axes[1][column].set_xlim(0, model.CODES - 1)
    save(figure, path)


def plot_spectrum(data, path):
    plt = pyplot()
    record = data["spectrum"][1:]
    figure, axis = plt.subplots(figsize=(7, 3.4))
    axis.plot(record[:, 1] / 1e6, record[:, 2], color="C0", linewidth=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_xlim(0, 1.02 * record[-1, 1] / 1e6)
    axis.set_ylim(max(np.min(record[:, 2]), -160) - 5, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title("Model, %s, SNDR %s dB" % (data["sndr_run"], number(data["sndr_worst"])), fontsize=9)
    save(figure, path)


def plot_common_mode(data, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for corner in CORNERS:
        time, common_mode, _, level = data["common_mode"][corner]
        axis.plot(1e9 * time, common_mode, linewidth=0.8, label="%s, input %+.2f V" % (corner, level))
    sampled = data["common_mode"]["tt"][2]
    axis.axvline(1e9 * sampled, color="0.5", linestyle=":", linewidth=0.8)
    axis.axhline(data["common_mode_limit"], color="C3", linestyle="--", linewidth=0.8,
                 label="limit at the last decision")
    axis.set_xlabel("time from the start of the conversion (ns)")
    axis.set_ylabel("(topp + topn) / 2 (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    save(figure, path)


def plot_bridge(data, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        loads, weights = zip(*data["bridge"][corner])
        axis.plot(loads, weights, marker="o", markersize=3, linewidth=0.8, label=corner)
    axis.axhline(data["bridge_limit"], color="C3", linestyle="--", linewidth=0.8, label="1 main LSB")
    axis.axvline(data["bridge_nominal"][0], color="0.5", linestyle=":", linewidth=0.8, label="estimate")
    axis.set_xlabel("sub-node load outside the array (fF)")
    axis.set_ylabel("sub-DAC weight (main LSB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


# DOCUMENT

def diagram():
    readme = read_text(ROOT / "README.md")
    match = re.search(r"^```\n(.*?)^```", readme, flags=re.MULTILINE | re.DOTALL)
    if not match or "dac_array" not in match.group(1):
        raise DatasheetError("README.md holds no block diagram")
    return match.group(1).rstrip("\n")


def range_text(values, unit):
    return "%s to %s %s" % (number(min(values)), number(max(values)), unit)


def render(data, out):
    corners, decks = data["corners"], data["decks"]
    typical = corners["tt"]
    fclk = decks["tt"]["fclk"]
    rows = data["rows"]
    run_text = shown(data["run"])
    lines = []
    add = lines.append

    add("# newsar datasheet")
    add("")
    note = ("*Generated by `make datasheet` (newsar/datasheet.py) from the sign-off run in `%s` of %s, "
            "on commit %s. The verdict was %s. Edit the generator, not this file.*"
            % (run_text, data["date"], data["commit"],
               " and ".join("%s for %s" % (data["reports"][config]["verdict"], config) for config in CONFIGS)))
    add(note)
    if data["changed"]:
        add("")
        add("*These inputs of the run differ from the working tree: %s.*"
            % ", ".join("`%s`" % name for name in data["changed"]))
    add("")

    # design
    units = ", ".join(str(unit) for unit in model.MAIN_UNITS[:-1]) + " and %d" % model.MAIN_UNITS[-1]
    add("newsar is a 10-bit, %s MS/s fully differential SAR ADC on SKY130 for the I or Q baseband of a "
        "low-IF receiver. The input is sampled on the top plates of two split capacitor arrays, and each "
        "conversion is made by set-and-down switching in eleven comparisons. At power-up the converter "
        "measures the weights of its three largest capacitors, the weight of the sub-DAC seen through the "
        "bridge, and the comparator offset. Every code after that is corrected digitally in the controller. "
        "Gain against the reference is not calibrated and is reported below." % number(data["rate"] / 1e6))
    add("")
    add("```")
    add(diagram())
    add("```")
    add("")
    add("Each array has a main DAC of C1 to C7 (%s unit capacitors of cap_mim_m3_1, one of them redundant) "
        "and a sub-DAC behind a bridge capacitor. The comparator is a preamplifier with a pfet_01v8_lvt pair "
        "and a regenerative latch, and its offset is trimmed in six bits. Once the latch has decided it "
        "shorts the preamp outputs, and clock_gen holds the latch in that state until a delay from the "
        "controller's clock has passed its slowest DAC output, so the preamp starts each residue after the "
        "DAC has moved. The SAR controller is SystemVerilog on sky130_fd_sc_hd." % units)
    add("")

    # conditions
    add("## Operating conditions")
    add("")
    supplies = [corners[corner]["vdd"] for corner in CORNERS]
    temperatures = [corners[corner]["temp"] for corner in CORNERS]
    references = {corners[corner]["vref"] for corner in CORNERS}
    if len(references) != 1:
        raise DatasheetError("the corners use different references: %s" % sorted(references))
    add(md_table(["Parameter", "Value"], [
        ["Supply (vdda, vddd)", "%s, typical %s V" % (range_text(supplies, "V"), number(typical["vdd"]))],
        ["Temperature", range_text(temperatures, "C")],
        ["Reference (vref_pin)", "%s V" % number(typical["vref"])],
        ["Clock (clk)", "%s MHz" % number(fclk / 1e6)],
        ["Conversion rate", "%s MS/s, %d clock cycles a conversion" % (number(data["rate"] / 1e6),
                                                                     data["conversion_cycles"])],
        ["Input range", "%s Vpp differential" % number(measure.FULL_SCALE_V)],
        ["Input common mode", "%s V" % number(decks["tt"]["vcm_in"])],
    ]))
    add("")
    add("The converter bench feeds the clock through %s ohm, each input through %s ohm and the reference "
        "through %s ohm and %s nH. The sign-off corners are listed below."
        % (number(decks["tt"]["rclk"]), number(decks["tt"]["rinp"]), number(decks["tt"]["rref"]),
           number(1e9 * decks["tt"]["lref"])))
    add("")
    add(md_table(["Corner", "Transistors", "vdda, vddd", "Temperature", "Resistors, capacitors"], [
        [corner, corners[corner]["process"], "%s V" % number(corners[corner]["vdd"]),
         "%s C" % number(corners[corner]["temp"]),
         "%s, %s" % (corners[corner]["resistors"], corners[corner]["capacitors"])] for corner in CORNERS]))
    add("")

    # ports
    add("## Ports")
    add("")
    add("The ports are those of the newsar_core subcircuit in the order of its definition. The digital "
        "outputs come straight from sar_controller through the co-simulation bridge, and every output that "
        "reaches an analog block takes the routed controller's clock-to-output delay of its port.")
    add("")
    add(md_table(["Port", "Direction", "Description"], [
        ["%s[%d:0]" % (port, width - 1) if width > 1 else port, PORTS[port][0], PORTS[port][1]]
        for port, width in data["ports"]]))
    add("")

    # results
    add("## Results")
    add("")
    add("Every row of the sign-off tables of the four configurations is listed with its least, typical and "
        "greatest value over the runs that signoff made of it. Typ is the tt value, or the range of the tt "
        "runs where a row has several (mismatch samples or temperatures). Run names the configuration, the "
        "bench and its corners, and each run keeps its folder as `%s/CONFIG/spec/BENCH/CORNER`." % run_text)
    add("")
    add("The converter runs move each controller output that reaches an analog block at the routed "
        "controller's delay from its clock pin, read from the flow's timing at the matching Liberty corner "
        "(`benches/controller_delays.txt`). The slowest DAC line arrives %s ns (tt), %s ns (ss) and %s ns (ff) "
        "after the clock edge." % tuple(number(data["dac_delays"][corner], 3) for corner in CORNERS))
    add("")
    add("The Source column tells where each figure comes from:")
    add("")
    add("Drawn blocks (the capacitor arrays, the sampling switches, the preamp, the latch and the bias) are "
        "extracted with their capacitance, and every run that holds one simulates its extracted netlist. The "
        "other analog blocks (clock_gen, vcm_gen, dac_driver, cal_switch, sub_reset, ref_decap) are not drawn "
        "yet and run as schematics, with estimated wire loads between blocks. signoff labels a row \"on the "
        "schematic\" whenever one block of its run is a schematic.")
    add("")
    add("- extracted blocks: the converter bench runs the whole converter on transistors with every drawn "
        "block extracted.")
    add("- model: the Python model, whose parameters come from block simulations of the same cells at the "
        "same corner.")
    add("- extracted array: the bridge and capacitor benches on the extracted array alone. The bridge bench "
        "adds the sub-node reset and its wire as an estimated %s fF." % number(data["bridge_nominal"][0]))
    add("- extracted switch, preamp or comparator: the block benches on the extracted cells, with the "
        "schematic clock_gen, calibration gate and drivers in the switch's bench. Noise "
        "figures are estimates from .noise, because ngspice has no periodic noise analysis.")
    add("- drawn cell: the bounding box of the drawn cell, from the LVS step.")
    add("- RTL and routed logic: the Verilator logic bench, the Icarus reset test and the controller's "
        "OpenROAD flow on sky130hd.")
    add("")
    table = []
    for row in rows:
        values = [entry.value for entry in row.entries]
        run_cell = "%s%s, %s" % (row.config, "" if row.cell else "/" + row.bench,
                                 where_summary(row.entries, row.cornerless))
        table.append(["`%s`" % row.name, figure_text(row.about), number(min(values)), typical_text(row),
                      number(max(values)), unit_text(row.unit), row.limit, row.status, row.source, run_cell])
    add(md_table(["Row", "Figure", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Source", "Run"], table))
    add("")

    # plots
    folder = relative(out / FIGURE_FOLDER, out)
    add("## Linearity")
    add("")
    add("The model's DNL and INL before and after calibration are shown at the corner and mismatch sample "
        "with the largest calibrated DNL (%s, %s LSB). Both come from a histogram of a slow ramp of 2^%d "
        "samples that overdrives both ends."
        % (data["dnl_run"], number(data["dnl_worst"]), round(math.log2(model.RAMP_SAMPLES))))
    add("")
    add("![DNL and INL against code](%s/linearity.png)" % folder)
    add("")
    add("*Model bench at %s, `signoff run signoff/newsar.toml` of %s.*" % (data["dnl_run"], data["date"]))
    add("")
    add("## Spectrum")
    add("")
    peak = data["spectrum"][1 + int(np.argmax(data["spectrum"][1:, 2]))]
    add("The coherent spectrum of the calibrated converter for a %s dBFS tone at %s MHz is shown at the "
        "corner and sample with the lowest SNDR (%s, %s dB). The model includes kT/C, the sampling switch's "
        "distortion and comparator noise, the last an estimate from .noise."
        % (number(model.SINE_DBFS), number(peak[1] / 1e6), data["sndr_run"], number(data["sndr_worst"])))
    add("")
    add("![Spectrum of the calibrated model](%s/spectrum.png)" % folder)
    add("")
    add("*Model bench at %s, `signoff run signoff/newsar.toml` of %s.*" % (data["sndr_run"], data["date"]))
    add("")
    add("## Comparator common mode")
    add("")
    add("Each decision lowers one capacitor on the higher side, so the common mode of the top plates falls "
        "by half the reference over a conversion. The comparator must resolve down to the last decision, "
        "where the common mode is held above %s V. The dotted line marks the end of sampling."
        % number(data["common_mode_limit"]))
    add("")
    add("![Comparator common mode through one conversion](%s/common_mode.png)" % folder)
    add("")
    add("*Converter bench on transistors with the extracted blocks at tt, ss and ff, "
        "`signoff run signoff/newsar.toml` of %s.*" % data["date"])
    add("")
    add("## Bridge")
    add("")
    nominal = data["bridge_nominal"]
    add("The sub-DAC must never weigh less than one main LSB, with its top-plate parasitic included. The "
        "bridge bench reads the sub-DAC weight on the extracted array with a load added to the sub node "
        "outside the array. The estimate of that load is %s fF (the reset switch's drain and its wire), which "
        "gives %s main LSB at the worst corner."
        % (number(nominal[0]), number(nominal[1])))
    add("")
    add("![Sub-DAC weight against the sub-node load](%s/bridge.png)" % folder)
    add("")
    add("*Bridge bench on the extracted array at tt, ss and ff, `signoff run signoff/dac_array.toml` of %s.*"
        % data["date"])
    add("")
    add("## Drawn blocks")
    add("")
    add("Each drawn block is one klayout.db script under layout/, with its transistors placed from the "
        "kit's own Magic generators. The arrays are common centroid, the preamp's input pair is common "
        "centroid with dummies, the latch is mirrored about its centre line, and the sampling switch keeps "
        "its top-plate net short with each dummy beside its device. The areas are the bounding boxes of the "
        "drawn cells.")
    add("")
    add(md_table(["Block", "Area (um²)", "Layout"], [
        [label, number(data["areas"][cell]), "![%s](%s)" % (cell, relative(data["layout_png"][cell], out))]
        for cell, label, *_ in DRAWN_BLOCKS]))
    add("")
    add("*Drawn by `make array-figure`, `make switch-figure` and `make comparator-figure` (layout/plot.py) "
        "from the GDS of the layout scripts.*")
    add("")

    # timing
    add("## Timing")
    add("")
    conversion = data["conversion_cycles"]
    sampling = data["sampling_cycles"]
    add("One conversion takes %d clock cycles, %d to sample and then %d comparisons, which gives %s MS/s "
        "at %s MHz. The code of each conversion is registered with valid one cycle after "
        "its last decision." % (conversion, sampling, conversion - sampling, number(data["rate"] / 1e6),
                                number(fclk / 1e6)))
    add("")
    add("Calibration starts at reset release and its frames follow without gaps. Edges count controller "
        "cycles from the release, and the reset synchroniser takes the first %d. Each error is measured twice, "
        "in the two offset frames or from the P and the N side, and the mean of the two is stored." % data["sync"])
    add("")
    edge = data["sync"]
    sequence = []
    for phase, length, _ in data["frames"]:
        name, purpose = FRAMES[phase]
        sequence.append([name, length, "%d to %d" % (edge + 1, edge + length), purpose])
        edge += length
    add(md_table(["Frame", "Cycles", "Edges", "Purpose"], sequence))
    add("")
    add("The first corrected code is registered with valid at edge %d. The logic bench measured %d cycles "
        "from reset release to the first code, against the limit of %s." % (
            edge + 1, data["first_code"], limit_of(rows, "logic_first_code")))
    add("")

    # power and area
    add("## Power and area")
    add("")
    add("Power is taken at the typical corner (%s V, %s C) while the converter runs at %s MS/s. The "
        "controller's figure is the flow's power estimate for the routed netlist, not a simulation."
        % (number(typical["vdd"]), number(typical["temp"]), number(data["rate"] / 1e6)))
    add("")
    add(md_table(["Block", "Power (mW)", "Source"], [
        ["Analog (vdda)", number(data["power_analog_mw"]), "converter bench at tt, vdda current times vdda"],
        ["Reference (vref_pin)", number(data["power_reference_mw"]),
         "converter bench at tt, reference current times vref"],
        ["Controller", number(data["power_controller_mw"]), "flow bench, routed controller at the tt Liberty"],
        ["Total", number(data["power_total_mw"]), ""],
    ]))
    add("")
    add(md_table(["Block", "Area (um²)", "Source"], [
        ["Capacitor arrays, both sides", number(2 * data["areas"]["dac_array"]), "array_area row, drawn array"],
        ["Sampling switches, both sides", number(2 * data["areas"]["sample_switch"]),
         "sample_switch_area row, drawn switch"],
        ["Comparator (preamp and latch)", number(data["areas"]["preamp"] + data["areas"]["latch"]),
         "preamp_area and latch_area rows, drawn cells"],
        ["Controller", number(data["controller_area_um2"]), "flow bench, routed controller"],
    ]))
    add("")
    effective = enob(data["sndr_worst"])
    add("The Walden figure of merit P / (2^ENOB fs) is %s fJ per conversion step. It uses the total "
        "typical power and ENOB = (SNDR - 1.76) / 6.02 = %s from the worst-corner model SNDR of %s dB (%s)."
        % (number(1e15 * data["fom_j"], 3), number(effective, 3), number(data["sndr_worst"]), data["sndr_run"]))
    add("")
    gains = ["%s %% at %s" % (number(entry.value, 3), entry.where) for entry in data["gain_error"]]
    add("The gain against the reference is not calibrated. Its error on transistors is %s." % (
        gains[0] if len(gains) == 1 else "%s and %s" % (", ".join(gains[:-1]), gains[-1])))
    add("")

    # open items
    add("## Open items")
    add("")
    add("These rows of the project's pending list stand open, each with its reason.")
    add("")
    add(md_table(["Item", "Reason"], [["`%s`" % key, reason] for key, reason in data["pending"]]))
    add("")
    not_run = [(config, item) for config in CONFIGS for item in data["reports"][config]["not_run"]]
    if not_run:
        add("These checks were not run:")
        add("")
        for config, item in not_run:
            add("- %s: %s" % (config, item if isinstance(item, str) else json.dumps(item)))
    else:
        add("Every check of the four configurations ran, and no report lists a check as not run.")
    add("")
    return "\n".join(lines)


def limit_of(rows, name):
    for row in rows:
        if row.name == name:
            return row.limit.replace("at most ", "")
    raise DatasheetError("no row %s" % name)


def generate(run, out):
    run, out = Path(run), Path(out)
    data = collect(run)
    text = render(data, out)
    figures = out / FIGURE_FOLDER
    figures.mkdir(parents=True, exist_ok=True)
    plot_linearity(data, figures / "linearity.png")
    plot_spectrum(data, figures / "spectrum.png")
    plot_common_mode(data, figures / "common_mode.png")
    plot_bridge(data, figures / "bridge.png")
    sheet = out / "datasheet.md"
    sheet.write_text(text)
    print("wrote %s" % sheet)
    for name in data["changed"]:
        print("datasheet: %s differs from the input of the run" % name, file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m newsar.datasheet")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff"),
                        help="sign-off run folder, holding newsar/ and dac_array/")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of datasheet.md and its figures")
    options = parser.parse_args(argv)
    try:
        generate(options.run, options.out)
    except DatasheetError as failure:
        print("datasheet: %s" % failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
