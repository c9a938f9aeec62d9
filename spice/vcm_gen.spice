.subckt vcm_gen vref vcm en enb vss

* DIVIDER
* Ten equal res_high_po segments, one above vcm and nine below, for a ratio set
* by matching. About 2 kohm each, so the source impedance is 1.8 kohm and the
* divider draws 50 uA while enabled.
xr1 vref vcm vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr2 vcm tap1 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr3 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr4 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr5 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr6 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr7 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr8 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr9 tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr10 tap8 foot vss sky130_fd_pr__res_high_po w=1.41 l=7.5

* ENABLE
* The footer alone breaks the path, so vcm rests at vref and no current flows
* when disabled. enb is not needed inside.
xen foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.1 kohm, under 1 % of the lower leg

* RESERVOIR
* 30 pF keeps the droop near 50 mV when both 2 pF top plates are charged from 0.45 V.
xres01 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres02 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres03 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres04 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres05 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres06 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres07 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres08 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres09 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres18 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres19 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xres20 vcm vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
.ends
