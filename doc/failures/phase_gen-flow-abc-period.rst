Synthesis of phase_gen without a delay target
=============================================

With the clock period held in a Tcl variable of the SDC (`create_clock -period $period`), the stock ORFS flow wrote an empty clock_period.txt and abc mapped phase_gen with no delay target (sky130hd, the first run of the flow). ORFS reads the period for abc from the SDC's text with sed, so a variable gives it the string "$period", which the shell expands to nothing. The period is now written as a number in the SDC, and flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS to 62500 because abc takes its target in ps while the SDC is in ns. With the period as a number, the routed result meets every flow row, with 37.05 ns of setup slack at the slow corner (flow bench in the clean-clone CI run on ae3b1bc, routed layout with extracted parasitics).
