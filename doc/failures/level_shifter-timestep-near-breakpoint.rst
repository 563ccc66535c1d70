Timestep too small next to the clock breakpoints
================================================

A development testbench of scbandgap_macro (not kept) stopped with "Timestep too small" at 1.979 µs at ss_cold when the maximum step was 0.1 ns (schematic simulation), and the same failure was reproduced without any XSPICE device by two static pfet_01v8 gates on ideal sources beside a 62.5 ns clock pulse, at every corner. When the step has stayed at the maximum, its running sum can land about 1e-19 s short of a pulse corner, so ngspice takes a step of that size, the capacitor currents at that step are rounding noise of about 1e-10 A, and the branch current of the source never converges. Neither gear integration nor a series resistor of up to 3 kΩ cured it reliably. A maximum step that does not divide the pulse timing avoids the near miss, and the testbench runs its full 10 µs with 1 ns at tt, ss_cold and ff_hot and with 0.099 ns at tt and ss_cold.
