# Drawn bias

The beta multiplier and its start-up circuit are drawn by one klayout.db script, `layout/bias.py`, which writes `build/gds/bias.gds` with top cell bias. The transistors and the res_high_po resistor come from the kit's own Magic generators through `layout/devices.py`, and the script places them and draws every well, wire and via itself. `make bias-gds` draws the cell and `make bias-figure` writes the figure below. bias-gds joins the drawn blocks that every newsar target builds first, and the comparator target builds it too. Both signoff/comparator.toml and signoff/newsar.toml give bias its layout key, so the comparator bench and every newsar run that holds bias use the extracted cell.

![Drawn bias](../bias.png)

The figure was made by `make bias-figure` (2026-12-25).

## Floorplan

The thirteen transistors stand in one row, each in its own tap ring from the generator, with 0.7 um between rings. One channel of seven metal3 tracks at 1 um pitch runs above the row, and the resistor lies along x above the channel.

- The two start-up pull-ups and the mirror pair share one nwell on vdda, tied through the ring of xpull1. The mirror pair (two 16 by 1 um pfet_01v8_lvt) stands side by side in the same orientation.
- The reference stands in the middle of the four degeneration units, two on each side, drawn mirrored about it, with a dummy of the same size at each end of the group. The dummies have every terminal on vss and LVS drops them.
- The sense and kick devices stand at the right end, next to the degeneration group.
- The nfets sit on the substrate, which is tied to vss through the rings of the two dummies. There is one substrate net, vss.

## Wiring

- Every device has one gate contact, on top. The gate climbs straight up on metal2, and drain and source step 0.55 um sideways on metal2 before they climb.
- Each net has its own track. degen and vss are the two upper tracks, next to the resistor, so the resistor's ends drop straight onto them. The degen drop crosses the vss track, and the script moves the resistor along x until that drop is at least 0.7 um from every vss climb.
- Every port (pbias, nbias, vdda, vss) is labelled on its metal3 track in the top cell.

## Resistor

The kit's generator offers res_high_po only in its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um). We draw the schematic's 1 um by 30 um body with the 0.35 um generator, its maximum width raised to 1 um and its guard ring left out. Magic extracts that body as the plain sky130_fd_pr__res_high_po with w=1 and l=30, the same device as the schematic, so the simulated resistance is the schematic's. The body is straight, so there is no bend correction.

## Results

| Figure | Value |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS | 12 devices and 4 ports match |
| Cell area (bias.area_um2) | 1394.9 um² (51.59 by 27.04 um) |
| Wiring capacitance (bias.wiring_fF) | 115.6 fF |
| nbias, all extracted capacitance | 27.9 fF (pbias 8.2, vss 8.4, degen 7.0) |
| pbias, all extracted capacitance | 26.8 fF (nbias 8.2, vss 6.8, vdda 6.4) |
| degen, all extracted capacitance | 18.3 fF |

DRC and LVS come from `signoff run signoff/comparator.toml --only drc,lvs -j 2` and the wiring capacitance from `signoff run signoff/comparator.toml --only pex -j 2` (2026-12-25). The net capacitances are the sums of the coupling capacitors on each net in the extracted netlist of that run.

The start-up bench, extracted (`signoff sim signoff/newsar.toml startup --corner tt,ss,ff --samples 0 -j 2 --out build/runs/startup`) against schematic (the same with `--schematic --out build/runs/startup_sch`), 2026-12-25:

| Corner | bias_startup, schematic | bias_startup, extracted | Settled tail current (uA), both |
|---|---|---|---|
| tt | 1.0 | 1.0 | 24.143 |
| ss | 0.999998 | 0.999999 | 13.414 |
| ff | 1.0 | 1.0 | 36.066 |

The preamp bench at ss, extracted bias (`signoff sim signoff/newsar.toml preamp --corner ss -j 2 --out build/runs/preamp_ss`) against schematic (the same with `--schematic --out build/runs/preamp_ss_sch`), 2026-12-25. The preamp and latch are schematics in both runs.

| Figure | Schematic | Extracted |
|---|---|---|
| gain_min, -40 C / 85 C | 8.0716 / 6.7614 | 8.0716 / 6.7614 |
| load_margin_min, -40 C / 85 C | 0.14693 / 0.15385 | 0.14693 / 0.15385 |
| trim_range_mv, -40 C / 85 C | 31.868 / 35.834 | 31.868 / 35.834 |
| tail_ua, -40 C / 85 C | 15.663 / 23.134 | 15.663 / 23.134 |
| load_margin_min, four mismatch samples at -40 C | 0.0526 to 0.0930 | 0.0604 to 0.0870 |

Every nominal figure agrees to the five digits printed. The mismatch samples differ between the two runs. The extracted cell holds the two dummies as well, which likely shifts the draws of every device after it, and we have not traced this further. preamp_load_margin is missed in both runs and stands open for the preamp, not for the bias.

The comparator bench in newsar at ss, with the schematic preamp and latch, gives a resolve time of 3.0934 ns at -40 C and 1.8641 ns at 85 C with the extracted bias (`signoff sim signoff/newsar.toml comparator --corner ss --samples 0 -j 2 --out build/runs/comparator_ss`) and the same with the schematic bias (`--schematic --out build/runs/comparator_ss_sch`), 2026-12-25. In the comparator configuration, where the preamp and latch are drawn as well, the same bench measured nothing at either temperature (`signoff sim signoff/comparator.toml comparator --corner ss --samples 0 -j 2 --out build/runs/comparator_drawn_ss`), because the drawn latch does not resolve.

## Off-grid resistor drops

### Failure

The first drawing failed KLayout's DRC with 42 off-grid vertices (x.1b) on via, via2, metal2 and metal3, all at the two resistor drops (`signoff run signoff/comparator.toml --only drc,lvs -j 2`, 2026-12-25). LVS matched in the same run.

### Cause

The resistor was centred on the row with an integer division of an odd width, and the drops were placed on the centres of the turned end pads. Both give coordinates on 1 nm, off the 5 nm grid.

### Fix

The resistor's x and both drop centres are snapped to 10 nm. The same command then reported no violation in KLayout or Magic.
