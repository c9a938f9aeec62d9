import sys
from pathlib import Path

import klayout.db as db

from devices import generate

OUTPUT = Path("build/gds")

# LAYERS
NWELL, DIFF, TAP, PSDM, NSDM = (64, 20), (65, 20), (65, 44), (94, 20), (93, 44)
LICON, LI, MCON, MET1, VIA1 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABEL = (69, 5)

# PITCHES (nm)
DEVICE_GAP = 600                            # between device cells in a row
TRACK_PITCH = 800                           # metal3 tracks in a channel
TRACK_WIDTH = 400
TRUNK_PITCH = 900                           # metal2 trunks right of the rows
TRUNK_WIDTH = 400
STUB_WIDTH = 280
ROW_GAP = 1600                              # keeps nwells of separate rows 1.27 um apart

MODEL = {
    "n": "sky130_fd_pr__nfet_01v8",
    "nl": "sky130_fd_pr__nfet_01v8_lvt",
    "p": "sky130_fd_pr__pfet_01v8",
    "pl": "sky130_fd_pr__pfet_01v8_lvt",
}


def snap(value):
    return int(round(value / 5)) * 5


class Device:
    """One transistor: kind, w, l and its drain, gate and source nets."""

    def __init__(self, name, kind, w, l, d, g, s, mirror=False):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.nets = {"d": d, "g": g, "s": s}
        self.mirror = mirror                # drain on the left, for the right half of a mirrored pair

    @property
    def key(self):
        return (self.kind, self.w, self.l)


def dummy(kind, w, l, rail):
    return Device("dummy", kind, w, l, rail, rail, rail)


class Block:
    def __init__(self, name, ports, rails, centred=True):
        self.name = name
        self.centred = centred              # rows centred on x = 0, or ending there
        self.ports = ports
        self.rails = rails                  # {"n": "vss", "p": "vdda"}
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.rows = []
        self.capacitors = []                # MIM sizes, placed by the block's own code

    # DRAWING
    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y, upright=False):
        # On a source or drain strip the metal1 pad must stay 0.26 um wide, so
        # its longer side turns upright.
        self.square(VIA1, x, y, 75)
        if upright:
            self.rect(MET1, x - 130, y - 160, x + 130, y + 160)
        else:
            self.rect(MET1, x - 160, y - 130, x + 160, y + 130)
        self.rect(MET2, x - 140, y - 160, x + 140, y + 160)

    def via2(self, x, y):
        self.square(VIA2, x, y, 100)
        self.rect(MET2, x - 140, y - 185, x + 140, y + 185)
        self.rect(MET3, x - 200, y - 200, x + 200, y + 200)

    def via3(self, x, y):
        self.square(VIA3, x, y, 100)
        self.rect(MET3, x - 250, y - 250, x + 250, y + 250)
        self.rect(MET4, x - 200, y - 200, x + 200, y + 200)

    def label(self, text, x, y):
        index = self.layout.layer(*LABEL)
        self.top.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))

    # DEVICES
    def add_row(self, devices):
        self.rows.append(devices)

    def generate(self):
        wanted = {("cap", w, l): ("sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l}) for w, l in self.capacitors}
        for row in self.rows:
            for device in row:
                wanted[device.key] = (MODEL[device.kind], {"w": device.w, "l": device.l, "guard": 0, "topc": 0})
        self.cells = generate(self.layout, wanted)

    def terminals(self, cell_index):
        """Diffusion box, source/drain metal1 strips (left, right) and the gate pad."""
        cell = self.layout.cell(cell_index)
        diff = cell.bbox_per_layer(self.layout.layer(*DIFF))
        metal = [shape.bbox() for shape in cell.shapes(self.layout.layer(*MET1)).each()]
        strips = sorted((box for box in metal if box.bottom <= diff.center().y <= box.top), key=lambda b: b.left)
        pads = [box for box in metal if box.top < diff.bottom]
        if len(strips) != 2 or len(pads) != 1:
            sys.exit(f"{cell.name}: expected two strips and one gate pad")
        return cell.bbox(), strips, pads[0]

    # FLOORPLAN
    def build(self):
        self.generate()
        self.channels = []                  # [{net: [x, ...]}, y of first track]
        self.taps = []                      # (rail, kind, y, x1, x2)
        self.bands = []                     # device rows, free of metal3
        y = 0
        for devices in self.rows:
            kind = devices[0].kind[0]
            geometry = [self.terminals(self.cells[device.key]) for device in devices]
            gate_nets = sorted({device.nets["g"] for device in devices})
            bottom = {net: [] for net in gate_nets}
            bottom_y = y + TRACK_PITCH // 2
            y += len(gate_nets) * TRACK_PITCH + 200

            # tap strip under the row
            tap_y = y + 400
            y = tap_y + 700
            width = sum(box.width() for box, _, _ in geometry) + DEVICE_GAP * (len(devices) - 1)
            x = snap(-width / 2) if self.centred else -width
            left_edge = x
            row_bottom = y
            row_top = y
            top = {}
            for device, (box, strips, pad) in zip(devices, geometry):
                dx = x - box.left
                dy = row_bottom - box.bottom
                self.top.insert(db.CellInstArray(self.cells[device.key], db.Trans(db.Vector(dx, dy))))
                row_top = max(row_top, dy + box.top)
                left, right = strips
                if device.mirror:
                    left, right = right, left
                for strip, terminal in ((left, "s"), (right, "d")):
                    sx, sy = dx + strip.center().x, dy + strip.center().y
                    self.via1(sx, sy, upright=True)
                    top.setdefault(device.nets[terminal], []).append((sx, sy))
                gx, gy = dx + pad.center().x, dy + pad.center().y
                self.via1(gx, gy)
                bottom[device.nets["g"]].append((gx, gy))
                x += box.width() + DEVICE_GAP
            right_edge = x - DEVICE_GAP
            self.bands.append((row_bottom, row_top))
            self.taps.append((self.rails[kind], kind, tap_y, left_edge, right_edge))

            # A second strip over rows taller than 8 um keeps every pdiff within
            # 15 um of a tap (LU.3).
            if row_top - row_bottom > 8000:
                self.taps.append((self.rails[kind], kind, row_top + 700, left_edge, right_edge))
                row_top += 1100
            if kind == "p":
                self.rect(NWELL, left_edge - 300, tap_y - 600, right_edge + 300, row_top + 300)
            self.channels.append((bottom, bottom_y, -1))
            top_y = row_top + 600 + TRACK_WIDTH // 2
            self.channels.append((top, top_y, 1))
            y = top_y + len(top) * TRACK_PITCH + ROW_GAP
        self.height = y
        self.right = max(max(x for x, _ in spots) for channel, _, _ in self.channels for spots in channel.values())

    def wire(self, trunk_order):
        nets_in = {}
        for number, (channel, _, _) in enumerate(self.channels):
            for net in channel:
                nets_in.setdefault(net, set()).add(number)
        for rail, *_ in self.taps:
            nets_in.setdefault(rail, set()).add(-1)
        trunked = [net for net in trunk_order if net in nets_in or net in self.ports]
        missing = [net for net in nets_in if (len(nets_in[net]) > 1 or net in self.ports) and net not in trunked]
        if missing:
            sys.exit(f"{self.name}: no trunk for {missing}")
        trunk_x = {net: snap(self.right + 1500 + index * TRUNK_PITCH) for index, net in enumerate(trunked)}
        spans = {net: [] for net in trunked}

        # CHANNELS
        for channel, first_y, _ in self.channels:
            for index, (net, spots) in enumerate(sorted(channel.items())):
                track_y = first_y + index * TRACK_PITCH
                xs = [x for x, _ in spots]
                if net in trunk_x:
                    xs.append(trunk_x[net])
                    spans[net].append(track_y)
                    self.via2(trunk_x[net], track_y)
                elif len(spots) < 2:
                    sys.exit(f"{self.name}: {net} has one terminal only")
                self.rect(MET3, min(xs) - 200, track_y - TRACK_WIDTH // 2, max(xs) + 200, track_y + TRACK_WIDTH // 2)
                for x, y in spots:
                    self.rect(MET2, x - STUB_WIDTH // 2, min(y, track_y) - 160, x + STUB_WIDTH // 2, max(y, track_y) + 160)
                    self.via2(x, track_y)

        # TAP STRIPS
        for rail, kind, y, x1, x2 in self.taps:
            implant = NSDM if kind == "p" else PSDM
            self.rect(implant, x1 - 125, y - 375, x2 + 125, y + 375)
            self.rect(TAP, x1, y - 250, x2, y + 250)
            self.rect(LI, x1, y - 170, x2, y + 170)
            self.rect(MET1, x1, y - 150, trunk_x[rail] + 200, y + 150)
            for x in range(x1 + 200, x2 - 199, 500):
                self.square(LICON, x, y, 85)
                self.square(MCON, x, y, 85)
            self.via1(trunk_x[rail], y)
            spans[rail].append(y)

        self.trunk_x, self.spans = trunk_x, spans

    def trunks(self):
        top_y = max(max(values) for values in self.spans.values() if values) + 600
        for net, x in self.trunk_x.items():
            low = min(self.spans[net]) if self.spans[net] else top_y
            self.rect(MET2, x - TRUNK_WIDTH // 2, low - 300, x + TRUNK_WIDTH // 2, top_y + 300)
            if net in self.ports:
                self.label(net, x, top_y)

    def write(self):
        OUTPUT.mkdir(parents=True, exist_ok=True)
        path = OUTPUT / f"{self.name}.gds"
        self.layout.write(str(path))
        box = self.top.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")


def latch():
    block = Block("latch", ["inp", "inn", "clk", "q", "qb", "vdda", "vss"], {"n": "vss", "p": "vdda"})
    n, p = "vss", "vdda"

    # STRONGARM, MIRRORED ABOUT X = 0
    block.add_row([
        Device("inp", "nl", 4, 0.15, "dropa", "inp", "foot"),
        Device("tail", "n", 4, 0.15, "foot", "clk", n),
        Device("inn", "nl", 4, 0.15, "dropb", "inn", "foot", mirror=True),
    ])
    block.add_row([
        Device("invna", "n", 0.42, 0.15, "seta", "outa", n),
        Device("crossna", "n", 1, 0.15, "outa", "outb", "dropa"),
        Device("eqsw", "n", 1, 0.15, "inp", "eq", "inn"),
        Device("crossnb", "n", 1, 0.15, "outb", "outa", "dropb", mirror=True),
        Device("invnb", "n", 0.42, 0.15, "setb", "outb", n, mirror=True),
    ])

    # SR LATCH AND EQUALISER LOGIC
    block.add_row([
        Device("qn1", "n", 0.84, 0.15, "q", "setb", n),
        Device("qn2", "n", 0.84, 0.15, "q", "qb", n),
        Device("eqna", "n", 0.42, 0.15, "eqb", "seta", n),
        Device("eqin", "n", 0.42, 0.15, "eq", "eqb", n),
        Device("eqnb", "n", 0.42, 0.15, "eqb", "setb", n, mirror=True),
        Device("qbn2", "n", 0.84, 0.15, "qb", "q", n, mirror=True),
        Device("qbn1", "n", 0.84, 0.15, "qb", "seta", n, mirror=True),
    ])
    block.add_row([
        Device("qp1", "p", 1.68, 0.15, "qstack", "setb", p),
        Device("qp2", "p", 1.68, 0.15, "q", "qb", "qstack"),
        Device("eqp1", "p", 0.84, 0.15, "eqstack", "seta", p),
        Device("eqp2", "p", 0.84, 0.15, "eqb", "setb", "eqstack"),
        Device("eqip", "p", 0.84, 0.15, "eq", "eqb", p),
        Device("qbp2", "p", 1.68, 0.15, "qb", "q", "qbstack", mirror=True),
        Device("qbp1", "p", 1.68, 0.15, "qbstack", "seta", p, mirror=True),
    ])

    # RESET AND CROSS-COUPLED PFETS
    block.add_row([
        Device("invpa", "p", 0.84, 0.15, "seta", "outa", p),
        Device("resetda", "p", 0.84, 0.15, "dropa", "clk", p),
        Device("resetoa", "p", 0.84, 0.15, "outa", "clk", p),
        Device("crosspa", "p", 1, 0.15, "outa", "outb", p),
        Device("crosspb", "p", 1, 0.15, "outb", "outa", p, mirror=True),
        Device("resetob", "p", 0.84, 0.15, "outb", "clk", p, mirror=True),
        Device("resetdb", "p", 0.84, 0.15, "dropb", "clk", p, mirror=True),
        Device("invpb", "p", 0.84, 0.15, "setb", "outb", p, mirror=True),
    ])
    block.build()
    block.wire(["inp", "inn", "outa", "outb", "dropa", "dropb", "seta", "setb", "eq", "eqb",
                "q", "qb", "clk", "vss", "vdda"])
    block.trunks()
    block.write()


def trim_leg(row, column):
    """Leg of each unit in the 8 x 8 trim array: halved checkerboards, nested."""
    if (row + column) % 2 == 0:
        return "leg5"
    if row % 2 == 0:
        return "leg4"
    i, j = (row - 1) // 2, column // 2
    if (i + j) % 2 == 0:
        return "leg3"
    if i % 2 == 0:
        return "leg2"
    a, b = (i - 1) // 2, j // 2
    if (a + b) % 2 == 0:
        return "leg1"
    return "leg0" if a == 0 else "outn"     # outn is the balance unit, always on


def preamp():
    ports = ["inp", "inn", "outp", "outn", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
             "quiet", "pbias", "nbias", "vdda", "vss"]
    block = Block("preamp", ports, {"n": "vss", "p": "vdda"}, centred=False)
    n, p = "vss", "vdda"
    bits = range(5, -1, -1)

    # TRIM INVERTERS
    block.add_row([Device(f"invn{k}", "n", 0.42, 0.15, f"trimb{k}", f"trim{k}", n) for k in bits])
    block.add_row([Device(f"invp{k}", "p", 0.84, 0.15, f"trimb{k}", f"trim{k}", p) for k in bits])

    # TRIM UNITS
    # The balance unit sits in the top row, next to the steering row, so that
    # outn reaches into the array by one row only.
    unit_dummy = dummy("n", 1, 14, n)
    block.add_row([unit_dummy] * 10)
    for row in range(8):
        units = [Device("unit", "n", 1, 14, trim_leg(row, column), "nbias", n) for column in range(8)]
        block.add_row([unit_dummy] + units + [unit_dummy])
    block.add_row([unit_dummy] * 10)

    # STEERING AND QUIET SWITCHES
    steering = [Device("quietswp", "n", 4, 0.15, "qp", "quiet", n)]
    for k in bits:
        steering += [Device(f"steerp{k}", "n", 0.42, 0.15, "outp", f"trim{k}", f"leg{k}"),
                     Device(f"steern{k}", "n", 0.42, 0.15, "outn", f"trimb{k}", f"leg{k}", mirror=True)]
    steering.append(Device("quietswn", "n", 4, 0.15, "qn", "quiet", n, mirror=True))
    block.add_row(steering)

    # LOADS AND BLEED HALVES
    # Each bleed half is split in two, so that every half and both loads are
    # mirrored about the row centre.
    halves = [("outp", "outp"), ("outn", "outn"), ("outp", "outn"), ("outn", "outp")]
    left = [Device("bleed", "n", 3.5, 0.35, drain, gate, n) for drain, gate in halves]
    right = [Device("bleed", "n", 3.5, 0.35, drain, gate, n, mirror=True) for drain, gate in reversed(halves)]
    block.add_row([dummy("n", 3.5, 0.35, n)] + left
                  + [Device("loadp", "n", 0.42, 1, "outp", "outp", n),
                     Device("loadn", "n", 0.42, 1, "outn", "outn", n, mirror=True)]
                  + right + [dummy("n", 3.5, 0.35, n)])

    # INPUT PAIR, COMMON CENTROID
    pair = {"a": ("outn", "inp"), "b": ("outp", "inn")}
    for pattern in ("abba", "baab"):
        units = [Device("pair", "pl", 3, 0.35, *pair[side], "tail", mirror=index > 1)
                 for index, side in enumerate(pattern)]
        block.add_row([dummy("pl", 3, 0.35, p)] + units + [dummy("pl", 3, 0.35, p)])

    # TAIL
    block.add_row([Device(f"tail{index}", "pl", 16, 1, "tail", "pbias", p) for index in range(4)])
    block.capacitors.append((8, 8))

    block.build()
    block.wire(["outp", "outn", "tail", "inp", "inn", "pbias", "nbias", "quiet",
                *[f"leg{k}" for k in bits], *[f"trimb{k}" for k in bits], *[f"trim{k}" for k in bits],
                "vss", "vdda", "qp", "qn"])

    # QUIET CAPACITORS
    # Both sit right of the trunks, level with the tail row, where no metal3
    # track crosses the trunks. The top plates come in on metal4 and the
    # bottom plates on metal3 from the right, past the last trunks.
    band_bottom, band_top = block.bands[-1]
    cap_cell = block.cells[("cap", 8, 8)]
    box = block.layout.cell(cap_cell).bbox()
    cap_x = block.trunk_x["qn"] + 1500 - box.left
    for number, (top, bottom) in enumerate((("outp", "qp"), ("outn", "qn"))):
        cap_y = band_bottom + 600 + number * (box.height() + 1500) - box.bottom
        block.top.insert(db.CellInstArray(cap_cell, db.Trans(db.Vector(cap_x, cap_y))))
        strap_y = min(cap_y, band_top - 600)
        x = block.trunk_x[top]
        block.rect(MET4, x - 200, strap_y - 300, cap_x, strap_y + 300)
        block.via3(x, strap_y)
        block.via2(x, strap_y)
        block.spans[top].append(strap_y)
        plate_y = cap_y + box.bottom + 600
        x = block.trunk_x[bottom]
        block.rect(MET3, x - 200, plate_y - 300, cap_x + box.left + 600, plate_y + 300)
        block.via2(x, plate_y)
        block.spans[bottom].append(plate_y)

    # outp runs as far down as outn, which reaches the balance unit.
    block.spans["outp"].append(min(block.spans["outn"]))
    block.trunks()
    block.write()


if __name__ == "__main__":
    latch()
    preamp()
