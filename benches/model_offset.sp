model offset: preamplifier input offset and trim step from the operating point

* Run by hand in a model run folder, next to header.spice and netlist.spice:
* ngspice -b model_offset.sp

.include header.spice
.include netlist.spice

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* INPUTS AT 0.9 V COMMON MODE
vcm cm 0 0.9
vdiff drivep cm 0 ac 1
rdrivep drivep inp 50
rdriven cm inn 50

* TRIM BITS
* All low here, set from the control block.
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0

* PREAMP WITH THE LATCH IN RESET
xbias pbias nbias vdda 0 bias
xpre inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 0 pbias nbias vdda 0 preamp
vclk clks 0 0
rclk clks clk 50
xlatch outp outn clk q qb vdda 0 latch

.control
set num_threads=1
save outp outn vddd
ac lin 1 1e3 1e3
let gain = mag(v(outp) - v(outn))
echo "gain = $&gain"
destroy all

* CODE 0
op
let out_0 = v(outp) - v(outn)
echo "out_0 = $&out_0"
let level = v(vddd)
set level = "$&level"
destroy all

* CODE 32
alter vt5 dc = $level
op
let out_32 = v(outp) - v(outn)
echo "out_32 = $&out_32"
destroy all

* CODE 63
alter vt0 dc = $level
alter vt1 dc = $level
alter vt2 dc = $level
alter vt3 dc = $level
alter vt4 dc = $level
op
let out_63 = v(outp) - v(outn)
echo "out_63 = $&out_63"
quit
.endc
.end
