False operating points in the loop bench
========================================

The loop bench needs dc servos on the summing nodes and on the common-mode control node, because in the real circuit charge and the switched common-mode feedback set them. With linear servos the phi2 operating point did not converge at tt and at ff_hot converged to a state with the bias pin at -0.46 V and both outputs near 0.1 V (schematic simulation, an earlier benches/loop.sp with linear servos, not kept). The servos now drive through tanh limits of ±50 mV on the inputs and ±0.3 V on the control node, and the operating point is the intended one at tt, ss_cold, ff_hot and the two supply crossings.
