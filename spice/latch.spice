.subckt latch inp inn clk q qb vdda vss

* CLOCK INVERTER
xclkp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* STRONGARM
* The pair is a pfet_01v8_lvt, because the preamp's outputs sit at 0.6 to 0.67 V, where an nfet pair is
* near threshold at ss. The pair has no clocked tail. A tail's source node falls to about 0.8 V in reset
* and jumps back at the rising clock edge, which kicked the preamp outputs through the pair's gates and
* decided every conversion decision wrongly at ss and 85 C. Without it the pair conducts into the reset
* devices while clk is low.
xinp dropa inp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn dropb inn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcrosspa outa outb dropa vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrosspb outb outa dropb vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrossna outa outb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, so that regeneration starts lower on the rising outputs
xcrossnb outb outa vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* Outputs and drop nodes are cleared to vss while clk is low, which removes the last decision from them.
xresetoa outa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetob outb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetda dropa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetdb dropb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* The SR latch loads each side by a state-dependent gate capacitance, which would give the StrongARM an
* offset toward its last decision, so equal inverters stand between them. The losing output returns to
* vss, so seta and setb are high in reset and the one on the winning side falls.
xinvpa seta outa vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinvna seta outa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvpb setb outb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinvnb setb outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR LATCH
* NAND pair with active-low inputs. setb falls when inp is above inn and sets q. Both inputs high in
* reset hold the state.
xqp1 q setb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqp2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqn1 q setb qstack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqn2 qstack qb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqbp1 qb seta vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqbp2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqbn1 qb seta qbstack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqbn2 qbstack q vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* PREAMP EQUALISER
* Once either side has decided, the preamp outputs are shorted for the rest of the
* evaluation phase, which clock_gen holds until the DAC has moved. The preamp then
* starts every residue from zero instead of from the last one, because its 2 ns time
* constant would otherwise carry a large residue of the other sign into the next decision.
* clkb also ends the short. Through the reset devices, the inverters and the set lines alone, the short
* ended 1.7 ns after the falling clock edge on the drawn cell, and the quiet preamp at ss and -40 C then
* could not reach the next input's sign in time.
xeqpa eqtop seta vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeqpb eqtop setb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeqpc eq clkb eqtop vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xeqna eq seta eqstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeqnb eqstack setb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeqnc eq clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeqsw inp eq inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 um left 3 to 5 mV on the quiet capacitors when it opened

.ends
