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
