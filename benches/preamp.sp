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
iload outn outp dc 0 ac 0                  ; differential test current into the outputs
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
* The net differential conductance of one output, g_net, is found by driving 1 uA into outp and out of
* outn with the input held, g_net = 2 uA / (v(outp) - v(outn)). The transconductance of the bleed half gated
* by the other output is the only negative term on the node, so g_net + gm_cross is the sum of the positive
* conductances there. The margin is g_net / (g_net + gm_cross), taken with the larger of the two cross
* halves, at both ends of the common-mode range. At zero the stage latches.
let margin_min = 1e9
let gnet_us = vector(2)
let margin = vector(2)
alter vdiff ac = 0
alter iload ac = 1e-6
let j = 0
foreach level 0.4 0.9
  alter vcm dc = $level
  op
  let cross_p = @m.xpre.xbleedpn.msky130_fd_pr__nfet_01v8[gm]
  let cross_n = @m.xpre.xbleednp.msky130_fd_pr__nfet_01v8[gm]
  set cross = "$&cross_p"
  if cross_n > cross_p
    set cross = "$&cross_n"
  end
  destroy op1
  setplot const
  ac lin 1 1e3 1e3
  let gnet = 2e-6 / mag(v(outp) - v(outn))
  set gnet = "$&gnet"
  destroy ac1
  setplot const
  let gnet_us[j] = $gnet * 1e6
  let margin[j] = $gnet / ($gnet + $cross)
  if margin[j] < margin_min
    let margin_min = margin[j]
  end
  let j = j + 1
end
alter iload ac = 0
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
  dc vdiff -0.06 0.06 0.0005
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
echo "note: load_margin is g_net / (g_net + gm of the stronger cross-gated bleed half), the net over the sum of the positive conductances on an output"
echo "tail_ratio = $&tail_ratio"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "offset_code32_mv = $&offset32_mv"
echo "tail_ua = $&itail06"
quit
.endc
.end
