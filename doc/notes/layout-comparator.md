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
- Latch: the pair and the tail units, the cross-coupled pairs, the reset devices and the output inverters are all mirrored pairs about the axis.

Dummies have every terminal on their rail and LVS drops them. LVS merges the units into the schematic's devices.

## Circuit

Both cells are drawn at their schematic sizes. An enlarged latch was tried for the drawn wiring and dropped, because its schematic failed at ss and 85 C (see the note "Latch too weak for its drawn wiring").

## Results

All runs are at ss (1.62 V), 2026-12-25, on the cells as committed unless a line says otherwise.

| Figure | Preamp | Latch |
|---|---|---|
| DRC, KLayout and Magic | no violation | no violation |
| LVS | 104 devices, 15 ports match | 30 devices, 7 ports match |
| Area (CELL.area_um2) | 17698 um² (68.0 by 260.2 um) | 1829.1 um² (31.5 by 58.0 um) |
| Wiring (CELL.wiring_fF) | 1279.6 fF, of which nbias about 280 fF | 188.55 fF |
| Output nodes, extracted wiring | outp 70.6 fF, outn 72.5 fF | outa 10.6 fF, outb 10.4 fF, dropa and dropb 9.6 fF |

The area and wiring figures and the first two rows are from `signoff run signoff/comparator.toml -j 2` (build/signoff/comparator), which also caught the planted fault (a cross-coupled gate of the latch on its own drain) by LVS. The node figures are from `signoff extract signoff/comparator.toml preamp latch`.

| Bench (row) | Schematic | Extracted preamp and latch |
|---|---|---|
| comparator, -40 C (comparator_resolve, at most 4 ns) | 3.0934 ns | no value, 44 wrong or late decisions |
| comparator, 85 C | 1.8641 ns | no value, 38 wrong or late decisions |
| comparator_noise (at most 0.6 mV) | 0.205 mV (0.135 mV quiet) | 0.152 mV (0.127 mV quiet) |
| preamp (gain, load margin, trim range) | see below | not run, see Open |

The schematic comparator figures are from `signoff sim signoff/newsar.toml comparator --corner ss --schematic -j 2 --out build/runs/comparator_ss_sch`, made before any change here, and the extracted ones from the sign-off run above. The noise figures are from `signoff sim signoff/newsar.toml comparator_noise --corner ss -j 2` with `--out build/runs/noise_ss_b` and, with `--schematic`, `--out build/runs/noise_ss_sch_b`; they are estimates from .noise. Hand runs of the bench's deck at ss with one cell extracted at a time (ngspice on a copy of the bench's run deck, 2026-12-25) gave, at -40 C, 2.99 ns for the extracted preamp with the schematic latch, and no correct decision for the extracted latch with the schematic preamp, so the latch is what misses.

The preamp bench at ss on the schematic, run with the enlarged latch of the dropped attempt as its load (`signoff sim signoff/newsar.toml preamp --corner ss --schematic -j 2 --out build/runs/preamp_ss_sch`), gave a smallest gain of 6.76 (85 C) and 8.07 (-40 C), a load margin of 0.053 to 0.093 over the four -40 C samples, and a trim range of 31.9 mV at -40 C.

The converter at ss (`signoff sim signoff/newsar.toml converter --corner ss --samples 0 -j 2`) with the drawn preamp, latch and array gave a DC error of 32.2 LSB with cal_fault set (build/runs/conv_ss), against 0.93 LSB and no fault with every block schematic (the same with `--schematic`, build/runs/conv_ss_sch). The converter cannot work until the comparator row is met.


## Open

The comparator row is not met on the two extracted cells, and the sign-off of the comparator configuration ends SIGNOFF FAIL. Two things stand in the way.

- The drawn latch carries about 10.5 fF on each output and 9.6 fF on each drop node, where 2 fF on each output already takes the schematic from 3.1 to 4.0 ns. The next step is a latch core drawn without trunks for its output and drop nodes (shared channels between the nfet and pfet rows), or a latch with more margin whose pair does not kick the preamp outputs.
- signoff does not measure the row while any cell of the bench lacks a layout, and the bias cell has none ("bias has no layout yet; not measured"), so the row cannot pass here until bias is drawn.

The preamp bench reads the bleed halves' transconductance by device name (`@m.xpre.xbleedpn...[gm]`), which the extracted netlist does not keep, so with the drawn preamp in the newsar configuration the preamp rows give no value (build/runs/preamp_ss, 2026-12-25) until that bench measures it another way.
