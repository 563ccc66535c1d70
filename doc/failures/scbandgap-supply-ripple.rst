Output shift under supply ripple
================================

With a 100 mV, 10 MHz square ripple on vdd, the trimmed output moved by up to 6.5 mV at ff_hot against a run without ripple (schematic simulation, ripple bench, whole circuit). Runs of one phase (a falling ripple edge 10 ns before the ADC's switch opened) with one group of blocks on a clean supply each showed the shift falling from 5.8 mV to 5.7 mV with ptat_bias and vbe_gen clean, 3.0 mV with fd_ota clean, 3.5 mV with the level shifters clean and 4.1 mV with sc_core's switch wells clean. Three changes were made in turn and measured at that phase: a 20 kΩ, 5 pF filtered supply for the ve loop amplifier (6.5 to 5.8 mV), the sc_core switch wells on a rail filtered by 500 kΩ and 2 pF (5.8 to 4.2 mV), and the fd_ota output cascodes in wells of their own, tied to their sources (4.2 to 2.8 mV). Those runs read the output halfway down the ADC switch's gate edge, where the switch's own injection already moves it and a jitter of under 1 ns in the phase edges changes the reading. The bench now reads the output as the gate leaves the rail, and with all three changes it gave 3.71, 3.71 and 3.91 mV at tt, ss_cold and ff_hot, worst 10 ns after an edge. After the cascode-bias change that restored the OTA's gain at ff, 125 C and 3.0 V, the clean-clone CI run gives 4.12, 3.70 and 4.33 mV. The row is still missed. The switch gates, which the level shifters drive to vdd, are the largest remaining path.
