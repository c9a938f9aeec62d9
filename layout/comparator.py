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
TRUNK_PITCH = 900                           # metal2 trunks beside the rows
TRUNK_WIDTH = 400
STUB_WIDTH = 280
CROSSOVER = 1000                            # half length of a crossover at the axis
AXIS_CLEARANCE = 400                        # least |x| of a stub on a mirrored net
ROW_GAP = 0                                 # channels of neighbouring rows stay 0.8 um apart

FLIP = {"left": "right", "right": "left"}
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

    def __init__(self, name, kind, w, l, d, g, s, mirror=False, turned=False):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.nets = {"d": d, "g": g, "s": s}
        self.mirror = mirror                # drain on the left, for the right half of a mirrored pair
        self.turned = turned                # gate along x, drain up, source and gate down

    @property
    def key(self):
        return (self.kind, self.w, self.l)


class Capacitor:
    """A MIM capacitor placed in a row, its plates led outwards through the row's own band."""

    def __init__(self, name, w, l, top, bottom, mirror=False):
        self.name, self.w, self.l = name, w, l
        self.top_net, self.bottom_net = top, bottom
        self.mirror = mirror
        self.kind = "cap"
        self.nets = {}

    @property
    def key(self):
        return ("cap", self.w, self.l)


def dummy(kind, w, l, rail):
    return Device("dummy", kind, w, l, rail, rail, rail)


class Block:
    def __init__(self, name, ports, rails, partner, one_sided=(), spread=(), crossing=None):
        self.name = name
        self.crossing = dict(crossing or {})  # nets led across the axis to one trunk, {net: its side}
        self.crossing.update({self.mirror_of(partner, net): FLIP[side] for net, side in self.crossing.items()})
        self.critical = set(spread) | set(self.crossing)
        self.spread = set(spread) | {self.mirror_of(partner, net) for net in spread}
        self.one_sided = set(one_sided)     # nets with a left trunk only, where the mirror does not matter
        self.partner = {**partner, **{b: a for a, b in partner.items()}}
        self.ports = ports
        self.rails = rails                  # {"n": "vss", "p": "vdda"}
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.rows = []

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
        wanted = {}
        for row in self.rows:
            for device in row:
                if device.kind == "cap":
                    wanted[device.key] = ("sky130_fd_pr__cap_mim_m3_1", {"w": device.w, "l": device.l})
                else:
                    wanted[device.key] = (MODEL[device.kind], {"w": device.w, "l": device.l, "guard": 0, "topc": 0})
        self.cells = generate(self.layout, wanted)

    def terminals(self, device):
        """Cell box and the terminals: (terminal, x, y, up, upright via)."""
        cell = self.layout.cell(self.cells[device.key])
        if device.kind == "cap":
            return cell.bbox(), []
        turn = db.Trans(db.Trans.R90 if device.turned else db.Trans.R0)
        diff = turn * cell.bbox_per_layer(self.layout.layer(*DIFF))
        metal = [turn * shape.bbox() for shape in cell.shapes(self.layout.layer(*MET1)).each()]
        if device.turned:
            strips = sorted((box for box in metal if box.left <= diff.center().x <= box.right), key=lambda b: b.bottom)
            pads = [box for box in metal if box.left > diff.right]
            if len(strips) != 2 or len(pads) != 1:
                sys.exit(f"{cell.name}: expected two strips and one gate pad")
            source, drain = strips
            terminals = [("s", source.center().x, source.center().y, False, False),
                         ("d", drain.center().x, drain.center().y, True, False),
                         ("g", pads[0].center().x, pads[0].center().y, False, True)]
            return turn * cell.bbox(), terminals
        strips = sorted((box for box in metal if box.bottom <= diff.center().y <= box.top), key=lambda b: b.left)
        pads = [box for box in metal if box.top < diff.bottom]
        if len(strips) != 2 or len(pads) != 1:
            sys.exit(f"{cell.name}: expected two strips and one gate pad")
        left, right = strips
        if device.mirror:
            left, right = right, left
        return cell.bbox(), [("s", left.center().x, left.center().y, True, True),
                             ("d", right.center().x, right.center().y, True, True),
                             ("g", pads[0].center().x, pads[0].center().y, False, False)]

    # MIRROR
    @staticmethod
    def mirror_of(partner, net):
        return {**partner, **{b: a for a, b in partner.items()}}.get(net, net)

    def mirror(self, net):
        return self.partner.get(net, net)

    def side_of(self, net, x):
        if net in self.one_sided:
            return "left"
        if self.mirror(net) == net:
            return "both"
        if x == 0:
            sys.exit(f"{self.name}: {net} has a terminal on the axis")
        return "left" if x < 0 else "right"

    def pieces(self, spots):
        """Split a channel's spots into pieces that never cross x = 0, except for self-mirrored nets."""
        pieces = {}
        for net, points in spots.items():
            for x, y in points:
                pieces.setdefault((net, self.side_of(net, x)), []).append((x, y))
        return pieces

    def slot_rows(self, pieces, upward):
        """Track index of each slot, the critical nets nearest the row, each followed by a spare track."""
        slots = sorted({self.slot(piece) for piece in pieces},
                       key=lambda slot: (slot[0] not in self.critical, slot))
        rows, index = {}, 0
        for slot in slots:
            rows[slot] = index
            index += 2 if slot[0] in self.critical else 1
        if not upward:
            rows = {slot: index - 1 - row for slot, row in rows.items()}
        return rows, index

    def slot(self, piece):
        net, side = piece
        if side == "both":
            return (net, side)
        return min(piece, (self.mirror(net), FLIP[side]))

    # FLOORPLAN
    # Each row has a channel of metal3 tracks under it for the gates and one
    # over it for sources and drains. Metal2 stubs climb from the terminals to
    # the tracks, and metal2 trunks beside the rows join the channels. Between
    # the two channels of a row, metal3 is free for bars and capacitor leads.
    def build(self):
        self.generate()
        self.channels = []                  # (pieces, y of the first track)
        self.leads = []                     # (net, side, y, x of the inner end), on metal3 in a row's band
        self.taps = []                      # (rail, kind, y, x1, x2)
        self.rows_drawn = []                # (y1, y2, half width, free metal3 slots)
        y = 0
        for devices in self.rows:
            kind = next(device.kind[0] for device in devices if device.kind != "cap")
            geometry = [self.terminals(device) for device in devices]
            width = sum(box.width() for box, _ in geometry) + DEVICE_GAP * (len(devices) - 1)
            left_edge = snap(-width / 2)
            row_y = y

            # terminals along x
            x = left_edge
            placed = []
            for device, (box, terminals) in zip(devices, geometry):
                dx = x + box.right if device.kind == "cap" and device.mirror else x - box.left
                placed.append((device, box, dx, terminals))
                x += box.width() + DEVICE_GAP
            right_edge = x - DEVICE_GAP
            down = {}
            for device, box, dx, terminals in placed:
                for terminal, tx, ty, up, _ in terminals:
                    if not up:
                        down.setdefault(device.nets[terminal], []).append((dx + tx, 0))
            down_slots = self.slot_rows(self.pieces(down), False)[1]
            y_channel = y + TRACK_PITCH // 2
            y += down_slots * TRACK_PITCH + 200
            free_bottom = y + 300
            tap_y = y + 400
            row_bottom = tap_y + 700
            row_top = row_bottom

            # devices and their stubs
            down, up, caps = {}, {}, []
            for device, box, dx, terminals in placed:
                dy = row_bottom - box.bottom
                if device.kind == "cap":
                    turn = db.Trans.M90 if device.mirror else db.Trans.R0
                    self.top.insert(db.CellInstArray(self.cells[device.key], db.Trans(turn, db.Vector(dx, dy))))
                    caps.append((device, dx, dy, box))
                    row_top = max(row_top, dy + box.top)
                    continue
                turn = db.Trans.R90 if device.turned else db.Trans.R0
                self.top.insert(db.CellInstArray(self.cells[device.key], db.Trans(turn, db.Vector(dx, dy))))
                row_top = max(row_top, dy + box.top)
                for terminal, tx, ty, upward, upright in terminals:
                    sx, sy = dx + tx, dy + ty
                    self.via1(sx, sy, upright=upright)
                    net = device.nets[terminal]

                    # A stub of a mirrored net this close to the axis would bring
                    # its track within 0.3 um of its partner's, so it steps out.
                    if upward and self.mirror(net) != net and abs(sx) < AXIS_CLEARANCE:
                        out = AXIS_CLEARANCE if sx > 0 else -AXIS_CLEARANCE
                        self.rect(MET2, min(sx, out) - 140, sy - 160, max(sx, out) + 140, sy + 160)
                        sx = out
                    (up if upward else down).setdefault(net, []).append((sx, sy))
            self.channels.append((self.pieces(down), y_channel, False))
            self.taps.append((self.rails[kind], kind, tap_y, left_edge, right_edge))

            # A second strip over rows taller than 8 um keeps every pdiff within
            # 15 um of a tap (LU.3).
            if row_top - row_bottom > 8000:
                self.taps.append((self.rails[kind], kind, row_top + 700, left_edge, right_edge))
                row_top += 1100
            if kind == "p":
                self.rect(NWELL, left_edge - 300, tap_y - 600, right_edge + 300, row_top + 300)
            y_channel = row_top + 600 + TRACK_WIDTH // 2
            free_top = y_channel - TRACK_WIDTH // 2 - 300
            slots = list(range(free_bottom + 200, free_top - 199, TRACK_PITCH))

            # capacitor plates, top plate through metal4 and a via3 outside the plate
            for device, dx, dy, box in caps:
                outward = -1 if dx < 0 else 1
                edge = dx + outward * box.right
                centre_y = dy + box.center().y
                top_y = min(slots, key=lambda s: abs(s - centre_y - 1500))
                bottom_y = min((s for s in slots if s != top_y), key=lambda s: abs(s - centre_y + 1500))
                slots.remove(top_y)
                slots.remove(bottom_y)
                via_x = edge + outward * 1450         # capm.11: 1.34 um from the plate to other metal3
                self.rect(MET4, dx, top_y - 300, via_x, top_y + 300)
                self.via3(via_x, top_y)
                side = "left" if outward < 0 else "right"
                self.leads.append((device.top_net, side, top_y, via_x))
                self.leads.append((device.bottom_net, side, bottom_y, edge - outward * 600))
            if caps:
                slots = []

            pieces = self.pieces(up)
            self.channels.append((pieces, y_channel, True))
            y = y_channel + self.slot_rows(pieces, True)[1] * TRACK_PITCH + ROW_GAP
            half = max(-left_edge, right_edge) + (1750 if caps else 0)
            self.rows_drawn.append((row_y, y - ROW_GAP, half, slots))

    # TRUNKS
    # A net has a trunk on each side where it or its mirror has a piece, as
    # close to the rows it serves as the trunks placed before it allow. A net
    # with pieces on both sides joins them through a bar in a row's band.
    def wire(self, order):
        found = [(net, side, first_y) for pieces, first_y, _ in self.channels for net, side in pieces]
        found += [(net, side, y) for net, side, y, _ in self.leads]
        sides, count = {}, {}
        for net, side, _ in found:
            sides.setdefault(net, set()).update({"left", "right"} if side == "both" else {side})
            count[net] = count.get(net, 0) + 1
        for rail in self.rails.values():
            sides.setdefault(rail, set()).update({"left", "right"})
            count[rail] = 2
        needs = {net for net in sides if count[net] > 1 or net in self.ports or len(sides[net]) == 2}
        needs |= {self.mirror(net) for net in needs}
        missing = needs - set(order)
        if missing:
            sys.exit(f"{self.name}: no place in the trunk order for {sorted(missing)}")
        trunk_sides = {net: sides.get(net, set()) | {FLIP[s] for s in sides.get(self.mirror(net), set())}
                       for net in needs}
        for net in self.one_sided & needs:
            trunk_sides[net] = {"left"}
        for net, side in self.crossing.items():
            trunk_sides[net] = {side}

        # track heights of every piece, then the spans each trunk must cover
        self.track_y = {}
        spans = {}
        for index, (pieces, first_y, upward) in enumerate(self.channels):
            rows = self.slot_rows(pieces, upward)[0]
            for piece in pieces:
                y = first_y + rows[self.slot(piece)] * TRACK_PITCH
                self.track_y[(index, piece)] = y
                net, side = piece
                for s in (("left", "right") if side == "both" else (side,)):
                    spans.setdefault((net, s), []).append(y)
        for net, side, y, _ in self.leads:
            spans.setdefault((net, side), []).append(y)
        for rail, kind, y, *_ in self.taps:
            for s in ("left", "right"):
                spans.setdefault((rail, s), []).append(y)

        # bars, a pair at a time, in the free band of a row the pair already spans
        self.bars = []
        pairs = [net for net in order if net in needs and len(trunk_sides[net]) == 2
                 and self.mirror(net) != net and order.index(net) < order.index(self.mirror(net))]
        for net in pairs:
            ys = [y for n in (net, self.mirror(net)) for s in ("left", "right") for y in spans.get((n, s), [])]
            middle = (min(ys) + max(ys)) / 2
            rows = sorted((row for row in self.rows_drawn if len(row[3]) >= 2 and min(ys) <= row[0] <= max(ys)),
                          key=lambda row: abs((row[0] + row[1]) / 2 - middle))
            if not rows:
                sys.exit(f"{self.name}: no band for the bars of {net}")
            slots = rows[0][3]
            for n in (net, self.mirror(net)):
                y = slots.pop(0)
                if net in self.spread and slots:
                    slots.pop(0)
                self.bars.append((n, y))
                for s in ("left", "right"):
                    spans.setdefault((n, s), []).append(y)

        # trunk places, mirrored: the left trunk of a net pairs with the right one of its partner
        self.trunk_x, self.spans = {}, {}
        placed = {"left": [], "right": []}
        for net in [n for n in order if n in needs]:
            for side in ("left", "right"):
                if side not in trunk_sides[net] or (net, side) in self.trunk_x:
                    continue
                partner = (self.mirror(net), FLIP[side])
                ys = spans.get((net, side), []) + ([] if net in self.one_sided else spans.get(partner, []))
                low, high = min(ys) - 300, max(ys) + 300
                edge = max((half for y1, y2, half, _ in self.rows_drawn if y1 < high and y2 > low), default=0)
                x = edge + 900
                # A net's trunk keeps two pitches from its partner's, which
                # would otherwise couple the two sides of the latch.
                while any(abs(x - other) < TRUNK_PITCH * (2 if mate == self.mirror(net) != net else 1)
                          and a < high + 600 and b > low - 600 for other, a, b, mate in placed[side]):
                    x += 100
                keys = [((net, side), -1 if side == "left" else 1)]
                if net not in self.one_sided:
                    keys.append((partner, 1 if side == "left" else -1))
                for key, sign in keys:
                    self.trunk_x[key] = sign * x
                    self.spans[key] = (low, high)
                placed["left"].append((x, low, high, net if side == "left" else self.mirror(net)))
                placed["right"].append((x, low, high, self.mirror(net) if side == "left" else net))
        self.draw_wires()

    def draw_wires(self):
        # CHANNELS
        for index, (pieces, _, _) in enumerate(self.channels):
            for piece, points in pieces.items():
                net, side = piece
                y = self.track_y[(index, piece)]
                xs = [x for x, _ in points]
                for key in ((net, "left"), (net, "right")):
                    if key in self.trunk_x and side in ("both", key[1]):
                        xs.append(self.trunk_x[key])
                        self.via2(self.trunk_x[key], y)
                if net in self.crossing and side != "both":
                    xs.append(-CROSSOVER if side == "left" else CROSSOVER)
                if len(xs) < 2:
                    sys.exit(f"{self.name}: {net} has one terminal only")
                self.rect(MET3, min(xs) - 200, y - TRACK_WIDTH // 2, max(xs) + 200, y + TRACK_WIDTH // 2)
                for x, stub_y in points:
                    self.rect(MET2, x - STUB_WIDTH // 2, min(stub_y, y) - 160, x + STUB_WIDTH // 2, max(stub_y, y) + 160)
                    self.via2(x, y)

        # CROSSOVERS
        # A crossing pair changes tracks at the axis: one net on metal4, its
        # partner on metal3, so that each half of the channel is the mirror of
        # the other. The nets take turns on metal4 from one crossing channel
        # to the next, because the metal4 jog alone gave outa 0.26 fF more to
        # vss than outb, about 1 mV of latch offset.
        turn = {}
        for index, (pieces, _, _) in enumerate(self.channels):
            for net in sorted(n for n in self.crossing if n < self.mirror(n)):
                pair = (net, self.mirror(net))
                if all((name, side) in pieces for name in pair for side in ("left", "right")):
                    turn[net] = turn.get(net, -1) + 1
                upper, lower = pair if turn.get(net, 0) % 2 == 0 else pair[::-1]
                for name, layer in ((upper, MET4), (lower, MET3)):
                    ends = [(index, (name, side)) for side in ("left", "right")]
                    if not all(key[1] in pieces for key in ends):
                        continue
                    y_left, y_right = (self.track_y[key] for key in ends)
                    if layer == MET4:
                        self.via3(-CROSSOVER, y_left)
                        self.via3(CROSSOVER, y_right)
                        self.rect(MET4, -CROSSOVER - 200, y_left - 200, 200, y_left + 200)
                        self.rect(MET4, -200, min(y_left, y_right) - 200, 200, max(y_left, y_right) + 200)
                        self.rect(MET4, -200, y_right - 200, CROSSOVER + 200, y_right + 200)
                    else:
                        self.rect(MET3, -CROSSOVER, y_left - 200, 200, y_left + 200)
                        self.rect(MET3, -200, min(y_left, y_right) - 200, 200, max(y_left, y_right) + 200)
                        self.rect(MET3, -200, y_right - 200, CROSSOVER, y_right + 200)

        # LEADS AND BARS
        for net, side, y, x in self.leads:
            trunk = self.trunk_x[(net, side)]
            self.rect(MET3, x, y - TRACK_WIDTH // 2, trunk, y + TRACK_WIDTH // 2)
            self.via2(trunk, y)
        for net, y in self.bars:
            left, right = self.trunk_x[(net, "left")], self.trunk_x[(net, "right")]
            self.rect(MET3, left - 200, y - TRACK_WIDTH // 2, right + 200, y + TRACK_WIDTH // 2)
            self.via2(left, y)
            self.via2(right, y)

        # TAP STRIPS
        for rail, kind, y, x1, x2 in self.taps:
            implant = NSDM if kind == "p" else PSDM
            self.rect(implant, x1 - 125, y - 375, x2 + 125, y + 375)
            self.rect(TAP, x1, y - 250, x2, y + 250)
            self.rect(LI, x1, y - 170, x2, y + 170)
            left, right = self.trunk_x[(rail, "left")], self.trunk_x[(rail, "right")]
            self.rect(MET1, left - 200, y - 150, right + 200, y + 150)
            for x in range(x1 + 200, x2 - 199, 500):
                self.square(LICON, x, y, 85)
                self.square(MCON, x, y, 85)
            self.via1(left, y)
            self.via1(right, y)

        # TRUNKS AND PORTS
        labelled = set()
        for (net, side), x in sorted(self.trunk_x.items()):
            low, high = self.spans[(net, side)]
            self.rect(MET2, x - TRUNK_WIDTH // 2, low, x + TRUNK_WIDTH // 2, high)
            if net in self.ports and net not in labelled:
                self.label(net, x, high - 300)
                labelled.add(net)

    def write(self):
        OUTPUT.mkdir(parents=True, exist_ok=True)
        path = OUTPUT / f"{self.name}.gds"
        self.layout.write(str(path))
        box = self.top.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")


def latch():
    ports = ["inp", "inn", "clk", "q", "qb", "vdda", "vss"]
    partner = {"inp": "inn", "outa": "outb", "dropa": "dropb", "seta": "setb", "q": "qb", "qstack": "qbstack"}
    block = Block("latch", ports, {"n": "vss", "p": "vdda"}, partner, crossing={"outa": "left"})
    n, p = "vss", "vdda"

    # EQUALISER SWITCH AND PAIR
    # Every row is mirrored about x = 0 with the a and b nets exchanged, and so
    # is the wiring. inp and inn stay in the two bottom rows, away from the
    # outputs, whose swing at the reset edge reached the preamp outputs through
    # about 1 fF of wiring when the pair shared a row with the pfets.
    block.add_row([Device("eqsw", "n", 4, 0.15, "inn", "eq", "inp")])
    block.add_row([
        Device("inp", "pl", 3, 0.35, "dropa", "inp", p),
        Device("inn", "pl", 3, 0.35, "dropb", "inn", p, mirror=True),
    ])

    # CROSS-COUPLED PAIRS AND RESET
    block.add_row([
        Device("clkp", "p", 1.5, 0.15, "clkb", "clk", p),
        Device("invpa", "p", 1.68, 0.15, "seta", "outa", p),
        Device("crosspa", "p", 2, 0.15, "outa", "outb", "dropa"),
        Device("crosspb", "p", 2, 0.15, "outb", "outa", "dropb", mirror=True),
        Device("invpb", "p", 1.68, 0.15, "setb", "outb", p, mirror=True),
        Device("clkp", "p", 1.5, 0.15, "clkb", "clk", p, mirror=True),
    ])
    block.add_row([
        Device("clkn", "n", 0.75, 0.15, "clkb", "clk", n),
        Device("invna", "n", 0.84, 0.15, "seta", "outa", n),
        Device("resetda", "n", 0.42, 0.15, "dropa", "clkb", n),
        Device("resetoa", "n", 0.42, 0.15, "outa", "clkb", n),
        Device("crossna", "nl", 1, 0.15, "outa", "outb", n),
        Device("crossnb", "nl", 1, 0.15, "outb", "outa", n, mirror=True),
        Device("resetob", "n", 0.42, 0.15, "outb", "clkb", n, mirror=True),
        Device("resetdb", "n", 0.42, 0.15, "dropb", "clkb", n, mirror=True),
        Device("invnb", "n", 0.84, 0.15, "setb", "outb", n, mirror=True),
        Device("clkn", "n", 0.75, 0.15, "clkb", "clk", n, mirror=True),
    ])

    # SR LATCH AND EQUALISER LOGIC
    # The eqn stack breaks the mirror, on nets that hold still until a
    # decision is made.
    block.add_row([
        Device("qn2", "n", 1.68, 0.15, "qstack", "qb", n),
        Device("qn1", "n", 1.68, 0.15, "q", "setb", "qstack"),
        Device("eqnc", "n", 0.42, 0.15, "eq", "clkb", n, mirror=True),
        Device("eqna", "n", 0.84, 0.15, "eq", "seta", "eqstack"),
        Device("eqnb", "n", 0.84, 0.15, "eqstack", "setb", n, mirror=True),
        Device("eqnc", "n", 0.42, 0.15, "eq", "clkb", n),
        Device("qbn1", "n", 1.68, 0.15, "qb", "seta", "qbstack", mirror=True),
        Device("qbn2", "n", 1.68, 0.15, "qbstack", "q", n, mirror=True),
    ])
    block.add_row([
        Device("qp2", "p", 1.68, 0.15, "q", "qb", p),
        Device("qp1", "p", 1.68, 0.15, "q", "setb", p, mirror=True),
        Device("eqpa", "p", 0.84, 0.15, "eqtop", "seta", p),
        Device("eqpc", "p", 0.84, 0.15, "eq", "clkb", "eqtop"),
        Device("eqpc", "p", 0.84, 0.15, "eq", "clkb", "eqtop", mirror=True),
        Device("eqpb", "p", 0.84, 0.15, "eqtop", "setb", p, mirror=True),
        Device("qbp1", "p", 1.68, 0.15, "qb", "seta", p),
        Device("qbp2", "p", 1.68, 0.15, "qb", "q", p, mirror=True),
    ])
    block.build()
    block.wire(["outa", "outb", "dropa", "dropb", "clkb", "clk", "inp", "inn", "seta", "setb", "q", "qb",
                "qstack", "qbstack", "eq", "eqstack", "eqtop", "vss", "vdda"])
    block.write()


def preamp():
    ports = ["inp", "inn", "outp", "outn", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
             "quiet", "pbias", "nbias", "vdda", "vss"]
    bits = range(5, -1, -1)
    partner = {"inp": "inn", "outp": "outn", "qp": "qn", **{f"trim{k}": f"trimb{k}" for k in bits}}
    block = Block("preamp", ports, {"n": "vss", "p": "vdda"}, partner, one_sided=[f"leg{k}" for k in bits])
    n, p = "vss", "vdda"

    # TRIM INVERTERS
    block.add_row([Device(f"invn{k}", "n", 0.42, 0.15, f"trimb{k}", f"trim{k}", n) for k in bits])
    block.add_row([Device(f"invp{k}", "p", 0.84, 0.15, f"trimb{k}", f"trim{k}", p) for k in bits])

    # TRIM UNITS
    # The units stand turned, so that a row of them is short. Each leg fills
    # rows of its own, and the legs that steer to outn at code 32 have about
    # as much wiring as leg5 on outp, because the wiring of a leg loads its
    # output through the steering switch.
    def unit(leg):
        return Device("unit", "n", 1, 14, leg, "nbias", n, turned=True)

    spare = Device("dummy", "n", 1, 14, n, n, n, turned=True)
    mixed = ["leg0", None, "leg1", "leg1"] + ["leg2"] * 4 + ["leg3"] * 8
    block.add_row([spare] * 18)
    for legs in (["leg5"] * 16, ["leg5"] * 16, ["leg4"] * 16, mixed):
        block.add_row([spare] + [unit(leg) if leg else spare for leg in legs] + [spare])
    block.add_row([spare] * 18)

    # BALANCE UNIT
    block.add_row([spare, Device("balance", "n", 1, 14, "outn", "nbias", n, mirror=True, turned=True)])

    # STEERING AND QUIET SWITCHES
    left = [Device("quietswp", "n", 4, 0.15, "qp", "quiet", n)]
    left += [Device(f"steerp{k}", "n", 0.42, 0.15, "outp", f"trim{k}", f"leg{k}") for k in bits]
    right = [Device(f"steern{k}", "n", 0.42, 0.15, "outn", f"trimb{k}", f"leg{k}", mirror=True) for k in reversed(bits)]
    right.append(Device("quietswn", "n", 4, 0.15, "qn", "quiet", n, mirror=True))
    block.add_row(left + right)

    # LOADS AND BLEED HALVES
    # Two rows, the second the first with outp and outn exchanged, so that
    # every bleed half is both mirrored and centred.
    def bleed(drain, gate, mirror=False):
        return Device("bleed", "n", 3.5, 0.35, drain, gate, n, mirror=mirror)

    end = dummy("n", 3.5, 0.35, n)
    block.add_row([end, bleed("outp", "outp"), bleed("outp", "outn"),
                   Device("loadp", "n", 0.42, 1, "outp", "outp", n),
                   Device("loadn", "n", 0.42, 1, "outn", "outn", n, mirror=True),
                   bleed("outn", "outp", True), bleed("outn", "outn", True), end])
    block.add_row([end, bleed("outn", "outn"), bleed("outn", "outp"), dummy("n", 0.42, 1, n),
                   dummy("n", 0.42, 1, n), bleed("outp", "outn", True), bleed("outp", "outp", True), end])

    # INPUT PAIR
    # abab over baba is common centroid and also mirrored with inp and inn
    # exchanged.
    pair = {"a": ("outn", "inp"), "b": ("outp", "inn")}
    for pattern in ("abab", "baba"):
        units = [Device("pair", "pl", 3, 0.35, *pair[side], "tail", mirror=index > 1)
                 for index, side in enumerate(pattern)]
        block.add_row([dummy("pl", 3, 0.35, p)] + units + [dummy("pl", 3, 0.35, p)])

    # TAIL AND QUIET CAPACITORS
    block.add_row([Capacitor("quietp", 8, 8, "outp", "qp")]
                  + [Device("tail", "pl", 16, 1, "tail", "pbias", p, mirror=index > 1) for index in range(4)]
                  + [Capacitor("quietn", 8, 8, "outn", "qn", mirror=True)])

    block.build()
    block.wire(["outp", "outn", "tail", "inp", "inn", "qp", "qn", "pbias", "quiet", "nbias",
                *[f"leg{k}" for k in bits], *[name for k in bits for name in (f"trim{k}", f"trimb{k}")],
                "vss", "vdda"])
    block.write()


if __name__ == "__main__":
    latch()
    preamp()
