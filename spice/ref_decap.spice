.subckt ref_decap vref_pin vref vss

* DAMPING
* Twelve 100 ohm res_high_po in parallel give about 8 ohm between the pin and the
* bank, which with the 2 ohm source critically damps the 1 nH bond wire against 100 pF.
xrd01 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd02 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd03 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd04 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd05 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd06 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd07 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd08 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd09 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd10 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd11 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrd12 vref_pin vref vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* BANK
xc01 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc02 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc03 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc04 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc05 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc06 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc07 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc08 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc09 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc17 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc19 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc21 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc23 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc25 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc26 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc27 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc28 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc29 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc30 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc31 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc32 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc33 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc34 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc35 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc36 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc37 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc38 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc39 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc40 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc41 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc42 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc43 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc44 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc45 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc46 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc47 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc48 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc49 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc50 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc51 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc52 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc53 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc54 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc55 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc56 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc57 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc58 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc59 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc60 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
