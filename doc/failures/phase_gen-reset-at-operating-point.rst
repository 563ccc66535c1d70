Phase generator outputs low at the operating point
==================================================

With the d_cosim outputs bridged straight to the core, φ1 and φ1D sat at 3.6 nV at the VDD level in the operating point and stayed low until the first clock edge, about 12.5 ns into the run (schematic simulation, a development testbench of scbandgap_macro with four level shifters as its core, at tt, not kept). The cause is twofold: d_cosim drives every output to 0 until the co-simulation takes its first step, and Icarus never sees a falling edge on a reset that is already low at time 0, so the flops keep x until a clock edge clocks the reset branch. The macro model now repeats the flops' asynchronous set and clear with XSPICE gates (φ1 and φ1D OR the inverted reset, φ2 and φ2D AND the reset). The same testbench then reads 3.3 V on φ1 and φ1D and 3.6 nV on φ2 and φ2D from the operating point to the end of reset, at tt and ss_cold. A testbench must therefore hold rst_n low at time 0 and clock at least once during reset.
