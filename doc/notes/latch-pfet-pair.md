# Latch input pair at the preamp's low output common mode

## Failure

The StrongARM latch with an nfet_01v8_lvt pair resolved 1 mV in 3.09 ns at ss and -40 C on the schematic, 4.0 ns with 2 fF on each output, and failed with 5 fF. Drawn, with about 10.5 fF on each output and 9.6 fF on each drop node, it made no correct decision at ss (see the note "Latch too weak for its drawn wiring").

## Cause

The preamp's outputs sit at 0.60 to 0.67 V (ss, 85 C and -40 C, read from the bench). An nfet_01v8_lvt gate at that level is close to threshold at ss and -40 C, so the pair current is small and any wiring on the drop and output nodes adds directly to the resolve time. A larger pair gave the current back, but its gate capacitance kicked the preamp outputs by more than the signal.

## Fix

The latch is now a pfet-input StrongARM. Its outputs and drop nodes are cleared to vss while clk is low, and the losing output returns to vss.

- The pair is pfet_01v8_lvt, 3 um by 0.35 um. Its gates see about 0.95 V of source-gate voltage at the preamp's common mode, so the pair is well above threshold at every corner.
- The pair has no clocked tail, and its sources sit on vdda. With a tail, the source node fell to about 0.8 V in reset and jumped to 1.55 V at the rising clock edge. Through the pair's gate capacitance this moved both preamp outputs by about 40 mV, and the preamp turned about 6 mV of that into a differential step, which at 85 C decided every conversion decision wrongly. Without the tail the pair conducts into the reset devices while clk is low (see Open).
- The cross-coupled nfets are lvt, so that regeneration begins lower on the rising outputs.
- An inverter inside the cell makes clkb for the reset devices.
- The output inverters now feed a NAND pair, because the set lines are high in reset and the line on the winning side falls. q is still high when inp is above inn, and the NAND pair holds the last decision through reset.
- The equaliser is driven by the NAND of the two set lines gated by clk, so it turns on when either side has decided and turns off one gate after the falling clock edge. Its switch is 4 um wide, because the quiet capacitors add 0.14 pF to each preamp output and a 1 um switch left 3 to 5 mV across them when it opened.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| pair (xinp, xinn) | 3 / 0.35, pfet_01v8_lvt | current at 0.6 V gate, small gate capacitance |
| cross-coupled pfets | 2 / 0.15 | |
| cross-coupled nfets | 1 / 0.15, nfet_01v8_lvt | earlier regeneration |
| reset nfets | 0.42 / 0.15 | |
| clock inverter | 3 and 1.5 / 0.15 | drives 37 fF of clkb |
| output inverters | 1.68 and 0.84 / 0.15 | 29 fF of set line each |
| SR NAND pair | 1.68 / 0.15 | |
| equaliser gate | 0.84 and 1.68 / 0.15 | |
| equaliser switch | 4 / 0.15 | clears the quiet capacitors |

## Drawing

The cell keeps the rows of the drawn comparator, mirrored about x = 0 with every a and b net exchanged. From the bottom:

- the equaliser switch alone, on the axis with inp on its left and inn on its right,
- the pair,
- the cross-coupled pfets with the pfets of the output inverters and the clock inverter,
- the cross-coupled nfets with the reset devices, the nfets of the output inverters and the clock inverter,
- the nfets of the SR latch and the equaliser gate,
- the pfets of the SR latch and the equaliser gate.

inp and inn stay in the two bottom rows. When the pair shared a row with the cross-coupled pfets, inp and inn had about 0.97 fF of wiring to outa and outb, and the winning output falling at reset moved the preamp outputs apart by 5 mV. They now have 2.6 fF each in all and less than 0.01 fF to the outputs.

outa and outb still cross the axis by exchanging tracks, but the net on metal4 now alternates from one crossing channel to the next. With outa always on metal4, outa had 0.26 fF more to vss than outb, which gave the latch about 1 mV of offset toward outb. The totals now differ by 0.03 fF (outa 13.27 fF, outb 13.24 fF). The drop nodes carry 12.18 fF each.

## Attempts

Every figure is the worst resolve time of the comparator bench at ss, 1.62 V, over both preamp settings, on 2026-12-25. "Hand run" means ngspice on a copy of the bench's run deck with the latch replaced and, where given, equal capacitors added to outa, outb, dropa and dropb. Runs on the extracted cells used a scratch copy of the newsar configuration in which preamp and latch take their layout keys (`signoff sim <scratch> comparator --corner ss --samples 0 -j 2 --out build/runs/NAME`).

| Latch | Preamp | Added or drawn load | -40 C | 85 C |
|---|---|---|---|---|
| pfet_01v8 pair 2 um, tail 4 um (hand run) | schematic | none | 4.69 ns | not run |
| pfet_01v8 pair 4 um, tail 6 um (hand run) | schematic | none | 3.44 ns | not run |
| the same (hand run) | schematic | 10 fF | 44 wrong or late | not run |
| lvt pair 4 by 0.35 um, tail 8 um (hand run) | schematic | 10 fF | 1.73 ns | 22 wrong or late |
| lvt pair 1.5 um, tail 8 um (hand run) | schematic | 10 fF | 2.69 ns | 1.64 ns |
| the same (hand run) | extracted | 15 fF | 4.12 ns | 2 wrong or late |
| lvt pair 3 um, no tail (hand run) | extracted | 15 fF | 2.45 ns | 1.22 ns |
| drawn, pair beside the cross-coupled pfets (cmp_p1) | extracted | drawn | 42 wrong or late | 42 wrong or late |
| pair and switch in their own rows (cmp_p2) | extracted | drawn | 21 wrong or late | 23 wrong or late |
| alternating crossover (cmp_p3) | extracted | drawn | 2 wrong or late | 2.12 ns |
| equaliser gated by clk (cmp_p4) | extracted | drawn | 10 wrong or late | 2.17 ns |
| equaliser switch 4 um (cmp_p5) | extracted | drawn | 3.90 ns | 2.14 ns |
| inverters and SR latch doubled (cmp_p6) | extracted | drawn | 3.27 ns | 1.71 ns |

The causes behind the failed drawn runs were, in order: the equaliser held the preamp outputs together for 3 ns into reset, because its gate's long pull-down met 15 fF of wiring, and inp and inn were coupled to the outputs (cmp_p1); the metal4 crossover gave outa more load than outb (cmp_p2); the equaliser opened 1.7 ns after the falling clock edge, through the reset devices and the inverters, and left the quiet preamp too little time (cmp_p3); once it opened early, the 1 um switch had left several millivolts on the quiet capacitors (cmp_p4).

## Results

All runs are at ss (1.62 V) on 2026-12-25 with the cell as committed, on the extracted preamp and latch unless a line says otherwise. The scratch configuration is the one described under Attempts.

| Figure | Value | Command |
|---|---|---|
| comparator, -40 C (at most 4 ns) | 3.2663 ns (conversion 2.7754 ns, quiet 3.2663 ns) | `signoff sim <scratch> comparator --corner ss --samples 0 -j 2 --out build/runs/cmp_p6` |
| comparator, 85 C | 1.7101 ns (conversion 1.6829 ns, quiet 1.7101 ns) | the same run |
| comparator, schematic preamp and latch, -40 C and 85 C | 0.98779 ns and 0.5704 ns | `signoff sim signoff/newsar.toml comparator --corner ss --schematic -j 2 --out build/runs/cmp_sch_final` |
| comparator_noise (at most 0.6 mV) | 0.15308 mV (0.12771 mV quiet) | `signoff sim <scratch> comparator_noise --corner ss -j 2 --out build/runs/noise_ss` |
| converter dc_error_lsb (at most 2) | 0.53568 LSB | `signoff sim <scratch> converter --corner ss --samples 0 -j 2 --out build/runs/conv_ss` |
| converter cal_fault | 0 | the same run |
| model_agreement (at most 1 LSB) | 1 LSB | the same run |
| model_fine_agreement (at most 0.5 LSB) | 0.48754 LSB | the same run |
| converter power_mw | 0.28428 mW | the same run |
| DRC (KLayout and Magic) and LVS of the latch | no violation, 31 devices and 7 ports match | `signoff run signoff/comparator.toml --only drc,lvs -j 2` |
| latch.area_um2 | 2218.1 um² (33.8 by 65.6 um) | the same run |
| latch.wiring_fF | 212.4 fF | `signoff run signoff/comparator.toml --only pex -j 2` |

The same converter run also evaluated conversion_10msps at ss, where it has no limit (the row holds at tt only), and found no settled conversion of the -0.95 V input at the 130 MHz clock.

The converter at tt with the same scratch configuration (`--corner tt`, build/runs/conv_tt) gave a DC error of 0.18368 LSB (0.1829 LSB at the 130 MHz clock), no cal_fault, model_agreement 0 LSB, model_fine_agreement 0.22822 LSB and power_mw 0.55664 mW with vdda_ma 0.30158 mA.

At tt and ff the comparator bench on the extracted cells gave 1.1596 ns and 0.7659 ns at worst (`--corner tt` and `--corner ff`, build/runs/cmp_tt and build/runs/cmp_ff).

## Open

The pair draws current from vdda into the reset devices while clk is low. With both gates at 0.6 V and clk low, the extracted latch alone draws 280 uA at ss, 348 uA at tt (27 C) and up to 498 uA at ff (-40 C), from a 1.8 V supply (ngspice operating point, hand run). At half duty that is about 0.3 mW at tt, more than the rest of the analog circuits. We tried a clocked tail (8 um, gate clkb) with a weak pfet that holds its source node near 1 V in reset, added by hand to the extracted latch's netlist without wiring for the new devices (hand runs at ss, extracted preamp, 2026-12-25). The reset current fell to 5.5 uA at tt, and no decision went wrong at either temperature, but the quiet setting at -40 C took 4.18 ns against 3.24 ns for the committed cell in the same hand run. A 16 um tail gave 4.01 ns. A tail therefore needs more speed elsewhere in the cell before it can return.
