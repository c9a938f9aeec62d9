sample switch: boosted gate tracking distortion, hold error and gate oxide stress

* SUPPLIES
* The switches have their own copy of vdda, so that their boost charge can be read.
vvdda vdda 0 {vdd}
vvdds vdds 0 {vdd}
vvref vref 0 {vref}
vvcm vcm 0 0.9

* CONTROLLER PHASES THROUGH 50 OHM
* One calibration sample with the boost capacitors empty, then nine DC inputs,
* each tracked for two cycles and held for one, then the tone tracked from
* 290 ns. One cycle of hold is the least the boost capacitor gets to recharge.
vsample samples 0 pwl(
+ 0 0 19.24n 0 19.32n {vdd} 38.48n {vdd}
+ 38.56n 0 48.10n 0 48.18n {vdd} 67.34n {vdd}
+ 67.42n 0 76.96n 0 77.04n {vdd} 96.20n {vdd}
+ 96.28n 0 105.82n 0 105.90n {vdd} 125.06n {vdd}
+ 125.14n 0 134.68n 0 134.76n {vdd} 153.92n {vdd}
+ 154.00n 0 163.54n 0 163.62n {vdd} 182.78n {vdd}
+ 182.86n 0 192.40n 0 192.48n {vdd} 211.64n {vdd}
+ 211.72n 0 221.26n 0 221.34n {vdd} 240.50n {vdd}
+ 240.58n 0 250.12n 0 250.20n {vdd} 269.36n {vdd}
+ 269.44n 0 290n 0 290.08n {vdd})
rsample samples sample 50
vsamplecal samplecals 0 pwl(0 {vdd} 9.62n {vdd} 9.70n 0)
rsamplecal samplecals sample_cal 50
vclk clks 0 0
rclk clks clk 50
vlatchen latchens 0 0
rlatchen latchens latch_en 50
xclk clk sample sample_cal latch_en clk_ctrl latch_clk on onb charge con conb rstb vdda 0 clock_gen

* INPUT
* DC set from -0.95 to +0.95 V, each step made 5 ns into a hold, then the
* full-scale 4 MHz tone from 300 ns.
vdcp dcp 0 pwl(
+ 0 -0.475 43.48n -0.475 43.68n -0.35625 72.34n -0.35625
+ 72.54n -0.2375 101.20n -0.2375 101.40n -0.11875 130.06n -0.11875
+ 130.26n 0 158.92n 0 159.12n 0.11875 187.78n 0.11875
+ 187.98n 0.2375 216.64n 0.2375 216.84n 0.35625 245.50n 0.35625
+ 245.70n 0.475 274.36n 0.475 274.56n 0)
vdcn dcn 0 pwl(
+ 0 0.475 43.48n 0.475 43.68n 0.35625 72.34n 0.35625
+ 72.54n 0.2375 101.20n 0.2375 101.40n 0.11875 130.06n 0.11875
+ 130.26n 0 158.92n 0 159.12n -0.11875 187.78n -0.11875
+ 187.98n -0.2375 216.64n -0.2375 216.84n -0.35625 245.50n -0.35625
+ 245.70n -0.475 274.36n -0.475 274.56n 0)
vtonep sp dcp sin(0.9 0.5 4e6 300n)
vtonen sn dcn sin(0.9 -0.5 4e6 300n)
rinp sp inp 50
rinn sn inn 50

* SWITCHES AND ARRAYS
xswp inp topp on onb charge vdds 0 sample_switch
xswn inn topn on onb charge vdds 0 sample_switch
xcalp vcm topp con conb vdda 0 cal_switch
xcaln vcm topn con conb vdda 0 cal_switch
xarrp topp subp bp1 bp2 bp3 bp4 bp5 bp6 bp7 bps4 bps2 bps1 bpsx bpsta bpstb bpsq 0 dac_array
xarrn topn subn bn1 bn2 bn3 bn4 bn5 bn6 bn7 bns4 bns2 bns1 bnsx bnsta bnstb bnsq 0 dac_array
xdrvp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bps4 bps2 bps1 bpsx bpsta bpstb bpsq vref 0 dac_driver
xdrvn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bns4 bns2 bns1 bnsx bnsta bnstb bnsq vref 0 dac_driver
xresetp subp rstb vref vdda sub_reset
xresetn subn rstb vref vdda sub_reset
ccmpp topp 0 15f $ comparator input and top-plate wiring, estimated
ccmpn topn 0 15f
csubp subp 0 5f
csubn subn 0 5f

* RON PROBES
* Two more gates on the same phases with 1 mV across each, ramped in
* opposite directions over the input range, so that R(v) and R(1.8 - v)
* are read at the same moment.
vrampup rup 0 pwl(0 0.4 550n 0.4 1050n 1.4)
vrampdown rdown 0 pwl(0 1.4 550n 1.4 1050n 0.4)
vdeltaup rupt rup 1m
vdeltadown rdownt rdown 1m
xprobeup rup rupt on onb charge vdda 0 sample_switch
xprobedown rdown rdownt on onb charge vdda 0 sample_switch

* TOP-PLATE LOAD PROBES
* An input gate and a calibration gate held off, each on its own node, which
* is ramped over the top-plate range with the Ron probes. The current over the
* ramp rate is the load.
vloadin loadin 0 pwl(0 0.42 550n 0.42 1050n 1.4)
vloadcal loadcal 0 pwl(0 0.42 550n 0.42 1050n 1.4)
voff offs 0 0
roff offs off 50
voffb offbs 0 {vdd}
roffb offbs offb 50
xloadin vcm loadin off offb offb vdda 0 sample_switch
xloadcal vcm loadcal off offb vdda 0 cal_switch

* BOOST CAPACITORS EMPTY AT POWER-UP
.ic v(xswp.boost)=0 v(xswn.boost)=0 v(xswp.bottom)=0 v(xswn.bottom)=0

.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
set num_threads=1
save topp topn inp inn on onb charge vdds vvdds#branch vdeltaup#branch vdeltadown#branch vloadin#branch vloadcal#branch
save xswp.gate xswp.upper xswp.control xswp.boost xswp.bottom xswp.follow xswp.start xswp.off xswp.rest xswp.held xswp.hold xswp.slow xswp.fast xswp.drop
save xswn.gate xswn.upper xswn.control xswn.boost xswn.bottom xswn.follow xswn.start xswn.off xswn.rest xswn.held xswn.hold xswn.slow xswn.fast xswn.drop
tran 0.1n 1050n 0 0.1n

* OXIDE STRESS
* Read on the simulator's own time points, ahead of linearize. The edges last
* tens of picoseconds, and the 0.1 ns grid lands beside their peaks.
* Gate to source and gate to drain of every device in both input gates, and
* gate to well for the pfets on the boost well, over the whole run.
define larger(x, y) (x + y + abs(x - y)) / 2
let oxide = 0 * time
foreach side p n
  let oxide = larger(oxide, abs(v(xsw{$side}.boost) - v(xsw{$side}.bottom)))
  let oxide = larger(oxide, abs(v(xsw{$side}.boost) - v(xsw{$side}.control)))
  let oxide = larger(oxide, abs(v(xsw{$side}.boost) - v(xsw{$side}.upper)))
  let oxide = larger(oxide, abs(v(xsw{$side}.bottom) - v(charge)))
  let oxide = larger(oxide, abs(v(xsw{$side}.bottom) - v(xsw{$side}.gate)))
  let oxide = larger(oxide, abs(v(xsw{$side}.bottom) - v(on)))
  let oxide = larger(oxide, abs(v(xsw{$side}.bottom) - v(xsw{$side}.upper)))
  let oxide = larger(oxide, abs(v(charge) - v(xsw{$side}.rest)))
  let oxide = larger(oxide, abs(v(charge)))
  let oxide = larger(oxide, abs(v(xsw{$side}.control) - v(xsw{$side}.upper)))
  let oxide = larger(oxide, abs(v(xsw{$side}.control) - v(vdds)))
  let oxide = larger(oxide, abs(v(xsw{$side}.follow) - v(xsw{$side}.gate)))
  let oxide = larger(oxide, abs(v(xsw{$side}.follow) - v(xsw{$side}.upper)))
  let oxide = larger(oxide, abs(v(xsw{$side}.gate) - v(in{$side})))
  let oxide = larger(oxide, abs(v(xsw{$side}.gate) - v(top{$side})))
  let oxide = larger(oxide, abs(v(xsw{$side}.gate) - v(vdds)))
  let oxide = larger(oxide, abs(v(in{$side}) - v(onb)))
  let oxide = larger(oxide, abs(v(in{$side}) - v(xsw{$side}.upper)))
  let oxide = larger(oxide, abs(v(xsw{$side}.off) - v(xsw{$side}.drop)))
  let oxide = larger(oxide, abs(v(xsw{$side}.off) - v(vdds)))
  let oxide = larger(oxide, abs(v(on) - v(xsw{$side}.start)))
  let oxide = larger(oxide, abs(v(on) - v(top{$side})))
  let oxide = larger(oxide, abs(v(onb) - v(top{$side})))
  let oxide = larger(oxide, abs(v(onb)))
  let oxide = larger(oxide, abs(v(xsw{$side}.rest) - v(vdds)))
  let oxide = larger(oxide, abs(v(xsw{$side}.start) - v(vdds)))
  let oxide = larger(oxide, abs(v(xsw{$side}.upper) - v(vdds)))
  let oxide = larger(oxide, abs(v(onb) - v(xsw{$side}.rest)))
  let oxide = larger(oxide, abs(v(onb) - v(xsw{$side}.bottom)))
  let oxide = larger(oxide, abs(v(onb) - v(vdds)))
  let oxide = larger(oxide, abs(v(on) - v(xsw{$side}.rest)))
  let oxide = larger(oxide, abs(v(on) - v(xsw{$side}.held)))
  let oxide = larger(oxide, abs(v(xsw{$side}.hold) - v(xsw{$side}.held)))
  let oxide = larger(oxide, abs(v(xsw{$side}.hold)))
  let oxide = larger(oxide, abs(v(xsw{$side}.drop)))
  let oxide = larger(oxide, abs(v(onb) - v(xsw{$side}.slow)))
  let oxide = larger(oxide, abs(v(onb) - v(xsw{$side}.fast)))
  let oxide = larger(oxide, abs(v(xsw{$side}.slow)))
  let oxide = larger(oxide, abs(v(xsw{$side}.slow) - v(vdds)))
  let oxide = larger(oxide, abs(v(xsw{$side}.slow) - v(xsw{$side}.hold)))
  let oxide = larger(oxide, abs(v(xsw{$side}.fast)))
  let oxide = larger(oxide, abs(v(xsw{$side}.fast) - v(vdds)))
  let oxide = larger(oxide, abs(v(xsw{$side}.fast) - v(xsw{$side}.drop)))
end
let oxide_max_v = vecmax(oxide)
echo "oxide_max_v = $&oxide_max_v"
* against the supply, which the architecture holds every oxide to
let oxide_ratio = oxide_max_v / vecmax(v(vdds))
echo "oxide_ratio = $&oxide_ratio"

* PHASE NETS
* The same measure for on, onb and charge against either rail. These come
* from clock_gen, and an overshoot there sets a floor under oxide_ratio.
let phase = 0 * time
foreach net on onb charge
  let phase = larger(phase, abs(v({$net})))
  let phase = larger(phase, abs(v(vdds) - v({$net})))
end
let phase_ratio = vecmax(phase) / vecmax(v(vdds))
echo "phase_ratio = $&phase_ratio"

linearize
let step = 0.1n

* OXIDE ON THE GRID
* The same two measures on the 0.1 ns grid, as the bench first read them.
let oxide_ratio_grid = vecmax(oxide) / vecmax(v(vdds))
let phase_ratio_grid = vecmax(phase) / vecmax(v(vdds))
echo "oxide_ratio_grid = $&oxide_ratio_grid"
echo "phase_ratio_grid = $&phase_ratio_grid"

* POWER-UP CALIBRATION SAMPLE
* Read 4 ns after the calibration gates open, with the input gates still off.
let first = 136
let powerup_gate_v = max(vecmax(v(xswp.gate)[0,first]), vecmax(v(xswn.gate)[0,first]))
let powerup_error_mv = 1e3 * (v(topp)[first] - v(topn)[first])
echo "powerup_gate_v = $&powerup_gate_v"
echo "powerup_error_mv = $&powerup_error_mv"

* HOLD ERROR
* Each DC input is read 4 ns after its gates open, against the source values.
let k = 0
let hold_error_mv = 0
let cm_shift_mv = 0
while k < 9
  let index = (42.48n + k * 28.86n) / step
  let input = -0.95 + 0.2375 * k
  let error = 1e3 * (v(topp)[index] - v(topn)[index] - input)
  let shift = 1e3 * ((v(topp)[index] + v(topn)[index]) / 2 - 0.9)
  echo "held $&input V: error $&error mV, common mode $&shift mV"
  if abs(error) > abs(hold_error_mv)
    let hold_error_mv = error
  end
  if abs(shift) > abs(cm_shift_mv)
    let cm_shift_mv = shift
  end
  let k = k + 1
end
echo "hold_error_mv = $&hold_error_mv"
echo "cm_shift_mv = $&cm_shift_mv"

* BOOST CHARGE
* Eight track and hold cycles from 48.10 ns, one sample each.
let cycles = vvdds#branch[481,2789]
let cycle_charge = -mean(cycles) * 28.86n
let boost_power_uw = 1e6 * cycle_charge * 8e6 * v(vdds)[0]
echo "boost_power_uw = $&boost_power_uw"

* RON
let window = 5500
let ron_up = 1m / abs(vdeltaup#branch[window,10499])
let ron_down = 1m / abs(vdeltadown#branch[window,10499])
let ron_even = (ron_up + ron_down) / 2
let ron_max_ohm = vecmax(ron_up)
let ron_even_ohm = vecmax(ron_even) - vecmin(ron_even)
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_even_ohm = $&ron_even_ohm"

* TRACKING DISTORTION
* Two whole periods after one period of settling. The window drops the
* closing sample so the two periods are summed exactly once.
let vd = v(topp) - v(topn)
let window = (time gt 549.99n) * (time lt 1049.99n)
let w = 2 * pi * 4e6
let c1 = mean(vd * cos(w * time) * window) / mean(window)
let s1 = mean(vd * sin(w * time) * window) / mean(window)
let c3 = mean(vd * cos(3 * w * time) * window) / mean(window)
let s3 = mean(vd * sin(3 * w * time) * window) / mean(window)
let fundamental_v = 2 * sqrt(c1 * c1 + s1 * s1)
let hd3_dbfs = 20 * log10(2 * sqrt(c3 * c3 + s3 * s3) / 1.0)
echo "fundamental_v = $&fundamental_v"
echo "hd3_dbfs = $&hd3_dbfs"

* TOP-PLATE LOAD IN HOLD
let ramp_rate = 0.98 / 500n
let load_in_ff = 1e15 * vecmax(abs(vloadin#branch[5510,10490])) / ramp_rate
let load_cal_ff = 1e15 * vecmax(abs(vloadcal#branch[5510,10490])) / ramp_rate
echo "load_in_ff = $&load_in_ff"
echo "load_cal_ff = $&load_cal_ff"
.endc
.end
