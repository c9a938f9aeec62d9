# Late comparator input folded into the adder

The first routed controller missed setup by 2.14 ns at the slow corner, on the path from comp through a full-adder chain into main_first and main_sum. The RTL forms both signed sums before the edge and lets comp select one, but Yosys (opt_share) merges two additions that share an operand and feed one multiplexer into a single adder with the multiplexer on its other operand. comp then went through the whole 24-bit carry chain.

The select of main_next and quarter_next is now written as an AND-OR of the two sums, which opt_share does not recognise, so comp reaches the sum registers through buffers and one gate. In the same change the replay of the kept C3 P decisions shifts a copy of them out from the top, instead of indexing them with a subtracted counter in front of the main_first adder. The logic bench log is identical to the one of the previous RTL, and a lockstep Icarus run of both versions with a fixed-seed random comp over 200000 edges showed no output difference.
