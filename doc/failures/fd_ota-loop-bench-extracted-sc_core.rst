Loop bench operating point with sc_core extracted
=================================================

Once the loop bench instantiated sc_core and sc_core was simulated as its capacitance-only extraction, the operating point of the OTA's φ2 case (switches held in φ2, dc servos on the summing nodes) did not converge at tt: dynamic gmin, true gmin and source stepping all failed, the transient operating point stopped with "timestep too small", and the bench printed no OTA margin (clean-clone run of .ci/run on revision 2ff5783, loop bench at tt). The same case converged at ss_cold and ff_hot and at three of the four crossings, and failed at ss, −40 C, 3.6 V (`make crossings`). The ve loop, which runs first, gave its margin at every corner. The cause has not been found yet, and the OTA's three loop rows stand in signoff/pending at tt.
