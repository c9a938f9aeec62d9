.subckt model_front_end inp inn topp topn sample rstb vref vcm sample_cal rstb_gen
+ b1p b2p b3p b4p b5p b6p b7p bs4p bs2p bs1p bsxp bstap bstbp bsqp
+ b1n b2n b3n b4n b5n b6n b7n bs4n bs2n bs1n bsxn bstan bstbn bsqn

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref 0 {vref}
vvcm vcm 0 0.9

* GATE PHASES
* The sampling and calibration gates come from clock_gen, with sample buffered
* as in the core. clock_gen's own sub-node reset comes out on rstb_gen, and a
* deck that resets the sub nodes itself leaves it open.
vidle idle 0 0
xbufsample sample 0 0 vddd vddd sample_a sky130_fd_sc_hd__buf_2
xclk idle sample_a sample_cal idle clk_ctrl latch_clk on onb charge con conb rstb_gen vdda 0 clock_gen

* CALIBRATION GATES
xcalp vcm topp con conb vdda 0 cal_switch
xcaln vcm topn con conb vdda 0 cal_switch

* ARRAYS
xswp inp topp on onb charge vdda 0 sample_switch
xswn inn topn on onb charge vdda 0 sample_switch
xarrp topp subp b1p b2p b3p b4p b5p b6p b7p bs4p bs2p bs1p bsxp bstap bstbp bsqp 0 dac_array
xarrn topn subn b1n b2n b3n b4n b5n b6n b7n bs4n bs2n bs1n bsxn bstan bstbn bsqn 0 dac_array
xresetp subp rstb vref vdda sub_reset
xresetn subn rstb vref vdda sub_reset

* COMPARATOR AT TRIM 32 WITH THE LATCH IN RESET
vtrimhi trimhi 0 {vddd}
vtrimlo trimlo 0 0
xbias pbias nbias vdda 0 bias
xpre topp topn outp outn trimhi trimlo trimlo trimlo trimlo trimlo trimlo pbias nbias vdda 0 preamp
vclk clks 0 0
rclk clks clk 50
xlatch outp outn clk q qb vdda 0 latch
xwires topp topn subp subn outp outn q clk 0 wire_loads
.ends model_front_end

* RESET AND FLOAT
* Both inputs sit at the common mode. The sub nodes are reset until 6 ns and
* sample falls at 8 ns, so the top plates float from then on.
.subckt model_float inp inn sample rstb vcm
rinp vcm inp 50
rinn vcm inn 50
vsamples samples 0 pwl(0 {vddd} 7.92n {vddd} 8n 0)
rsample samples sample 50
vrstb rstbs 0 pwl(0 0 5.9n 0 6n {vdd})
rrstb rstbs rstb 50
.ends model_float

* BOTTOM-PLATE STEP
* The plate is lowered from vref for 3 ns from start, then restored.
.subckt model_step plate start=0
vstep drive 0 pwl(0 {vref} {start} {vref} {start+0.1n} 0 {start+3n} 0 {start+3.1n} {vref})
rstep drive plate 50
.ends model_step
