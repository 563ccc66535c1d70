Zero-width pulse on pd and park at the release of reset
=======================================================

On the yosys netlist (``make logic-gates``) the testbench counted one failure, "park fell 0.000 ns after pd", at the release of a reset held with en low. pd and park are ``rst_n ? flop : !en``, and yosys builds each as an o21ai fed by rst_n directly and through a nand2 with the flop. With both data inputs high, rst_n rising removes one term before the other takes over, so the output drops for the delay of the nand2, which the functional cell models give as zero time. The testbench's wake timer took that pulse for a wake. Every cover of the multiplexer without the redundant term (flop and not en) has such a hazard, and synthesis removes that term, so the hazard stays in the logic. The routed netlist builds pd with nor gates and can pulse high instead, at a release with en high, for about 0.33 ns at the input of its output buffer (STA of the two rst_n paths into the last gate, slow corner). The testbench now reads pd, park and hold at every falling clock edge for its wake timing, and the yosys and routed netlists then give logic.failures = 0. Whether the level shifters of pd and park pass a pulse of that width has not been simulated.
