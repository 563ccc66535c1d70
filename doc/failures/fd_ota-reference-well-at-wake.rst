Reference cascode well below its drain at wake
==============================================

The first wakes from the bounding off states (startup bench at tt, on eae1b9d) read wake_bound_forward_bias 0.351 V against 0.3 V: vbp stood 0.35 V above ref_a, the well of the reference cascode XMref_cas, 6 ns into the run with the outputs set to vdd, and 0.26 V 1 µs after the wake from vss. ref_a connects only to that cascode's source and the reference source's drain, so when vcp stepped down (the outputs pulled down by the park clamps, or the bias kick at wake) the cascode's gate carried ref_a down with it, while vbp stayed on its 2 pF to vdd. A 1 pF bypass from ref_a to vdd held ref_a but put a second pole into the diode loop that sets vbp, and the settled output fell by 5.7 mV. The fix is 0.5 pF from ref_a to vbp, which leaves the loop alone at dc and lets ref_a follow vbp at a step. The same decks with it gave 0.002 V and −0.067 V, and the output at the trimmed code was unchanged at 1.232846 V.
