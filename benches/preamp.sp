preamp gain, tail headroom and trim

.param cm=0.9

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpre vdda pre_supply 0                     ; senses the tail current

* INPUTS
vcm cm 0 {cm}
vdiff drivep cm 0 ac 1
rdrivep drivep inp 50
rdriven cm inn 50
iloadp 0 outp dc 0 ac 0                    ; test currents into each output
iloadn 0 outn dc 0 ac 0
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   ; top plate, about 2 pF
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* TRIM BITS
vtrim5 t5 0 {vddd}
vtrim4 t4 0 0
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rtrim5 t5 t5r 50
rtrim4 t4 t4r 50
rtrim3 t3 t3r 50
rtrim2 t2 t2r 50
rtrim1 t1 t1r 50
rtrim0 t0 t0r 50
xbuf5 t5r 0 0 vddd vddd trim5 sky130_fd_sc_hd__buf_2
xbuf4 t4r 0 0 vddd vddd trim4 sky130_fd_sc_hd__buf_2
xbuf3 t3r 0 0 vddd vddd trim3 sky130_fd_sc_hd__buf_2
xbuf2 t2r 0 0 vddd vddd trim2 sky130_fd_sc_hd__buf_2
xbuf1 t1r 0 0 vddd vddd trim1 sky130_fd_sc_hd__buf_2
xbuf0 t0r 0 0 vddd vddd trim0 sky130_fd_sc_hd__buf_2

* DEVICE
xbias pbias nbias vdda 0 bias
xpre inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 0 pbias nbias pre_supply 0 preamp

* LATCH LOAD, HELD IN RESET
vclk clk_src 0 0
rclk clk_src clk 50
xlatch outp outn clk q qb vdda 0 latch
xqbuf q 0 0 vddd vddd qout sky130_fd_sc_hd__buf_2
xqbbuf qb 0 0 vddd vddd qbout sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option noinit
op
set vlogic = "$&v(vddd)"
destroy op1
setplot const

* gain over common mode
let gain_min = 1e9
let cms = vector(11)*0.05 + 0.4
let k = 0
while k < 11
  let c = cms[k]
  alter vcm dc = c
  ac lin 1 1e3 1e3
  let g = mag(v(outp) - v(outn))
  set gval = "$&g"
  destroy ac1
  setplot const
  if $gval < gain_min
    let gain_min = $gval
  end
  let k = k + 1
end

* NET LOAD CONDUCTANCE
* A test current into each output in turn gives the nodal admittance of the two outputs, read on any
* netlist without device names. On outp, Y11 is the sum of the positive conductances and Y12 the
* transconductance of the bleed half gated by outn, the only negative term for a differential signal, so
* the net is Y11 - Y12 and the margin (Y11 - Y12) / Y11 = 1 + vp / vn with the current into outn. The
* same holds on outn, and the smaller margin of the two is taken at both ends of the common-mode range.
* At zero the stage latches.
let margin_min = 1e9
let gnet_us = vector(2)
let margin = vector(2)
alter vdiff ac = 0
let j = 0
foreach level 0.4 0.9
  alter vcm dc = $level
  alter iloadp ac = 1e-6
  ac lin 1 1e3 1e3
  let reading = real(v(outp))
  set vpa = "$&reading"
  let reading = real(v(outn))
  set vna = "$&reading"
  destroy ac1
  setplot const
  alter iloadp ac = 0
  alter iloadn ac = 1e-6
  ac lin 1 1e3 1e3
  let reading = real(v(outp))
  set vpb = "$&reading"
  let reading = real(v(outn))
  set vnb = "$&reading"
  destroy ac1
  setplot const
  alter iloadn ac = 0
  let margin_p = ($vnb + $vpb) / $vnb
  let margin_n = ($vpa + $vna) / $vpa
* in uS, with the 1 uA test current
  let gnet_us[j] = ($vnb + $vpb) / ($vpa * $vnb - $vpb * $vna)
  let margin[j] = margin_p
  if margin_n < margin_p
    let margin[j] = margin_n
  end
  if margin[j] < margin_min
    let margin_min = margin[j]
  end
  let j = j + 1
end
alter vdiff ac = 1
let gnet_us_cm04 = gnet_us[0]
let gnet_us_cm09 = gnet_us[1]
let margin_cm04 = margin[0]
let margin_cm09 = margin[1]

* tail current at 0.9 V against 0.6 V
alter vcm dc = 0.9
op
set itail = "$&i(vpre)"
destroy op1
setplot const
let itail09 = $itail
alter vcm dc = 0.6
op
set itail = "$&i(vpre)"
destroy op1
setplot const
let itail06 = $itail
let tail_ratio = itail09 / itail06

* trim transfer at 0.6 V common mode
* meas interpolates each crossing, and 0.5 mV steps gave the same offsets within 0.01 mV in four times
* the time on the extracted preamp
let offset = vector(64)
let code = 0
foreach b5 0 1
foreach b4 0 1
foreach b3 0 1
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
  alter vtrim5 dc = $b5 * $vlogic
  alter vtrim4 dc = $b4 * $vlogic
  alter vtrim3 dc = $b3 * $vlogic
  alter vtrim2 dc = $b2 * $vlogic
  alter vtrim1 dc = $b1 * $vlogic
  alter vtrim0 dc = $b0 * $vlogic
  dc vdiff -0.06 0.06 0.002
  let null = 1
  meas dc null when v(outp)=v(outn)
  set nullv = "$&null"

  destroy dc1
  setplot const
  let offset[code] = -$nullv
  let code = code + 1
end
end
end
end
end
end
let steps = offset[0,62] - offset[1,63]
let trim_step_mv = 1e3 * vecmax(abs(steps))
let trim_range_mv = 1e3 * min(offset[0], -offset[63])
let offset32_mv = 1e3 * offset[32]

echo "gain_min = $&gain_min"
echo "net_g_us_cm04 = $&gnet_us_cm04"
echo "net_g_us_cm09 = $&gnet_us_cm09"
echo "load_margin_cm04 = $&margin_cm04"
echo "load_margin_cm09 = $&margin_cm09"
echo "load_margin_min = $&margin_min"
echo "note: load_margin is (Y11 - Y12) / Y11 of the outputs' nodal admittance, the net over the sum of the positive conductances on an output, the smaller of the two outputs"
echo "tail_ratio = $&tail_ratio"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "offset_code32_mv = $&offset32_mv"
echo "tail_ua = $&itail06"
quit
.endc
.end
