newsar converter: reset, calibrate, then convert four DC inputs
.param fclk=104e6
.param tclk={1/fclk}
.param trst={10.25*tclk}
.param tgroup={39*tclk}
.param tfirst={trst+147*tclk}
.param tstop={trst+(141+4*39+3)*tclk}
.param dc1=-0.95 dc2=-0.31 dc3=0.33 dc4=0.95
.param vcm_in=0.9

* The bench adds the routed controller's clock-to-output delay of each port
* (benches/controller_delays.txt) behind the co-simulation's own 10 ps.
.model newsar_controller d_cosim simulation="newsar_cosim.so" delay=10p

* SUPPLIES AND REFERENCE
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref_src 0 {vref}
rref vref_src vref_l 2
lref vref_l vref_pin 1n

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {vddd})
rrst rst_src rst_n 50

* DC INPUTS
* Each level is held for three conversions; steps fall in the middle of a
* conversion, so at least two conversions per level sample a settled input.
vinp inp_src 0 pwl(0 {vcm_in+dc1/2} {tfirst} {vcm_in+dc1/2}
+ {tfirst+100p} {vcm_in+dc2/2} {tfirst+tgroup} {vcm_in+dc2/2}
+ {tfirst+tgroup+100p} {vcm_in+dc3/2} {tfirst+2*tgroup} {vcm_in+dc3/2}
+ {tfirst+2*tgroup+100p} {vcm_in+dc4/2})
vinn inn_src 0 pwl(0 {vcm_in-dc1/2} {tfirst} {vcm_in-dc1/2}
+ {tfirst+100p} {vcm_in-dc2/2} {tfirst+tgroup} {vcm_in-dc2/2}
+ {tfirst+tgroup+100p} {vcm_in-dc3/2} {tfirst+2*tgroup} {vcm_in-dc3/2}
+ {tfirst+2*tgroup+100p} {vcm_in-dc4/2})
rinp inp_src vinp 50
rinn inn_src vinn 50

* CONVERTER
xdut vinp vinn clk rst_n vref_pin vdda vddd 0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_done cal_fault newsar_core

.tran 200p {tstop}

.control
set num_threads=1
save v(vinp) v(vinn) v(xdut.topp) v(xdut.topn) v(xdut.subp) v(xdut.subn) v(xdut.vref) v(xdut.vcm) vvdda#branch vvref#branch
run
wrdata converter.dat v(vinp) v(vinn) v(xdut.topp) v(xdut.topn) v(xdut.subp) v(xdut.subn) v(xdut.vref) v(xdut.vcm) vvdda#branch vvref#branch
eprint xdut.rst_n_d xdut.clk_d xdut.sample_d xdut.sample_cal_d valid cal_done cal_fault code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
