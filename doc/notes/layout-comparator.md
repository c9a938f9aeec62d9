# Drawn comparator

The preamp and the latch are drawn by one klayout.db script, `layout/comparator.py`, which writes `build/gds/preamp.gds` and `build/gds/latch.gds`, each with one top cell named as its subcircuit. The transistors and the two quiet capacitors come from the kit's own Magic generators through `layout/devices.py`, one cell for each size, with no guard ring. The script places them and draws every wire itself. `make comparator` draws both cells and runs `signoff run signoff/comparator.toml`, and `make comparator-figure` writes the two figures below.

![Drawn preamp](../preamp.png)

![Drawn latch](../latch.png)

Both figures were made by `layout/plot.py` (`make comparator-figure`, 2026-12-25).

## Floorplan

Both cells are built from rows of transistors with one channel of metal3 tracks under each row and one over it.

- Every transistor stands with its gate across the row. Its source and drain strips take a via1 at mid height and a metal2 stub up to the channel over the row, and its gate pad takes a stub down to the channel under it. The units of the trim array stand turned, with the drain up and the source and gate down.
- Each row has its own tap strip under it, ptap on vss for nfet rows and ntap on vdda in a shared nwell for pfet rows. Rows taller than 8 um get a second strip over them (LU.3). There is one substrate net, vss.
- Tracks of one net in different channels meet on metal2 trunks beside the rows. A trunk is placed as close to the rows it spans as the trunks placed before it allow, so the nets of the narrow rows stay short while the trim legs run beside the wide array.
- Every port is labelled on its metal2 trunk in the top cell.

## Matching

Both cells are drawn mirrored about x = 0 with the two sides' nets exchanged (outp with outn, inp with inn, and in the latch every a net with its b net), and the wiring is mirrored with them. A net that has terminals on both sides joins through a bar in a row's own band. In the latch, outa and outb cross the axis by exchanging tracks, one on metal4 and one on metal3, so each half of a channel is the mirror of the other. In the extracted latch the clock couples into outa and outb within 0.03 fF of each other. The largest difference within a pair is 0.23 fF, from outa and outb to vss, and comes from the equaliser logic and the eqp stack, which are not mirrored, on nets that hold still until a decision.

- Preamp input pair: four 3 um units a side, abab over baba, which is common centroid and also mirrored with inp and inn exchanged, with a dummy at each row end.
- Loads and bleed halves: each 7 um bleed half is two 3.5 um units, in two rows (the second is the first with outp and outn exchanged), so every half is mirrored and centred. The two loads sit side by side at the centre of the first row, with dummy loads under them in the second.
- Trim units: 63 units and one dummy in four rows of 16, with a dummy at each row end and a row of dummies above and below. Each leg fills rows of its own, so that the wiring of the legs that steer to outn at code 32 is about that of leg5, which steers to outp (see the note "Trim leg wiring loads the preamp outputs unequally"). The balance unit stands in a row of its own beside the array, with a dummy across the axis.
- Latch: the pfet pair in its own row above the equaliser switch, then the cross-coupled pfets, the cross-coupled nfets with the reset devices, and the SR latch and equaliser rows, every pair mirrored about the axis. The crossings of outa and outb alternate which of them takes metal4.

Dummies have every terminal on their rail and LVS drops them. LVS merges the units into the schematic's devices.

## Circuit

The preamp is drawn at its schematic sizes. The latch was redesigned for its drawn wiring as a StrongARM with a pfet_01v8_lvt pair and no clocked tail, feeding a NAND SR latch (note on the latch input pair at the preamp's low output common mode). An enlarged nfet-input latch was tried first and dropped, because its schematic failed at ss and 85 C (note on the latch too weak for its drawn wiring).

## Results

All runs are at ss (1.62 V), 2026-12-25, on the cells as committed unless a line says otherwise.

| Figure | Preamp | Latch |
|---|---|---|
| DRC, KLayout and Magic | no violation | no violation |
| LVS | 104 devices, 15 ports match | 31 devices, 7 ports match |
| Area (CELL.area_um2) | 17698 um² (68.0 by 260.2 um) | 2218.1 um² (33.8 by 65.6 um) |
| Wiring (CELL.wiring_fF) | 1279.6 fF, of which nbias about 280 fF | 212.4 fF |
| Output nodes, extracted wiring | outp 70.6 fF, outn 72.5 fF | outa 13.3 fF, outb 13.2 fF, dropa and dropb 12.2 fF |
| Each input, extracted wiring | inp 13.5 fF, inn 13.9 fF (4.3 fF between them) | |

The preamp figures are from `signoff run signoff/comparator.toml -j 2` and `signoff extract`, the latch figures from `signoff run signoff/comparator.toml --only drc,lvs -j 2` on the pfet-input latch (note on the latch input pair). The input figures are sums of the coupling capacitors on inp and inn in the preamp netlist of the converter run at ff below.

| Bench (row) | Schematic | Extracted preamp and latch |
|---|---|---|
| comparator, -40 C (comparator_resolve, at most 4 ns) | 0.988 ns | 3.266 ns (conversion 2.78, quiet 3.27) |
| comparator, 85 C | 0.570 ns | 1.710 ns |
| comparator_noise (at most 0.6 mV) | | 0.153 mV (0.128 mV quiet) |
| preamp, extracted preamp with the first latch (gain, load margin, trim range) | 8.07 and 6.76, 0.147 nominal, 31.9 mV | 7.46 and 5.97, 0.146 nominal, 34.6 mV |

The comparator figures of the pfet-input latch are from `signoff sim` of the comparator bench at ss with preamp and latch extracted, and with `--schematic`. The preamp figures are from `signoff sim signoff/newsar.toml preamp --corner ss --samples 0 -j 2` with the preamp extracted and the first latch as its load, after the bench learned to read the load margin from the outputs' nodal admittance (0.1444 against 0.1469 by device transconductance on the schematic). The extracted preamp loses gain at 85 C (5.97 against 6.76), so preamp_gain now misses at ss as well as at ff.

The converter with every drawn block extracted gave at ss a DC error of 0.54 LSB, model_agreement 1 LSB and model_fine_agreement 0.488 LSB, at tt 0.18 LSB, 0 and 0.228 LSB, with a power of 0.557 mW at tt, and at ff 1.02 LSB, 1 and 0.499 LSB (`signoff sim signoff/newsar.toml converter --corner C --samples 0 -j 2`, 2026-12-25, the ss and tt runs on a copy of the configuration with the same cells). At ff the codes of -0.95 V and +0.95 V are 0 and 1023, outside the code range rows, because the fixed top-plate capacitance is 4.93 Cu against 3.91 Cu with the preamp and latch as schematics.

## Failures

### Latch with no margin for wiring

The first drawn latch, an nfet-input StrongARM as in the schematic, made no correct decision on its extracted wiring (44 and 38 wrong or late decisions at -40 C and 85 C). Its cause and the pfet-input latch that replaced it are in the note on the latch's drawn wiring and the note on the latch input pair.

## Open

- The drawn preamp raises the fixed top-plate capacitance by about 1 Cu at ff. Each input carries 13.5 fF of wiring, 4.3 fF of it to the other input and about 2.3 fF to the outputs, where the pair's gain multiplies it. The input pair's gate wiring should be drawn shorter and kept away from the other input and from the outputs, which is the next step for the code range rows.
- The pfet pair of the latch conducts into the reset devices while clk is low, about 350 uA at tt. A clocked tail cut it to 5.5 uA but took the quiet setting to 4.18 ns at -40 C (note on the latch input pair).
