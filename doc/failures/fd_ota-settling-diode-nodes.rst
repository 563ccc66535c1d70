Phi2 settling with resistive diode nodes
========================================

With the Ct drive plates on ideal diode nodes, the differential output is within 0.4 µV of its final value 800 ns after phi2 rises at tt, ss_cold and ff_hot (schematic simulation of a development deck of the OTA in its φ2 network, which was not kept). With each diode node modelled as its 3.2 kΩ emitter resistance and no decoupling, the error at ss_cold was 260 µV with a 96/1 µm input pair, 189 µV with 192/1 µm and 177 µV (0.013 %) with the final sizes (the same deck, not kept), so the 0.01 % row is missed there. The resistance in series with Ct puts a zero near 4.5 MHz into the feedback factor, close to the 4 MHz crossover of the phi2 loop, and the slowest closed-loop time constant at ss_cold becomes 90 ns instead of 50 ns. It cannot be removed inside the amplifier at its 40 µA branch current, so the diode nodes of vbe_gen need a lower impedance at a few MHz, or the loop needs more bandwidth.

The diode legs were then raised to 16 µA, which brought the whole circuit to 0.0043 % at ss_cold (0.0040 % in the clean-clone CI run of the final first cut), as the note "Phi2 settling limited by the diode nodes" describes. The settle bench reproduces the whole-circuit figure (`signoff sim signoff/scbandgap.toml settle --corner ss_cold`).
