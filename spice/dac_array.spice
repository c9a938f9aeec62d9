.subckt dac_array top sub b1 b2 b3 b4 b5 b6 b7 bs4 bs2 bs1 bsx bsta bstb bsq vss

* MAIN ARRAY
xc1_01 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_02 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_03 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_04 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_05 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_06 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_07 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_08 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_09 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_10 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_11 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_12 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_13 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_14 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_15 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_16 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_17 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_18 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_19 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_20 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_21 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_22 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_23 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_24 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_25 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_26 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_27 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_28 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_29 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_30 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_31 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_32 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_33 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_34 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_35 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_36 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_37 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_38 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_39 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_40 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_41 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_42 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_43 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_44 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_45 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc1_46 top b1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

xc2_01 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_02 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_03 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_04 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_05 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_06 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_07 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_08 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_09 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_10 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_11 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_12 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_13 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_14 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_15 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_16 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_17 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_18 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_19 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_20 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_21 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_22 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_23 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_24 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc2_25 top b2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

xc3_01 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_02 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_03 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_04 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_05 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_06 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_07 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_08 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_09 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_10 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_11 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_12 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc3_13 top b3 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

xc4_01 top b4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc4_02 top b4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc4_03 top b4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc4_04 top b4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc4_05 top b4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc4_06 top b4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc4_07 top b4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

xc5_01 top b5 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc5_02 top b5 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc5_03 top b5 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc5_04 top b5 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

xc6_01 top b6 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xc6_02 top b6 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

xc7_01 top b7 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* BRIDGE
* Capm on the sub-DAC node and the metal3 plate on the top plate, so the
* metal3 plate's substrate parasitic loads the large top-plate node instead
* of the sub-DAC node that sets the bridge weight.
xcb_1 sub top sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcb_2 sub top sky130_fd_pr__cap_mim_m3_1 w=2.015 l=2.015 $ trims the bridge to about 1.43 Cu, so that the sub-DAC weighs about 1.07 Cu at tt with the extracted array and 3 fF of sub-node wiring

* SUB-DAC
xs4_1 sub bs4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xs4_2 sub bs4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xs4_3 sub bs4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xs4_4 sub bs4 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xs2_1 sub bs2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xs2_2 sub bs2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xs1_1 sub bs1 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xsx_1 sub bsx sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xsta sub bsta sky130_fd_pr__cap_mim_m3_1 w=2.234 l=2.234
xstb sub bstb sky130_fd_pr__cap_mim_m3_1 w=2.234 l=2.234

* QUARTER UNIT
* One plate of a quarter of the unit's area, counting the kit's edge growth,
* rather than two half units in series: capm.1 allows 1.0 um, and a series
* pair would leave a floating middle node that needs its own reset. Only
* calibration frames use it, as a last step of an eighth of a sub unit, so
* its matching hardly matters.
xsq sub bsq sky130_fd_pr__cap_mim_m3_1 w=1.505 l=1.505
.ends
