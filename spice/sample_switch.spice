.subckt sample_switch in top on onb charge vdda vss

* TRANSMISSION GATE
xmn in gate top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boosted, so 2 um holds HD3 near -72 dBFS at ss
xmp in onb top vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest length the lvt pfet allows, small for the top-plate load

* HALF-SIZE DUMMIES
* The nfet dummy has a plain onb drive. It takes back less charge than the
* boosted gate releases, and the rest is a common-mode shift near -0.3 mV
* with a gain error of about 0.04 %, both well inside the sampling budget.
xdn top onb top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp top on top vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BOOST CAPACITOR
xcb boost bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 250 fF, for 84 to 85 % of vdda on the gate at ss with the extracted parasitics
xin in upper bottom vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only carries the bottom plate and its parasitics
xbottom bottom charge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge vdda upper boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt, the lvt device leaks the boost away over long tracking at ff and 85 C

* GATE DRIVE
* The pfets sit in their own well on the boost node. The cascode takes its
* gate from the capacitor bottom, so upper never falls more than vdda below
* boost while the gate goes to ground.
xtop upper control boost boost sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode gate bottom upper boost sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its channel charge kicks the floating capacitor
xraise control upper boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ brings control down with the boost node early in hold, the start pair still wins
xfollow1 control upper follow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow2 follow gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, control must keep up with the bottom plate
xstart1 control vdda start vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart2 start on bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TURN-OFF KICK
* onb couples control up the moment the hold begins. Without it the follow
* pair holds control at the input until the gate has fallen, xtop feeds the
* gate pull-down from the capacitor, and the floating capacitor is dragged
* below ground.
xkick onb control sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ the stronger xraise needs less kick, and less kick overshoots less

* GATE PULL-DOWN
xoff1 gate vdda off vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, the gate reaches the input plus vdda
xoff2 off drop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, its channel charge pushes the gate below ground on a fast edge
xrest1 upper vdda rest vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrest2 rest onb bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ upper to the bottom plate, so xin is off before charge grounds it
xrestdummy rest on rest vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ takes up the charge xrest2 releases into rest and upper as onb falls

* PULL-DOWN DRIVE
* drop is onb through two inverters. It rises 0.07 to 0.19 ns behind onb,
* after the kick, and falls slowly 0.2 to 0.6 ns after onb, so the channel
* charge of xoff2 leaves through its own channel instead of pushing the gate
* and off below ground.
xfastn fast onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, the pull-down must follow the kick closely
xfastp fast onb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, first half of the slow fall of drop
xdropn drop fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, slow fall at track start
xdropp drop fast vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, see xfastn
xfastcap fast vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ keeps the Miller kick of the onb edge off this small node
xdropcap drop vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ the same for drop, and a slower fall

* BOTTOM HOLD AT TRACK START
* charge lets the bottom plate go before on rises. The edges of on and onb
* and the start pair's charge then move the floating plate by 0.1 V while
* upper is still at ground, and the boost node follows it above vdda. The
* pair below holds the plate from on until hold falls, 0.3 ns (ff) to
* 0.8 ns (ss) after onb, when upper is past half its swing. on is low
* through the hold, so the pair never grounds the plate ahead of charge and
* never pulls the input pin through xin.
xhold1 bottom on held vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, wider only adds junction to the bottom plate
xhold2 held hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslown slow onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, so hold is back before charge rises
xslowp slow onb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, with xdelay sets the hold time
xdelay slow vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ also keeps the Miller kick of onb off slow
xholdn hold slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, hold lets go gradually
xholdp hold slow vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
