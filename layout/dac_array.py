import sys
from pathlib import Path

import klayout.db as db

OUTPUT = Path("build/gds/dac_array.gds")

# LAYERS
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TAP, PSDM, LICON, LI, MCON, MET1, VIA1 = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
LABEL = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# UNIT AND GRID (nm)
# Plates of different nets sit 1.22 um apart, just over capm.11 (1.34 um from
# an unrelated plate to a capm edge). The extra 0.38 um on the left rim holds
# the via2 of the bottom line, or a dummy's via3.
UNIT = 3160
HALF = UNIT // 2
RIM = 140
RIM_LEFT = 520
GAP = 1220
PITCH_X = UNIT + RIM + RIM_LEFT + GAP
PITCH_Y = UNIT + 2 * RIM + GAP
RIM_VIA_X = -HALF - 320                     # via centre on the left rim
STRIP = 400                                 # half width of the metal4 strips
HALF_SIZE = 2235                            # 2.234 um in the schematic, on the 5 nm grid
QUARTER_SIZE = 1505
BRIDGE_TRIM_SIZE = 2015                     # 2.015 um, the bridge's second plate

# PLACEMENT
# One character a unit, top row first, with the array centre in the middle of
# the middle row. A dot is an empty site. A grid that is symmetric about a
# centre site has an odd number of sites, so 98 units leave an odd number
# empty, and those must sum to zero or no capacitor can be centred. The empty
# sites are the corners and three edge sites that sum to zero.
PLACEMENT = """
.111.111111111.
122431522422121
132136314151321
12222237334212.
123451113631321
111224225324221
.11.1111111111.
"""
COUNTS = {1: 46, 2: 25, 3: 13, 4: 7, 5: 4, 6: 2, 7: 1}

# Each bottom line has its own height under the row, so that it can pass
# beneath the plates of the other capacitors. C4 to C7 stay off the edge rows,
# and every unit of theirs has a line of its own (the second C4 unit of a row
# takes 4b), so the bare length of each line between the columns adds up, over
# a capacitor, to its unit count times the line of C7 in the middle.
SLOT = {1: -1470, 3: -1050, 5: -630, 7: -210, 6: 210, 4: 630, "4b": 1050, 2: 1470}
LINE_WIDTH = 280

# The column strips meet in the gaps between rows: (left column, row below
# the gap). The four units around each joint belong to C1 to C3. Bars along
# the array edges were dropped, because their fringe added about 0.18 fF to
# each C4 unit in an edge row and 8 fF to the top plate.
JOINTS = [(-7, 0), (-6, 0), (-5, 0), (-4, 0), (-3, 2), (-2, -1), (-1, -2), (0, 2),
          (2, -3), (3, 2), (4, 0), (5, 0), (6, 1), (6, -2)]
TOP_LINK = (0, 2)                           # no joint between columns 1 and 2 clears C4 to C7

SUB_ROW = ["sq", "s4", "s2", "s4", "sta", "sx", "cb", "cbh", "s1", "stb", "s4", "s2", "s4"]
SUB_PORT = {"s4": "bs4", "s2": "bs2", "s1": "bs1", "sx": "bsx", "sta": "bsta", "stb": "bstb", "sq": "bsq"}
SUB_SIZE = {"sta": HALF_SIZE, "stb": HALF_SIZE, "cbh": BRIDGE_TRIM_SIZE, "sq": QUARTER_SIZE}
SUB_LINES = ["bs4", "bs2", "bs1", "bsx", "bsta", "bstb", "bsq"]
LINE_PITCH = 600

# The bridge's metal3 plate is on the top plate, so any sub-DAC plate beside
# it or near the array's top row couples straight to the top plate, about
# eight times as strongly as through the bridge. Both gaps are widened.
SUB_CLEARANCE = 5000
BRIDGE_GAP = 3000


def snap(value):
    return value // 5 * 5


def parse_placement():
    rows = PLACEMENT.split()
    middle_row, middle_column = len(rows) // 2, len(rows[0]) // 2
    sites = {}
    for index, text in enumerate(rows):
        for column, mark in enumerate(text):
            if mark != ".":
                sites[(column - middle_column, middle_row - index)] = int(mark)
    return sites, middle_column, middle_row


def check_placement(sites):
    for capacitor, count in COUNTS.items():
        units = [site for site, mark in sites.items() if mark == capacitor]
        centroid = (sum(x for x, _ in units), sum(y for _, y in units))
        print(f"C{capacitor}: {len(units)} units, centroid offset {centroid}")
        if centroid != (0, 0):
            sys.exit(f"C{capacitor} is not centred")


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("dac_array")
        self.layers = {}

    def rect(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y):
        self.rect(layer, x - 100, y - 100, x + 100, y + 100)

    def label(self, layer, text, x, y):
        key = LABEL[layer]
        if key not in self.layers:
            self.layers[key] = self.layout.layer(*key)
        self.cell.shapes(self.layers[key]).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def unit(self, x, y):
        self.rect(CAPM, x - HALF, y - HALF, x + HALF, y + HALF)
        self.rect(MET3, x - HALF - RIM_LEFT, y - HALF - RIM, x + HALF + RIM, y + HALF + RIM)
        for column in (-200, 200):
            for row in range(-1200, 1201, 400):
                self.via(VIA3, x + column, y + row)

    def dummy(self, x, y):
        self.unit(x, y)
        self.rect(MET4, x - STRIP, y - 1400, x + STRIP, y + 1400)
        self.via(VIA3, x + RIM_VIA_X, y)
        self.rect(MET4, x + RIM_VIA_X - 165, y - 200, x, y + 200)


def main():
    sites, half_columns, half_rows = parse_placement()
    check_placement(sites)
    drawing = Drawing()
    rect = drawing.rect

    def centre(column, row):
        return column * PITCH_X, row * PITCH_Y

    # MAIN UNITS
    for (column, row) in sites:
        drawing.unit(*centre(column, row))

    # BOTTOM LINES
    # Every unit drops a via2 from its left rim onto its own line, and the line
    # runs left under the row to the collectors.
    ring_column = half_columns + 1
    ring_left = -ring_column * PITCH_X - HALF - RIM_LEFT
    collector_x = {k: ring_left - GAP - 200 - (7 - k) * 800 for k in COUNTS}
    collector_span = {}
    for row in range(-half_rows, half_rows + 1):
        for capacitor in COUNTS:
            columns = sorted(column for (column, r), mark in sites.items() if r == row and mark == capacitor)
            if not columns:
                continue
            if capacitor <= 3:
                lines = [(SLOT[capacitor], columns)]
            elif len(columns) == 1 or (capacitor == 4 and len(columns) == 2):
                lines = list(zip((SLOT[capacitor], SLOT["4b"]), [[column] for column in columns]))
            else:
                sys.exit(f"C{capacitor} has too many units in row {row}")
            for slot, served in lines:
                line_y = row * PITCH_Y + slot
                x_end = max(served) * PITCH_X + RIM_VIA_X + 200
                rect(MET2, collector_x[capacitor] - 200, line_y - LINE_WIDTH // 2, x_end, line_y + LINE_WIDTH // 2)
                drawing.via(VIA2, collector_x[capacitor], line_y)
                for column in served:
                    drawing.via(VIA2, column * PITCH_X + RIM_VIA_X, line_y)
                low, high = collector_span.get(capacitor, (line_y, line_y))
                collector_span[capacitor] = (min(low, line_y), max(high, line_y))

    # COLLECTORS
    for capacitor, (low, high) in collector_span.items():
        x = collector_x[capacitor]
        rect(MET3, x - 200, low - 400, x + 200, high + 400)
        drawing.label(MET3, f"b{capacitor}", x, low)

    # TOP PLATE
    # Metal4 runs down each column over the capm plates only. It crosses the
    # gaps between rows, where no bottom line runs, and never the gaps between
    # columns, where the lines are bare.
    top_of_array = half_rows * PITCH_Y + HALF + RIM
    for column in range(-half_columns, half_columns + 1):
        rows = sorted(r for (c, r) in sites if c == column)
        segments, start = [], rows[0]
        for previous, current in zip(rows, rows[1:] + [None]):
            if current != previous + 1:
                segments.append((start, previous))
                start = current
        for low, high in segments:
            x = column * PITCH_X
            bottom = low * PITCH_Y - HALF - RIM
            top = high * PITCH_Y + HALF + RIM
            rect(MET4, x - STRIP, bottom, x + STRIP, top)
    for column, row in JOINTS:
        y = row * PITCH_Y + PITCH_Y // 2
        rect(MET4, column * PITCH_X - STRIP, y - 250, (column + 1) * PITCH_X + STRIP, y + 250)
        for x in (column * PITCH_X, (column + 1) * PITCH_X):
            rect(MET4, x - STRIP, y - PITCH_Y // 2 + HALF, x + STRIP, y + PITCH_Y // 2 - HALF)
    left_column, right_column = TOP_LINK
    rect(MET4, left_column * PITCH_X - STRIP, top_of_array + 360, right_column * PITCH_X + STRIP, top_of_array + 860)
    for column in TOP_LINK:
        rect(MET4, column * PITCH_X - STRIP, top_of_array, column * PITCH_X + STRIP, top_of_array + 860)
    drawing.label(MET4, "top", 0, top_of_array + 610)

    # SUB-DAC ROW
    # Capm plates on the sub node, joined by one metal4 strip along the row.
    # The bridge sits over column 0, whose top strip climbs to the via3 on the
    # bridge's lower rim. That rim is 0.38 um deeper than the others, so the row
    # stands 1.7 um clear of the array instead of 1.22 um.
    sub_bottom = top_of_array + SUB_CLEARANCE + RIM
    sub_y = sub_bottom + HALF
    widths = [SUB_SIZE.get(name, UNIT) for name in SUB_ROW]
    bridge = SUB_ROW.index("cb")
    left = -HALF - sum(widths[:bridge]) - bridge * (2 * RIM + GAP) - BRIDGE_GAP
    items = []
    for name, width in zip(SUB_ROW, widths):
        if name == "cb":
            left += BRIDGE_GAP
        items.append((name, left, width))
        left += width + 2 * RIM + GAP + (BRIDGE_GAP if name == "cbh" else 0)
    line_y = {port: sub_y + HALF + RIM + 350 + index * LINE_PITCH for index, port in enumerate(SUB_LINES)}
    line_end = {}
    bridge_via_y = sub_bottom - 320
    for name, x1, width in items:
        y1 = sub_y - snap(width // 2)
        middle = x1 + snap(width // 2)
        rect(CAPM, x1, y1, x1 + width, y1 + width)
        reach = (width // 2 - 240) // 400 * 400
        for dx in range(-reach, reach + 1, 400):
            for dy in (-200, 200):
                drawing.via(VIA3, middle + dx, sub_y + dy)
        plate_bottom = sub_bottom - RIM_LEFT if name in ("cb", "cbh") else y1 - RIM
        rect(MET3, x1 - RIM, plate_bottom, x1 + width + RIM, y1 + width + RIM)
        if name in ("cb", "cbh"):
            drawing.via(VIA3, middle, bridge_via_y)
            rect(MET4, middle - 165, bridge_via_y - 165, middle + 165, bridge_via_y + 165)
        else:
            port = SUB_PORT[name]
            y = line_y[port]
            rect(MET3, middle - 200, y1 + width, middle + 200, y + 200)
            drawing.via(VIA2, middle, y)
            line_end[port] = max(line_end.get(port, middle), middle)
    first, last = items[0], items[-1]
    rect(MET4, first[1] + RIM, sub_y - STRIP, last[1] + last[2] - RIM, sub_y + STRIP)
    drawing.label(MET4, "sub", 0, sub_y)
    bridge_half = items[bridge + 1]
    rect(MET4, -165, bridge_via_y - 165, bridge_half[1] + snap(bridge_half[2] // 2) + 165, bridge_via_y + 165)
    rect(MET4, -STRIP, top_of_array, STRIP, bridge_via_y + 165)

    # SUB-DAC LINES
    lines_left = collector_x[1] - 200
    for port, y in line_y.items():
        rect(MET2, lines_left, y - LINE_WIDTH // 2, line_end[port] + 200, y + LINE_WIDTH // 2)
        drawing.label(MET2, port, lines_left + 150, y)

    # DUMMY RING
    # Both plates on vss. The ring's metal4 is one loop, with nothing of the top
    # plate or the sub node crossing it.
    ring_bottom = -(half_rows + 1) * PITCH_Y
    ring_top = max(line_y.values()) + 200 + 1340 + 60 + HALF    # capm.11 from the highest tab
    ring_rows = list(range(-half_rows, half_rows + 1))
    for column in range(-ring_column, ring_column + 1):
        drawing.dummy(column * PITCH_X, ring_bottom)
        drawing.dummy(column * PITCH_X, ring_top)
    for side in (-1, 1):
        x = side * ring_column * PITCH_X
        for row in ring_rows:
            drawing.dummy(x, row * PITCH_Y)
        drawing.dummy(x, sub_y)
        drawing.dummy(side * (ring_column - 1) * PITCH_X, sub_y)   # the sub-DAC's own
        rect(MET4, x - STRIP, ring_bottom, x + STRIP, ring_top)
        inner = side * (ring_column - 1) * PITCH_X
        rect(MET4, min(x, inner), sub_y - 200, max(x, inner), sub_y + 200)
    for y in (ring_bottom, ring_top):
        rect(MET4, -ring_column * PITCH_X, y - STRIP, ring_column * PITCH_X, y + STRIP)

    # SUBSTRATE TAP
    # One tap ties the substrate under the plates to vss. Without it the
    # extracted plate-to-substrate capacitance meets on a floating node and
    # couples the bottom plates to the top plate.
    tap_x = ring_column * PITCH_X + HALF + RIM + 2000
    tap_y = ring_bottom
    for layer, half in ((PSDM, 500), (TAP, 350), (LICON, 85), (LI, 250), (MCON, 85), (MET1, 300),
                        (VIA1, 75), (MET2, 300), (VIA2, 100), (MET3, 350), (VIA3, 100), (MET4, 400)):
        rect(layer, tap_x - half, tap_y - half, tap_x + half, tap_y + half)
    rect(MET4, ring_column * PITCH_X, tap_y - STRIP, tap_x + 400, tap_y + STRIP)
    drawing.label(MET4, "vss", -ring_column * PITCH_X, ring_bottom)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.cell.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
