# Drawn capacitor array

The array is drawn by one klayout.db script, `layout/dac_array.py`, which writes `build/gds/dac_array.gds`. It holds the 98 main units, the sub-DAC row with the bridge, and a ring of dummy units, and nothing else. The sub-node reset stays in its own cell. `make array` draws the cell and runs `signoff run signoff/dac_array.toml`, which checks DRC (KLayout and Magic), LVS and the capacitance-only extraction, then simulates the extracted netlist.

![Drawn array](../dac_array.png)

The figure was made by `layout/plot.py` (`make array-figure`, 2026-12-24). Metal2 is drawn over the capm plates there so that the bottom lines show, although it lies below them.

## Placement

The main units sit on a grid of 7 rows by 15 columns at 5.06 um by 4.66 um. A grid that is symmetric about a centre site has an odd number of sites, so 98 units always leave an odd number empty, and the empty sites must sum to zero about the centre or some capacitor cannot be centred. We leave the four corners empty, plus three edge sites that sum to zero: (7, 0), (-3, 3) and (-4, -3), counting columns and rows from the centre. Every capacitor then has its centroid exactly on the centre, which the script checks before it writes the GDS.

- C7 takes the centre site. C4, C5 and C6 lie in the inner five rows, away from the empty sites. The odd counts (C2, C3, C4) each have units on the axes.
- The edge rows and edge columns hold only C1.
- The dummy ring runs around the whole array, the sub-DAC row included. Both plates of each dummy are on vss.
- The sub-DAC row sits 5 um above the array. The bridge unit is over the centre column with its 2.015 um trim plate beside it, 3 um clear of its neighbours on both sides, with S4, S2, S1, Sx, Sta, Stb and Sq on both sides and a dummy of its own at each end. The bridge's metal3 plate is on the top plate, so a sub-DAC plate or line close to it or to the array's top row couples straight to the top plate, about eight times as strongly per femtofarad as through the bridge; with the first spacing (1.7 um, no gap at the bridge) S1's line alone added 0.22 fF and made S1 6 % heavy against S4/4.
- One substrate tap beside the dummy ring joins the vss loop on metal4, so the extracted plate-to-substrate capacitance meets vss rather than a floating node.

The half-size units are drawn 2.235 um square, the nearest size on the 5 nm grid to the 2.234 um of the schematic. LVS accepts the difference.

## Wiring

- Each main unit has a left rim 0.38 um wider than the others, which carries a via2 down to its bottom line. The lines are metal2 (0.28 um) and run left under the row, each capacitor at its own height, to seven metal3 collectors outside the ring.
- C4 to C7 get one line for every unit (the second C4 unit in a row uses a spare height), so the bare length of each line between the columns sums, over a capacitor, to its unit count times that of C7. This holds because every centroid is on the centre.
- The top plate is a 0.8 um metal4 strip down each column, over the capm plates. It crosses the gaps between rows, where no line runs, and never the gaps between columns, where the lines are bare. The strips are joined by short metal4 joints in the row gaps, each with only C1 to C3 units around it, and columns 0 and 2 are linked above the top row.
- The sub node is one metal4 strip along the sub-DAC row. Its bottom lines run in the gap above the row, away from the sub-node strip.
- The dummies join vss through a metal4 loop over the ring, which nothing of the top plate or the sub node crosses.

Every port is labelled on metal in the top cell.

## Results

From `signoff run signoff/dac_array.toml` on 2026-12-24 (SIGNOFF PASS: DRC, LVS, extraction, five rows and two planted faults), on the extracted array. The last run was on commit 54587d9, with the 2.015 um trim plate; the capacitances below are from the array_caps bench of that run and did not change with the trim plate.

| Figure | Value |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS | match |
| Cell area | 4981.8 um² (93.38 um by 53.35 um) |

The unit is C7's own extracted top-to-bottom capacitance, because C7 sets the code unit. About 0.72 fF of each unit is metal4 over the metal3 plate, which Magic counts because it does not see the capm layer in between. It is the same for every unit.

| Capacitance (fF) | tt | ss | ff |
|---|---|---|---|
| C1 (46 units) | 1041.3 | 1222.7 | 879.7 |
| C2 (25) | 567.2 | 665.8 | 479.4 |
| C3 (13) | 294.5 | 345.7 | 248.8 |
| C4 (7) | 158.39 | 185.99 | 133.80 |
| C5 (4) | 90.50 | 106.27 | 76.45 |
| C6 (2) | 45.26 | 53.15 | 38.23 |
| C7, the unit | 22.634 | 26.576 | 19.120 |
| Mean main unit | 22.651 | 26.594 | 19.138 |
| Top plate to vss and substrate | 12.8 (0.57 Cu) | 12.8 (0.48 Cu) | 12.8 (0.67 Cu) |
| Sub node to vss and substrate | 3.46 | 3.46 | 3.46 |

The shares are held to the specification's 0.1 fF by the rows c4_share, c5_share and c6_share. The errors come from wiring only, so they are the same at every corner.

| Share error against C7 (fF) | Value |
|---|---|
| C4 - 7 C7 | -0.044 |
| C5 - 4 C7 | -0.033 |
| C6 - 2 C7 | -0.006 |

The bridge bench runs on the extracted array with the schematic sub-node reset and adds its own estimated wire to the sub node. The row's figure is at 3 fF added; the others show how fast the weight falls with more wire. The figures come from `signoff sim signoff/dac_array.toml bridge --corner tt,ss,ff --samples 8` on commit 54587d9 (2026-12-24).

| sub_weight (Cu) | tt | ss | ff |
|---|---|---|---|
| nothing added | 1.082 | 1.088 | 1.076 |
| 3 fF added (the row's figure) | 1.069 | 1.077 | 1.061 |
| 6 fF added | 1.057 | 1.066 | 1.047 |
| 12 fF added | 1.032 | 1.045 | 1.019 |
| 3 fF added, eight mismatch samples | 1.0665 to 1.0716 | 1.0740 to 1.0791 | 1.0586 to 1.0638 |

The mismatch samples scatter with a standard deviation of 0.0017 Cu at every corner, and the corners span 0.015 Cu. The trim plate is sized for 1.07 Cu at tt, the middle of the valley between two peaks of the calibrated DNL (see the note on the sub-DAC weight), and every corner and sample above stays inside the 1.05 to 1.085 Cu that the valley allows. With the first trim plate of 1.79 um the sub-DAC weighed 1.015, 1.023 and 1.007 Cu at tt, ss and ff, on one of the steep flanks.

## Planted faults

`tests/faults/layout_c2_on_c3_line.patch` gives C2's bottom line the height of C3's, so the two lines run on top of each other. LVS catches it (b2 and b3 shorted). `tests/faults/bridge_trim_plate.patch` types the bridge's trim plate as 1.18 um in both the layout script and the schematic, so LVS still matches; the bridge row catches it (the `signoff run signoff/dac_array.toml` above). In signoff/newsar.toml the model's missing-code row catches the same patch (51 to 64 missing codes at tt in a scratch run of 2026-12-24, with the trim plate at 1.79 um; not rerun with the 2.015 um plate).

## Known gaps

- The bridge_weight row is reported as met on the schematic only, because the sub-node reset in its testbench has no layout. The array in that run is the extracted one.
- The 12.8 fF on the top plate counts against the Cp budget of the architecture plan, together with the sampling gates and the routes outside the array. The converter bench prints the whole Cp (top_fixed_cu).
