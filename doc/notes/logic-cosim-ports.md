# Controller outputs scrambled through d_cosim

The first wrapper put all 49 controller outputs on one vector. Verilator holds such a port in 64 bits, and the d_cosim shim that ships with ngspice tests each output bit with an int mask (`1 << i`). Above bit 30 that mask is sign-extended or undefined, so bits 31 to 48 came out wrong. In the smoke deck the trim code read back through ngspice as 34 while the controller held 54, and cal_done rose about 110 edges early.

We split the outputs into two vectors of 26 and 23 bits. Ports of 17 to 32 bits are held in 32 bits, where the mask is correct, and Verilator lists ports of one width class in declaration order. The cosim target checks that order in the generated outputs.h and fails if it changes.

vlnggen also names its library after the first argument that ends in `.v`. With only `.sv` sources it wrote a hidden file named `.so`. The make rule links the wrapper into build/cosim as newsar_cosim.v, which gives newsar_cosim.so.
