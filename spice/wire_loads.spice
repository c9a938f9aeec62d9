.subckt wire_loads topp topn subp subn prep pren comp latch_clk vss

* ESTIMATED WIRE LOADS
* Top-plate routing over the array edge and to the comparator, sub-node
* routing inside the sub-DAC, and the comparator output run to the logic.
* They stand until the arrays are drawn and extracted.
cwire_topp topp vss 8f
cwire_topn topn vss 8f
cwire_subp subp vss 3f
cwire_subn subn vss 3f
cwire_prep prep vss 2f
cwire_pren pren vss 2f
cwire_comp comp vss 3f
cwire_latch_clk latch_clk vss 5f
.ends wire_loads
