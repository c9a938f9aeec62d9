"""Transistors and MIM capacitors drawn by the kit's own Magic generators.

A layout script names each device it needs with the generator's parameters;
Magic draws them in one batch (the sequence in the kit notes: an empty box,
the device's defaults, gencell_create), writes them to one GDS, and
the cells are read into the script's layout. Placing and wiring stay in the
script of each block.
"""
import os
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# LAYERS
NWELL, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (64, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABEL = {MET3: (70, 5)}


def generate(layout, devices):
    """devices: {key: (kit device, {generator parameter: value})}.

    Returns {key: cell index in layout}. Equal parameters give one cell.
    """
    unique = {}
    for key, (device, parameters) in devices.items():
        unique.setdefault((device, tuple(sorted(parameters.items()))), []).append(key)
    lines = []
    for number, (device, parameters) in enumerate(unique):
        lines += ["box 0 0 0 0", f"set p [sky130::{device}_defaults]"]
        lines += [f"dict set p {name} {value}" for name, value in parameters]
        # gencell_create draws the cell and places one instance of it; the
        # name it returns is the instance's.
        lines += [f"set instance [magic::gencell_create {device} sky130 $p]",
                  f'puts "DEVICE {number} [instance list celldef $instance]"']
    with tempfile.TemporaryDirectory() as work:
        gds = Path(work) / "devices.gds"
        lines += ["cellname rename (UNNAMED) devices_batch", f"gds write {gds}", "quit -noprompt"]
        script = Path(work) / "devices.tcl"
        script.write_text("\n".join(lines) + "\n")
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                             cwd=work, capture_output=True, text=True, timeout=300)
        drawn_names = [line.split() for line in run.stdout.splitlines() if line.startswith("DEVICE ")]
        if run.returncode != 0 or len(drawn_names) != len(unique) or not gds.exists():
            raise RuntimeError("Magic did not draw every device:\n" + run.stdout[-2000:] + run.stderr[-2000:])
        drawn = db.Layout()
        drawn.read(str(gds))
    if drawn.dbu != layout.dbu:
        raise RuntimeError(f"Magic wrote a database unit of {drawn.dbu}, the layout has {layout.dbu}")
    cells = {}
    for (_, _, name), keys in zip(drawn_names, unique.values()):
        if not layout.has_cell(name):
            layout.create_cell(name).copy_tree(drawn.cell(name))
        cells.update({key: layout.cell(name).cell_index() for key in keys})
    return cells


class Drawing:
    """A top cell and the wires, vias and labels that a layout script draws in it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def pad(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via1(self, x, y, upright=True):
        self.pad(VIA1, x, y, 75, 75)
        self.pad(MET1, x, y, *((130, 160) if upright else (160, 130)))
        self.pad(MET2, x, y, 130, 160)

    def via2(self, x, y):
        self.pad(VIA2, x, y, 100, 100)
        self.pad(MET2, x, y, 140, 185)
        self.pad(MET3, x, y, 170, 170)

    def via3(self, x, y):
        self.pad(VIA3, x, y, 100, 100)
        self.pad(MET3, x, y, 200, 160)
        self.pad(MET4, x, y, 200, 200)

    def label(self, text, x, y, layer=MET3):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(db.Point(x, y))))


def shapes(layout, cell_index, layer):
    return [shape.bbox() for shape in layout.cell(cell_index).shapes(layout.layer(*layer)).each()]


def well_runs(row):
    """Neighbouring devices of a row on one well net, each run to be covered by one drawn nwell.

    row: {name: (..., well)} in drawing order, a well of None being the substrate.
    """
    runs, previous = [], None
    for name, (*_, well) in row.items():
        if well and well == previous:
            runs[-1][1].append(name)
        elif well:
            runs.append((well, [name]))
        previous = well
    return runs
