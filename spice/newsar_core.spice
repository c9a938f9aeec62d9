.subckt newsar_core vinp vinn clk rst_n vref_pin vdda vddd vss
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_done cal_fault

* REFERENCE AND COMMON MODE
xref vref_pin vref vss ref_decap
xvcm vref vcm cal_en_a cal_enb_a vss vcm_gen
xcal_inv cal_en_a vss vss vddd vddd cal_enb_a sky130_fd_sc_hd__inv_2

* CLOCK PHASES
xclk clk sample_a sample_cal_a latch_en_a clk_ctrl latch_clk on onb boost_charge con conb rstb vdda vss clock_gen

* SAMPLING
xsample_p vinp topp on onb boost_charge vdda vss sample_switch
xsample_n vinn topn on onb boost_charge vdda vss sample_switch
xcal_p vcm topp con conb vdda vss cal_switch
xcal_n vcm topn con conb vdda vss cal_switch

* CAPACITOR ARRAYS
xarray_p topp subp bp1 bp2 bp3 bp4 bp5 bp6 bp7 bps4 bps2 bps1 bpsx bpsta bpstb bpsq vss dac_array
xarray_n topn subn bn1 bn2 bn3 bn4 bn5 bn6 bn7 bns4 bns2 bns1 bnsx bnsta bnstb bnsq vss dac_array
xreset_p subp rstb vref vdda sub_reset
xreset_n subn rstb vref vdda sub_reset

* BOTTOM-PLATE DRIVERS
xdriver_p lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13
+ bp1 bp2 bp3 bp4 bp5 bp6 bp7 bps4 bps2 bps1 bpsx bpsta bpstb bpsq vref vss dac_driver
xdriver_n ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 bns4 bns2 bns1 bnsx bnsta bnstb bnsq vref vss dac_driver

* COMPARATOR
* quiet is high in the measurement frames of calibration, so the preamp's quiet capacitors
* are out for the trim search, the offset frames and every conversion.
xbias pbias nbias vdda vss bias
xpreamp topp topn prep pren trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a quiet_a pbias nbias vdda vss preamp
xlatch prep pren latch_clk comp_q comp_qb vdda vss latch

* ESTIMATED WIRE LOADS
xwires topp topn subp subn prep pren comp_q latch_clk vss wire_loads

* LOGIC INTERFACE
xbuf_comp comp_q vss vss vddd vddd comp_b sky130_fd_sc_hd__buf_2
xbuf_clk clk_ctrl vss vss vddd vddd clk_ctrl_b sky130_fd_sc_hd__buf_2
xbuf_rst rst_n vss vss vddd vddd rst_n_b sky130_fd_sc_hd__buf_2
cload_comp_qb comp_qb vss 2f

* d_cosim maps the first node of a vector to its most significant bit.
aadc_in [comp_b rst_n_b clk_ctrl_b] [comp_d rst_n_d clk_d] newsar_to_logic
.model newsar_to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

actl [comp_d rst_n_d clk_d]
+ [ln13_d ln12_d ln11_d ln10_d ln9_d ln8_d ln7_d ln6_d ln5_d ln4_d ln3_d ln2_d ln1_d ln0_d
+  lp13_d lp12_d lp11_d lp10_d lp9_d lp8_d lp7_d lp6_d lp5_d lp4_d lp3_d lp2_d lp1_d lp0_d
+  cal_fault cal_done valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d quiet_d latch_en_d cal_en_d sample_cal_d sample_d]
+ newsar_controller

* CONTROLLER OUTPUT DELAYS
* The routed controller's clock-to-output delay of each port, from the
* newsar_delay_* models that the bench defines for its corner.
adly_sample sample_d sample_t newsar_delay_sample
adly_sample_cal sample_cal_d sample_cal_t newsar_delay_sample_cal
adly_cal_en cal_en_d cal_en_t newsar_delay_cal_en
adly_latch_en latch_en_d latch_en_t newsar_delay_latch_en
adly_quiet quiet_d quiet_t newsar_delay_quiet
adly_lp0 lp0_d lp0_t newsar_delay_lp0
adly_lp1 lp1_d lp1_t newsar_delay_lp1
adly_lp2 lp2_d lp2_t newsar_delay_lp2
adly_lp3 lp3_d lp3_t newsar_delay_lp3
adly_lp4 lp4_d lp4_t newsar_delay_lp4
adly_lp5 lp5_d lp5_t newsar_delay_lp5
adly_lp6 lp6_d lp6_t newsar_delay_lp6
adly_lp7 lp7_d lp7_t newsar_delay_lp7
adly_lp8 lp8_d lp8_t newsar_delay_lp8
adly_lp9 lp9_d lp9_t newsar_delay_lp9
adly_lp10 lp10_d lp10_t newsar_delay_lp10
adly_lp11 lp11_d lp11_t newsar_delay_lp11
adly_lp12 lp12_d lp12_t newsar_delay_lp12
adly_lp13 lp13_d lp13_t newsar_delay_lp13
adly_ln0 ln0_d ln0_t newsar_delay_ln0
adly_ln1 ln1_d ln1_t newsar_delay_ln1
adly_ln2 ln2_d ln2_t newsar_delay_ln2
adly_ln3 ln3_d ln3_t newsar_delay_ln3
adly_ln4 ln4_d ln4_t newsar_delay_ln4
adly_ln5 ln5_d ln5_t newsar_delay_ln5
adly_ln6 ln6_d ln6_t newsar_delay_ln6
adly_ln7 ln7_d ln7_t newsar_delay_ln7
adly_ln8 ln8_d ln8_t newsar_delay_ln8
adly_ln9 ln9_d ln9_t newsar_delay_ln9
adly_ln10 ln10_d ln10_t newsar_delay_ln10
adly_ln11 ln11_d ln11_t newsar_delay_ln11
adly_ln12 ln12_d ln12_t newsar_delay_ln12
adly_ln13 ln13_d ln13_t newsar_delay_ln13
adly_trim5 trim5_d trim5_t newsar_delay_trim5
adly_trim4 trim4_d trim4_t newsar_delay_trim4
adly_trim3 trim3_d trim3_t newsar_delay_trim3
adly_trim2 trim2_d trim2_t newsar_delay_trim2
adly_trim1 trim1_d trim1_t newsar_delay_trim1
adly_trim0 trim0_d trim0_t newsar_delay_trim0

adac_out [sample_t sample_cal_t cal_en_t latch_en_t quiet_t
+  lp0_t lp1_t lp2_t lp3_t lp4_t lp5_t lp6_t lp7_t lp8_t lp9_t lp10_t lp11_t lp12_t lp13_t
+  ln0_t ln1_t ln2_t ln3_t ln4_t ln5_t ln6_t ln7_t ln8_t ln9_t ln10_t ln11_t ln12_t ln13_t
+  trim5_t trim4_t trim3_t trim2_t trim1_t trim0_t]
+ [sample_r sample_cal_r cal_en_r latch_en_r quiet_r
+  lp0_r lp1_r lp2_r lp3_r lp4_r lp5_r lp6_r lp7_r lp8_r lp9_r lp10_r lp11_r lp12_r lp13_r
+  ln0_r ln1_r ln2_r ln3_r ln4_r ln5_r ln6_r ln7_r ln8_r ln9_r ln10_r ln11_r ln12_r ln13_r
+  trim5_r trim4_r trim3_r trim2_r trim1_r trim0_r] newsar_to_analog
.model newsar_to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1e-15 t_rise=80p t_fall=80p)

xbuf_sample sample_r vss vss vddd vddd sample_a sky130_fd_sc_hd__buf_2
xbuf_sample_cal sample_cal_r vss vss vddd vddd sample_cal_a sky130_fd_sc_hd__buf_2
xbuf_cal_en cal_en_r vss vss vddd vddd cal_en_a sky130_fd_sc_hd__buf_2
xbuf_latch_en latch_en_r vss vss vddd vddd latch_en_a sky130_fd_sc_hd__buf_2
xbuf_quiet quiet_r vss vss vddd vddd quiet_a sky130_fd_sc_hd__buf_2
xbuf_trim5 trim5_r vss vss vddd vddd trim5_a sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_r vss vss vddd vddd trim4_a sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_r vss vss vddd vddd trim3_a sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_r vss vss vddd vddd trim2_a sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_r vss vss vddd vddd trim1_a sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_r vss vss vddd vddd trim0_a sky130_fd_sc_hd__buf_2

* C1 and C2 drivers are large, so their inputs get the stronger buffer
xbuf_lp0 lp0_r vss vss vddd vddd lp0 sky130_fd_sc_hd__buf_4
xbuf_lp1 lp1_r vss vss vddd vddd lp1 sky130_fd_sc_hd__buf_4
xbuf_lp2 lp2_r vss vss vddd vddd lp2 sky130_fd_sc_hd__buf_2
xbuf_lp3 lp3_r vss vss vddd vddd lp3 sky130_fd_sc_hd__buf_2
xbuf_lp4 lp4_r vss vss vddd vddd lp4 sky130_fd_sc_hd__buf_2
xbuf_lp5 lp5_r vss vss vddd vddd lp5 sky130_fd_sc_hd__buf_2
xbuf_lp6 lp6_r vss vss vddd vddd lp6 sky130_fd_sc_hd__buf_2
xbuf_lp7 lp7_r vss vss vddd vddd lp7 sky130_fd_sc_hd__buf_2
xbuf_lp8 lp8_r vss vss vddd vddd lp8 sky130_fd_sc_hd__buf_2
xbuf_lp9 lp9_r vss vss vddd vddd lp9 sky130_fd_sc_hd__buf_2
xbuf_lp10 lp10_r vss vss vddd vddd lp10 sky130_fd_sc_hd__buf_2
xbuf_lp11 lp11_r vss vss vddd vddd lp11 sky130_fd_sc_hd__buf_2
xbuf_lp12 lp12_r vss vss vddd vddd lp12 sky130_fd_sc_hd__buf_2
xbuf_lp13 lp13_r vss vss vddd vddd lp13 sky130_fd_sc_hd__buf_2
xbuf_ln0 ln0_r vss vss vddd vddd ln0 sky130_fd_sc_hd__buf_4
xbuf_ln1 ln1_r vss vss vddd vddd ln1 sky130_fd_sc_hd__buf_4
xbuf_ln2 ln2_r vss vss vddd vddd ln2 sky130_fd_sc_hd__buf_2
xbuf_ln3 ln3_r vss vss vddd vddd ln3 sky130_fd_sc_hd__buf_2
xbuf_ln4 ln4_r vss vss vddd vddd ln4 sky130_fd_sc_hd__buf_2
xbuf_ln5 ln5_r vss vss vddd vddd ln5 sky130_fd_sc_hd__buf_2
xbuf_ln6 ln6_r vss vss vddd vddd ln6 sky130_fd_sc_hd__buf_2
xbuf_ln7 ln7_r vss vss vddd vddd ln7 sky130_fd_sc_hd__buf_2
xbuf_ln8 ln8_r vss vss vddd vddd ln8 sky130_fd_sc_hd__buf_2
xbuf_ln9 ln9_r vss vss vddd vddd ln9 sky130_fd_sc_hd__buf_2
xbuf_ln10 ln10_r vss vss vddd vddd ln10 sky130_fd_sc_hd__buf_2
xbuf_ln11 ln11_r vss vss vddd vddd ln11 sky130_fd_sc_hd__buf_2
xbuf_ln12 ln12_r vss vss vddd vddd ln12 sky130_fd_sc_hd__buf_2
xbuf_ln13 ln13_r vss vss vddd vddd ln13 sky130_fd_sc_hd__buf_2
.ends newsar_core
