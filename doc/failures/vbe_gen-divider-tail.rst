Slow ve tail after the Cfn kick
===============================

The two 500 kOhm divider resistors were first bridged with 0.47 pF each. Against the 40 fF load on mid this leaves a pole and zero near 650 kHz, and after every kick the mismatch decays with a 250 ns time constant. In a switched-capacitor development deck of vbe_gen at tt (not kept), ve was still 17 uV above its DC value when phi1 fell at 875 ns (schematic). With 100 fF bridges the same deck gave 0.08 uV at tt and at most 0.3 uV at ss_cold and ff_hot. In the whole circuit the vbe bench (`signoff sim signoff/scbandgap.toml vbe --corner tt`) now reads ve against vcm within 7 uV of its reset-state value when phi1 falls, at every corner (clean-clone CI run). Dropping the bridge on the ve side was also tried and cost 10 degrees of phase margin at ff_hot in a loop-gain development deck that was not kept.
