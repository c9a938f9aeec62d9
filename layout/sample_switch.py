from pathlib import Path

import klayout.db as db

from devices import generate

OUTPUT = Path("build/gds/sample_switch.gds")

# LAYERS
NWELL, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (64, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABEL = {MET3: (70, 5), MET4: (71, 5)}

NFET, NFET_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PFET_LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# DEVICES, LEFT TO RIGHT
# name: (device, w, l, drain, gate, source, well). A well of None is the
# substrate. The top plate devices sit together at the left end, and the
# boosted gate's drivers next to them, so the gate and top nets stay short.
ROW = {
    "xmp": (PFET_LVT, 1, 0.35, "in", "onb", "top", "vdda"),
    "xdp": (PFET_LVT, 0.5, 0.35, "top", "on", "top", "vdda"),
    "xdn": (NFET_LVT, 1, 0.15, "top", "onb", "top", None),
    "xmn": (NFET_LVT, 2, 0.15, "in", "gate", "top", None),
    "xin": (NFET_LVT, 0.5, 0.15, "in", "upper", "bottom", None),
    "xoff1": (NFET, 1, 0.15, "gate", "vdda", "off", None),
    "xoff2": (NFET, 0.5, 0.15, "off", "drop", "vss", None),
    "xfollow2": (NFET, 1, 0.15, "follow", "gate", "bottom", None),
    "xfollow1": (NFET, 1, 0.15, "control", "upper", "follow", None),
    "xcascode": (PFET_LVT, 1, 0.35, "gate", "bottom", "upper", "boost"),
    "xtop": (PFET, 0.5, 0.15, "upper", "control", "boost", "boost"),
    "xcharge": (PFET, 1, 0.15, "vdda", "upper", "boost", "boost"),
    "xraise": (PFET, 1, 0.35, "control", "upper", "boost", "boost"),
    "xstart1": (NFET, 0.5, 0.15, "control", "vdda", "start", None),
    "xstart2": (NFET, 0.5, 0.15, "start", "on", "bottom", None),
    "xbottom": (NFET, 1, 0.15, "bottom", "charge", "vss", None),
    "xhold1": (NFET, 1, 0.15, "bottom", "on", "held", None),
    "xhold2": (NFET, 1, 0.15, "held", "hold", "vss", None),
    "xrest1": (NFET, 0.5, 0.15, "upper", "vdda", "rest", None),
    "xrest2": (NFET, 0.5, 0.15, "rest", "onb", "bottom", None),
    "xrestdummy": (NFET, 0.84, 0.15, "rest", "on", "rest", None),
    "xfastn": (NFET, 1, 0.15, "fast", "onb", "vss", None),
    "xdropn": (NFET, 0.42, 0.15, "drop", "fast", "vss", None),
    "xslown": (NFET, 1, 0.15, "slow", "onb", "vss", None),
    "xholdn": (NFET, 0.42, 0.35, "hold", "slow", "vss", None),
    "xfastp": (PFET, 0.42, 0.15, "fast", "onb", "vdda", "vdda"),
    "xdropp": (PFET, 1, 0.15, "drop", "fast", "vdda", "vdda"),
    "xslowp": (PFET, 0.42, 0.15, "slow", "onb", "vdda", "vdda"),
    "xholdp": (PFET, 1, 0.15, "hold", "slow", "vdda", "vdda"),
}
WELL_TIES = ["xmp", "xcharge", "xholdp"]     # one tap ring wired in each drawn well
SUBSTRATE_TIE = "xoff2"

# CAPACITORS ABOVE THE TOP CHANNEL
# name: (side in um, top plate, bottom plate, x of the plate's left edge)
CAPS = {
    "xcb": (8, "boost", "bottom", 25600),
    "xkick": (1.5, "onb", "control", 38000),
    "xfastcap": (2, "fast", "vss", 58500),
    "xdropcap": (1.5, "drop", "vss", 64500),
    "xdelay": (3, "slow", "vss", 70000),
}

# CHANNELS
# Drains, sources and wells climb on metal2 to metal3 tracks above the row,
# gates drop to tracks below it. A net with pins in both channels is joined
# by metal4 over the row. The first tracks are the nearest.
TOP_TRACKS = ["top", "in", "gate", "bottom", "upper", "boost", "control", "follow", "off", "vss",
              "start", "rest", "held", "vdda", "fast", "drop", "slow", "hold"]
BOTTOM_TRACKS = ["gate", "upper", "onb", "on", "charge", "vdda", "control", "bottom", "drop", "fast",
                 "slow", "hold"]
PORTS = {"in": "top", "top": "top", "vdda": "top", "vss": "top", "on": "bottom", "onb": "bottom", "charge": "bottom"}
GAP = 700                                   # between device outlines
TRACK_PITCH = 740
TRACK_WIDTH = 360
CHANNEL_CLEARANCE = 600
CAP_CLEARANCE = 2000


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sample_switch")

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

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(db.Point(x, y))))


def shapes(layout, cell_index, layer):
    return [shape.bbox() for shape in layout.cell(cell_index).shapes(layout.layer(*layer)).each()]


def pins(layout, cell_index):
    """Metal1 of one drawn transistor: left and right diffusion, lower gate pad, and the left ring side if wired."""
    found = {}
    strips = []
    for box in shapes(layout, cell_index, MET1):
        if box.center().x < -600:
            found["ring"] = box
        elif abs(box.center().x) < 50 and box.center().y < -200 and box.height() < 300:
            found["gate"] = box
        elif box.height() >= 300 or abs(box.center().y) < 50:
            strips.append(box)
    found["left"], found["right"] = sorted(strips, key=lambda box: box.left)
    return found


def main():
    drawing = Drawing()
    layout, rect = drawing.layout, drawing.rect

    # GENERATED DEVICES
    # Each transistor keeps its own tap ring. Only the rings named above get
    # metal, the others reach their net through the substrate or the well.
    requests = {}
    for name, (device, width, length, *_) in ROW.items():
        parameters = {"w": width, "l": length, "topc": 0}
        if name in WELL_TIES or name == SUBSTRATE_TIE:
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
    row_top = max(box.top for box in outlines.values())
    row_bottom = min(box.bottom for box in outlines.values())

    # WELLS
    # One drawn nwell over each group of pfets that share a well net.
    groups = {}
    for name, (*_, well) in ROW.items():
        if well:
            groups.setdefault(well, []).append(name)
    for well, names in groups.items():
        runs, current = [], [names[0]]
        order = list(ROW)
        for previous, name in zip(names, names[1:]):
            if order.index(name) == order.index(previous) + 1:
                current.append(name)
            else:
                runs.append(current)
                current = [name]
        runs.append(current)
        for run in runs:
            boxes = [outlines[name] for name in run]
            rect(NWELL, boxes[0].left, min(box.bottom for box in boxes), boxes[-1].right,
                 max(box.top for box in boxes))

    # PIN CLIMBS
    top_y = {net: row_top + CHANNEL_CLEARANCE + index * TRACK_PITCH for index, net in enumerate(TOP_TRACKS)}
    bottom_y = {net: row_bottom - CHANNEL_CLEARANCE - index * TRACK_PITCH for index, net in enumerate(BOTTOM_TRACKS)}
    taps = {"top": {}, "bottom": {}}

    def climb(net, x, y, channel):
        track = (top_y if channel == "top" else bottom_y)[net]
        rect(MET2, x - 100, y, x + 100, track)
        drawing.via2(x, track)
        taps[channel].setdefault(net, []).append(x)

    for name, (device, width, length, drain, gate, source, well) in ROW.items():
        found = pins(layout, cells[name])
        centre = places[name]
        for side, net in (("left", drain), ("right", source)):
            box = found[side]
            x, y = centre + box.center().x, box.top - 160
            drawing.via1(x, y)
            climb(net, x, y, "top")
        box = found["gate"]
        x, y = centre + box.center().x, box.center().y
        drawing.via1(x, y, upright=False)
        climb(gate, x, y, "bottom")
        if "ring" in found:
            box = found["ring"]
            x, y = centre + box.center().x, box.top - 300
            drawing.via1(x, y)
            climb(well or "vss", x, y, "top")

    # CAPACITORS
    cap_bottom = max(top_y.values()) + CAP_CLEARANCE
    drops = []
    for name, (side, upper_net, lower_net, left) in CAPS.items():
        box = layout.cell(cells[name]).bbox()
        origin = db.Vector(left - box.left, cap_bottom - box.bottom)
        drawing.cell.insert(db.CellInstArray(cells[name], db.Trans(origin)))
        plate, lead = sorted(shapes(layout, cells[name], MET4), key=lambda box: box.left)
        drops.append((upper_net, plate.left + origin.x + 300, plate.bottom + origin.y + 200))
        drops.append((lower_net, lead.center().x + origin.x, lead.bottom + origin.y + 200))

    # METAL4 DROPS AND CROSSINGS
    # Capacitor plates drop onto their track, in whichever channel holds it.
    # A net with pins in both channels crosses the row beside one of its
    # gates, in the first gap that no other metal4 line takes.
    for net, x, y in drops:
        track = top_y.get(net, bottom_y.get(net))
        rect(MET4, x - 200, y, x + 200, track)
        drawing.via3(x, track)
        taps["top" if net in top_y else "bottom"].setdefault(net, []).append(x)
    taken = [x for _, x, _ in drops]
    for net in sorted(set(taps["top"]) & set(taps["bottom"])):
        gates = sorted(taps["bottom"][net])
        x = next(x for gate in gates for x in (gate + 1000, gate - 1000)
                 if all(abs(x - other) > 900 for other in taken))
        taken.append(x)
        for channel, track in (("top", top_y[net]), ("bottom", bottom_y[net])):
            drawing.via3(x, track)
            taps[channel][net].append(x)
        rect(MET4, x - 200, bottom_y[net], x + 200, top_y[net])

    # TRACKS
    for channel, tracks in (("top", top_y), ("bottom", bottom_y)):
        for net, xs in taps[channel].items():
            y = tracks[net]
            left, right = min(xs) - 250, max(max(xs) + 250, min(xs) + 750)
            rect(MET3, left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
            if PORTS.get(net) == channel:
                drawing.label(MET3, net, min(xs) - 100, y)
    missing = set(PORTS) - {net for channel in taps.values() for net in channel}
    if missing:
        raise SystemExit(f"ports without a track: {sorted(missing)}")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = drawing.cell.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
