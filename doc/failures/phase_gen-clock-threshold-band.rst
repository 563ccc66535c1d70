Clock counted twice through the bridge's unknown band
=====================================================

With the clock bridge thresholds at 40% and 60% of the logic rail, the frame shrank from 2000 ns to 1312 ns and φ1 stayed high for 563 ns instead of 875 ns (schematic simulation, a development testbench of scbandgap_macro at tt, not kept). Between the two thresholds adc_bridge outputs x, and Verilog takes both 0 to x and x to 1 as rising edges, so the counter stepped twice on some clock edges. Setting in_low equal to in_high (half the logic rail) removes the band and restores the 2000 ns frame.
