.subckt sample_switch in top on onb vdda vss wn=12 wp=12
* Calibration instances pass wn=4 wp=4. They only sample a constant 0.9 V, and
* every extra micron of width adds to the top-plate parasitic.

* TRANSMISSION GATE
xmn in on top vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width capped by the top-plate budget
xmp in onb top vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ shortest length the lvt pfet allows

* HALF-SIZE DUMMIES
* Each dummy turns on as its main device turns off and takes back the half of
* the channel charge that the main device releases toward the top plate.
xdn top onb top vss sky130_fd_pr__nfet_01v8_lvt w={wn/2} l=0.15 ad={0.29*wn/2} as={0.29*wn/2} pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)}
xdp top on top vdda sky130_fd_pr__pfet_01v8_lvt w={wp/2} l=0.35 ad={0.29*wp/2} as={0.29*wp/2} pd={2*(wp/2+0.29)} ps={2*(wp/2+0.29)}
.ends
