Loop bench operating point with sc_core extracted
=================================================

Once the loop bench instantiated sc_core and sc_core was simulated as its capacitance-only extraction, the operating point of the OTA's φ2 case (switches held in φ2, dc servos on the summing nodes) did not converge at tt: dynamic gmin, true gmin and source stepping all failed, the transient operating point stopped with "timestep too small", and the bench printed no OTA margin (clean-clone run of .ci/run on revision 2ff5783, loop bench at tt). It failed the same way at ss, −40 C, 3.6 V (`make crossings`). The bench then took 15 minutes of CPU at tt (`signoff sim signoff/scbandgap.toml loop --corner tt` on revision 19a3089).

The cause was the single deck. The two ve loop copies (two vbe_gen and ptat_bias with their PNP arrays) and the OTA copies shared one matrix, so every operating point solved both. The ve loop copies converge only by true gmin stepping, and with the OTA in φ2 that stepping failed for the whole matrix. Each half alone, in scratch copies of that run's deck (not kept), converged by dynamic gmin stepping, in 6 s (ve loop) and 12 s (OTA) of CPU at tt, with the same ve margin as before (61.56 deg, schematic with sc_core extracted).

The bench is now two decks, benches/loop_ve.sp and benches/loop_ota.sp, which benches/loop.py runs side by side. `signoff sim signoff/scbandgap.toml loop --corner tt` gives 92.6, 92.6 and 88.9 deg for the OTA's φ1, φ2 and common-mode loops and 61.6 deg for the ve loop, in 17 s, and `signoff sim design/crossings.toml loop --corner ss_cold_hv` gives 91.5, 91.9, 88.3 and 65.1 deg (sc_core extracted, every other block as its schematic).
