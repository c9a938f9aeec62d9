# Testbench codes one input late after the first case

The logic testbench queues the input at each falling edge of sample and takes the oldest entry when valid is asserted. From the second case on, every code was compared with the next input, about 10 LSB away, and 96 of 97 checks failed while the first case passed.

The cause was the reset between cases. Asserting rst_n clears sample at once, and when a conversion was sampling at that moment the falling edge queued a stale input. The testbench now ignores sample edges while rst_n is low, and it sets up each case after reset has been asserted.
