.subckt sample_switch in top on onb charge vdda vss wn=2 wp=1

* TRANSMISSION GATE
xmn in gate top vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ boosted, so 2 um holds HD3 near -72 dBFS at ss
xmp in onb top vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ shortest length the lvt pfet allows, small for the top-plate load

* HALF-SIZE DUMMIES
* The nfet dummy has a plain onb drive. It takes back less charge than the
* boosted gate releases, and the rest is a common-mode shift near -0.3 mV
* with a gain error of about 0.04 %, both well inside the sampling budget.
xdn top onb top vss sky130_fd_pr__nfet_01v8_lvt w={wn/2} l=0.15 ad={0.29*wn/2} as={0.29*wn/2} pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)}
xdp top on top vdda sky130_fd_pr__pfet_01v8_lvt w={wp/2} l=0.35 ad={0.29*wp/2} as={0.29*wp/2} pd={2*(wp/2+0.29)} ps={2*(wp/2+0.29)}

* BOOST CAPACITOR
xcb boost bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, eight times the boosted nodes, for 88 % of vdda on the gate
xin in upper bottom vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only carries the bottom plate and its parasitics
xbottom bottom charge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge vdda upper boost boost sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the capacitor within one 9.62 ns hold at ss

* GATE DRIVE
* The pfets sit in their own well on the boost node. The cascode takes its
* gate from the capacitor bottom, so upper never falls more than vdda below
* boost while the gate goes to ground.
xtop upper control boost boost sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode gate bottom upper boost sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its channel charge kicks the floating capacitor
xraise control upper boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the start pair can pull control down at track start
xfollow1 control upper follow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow2 follow gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, control must keep up with the bottom plate
xstart1 control vdda start vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart2 start on bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TURN-OFF KICK
* onb couples control up by most of vdda the moment the hold begins.
* Without it the follow pair holds control at the input until the gate has
* fallen, xtop feeds the gate pull-down from the capacitor, and the floating
* capacitor is dragged below ground.
xkick onb control sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* GATE PULL-DOWN
xoff1 gate vdda off vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, the gate reaches the input plus vdda
xoff2 off onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, its channel charge pushes the gate below ground as onb falls
xrest1 upper vdda rest vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrest2 rest onb bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ upper to the bottom plate, so xin is off before charge grounds it
.ends
