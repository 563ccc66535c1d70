ve loop phase margin
====================

The first ve loop amplifier ran its mirrors at 0.5 uA in devices 2 to 4 um long and fed only the mid side of the input pair to the sink. Its two mirror nodes had poles near 10 MHz, and a schematic simulation of a loop-gain development deck (loop opened at the gate of the mid input, not kept) gave 24.8 degrees at 3.2 MHz at tt. The mirrors were rebuilt from 1 um long unit devices, the vcm half of the pair was folded into the sink node as well, and the sink node devices were narrowed to 1 um. The loop bench (`signoff sim signoff/scbandgap.toml loop --corner tt`) then gave at least 65 degrees at tt (crossover 4.9 MHz in phi1) and at least 60 degrees at ss_cold and ff_hot (schematic). With the later 16 µA diode legs and the amplifier on a filtered supply, the loop bench in the clean-clone CI run gives 64.3, 69.7 and 58.0 degrees at tt, ss_cold and ff_hot.
