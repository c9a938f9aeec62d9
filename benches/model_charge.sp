model top-plate charge: each top plate swept from about 0.3 to 1.5 V by a known current

* Run by hand in a model run folder, next to header.spice, netlist.spice,
* wire_loads.spice and model_front_end.spice: ngspice -b model_charge.sp

.include header.spice
.include netlist.spice
.include wire_loads.spice
.include model_front_end.spice

* FRONT END
xfront inp inn topp topn sample rstb vref vcm 0 rstb_gen
+ vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ vref vref vref vref vref vref vref vref vref vref vref vref vref vref model_front_end
xfloat inp inn sample rstb vcm model_float

* SWEEP CURRENTS
* Each plate is taken down for 160 ns, up for 320 ns and back for 160 ns
* while the other floats. 160 ns brings the slow corner's 2.6 pF from 0.9 V
* to about 0.3 V.
isweepp 0 topp pwl(0 0 10n 0 10.2n -10u 170n -10u 170.2n 10u 490n 10u 490.2n -10u 650n -10u 650.2n 0)
isweepn 0 topn pwl(0 0 660n 0 660.2n -10u 820n -10u 820.2n 10u 1140n 10u 1140.2n -10u 1300n -10u 1300.2n 0)

.control
set num_threads=1
save topp topn
tran 0.1n 1302n
linearize topp topn
wrdata charge.dat v(topp) v(topn)
echo "charge_done = 1"
quit
.endc
.end
