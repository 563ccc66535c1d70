Phase generator stops after a second analysis
=============================================

A deck that ran an operating point and then a transient of the whole circuit printed "This VVP simulation has already run and can not be reused", and the d_cosim instance of phase_gen gave no outputs in the transient, so every phase stayed at its reset level (ngspice 45 at tt, in a development deck that was not kept). Icarus runs once for each ngspice process. Every whole-circuit deck therefore runs exactly one transient, whose own operating point is the reset state, and the command benches start a new ngspice run for every trim code, supply, temperature and ripple phase.
