model weights: top-plate step of every capacitor of both arrays, top plates at 0.9 V

* Run by hand in a model run folder, next to header.spice, netlist.spice,
* wire_loads.spice and model_front_end.spice: ngspice -b model_weights.sp

.include header.spice
.include netlist.spice
.include wire_loads.spice
.include model_front_end.spice

* FRONT END
xfront inp inn topp topn sample rstb vref vcm 0 rstb_gen
+ b1p b2p b3p b4p b5p b6p b7p bs4p bs2p bs1p bsxp bstap bstbp bsqp
+ b1n b2n b3n b4n b5n b6n b7n bs4n bs2n bs1n bsxn bstan bstbn bsqn model_front_end
xfloat inp inn sample rstb vcm model_float

* BOTTOM-PLATE STEPS
* One plate at a time, every 6 ns from 12 ns, p side first.
xb1p b1p model_step start=12n
xb2p b2p model_step start=18n
xb3p b3p model_step start=24n
xb4p b4p model_step start=30n
xb5p b5p model_step start=36n
xb6p b6p model_step start=42n
xb7p b7p model_step start=48n
xbs4p bs4p model_step start=54n
xbs2p bs2p model_step start=60n
xbs1p bs1p model_step start=66n
xbsxp bsxp model_step start=72n
xbstap bstap model_step start=78n
xbstbp bstbp model_step start=84n
xbsqp bsqp model_step start=90n
xb1n b1n model_step start=96n
xb2n b2n model_step start=102n
xb3n b3n model_step start=108n
xb4n b4n model_step start=114n
xb5n b5n model_step start=120n
xb6n b6n model_step start=126n
xb7n b7n model_step start=132n
xbs4n bs4n model_step start=138n
xbs2n bs2n model_step start=144n
xbs1n bs1n model_step start=150n
xbsxn bsxn model_step start=156n
xbstan bstan model_step start=162n
xbstbn bstbn model_step start=168n
xbsqn bsqn model_step start=174n

* KNOWN CHARGE INTO EACH TOP PLATE
iqp 0 topp pwl(0 0 180n 0 180.1n 10u 190n 10u 190.1n 0)
iqn 0 topn pwl(0 0 200n 0 200.1n 10u 210n 10u 210.1n 0)

.control
set num_threads=1
save topp topn
tran 20p 222n
linearize topp topn
wrdata weights.dat v(topp) v(topn)
echo "weights_done = 1"
quit
.endc
.end
