Folding nodes at vss after a long sleep
=======================================

With the bias off, vbp stays on its 2 pF bypass about a volt below vdd and rises only as fast as its own diode leg lets it, so the folding sources of fd_ota keep passing current into the parked outputs. The first off bench, which read the current 30 to 40 µs after power-down, gave 0.47 µA at tt, 0.37 µA at ss_cold and 0.68 µA at ff_hot (development runs of benches/off.sp, schematic with sc_core extracted, not kept).

A pull-up from vdd to vbp on the complement of park, a 0.5/1 µm pmos inside fd_ota_core with an inverter in the wrapper, took the same figures to 9 nA, 7 nA and 70 nA. It failed at wake. In the operating point with pd and park high, which stands for a long sleep, the folding sources were fully off and the folding nodes sat at 0.01 V. As the bias came up at wake, the folding nodes were coupled further, to −0.4 V. When park fell and released vbp, the sources drove them to vdd within 1.5 µs, and once the cascodes inverted, their gate capacitance carried the step onto vcp, which reached 4.14 V at tt with vdd at 3.3 V. That forward-biases the drain of the vcp diode into its well, which in silicon is the vertical PNP of doc/failures/scbandgap-well-bias-at-power-up.rst, and it held the cascodes off for about 4 µs. The outputs then rose late and lifted vcm 44 mV above its final value through the trim capacitors and the Cf plates (development runs of design/wake_bias.sp at tt, not kept). A weak pull-up (0.5/20 µm, about 1.5 µA) gave the same step earlier, with vcp at 4.29 V 1.5 µs after pd fell. A pull-up on vcp alone cut every pmos branch, but vbp then fell to 0.8 V over the long sleep, and with the sources fully on the outputs reached 0.89 V while park was still high.

The bias lines now get no clamp. Without one, the folding sources stay slightly on through any sleep, which keeps the folding nodes near vdd (3.20 V at tt in the operating point with pd high), and at wake no pmos terminal of fd_ota rises above its well. The off bench reads the current after a 1 ms sleep instead, where the tail of about 16 pC/t has fallen to 14 nA at tt (doc/power_down.rst).
