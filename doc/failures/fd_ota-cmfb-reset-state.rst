Outputs at the rail after the operating point
=============================================

The common-mode control node of fd_ota is reached only through the sense and switched capacitors, so it has no dc path. The operating point of the whole circuit left it at 0.57 V with both outputs near 3.2 V, which is also where junction leakage would leave it after a long reset. With switched capacitors equal to the sense capacitors the output common mode then took six frames to come within 11 mV, and the differential output was 1.2385 V only at the sixth φ2 sample (schematic simulation of the whole circuit at tt, 12.6 µs from the operating point, in a development deck that was not kept). The switched capacitors are now 400 fF, four times the sense capacitors, which brings the differential output within 0.1 mV of its final value by the fifth φ2 sample from the same railed start. The benches that measure the settled reference (vref, trim, line, ripple, settle, current, vbe) start from the state that the loop settles to, set through benches/cm_init.inc, which servos the control node only at the operating point and opens 2 ns into the run. From there the third φ2 sample is within 8 µV of the sixth. The start-up bench does not use it and shows the whole approach from 0 V.
