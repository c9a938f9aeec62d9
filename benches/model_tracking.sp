model tracking: sampling switches into the arrays, DC holds and a 4 MHz full-scale tone

* Run by hand in a model run folder, next to header.spice, netlist.spice,
* wire_loads.spice and model_front_end.spice: ngspice -b model_tracking.sp

.include header.spice
.include netlist.spice
.include wire_loads.spice
.include model_front_end.spice

* FRONT END
* The boost capacitors get their own charge phase here, with clock_gen's timing.
xfront inp inn topp topn on onb charge rstb vref vcm
+ vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ vref vref vref vref vref vref vref vref vref vref vref vref vref vref model_front_end

* INPUT GATE PHASES
* Each DC input is tracked for two cycles of 9.62 ns and held for one, as the
* input gate sees it in conversion, then the tone is tracked from 290 ns.
* charge falls 0.1 ns ahead of on and rises 0.35 ns after on falls, onb
* trails on by 0.05 ns.
vons ons 0 pwl(0 0
+ 19.24n 0 19.32n {vdd} 38.48n {vdd} 38.56n 0
+ 48.1n 0 48.18n {vdd} 67.34n {vdd} 67.42n 0
+ 76.96n 0 77.04n {vdd} 96.2n {vdd} 96.28n 0
+ 105.82n 0 105.9n {vdd} 125.06n {vdd} 125.14n 0
+ 134.68n 0 134.76n {vdd} 153.92n {vdd} 154n 0
+ 163.54n 0 163.62n {vdd} 182.78n {vdd} 182.86n 0
+ 192.4n 0 192.48n {vdd} 211.64n {vdd} 211.72n 0
+ 221.26n 0 221.34n {vdd} 240.5n {vdd} 240.58n 0
+ 250.12n 0 250.2n {vdd} 269.36n {vdd} 269.44n 0
+ 290n 0 290.08n {vdd})
ron ons on 50
vonbs onbs 0 pwl(0 {vdd}
+ 19.24n {vdd} 19.32n 0 38.53n 0 38.61n {vdd}
+ 48.1n {vdd} 48.18n 0 67.39n 0 67.47n {vdd}
+ 76.96n {vdd} 77.04n 0 96.25n 0 96.33n {vdd}
+ 105.82n {vdd} 105.9n 0 125.11n 0 125.19n {vdd}
+ 134.68n {vdd} 134.76n 0 153.97n 0 154.05n {vdd}
+ 163.54n {vdd} 163.62n 0 182.83n 0 182.91n {vdd}
+ 192.4n {vdd} 192.48n 0 211.69n 0 211.77n {vdd}
+ 221.26n {vdd} 221.34n 0 240.55n 0 240.63n {vdd}
+ 250.12n {vdd} 250.2n 0 269.41n 0 269.49n {vdd}
+ 290n {vdd} 290.08n 0)
ronb onbs onb 50
vcharges charges 0 pwl(0 {vdd}
+ 19.14n {vdd} 19.22n 0 38.83n 0 38.91n {vdd}
+ 48n {vdd} 48.08n 0 67.69n 0 67.77n {vdd}
+ 76.86n {vdd} 76.94n 0 96.55n 0 96.63n {vdd}
+ 105.72n {vdd} 105.8n 0 125.41n 0 125.49n {vdd}
+ 134.58n {vdd} 134.66n 0 154.27n 0 154.35n {vdd}
+ 163.44n {vdd} 163.52n 0 183.13n 0 183.21n {vdd}
+ 192.3n {vdd} 192.38n 0 211.99n 0 212.07n {vdd}
+ 221.16n {vdd} 221.24n 0 240.85n 0 240.93n {vdd}
+ 250.02n {vdd} 250.1n 0 269.71n 0 269.79n {vdd}
+ 289.9n {vdd} 289.98n 0)
rcharge charges charge 50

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
