from pathlib import Path

import klayout.db as db

from devices import MET1, MET2, MET3, MET4, NWELL, Drawing, generate, shapes, well_runs

OUTPUT = Path("build/gds/sample_switch.gds")

NFET, NFET_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PFET_LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# DEVICES, LEFT TO RIGHT
# name: (device, w, l, drain, gate, source, well). A well of None is the
# substrate. The boosted gate's devices sit around xmn, the top plate devices
# together beside it, and each inverter pair next to the device it drives.
ROW = {
    "xfastp": (PFET, 0.42, 0.15, "fast", "onb", "vdda", "vdda"),
    "xdropp": (PFET, 1, 0.15, "drop", "fast", "vdda", "vdda"),
    "xfastn": (NFET, 1, 0.15, "fast", "onb", "vss", None),
    "xdropn": (NFET, 0.42, 0.15, "drop", "fast", "vss", None),
    "xoff2": (NFET, 0.5, 0.15, "off", "drop", "vss", None),
    "xstart2": (NFET, 0.5, 0.15, "start", "on", "bottom", None),
    "xstart1": (NFET, 0.5, 0.15, "control", "vdda", "start", None),
    "xoff1": (NFET, 1, 0.15, "gate", "vdda", "off", None),
    "xfollow2": (NFET, 1, 0.15, "follow", "gate", "bottom", None),
    "xfollow1": (NFET, 1, 0.15, "control", "upper", "follow", None),
    "xraise": (PFET, 1, 0.35, "control", "upper", "boost", "boost"),
    "xtop": (PFET, 0.5, 0.15, "upper", "control", "boost", "boost"),
    "xcharge": (PFET, 1, 0.15, "vdda", "upper", "boost", "boost"),
    "xcascode": (PFET_LVT, 1, 0.35, "gate", "bottom", "upper", "boost"),
    "xmn": (NFET_LVT, 2, 0.15, "in", "gate", "top", None),
    "xdn": (NFET_LVT, 1, 0.15, "top", "onb", "top", None),
    "xdp": (PFET_LVT, 0.5, 0.35, "top", "on", "top", "vdda"),
    "xmp": (PFET_LVT, 1, 0.35, "in", "onb", "top", "vdda"),
    "xin": (NFET_LVT, 0.5, 0.15, "in", "upper", "bottom", None),
    "xrest1": (NFET, 0.5, 0.15, "upper", "vdda", "rest", None),
    "xrestdummy": (NFET, 0.84, 0.15, "rest", "on", "rest", None),
    "xrest2": (NFET, 0.5, 0.15, "rest", "onb", "bottom", None),
    "xbottom": (NFET, 1, 0.15, "bottom", "charge", "vss", None),
    "xhold1": (NFET, 1, 0.15, "bottom", "on", "held", None),
    "xhold2": (NFET, 1, 0.15, "held", "hold", "vss", None),
    "xholdn": (NFET, 0.42, 0.35, "hold", "slow", "vss", None),
    "xslown": (NFET, 1, 0.15, "slow", "onb", "vss", None),
    "xslowp": (PFET, 0.42, 0.15, "slow", "onb", "vdda", "vdda"),
    "xholdp": (PFET, 1, 0.15, "hold", "slow", "vdda", "vdda"),
}
SUBSTRATE_TIE = "xbottom"

# CAPACITORS ABOVE THE CHANNEL
# name: (side in um, top plate, bottom plate, x of the plate's left edge)
CAPS = {
    "xfastcap": (2, "fast", "vss", 0),
    "xdropcap": (1.5, "drop", "vss", 5500),
    "xkick": (1.5, "onb", "control", 22500),
    "xcb": (11, "boost", "bottom", 28000),
    "xdelay": (3, "slow", "vss", 74500),
}

# CHANNEL
# Every pin climbs on metal2 to a metal3 track above the row. Nets share a
# track where their spans do not meet, and the nearest tracks carry the
# boosted nodes. The supply tracks run between bottom, onb and on, whose
# coupling otherwise drives onb past the rails at the phase edges.
TRACKS = [
    ["fast", "gate", "rest", "hold"],
    ["drop", "boost", "top", "charge", "slow"],
    ["start", "upper", "held"],
    ["control", "in"],
    ["off", "follow"],
    ["bottom"],
    ["vss"],
    ["onb"],
    ["vdda"],
    ["on"],
]
PORTS = ["in", "top", "on", "onb", "charge", "vdda", "vss"]
GAP = 700                                   # between device outlines
JOG = 550                                   # drain and source climb beside the gate
TRACK_PITCH = 1000
TRACK_WIDTH = 360
CHANNEL_CLEARANCE = 600
CAP_CLEARANCE = 2000


def pins(layout, cell_index):
    """Metal1 of one drawn transistor: left and right diffusion, upper gate pad, and the left ring side if wired."""
    found = {}
    strips = []
    for box in shapes(layout, cell_index, MET1):
        if box.center().x < -600:
            found["ring"] = box
        elif abs(box.center().x) < 50 and box.center().y > 200 and box.height() < 300:
            found["gate"] = box
        elif box.height() >= 300 or abs(box.center().y) < 50:
            strips.append(box)
    found["left"], found["right"] = sorted(strips, key=lambda box: box.left)
    return found


def main():
    drawing = Drawing("sample_switch")
    layout, rect = drawing.layout, drawing.rect
    runs = well_runs(ROW)
    ties = {names[0] for _, names in runs} | {SUBSTRATE_TIE}

    # GENERATED DEVICES
    # Each transistor keeps its own tap ring, and the gate is contacted on top
    # only. One ring in each well and one on the substrate get metal, the
    # others reach their net through the well or the substrate.
    requests = {}
    for name, (device, width, length, *_) in ROW.items():
        parameters = {"w": width, "l": length, "botc": 0}
        if name in ties:
            parameters["viagl"] = 100
        requests[name] = (device, parameters)
    # The generator stops at 2 um by default. The kit's rule (capm.1) allows
    # 1 um, and the kick and drop capacitors are 1.5 um.
    for name, (side, *_) in CAPS.items():
        requests[name] = (MIM, {"w": side, "l": side, "wmin": min(side, 2), "lmin": min(side, 2)})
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
    # Drain and source step out sideways on metal2 so that the gate can climb
    # between them. Their vias sit low enough to clear the gate's via.
    row_top = max(box.top for box in outlines.values())
    track_y = {net: row_top + CHANNEL_CLEARANCE + index * TRACK_PITCH
               for index, nets in enumerate(TRACKS) for net in nets}
    taps = {}

    def climb(net, x, y):
        rect(MET2, x - 100, y, x + 100, track_y[net])
        drawing.via2(x, track_y[net])
        taps.setdefault(net, []).append(x)

    for name, (device, width, length, drain, gate, source, well) in ROW.items():
        found = pins(layout, cells[name])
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

    # CAPACITORS
    cap_bottom = max(track_y.values()) + CAP_CLEARANCE
    for name, (side, upper_net, lower_net, left) in CAPS.items():
        box = layout.cell(cells[name]).bbox()
        origin = db.Vector(left - box.left, cap_bottom - box.bottom)
        drawing.cell.insert(db.CellInstArray(cells[name], db.Trans(origin)))
        plate, lead = sorted(shapes(layout, cells[name], MET4), key=lambda box: box.left)
        for net, x, y in ((upper_net, plate.left + origin.x + 300, plate.bottom + origin.y + 200),
                          (lower_net, lead.center().x + origin.x, lead.bottom + origin.y + 200)):
            rect(MET4, x - 200, y, x + 200, track_y[net])
            drawing.via3(x, track_y[net])
            taps[net].append(x)

    # TRACKS
    spans = {net: (min(xs) - 250, max(max(xs) + 250, min(xs) + 750)) for net, xs in taps.items()}
    for nets in TRACKS:
        ordered = sorted(nets, key=lambda net: spans[net][0])
        for left, right in zip(ordered, ordered[1:]):
            if spans[right][0] - spans[left][1] < 600:
                raise SystemExit(f"tracks of {left} and {right} meet")
    for net, (left, right) in spans.items():
        y = track_y[net]
        rect(MET3, left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
        if net in PORTS:
            drawing.label(net, min(left + 150 + 2500 * PORTS.index(net), right - 150), y)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = drawing.cell.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
