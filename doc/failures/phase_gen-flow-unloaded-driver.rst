Flow stopped on a driver with no load
=====================================

After en and the power states were added to phase_gen, ``make flow`` stopped with "timing ran with nets that the SPEF does not annotate" (routed layout with extracted parasitics, slow corner). The one driver counted was the sum output of a sky130_fd_sc_hd__ha_1 that synthesis placed in the wake frame counter and of which only the carry is used. Its net has no load, so the router draws no wire, OpenRCX writes no parasitics for it and report_parasitic_annotation lists it. The timing script in flow/flow.py now passes over a driver whose net reaches no input pin and no port, as it already did for a driver with no net. The same flow then gave 0 route violations, setup slack of 14.68 and 16.42 ns and hold slack of 0.237 and 0.149 ns at the slow and fast corners, and no failure and no unknown output on the routed netlist.
