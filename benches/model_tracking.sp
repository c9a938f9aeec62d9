model tracking: sampling switches into the arrays, DC holds and a 4 MHz full-scale tone

* Run by hand in a model run folder, next to header.spice, netlist.spice,
* wire_loads.spice and model_front_end.spice: ngspice -b model_tracking.sp

.include header.spice
.include netlist.spice
.include wire_loads.spice
.include model_front_end.spice

* FRONT END
xfront inp inn topp topn sample rstb vref vcm 0 rstb_gen
+ vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ vref vref vref vref vref vref vref vref vref vref vref vref vref vref model_front_end

* SAMPLE PHASE
* Each DC input is tracked for two cycles of 9.62 ns and held for one, as the
* input gate sees it in conversion, then the tone is tracked from 290 ns.
vsamples samples 0 pwl(0 0
+ 19.24n 0 19.32n {vddd} 38.48n {vddd} 38.56n 0
+ 48.1n 0 48.18n {vddd} 67.34n {vddd} 67.42n 0
+ 76.96n 0 77.04n {vddd} 96.2n {vddd} 96.28n 0
+ 105.82n 0 105.9n {vddd} 125.06n {vddd} 125.14n 0
+ 134.68n 0 134.76n {vddd} 153.92n {vddd} 154n 0
+ 163.54n 0 163.62n {vddd} 182.78n {vddd} 182.86n 0
+ 192.4n 0 192.48n {vddd} 211.64n {vddd} 211.72n 0
+ 221.26n 0 221.34n {vddd} 240.5n {vddd} 240.58n 0
+ 250.12n 0 250.2n {vddd} 269.36n {vddd} 269.44n 0
+ 290n 0 290.08n {vddd})
rsample samples sample 50

* SUB NODES HELD AT VREF
vrstb rstbs 0 0
rrstb rstbs rstb 50

* DC HOLDS, THEN THE FULL-SCALE TONE
* The differential input steps from -0.95 to +0.95 V in nine holds, each
* step 5 ns into a hold, and the tone starts at 300 ns.
vdcp dcp 0 pwl(0 -0.475
+ 43.48n -0.475 43.68n -0.35625
+ 72.34n -0.35625 72.54n -0.2375
+ 101.2n -0.2375 101.4n -0.11875
+ 130.06n -0.11875 130.26n 0
+ 158.92n 0 159.12n 0.11875
+ 187.78n 0.11875 187.98n 0.2375
+ 216.64n 0.2375 216.84n 0.35625
+ 245.5n 0.35625 245.7n 0.475
+ 274.36n 0.475 274.56n 0)
vdcn dcn 0 pwl(0 0.475
+ 43.48n 0.475 43.68n 0.35625
+ 72.34n 0.35625 72.54n 0.2375
+ 101.2n 0.2375 101.4n 0.11875
+ 130.06n 0.11875 130.26n 0
+ 158.92n 0 159.12n -0.11875
+ 187.78n -0.11875 187.98n -0.2375
+ 216.64n -0.2375 216.84n -0.35625
+ 245.5n -0.35625 245.7n -0.475
+ 274.36n -0.475 274.56n 0)
vinp sp dcp sin(0.9 0.5 4meg 300n)
rinp sp inp 50
vinn sn dcn sin(0.9 -0.5 4meg 300n)
rinn sn inn 50

.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
set num_threads=1
save topp topn
tran 0.1n 1050n 0 0.1n
linearize topp topn
wrdata tracking.dat v(topp) v(topn)
echo "tracking_done = 1"
quit
.endc
.end
