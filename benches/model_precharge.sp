model precharge: top-plate difference left at the start of each calibration frame

* Run by hand in a model run folder, next to header.spice, netlist.spice,
* wire_loads.spice, model_front_end.spice and the frame table that the model
* writes there: ngspice -b model_precharge.sp

.include header.spice
.include netlist.spice
.include wire_loads.spice
.include model_front_end.spice
.include precharge_frames.spice

vvddd vddd 0 {vddd}

* FRONT END
* The input gates stay open and clock_gen resets the sub nodes, as in the
* calibration frames of the core.
xfront inp inn topp topn 0 rstb_gen vref vcm sample_cal_a rstb_gen
+ b1p b2p b3p b4p b5p b6p b7p bs4p bs2p bs1p bsxp bstap bstbp bsqp
+ b1n b2n b3n b4n b5n b6n b7n bs4n bs2n bs1n bsxn bstan bstbn bsqn model_front_end
rinp vcm inp 50
rinn vcm inn 50
rsample_cal sample_cal_s sample_cal 50
xbuf_sample_cal sample_cal 0 0 vddd vddd sample_cal_a sky130_fd_sc_hd__buf_2

* BOTTOM-PLATE DRIVERS
* The restore through the real drivers sets most of the residue at the slow
* corner, so the plates are not driven from the table directly.
xdriver_p lp1 lp2 lp3 lp4 lp5 lp6 lp7 lps4 lps2 lps1 lpsx lpsta lpstb lpsq
+ b1p b2p b3p b4p b5p b6p b7p bs4p bs2p bs1p bsxp bstap bstbp bsqp vref 0 dac_driver
xdriver_n ln1 ln2 ln3 ln4 ln5 ln6 ln7 lns4 lns2 lns1 lnsx lnsta lnstb lnsq
+ b1n b2n b3n b4n b5n b6n b7n bs4n bs2n bs1n bsxn bstan bstbn bsqn vref 0 dac_driver
xbuf_lp1 lp1_s 0 0 vddd vddd lp1 sky130_fd_sc_hd__buf_4
xbuf_lp2 lp2_s 0 0 vddd vddd lp2 sky130_fd_sc_hd__buf_4
xbuf_lp3 lp3_s 0 0 vddd vddd lp3 sky130_fd_sc_hd__buf_2
xbuf_lp4 lp4_s 0 0 vddd vddd lp4 sky130_fd_sc_hd__buf_2
xbuf_lp5 lp5_s 0 0 vddd vddd lp5 sky130_fd_sc_hd__buf_2
xbuf_lp6 lp6_s 0 0 vddd vddd lp6 sky130_fd_sc_hd__buf_2
xbuf_lp7 lp7_s 0 0 vddd vddd lp7 sky130_fd_sc_hd__buf_2
xbuf_lps4 lps4_s 0 0 vddd vddd lps4 sky130_fd_sc_hd__buf_2
xbuf_lps2 lps2_s 0 0 vddd vddd lps2 sky130_fd_sc_hd__buf_2
xbuf_lps1 lps1_s 0 0 vddd vddd lps1 sky130_fd_sc_hd__buf_2
xbuf_lpsx lpsx_s 0 0 vddd vddd lpsx sky130_fd_sc_hd__buf_2
xbuf_lpsta lpsta_s 0 0 vddd vddd lpsta sky130_fd_sc_hd__buf_2
xbuf_lpstb lpstb_s 0 0 vddd vddd lpstb sky130_fd_sc_hd__buf_2
xbuf_lpsq lpsq_s 0 0 vddd vddd lpsq sky130_fd_sc_hd__buf_2
xbuf_ln1 ln1_s 0 0 vddd vddd ln1 sky130_fd_sc_hd__buf_4
xbuf_ln2 ln2_s 0 0 vddd vddd ln2 sky130_fd_sc_hd__buf_4
xbuf_ln3 ln3_s 0 0 vddd vddd ln3 sky130_fd_sc_hd__buf_2
xbuf_ln4 ln4_s 0 0 vddd vddd ln4 sky130_fd_sc_hd__buf_2
xbuf_ln5 ln5_s 0 0 vddd vddd ln5 sky130_fd_sc_hd__buf_2
xbuf_ln6 ln6_s 0 0 vddd vddd ln6 sky130_fd_sc_hd__buf_2
xbuf_ln7 ln7_s 0 0 vddd vddd ln7 sky130_fd_sc_hd__buf_2
xbuf_lns4 lns4_s 0 0 vddd vddd lns4 sky130_fd_sc_hd__buf_2
xbuf_lns2 lns2_s 0 0 vddd vddd lns2 sky130_fd_sc_hd__buf_2
xbuf_lns1 lns1_s 0 0 vddd vddd lns1 sky130_fd_sc_hd__buf_2
xbuf_lnsx lnsx_s 0 0 vddd vddd lnsx sky130_fd_sc_hd__buf_2
xbuf_lnsta lnsta_s 0 0 vddd vddd lnsta sky130_fd_sc_hd__buf_2
xbuf_lnstb lnstb_s 0 0 vddd vddd lnstb sky130_fd_sc_hd__buf_2
xbuf_lnsq lnsq_s 0 0 vddd vddd lnsq sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save topp topn
tran 20p $&precharge_stop 0 50p
wrdata precharge.dat v(topp) v(topn)
echo "precharge_done = 1"
quit
.endc
.end
