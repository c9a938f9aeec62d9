from pathlib import Path

import klayout.db as db

from devices import MET1, MET2, MET3, NWELL, Drawing, generate, shapes, well_runs

OUTPUT = Path("build/gds/bias.gds")

NFET, PFET, PFET_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_high_po_0p35"

# DEVICES, LEFT TO RIGHT
# name: (device, w, l, drain, gate, source, well). A well of None is the
# substrate. The reference stands between the four degeneration units, with
# a dummy at each end of that group.
ROW = {
    "xpull1": (PFET, 0.42, 4, "pull", "vss", "vdda", "vdda"),
    "xpull2": (PFET, 0.42, 4, "kick", "vss", "pull", "vdda"),
    "xmirror_p": (PFET_LVT, 16, 1, "pbias", "pbias", "vdda", "vdda"),
    "xmirror_n": (PFET_LVT, 16, 1, "nbias", "pbias", "vdda", "vdda"),
    "xdummy_left": (NFET, 8, 1, "vss", "vss", "vss", None),
    "xdeg1": (NFET, 8, 1, "pbias", "nbias", "degen", None),
    "xdeg2": (NFET, 8, 1, "pbias", "nbias", "degen", None),
    "xref": (NFET, 8, 1, "nbias", "nbias", "vss", None),
    "xdeg3": (NFET, 8, 1, "degen", "nbias", "pbias", None),
    "xdeg4": (NFET, 8, 1, "degen", "nbias", "pbias", None),
    "xdummy_right": (NFET, 8, 1, "vss", "vss", "vss", None),
    "xsense": (NFET, 6, 1, "kick", "nbias", "vss", None),
    "xkick": (NFET, 0.42, 0.5, "pbias", "kick", "vss", None),
}
SUBSTRATE_TIES = {"xdummy_left", "xdummy_right"}

# CHANNEL
# One metal3 track a net, lowest first. degen and vss lie on top, next to
# the resistor above the channel.
TRACKS = ["pull", "kick", "vdda", "pbias", "nbias", "degen", "vss"]
PORTS = ["pbias", "nbias", "vdda", "vss"]
RESISTOR_ENDS = ("degen", "vss")            # left and right end of the turned body
GAP = 700                                   # between device outlines
JOG = 550                                   # drain and source climb beside the gate
TRACK_PITCH = 1000
TRACK_WIDTH = 360
CHANNEL_CLEARANCE = 600
RESISTOR_CLEARANCE = 1200


def snap(value):
    return int(round(value / 10)) * 10


def pins(layout, cell_index, wired):
    """Metal1 of one transistor: left and right diffusion, upper gate pad, and the left ring side if wired."""
    found = {}
    strips = []
    boxes = sorted(shapes(layout, cell_index, MET1), key=lambda box: box.left)
    if wired:
        found["ring"] = boxes.pop(0)
    for box in boxes:
        if abs(box.center().x) < 50 and box.center().y > 200 and box.height() < 300:
            found["gate"] = box
        elif box.height() >= 300 or abs(box.center().y) < 50:
            strips.append(box)
    if len(strips) != 2:
        raise SystemExit(f"{layout.cell(cell_index).name}: expected two diffusion strips")
    found["left"], found["right"] = sorted(strips, key=lambda box: box.left)
    return found


def main():
    drawing = Drawing("bias")
    layout, rect = drawing.layout, drawing.rect
    runs = well_runs(ROW)
    ties = {names[0] for _, names in runs} | SUBSTRATE_TIES

    # GENERATED DEVICES
    # Each transistor keeps its own tap ring. One ring in the well and the two
    # dummies' rings get metal, the others reach their net through the well
    # or the substrate.
    requests = {}
    for name, (device, width, length, *_) in ROW.items():
        parameters = {"w": width, "l": length, "botc": 0}
        if name in ties:
            parameters["viagl"] = 100
        requests[name] = (device, parameters)
    # The 0.35 um generator draws any width once its maximum is raised, and
    # Magic extracts a 1 um body as the plain res_high_po of the schematic.
    requests["xres"] = (RESISTOR, {"w": 1, "l": 30, "wmax": 1, "guard": 0})
    cells = generate(layout, requests)

    # ROW
    x = 0
    places, outlines = {}, {}
    for name in ROW:
        box = layout.cell(cells[name]).bbox()
        x -= box.left
        drawing.cell.insert(db.CellInstArray(cells[name], db.Trans(db.Vector(x, 0))))
        places[name] = x
        outlines[name] = box.moved(db.Vector(x, 0))
        x += box.right + GAP
    for well, names in runs:
        boxes = [outlines[name] for name in names]
        rect(NWELL, boxes[0].left, min(box.bottom for box in boxes), boxes[-1].right, max(box.top for box in boxes))

    # PIN CLIMBS
    row_top = max(box.top for box in outlines.values())
    track_y = {net: row_top + CHANNEL_CLEARANCE + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    taps = {}

    def climb(net, x, y):
        rect(MET2, x - 100, y, x + 100, track_y[net])
        drawing.via2(x, track_y[net])
        taps.setdefault(net, []).append(x)

    for name, (device, width, length, drain, gate, source, well) in ROW.items():
        found = pins(layout, cells[name], name in ties)
        centre = places[name]
        gate_x, gate_y = centre + found["gate"].center().x, found["gate"].center().y
        drawing.via1(gate_x, gate_y, upright=False)
        climb(gate, gate_x, gate_y)
        for side, net, step in (("left", drain, -JOG), ("right", source, JOG)):
            box = found[side]
            x, y = centre + box.center().x, min(box.top - 160, gate_y - 460)
            drawing.via1(x, y)
            rect(MET2, min(x, centre + step) - 100, y - 160, max(x, centre + step) + 100, y + 160)
            climb(net, centre + step, y)
        if "ring" in found:
            box = found["ring"]
            x, y = centre + box.center().x - 210, box.top - 300
            rect(MET1, x, y - 160, centre + box.right, y + 160)
            drawing.via1(x, y)
            climb(well or "vss", x, y)

    # RESISTOR
    # The body lies along x above the channel, near the middle of the row, and
    # each end drops on metal2 to its track. The degen drop passes the vss
    # track, so it keeps clear of every vss climb.
    turned = [db.Trans(db.Trans.R90) * end for end in shapes(layout, cells["xres"], MET1)]
    left_end = min(turned, key=lambda end: end.left)
    body = db.Trans(db.Trans.R90) * layout.cell(cells["xres"]).bbox()
    x = (outlines["xpull1"].left + outlines["xkick"].right) // 20 * 10
    while any(abs(x + left_end.center().x - other) < 700 for other in taps["vss"]):
        x += 100
    origin = db.Vector(x, track_y[TRACKS[-1]] + RESISTOR_CLEARANCE - body.bottom)
    placement = db.Trans(db.Trans.R90, origin)
    drawing.cell.insert(db.CellInstArray(cells["xres"], placement))
    ends = sorted((placement * end for end in shapes(layout, cells["xres"], MET1)), key=lambda end: end.left)
    for net, end in zip(RESISTOR_ENDS, ends):
        x, y = snap(end.center().x), snap(end.center().y)
        drawing.via1(x, y, upright=False)
        rect(MET2, x - 100, track_y[net], x + 100, y)
        drawing.via2(x, track_y[net])
        taps[net].append(x)

    # TRACKS
    for net, xs in taps.items():
        y = track_y[net]
        left, right = min(xs) - 250, max(max(xs) + 250, min(xs) + 750)
        rect(MET3, left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
        if net in PORTS:
            drawing.label(net, left + 150, y)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = drawing.cell.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
