# Sampling gate phases of the model

## Failure

The model's block decks drove the input gates (on, onb, charge) from their own PWL phases: 80 ps ramps, onb 50 ps after on, charge 0.35 ns after on. The converter core makes these phases in clock_gen from the controller's sample, so a change of clock_gen's hold edge moved the transistor codes and left the model where it was. The held-back oxide attempt in clock_gen showed the size of it: the converter's gain moved by 0.08 % at ff and model_fine_agreement there went from 0.37 to 0.75 LSB.

## Fix

The front end of the model decks now takes sample and makes every gate phase as the core does. sample passes a sky130_fd_sc_hd__buf_2 on vddd, and clock_gen makes on, onb, charge, con and conb from it, with sample_cal, latch_en and clk held low. The deck's sample has 80 ps edges at vddd, as the controller's bridge gives it. The tracking deck holds exactly the instants that on held before (sample falls at each hold start), and the weight and charge decks let sample fall at 8 ns.

Two things stay with the decks:

- The sub-node reset. The tracking deck keeps the sub nodes at vref and the weight and charge decks release them at 6 ns, so clock_gen's rstb is left open. A tracking run by hand at tt with rstb taken from clock_gen moved the held-error polynomial by less than 0.5 uV at full scale, so we left it out.
- The latch clock, low from its own source, as before.

clock_gen is not in the model bench's cell list, so the model bench stops with "unknown subckt ... clock_gen" until it is added there. The converter bench lists clock_gen and runs the same decks in its own model_blocks folder.

## Figures

We ran the converter bench at each corner, one corner at a time, before the change (the decks as moved to benches, commit 04fa120) and after it, on 2026-12-25:

    make cosim array-gds
    signoff sim signoff/newsar.toml converter --corner tt --samples 0 -j 2 --out build/runs/conv_tt_base
    signoff sim signoff/newsar.toml converter --corner tt --samples 0 -j 2 --out build/runs/conv_tt

and the same with ss and ff (conv_ss_base, conv_ss, conv_ff_base, conv_ff). The transistor codes are the same in both runs of a corner, only the model moves.

| Corner | model_diff_fine_lsb before | after | model_diff_lsb before | after |
|---|---|---|---|---|
| tt | 0.0978 | 0.0936 | 1 | 1 |
| ss | 0.5754 | 0.5834 | 1 | 1 |
| ff | 0.1471 | 0.1399 | 1 | 1 |

At 130 MHz, where no row judges the model, the fine difference went from 0.1033 to 0.0991 at tt, 0.8280 to 0.8408 at ss and 0.7856 to 0.7955 at ff, and model_diff_lsb stayed at 1, 1 and 2.

Over the input range the held error moved by 17, 12 and 21 uV at most at tt, ss and ff, about 0.01 LSB. Most of it is in the linear term, which became smaller at every corner (tt -446 to -417 uV/V, ss -253 to -244 uV/V, ff -586 to -558 uV/V). The ss difference is the stored-weight difference in the transistors' measurement frames (note on top-plate charge), which the gate phases do not reach, so model_fine_agreement at ss stays above 0.5 LSB.

The model bench figures at tt, computed from the block results of conv_tt with the model bench's own code (seed 1, every effect on), were dnl_lsb 0.6709, inl_lsb 1.1513 and sndr_db 58.106, against 0.6699, 1.1457 and 58.131 from the decks before the change. The same computation on the conv_tt_base block results gives the model bench's figures exactly. The fault with the narrow sampling gate, put into the netlist of conv_tt by hand, still gives sndr_db 44.65 with the new decks.
