comparator resolve time with a falling common mode

.param period=9.615n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* TOP PLATES
* Two passes of eleven decisions at +1 mV and -1 mV alternating, the first starting with +1 mV and the
* second with -1 mV. The common mode falls by 50 mV per decision from 0.9 V to 0.4 V, and every step is
* made 200 ps after the falling clock edge before its decision, so the preamp has the rest of the half
* period. In the converter the DAC moves one routed controller delay later (converter bench). Two cycles
* before each pass hold the opposite sign, so that every decision must toggle the SR latch.
vinp drivep 0 pwl(
+ 0.000n 0.8995  10.0080n 0.8995  10.2080n 0.8995  19.6220n 0.8995  19.8220n 0.9005  29.2380n 0.9005
+ 29.4380n 0.8495  38.8520n 0.8495  39.0520n 0.8005  48.4670n 0.8005  48.6680n 0.7495  58.0830n 0.7495
+ 58.2830n 0.7005  67.6980n 0.7005  67.8980n 0.6495  77.3130n 0.6495  77.5130n 0.6005  86.9280n 0.6005
+ 87.1280n 0.5495  96.5430n 0.5495  96.7430n 0.5005  106.1580n 0.5005  106.3580n 0.4495  115.7730n 0.4495
+ 115.9730n 0.4005  125.3880n 0.4005  125.5880n 0.9005  135.0030n 0.9005  135.2020n 0.9005  144.6180n 0.9005
+ 144.8180n 0.8995  154.2320n 0.8995  154.4320n 0.8505  163.8480n 0.8505  164.0470n 0.7995  173.4630n 0.7995
+ 173.6630n 0.7505  183.0770n 0.7505  183.2770n 0.6995  192.6930n 0.6995  192.8920n 0.6505  202.3080n 0.6505
+ 202.5080n 0.5995  211.9220n 0.5995  212.1220n 0.5505  221.5380n 0.5505  221.7370n 0.4995  231.1530n 0.4995
+ 231.3530n 0.4505  240.7670n 0.4505  240.9670n 0.3995)
vinn driven 0 pwl(
+ 0.000n 0.9005  10.0080n 0.9005  10.2080n 0.9005  19.6220n 0.9005  19.8220n 0.8995  29.2380n 0.8995
+ 29.4380n 0.8505  38.8520n 0.8505  39.0520n 0.7995  48.4670n 0.7995  48.6680n 0.7505  58.0830n 0.7505
+ 58.2830n 0.6995  67.6980n 0.6995  67.8980n 0.6505  77.3130n 0.6505  77.5130n 0.5995  86.9280n 0.5995
+ 87.1280n 0.5505  96.5430n 0.5505  96.7430n 0.4995  106.1580n 0.4995  106.3580n 0.4505  115.7730n 0.4505
+ 115.9730n 0.3995  125.3880n 0.3995  125.5880n 0.8995  135.0030n 0.8995  135.2020n 0.8995  144.6180n 0.8995
+ 144.8180n 0.9005  154.2320n 0.9005  154.4320n 0.8495  163.8480n 0.8495  164.0470n 0.8005  173.4630n 0.8005
+ 173.6630n 0.7495  183.0770n 0.7495  183.2770n 0.7005  192.6930n 0.7005  192.8920n 0.6495  202.3080n 0.6495
+ 202.5080n 0.6005  211.9220n 0.6005  212.1220n 0.5495  221.5380n 0.5495  221.7370n 0.5005  231.1530n 0.5005
+ 231.3530n 0.4495  240.7670n 0.4495  240.9670n 0.4005)
rinp drivep inp 50
rinn driven inn 50
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     ; about 2 pF
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* CLOCK
vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p {period/2-100p} {period})
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_4

* TRIM AT CODE 32
vtrim_on trim_hi 0 {vddd}
vtrim_off trim_lo 0 0
rtrim5 trim_hi t5 50
rtrim4 trim_lo t4 50
rtrim3 trim_lo t3 50
rtrim2 trim_lo t2 50
rtrim1 trim_lo t1 50
rtrim0 trim_lo t0 50
xbuf5 t5 0 0 vddd vddd trim5 sky130_fd_sc_hd__buf_2
xbuf4 t4 0 0 vddd vddd trim4 sky130_fd_sc_hd__buf_2
xbuf3 t3 0 0 vddd vddd trim3 sky130_fd_sc_hd__buf_2
xbuf2 t2 0 0 vddd vddd trim2 sky130_fd_sc_hd__buf_2
xbuf1 t1 0 0 vddd vddd trim1 sky130_fd_sc_hd__buf_2
xbuf0 t0 0 0 vddd vddd trim0 sky130_fd_sc_hd__buf_2

* COMPARATOR
xbias pbias nbias vdda 0 bias
* quiet is low in conversion and high in calibration frames, where the output capacitors slow the stage.
vquiet quiet_src 0 0
rquiet quiet_src quiet_in 50
xquietbuf quiet_in 0 0 vddd vddd quiet sky130_fd_sc_hd__buf_2
xpre inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 quiet pbias nbias vdda 0 preamp
xlatch outp outn clk q qb vdda 0 latch
xqbuf q 0 0 vddd vddd q_out sky130_fd_sc_hd__buf_2
xqbbuf qb 0 0 vddd vddd qb_out sky130_fd_sc_hd__buf_2

.save v(clk) v(q) v(vdda) v(vddd)

.control
set num_threads=1
* Each edge and settle time goes to comparator_edges.txt in the run folder, not to the log's figures.
set all_worst = 0
set all_failures = 0
foreach mode 0 1
  if $mode > 0
    alter vquiet dc = $vddd_level
  end
  tran 5p 255n 0 20p
  let supply = v(vdda)
  let logic = v(vddd)
  let vddd_level = logic[0]
  set vddd_level = "$&vddd_level"
  let vhigh = 0.8 * supply[0]
  let vlow = 0.2 * supply[0]
  let vmid = 0.5 * logic[0]
  set vhigh = "$&vhigh"
  set vlow = "$&vlow"
  set vmid = "$&vmid"

  * expected decisions, edge by edge
  let expect = vector(26)
  let expect[0] = 0
  let expect[1] = 0
  let expect[13] = 1
  let expect[14] = 1
  let j = 0
  while j < 11
    let expect[2 + j] = 1 - (j - 2 * floor(j / 2))
    let expect[15 + j] = j - 2 * floor(j / 2)
    let j = j + 1
  end

  * worst delay over the two passes of this setting
  let worst = 0
  let failures = 0
  let n = 0
  while n < 26
    if (n >= 2 and n < 13) or n >= 15
      let edge = 0
      let count = n + 1
      set count = "$&count"
      meas tran edge when v(clk)=$vmid rise=$count >> comparator_edges.txt
      set tedge = "$&edge"
      let settle = 0
      if expect[n] > 0.5
        meas tran settle when v(q)=$vhigh rise=1 td=$tedge >> comparator_edges.txt
      else
        meas tran settle when v(q)=$vlow fall=1 td=$tedge >> comparator_edges.txt
      end
      let delay = settle - edge
      if edge = 0 or settle = 0 or delay > 4.8e-9
        let failures = failures + 1
      else
        if delay > worst
          let worst = delay
        end
      end
    end
    let n = n + 1
  end

  let delay_ns = worst * 1e9
  echo "mode $mode: worst delay $&delay_ns ns, $&failures wrong or late" >> comparator_edges.txt
  let all_worst = max(worst, $all_worst)
  set all_worst = "$&all_worst"
  let all_failures = failures + $all_failures
  set all_failures = "$&all_failures"
  destroy all
end

* Both modes count: calibration decisions must resolve as fast as conversion ones.
if $all_failures > 0
  let resolve_ns = 99
else
  let resolve_ns = $all_worst * 1e9
end
echo "resolve_ns = $&resolve_ns"
let failures = $all_failures
echo "wrong_or_late_decisions = $&failures"
quit
.endc
.end
