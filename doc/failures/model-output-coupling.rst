Model above the transistors by 1.5 mV
=====================================

The first model put the untrimmed output at mid code 1.54 mV above the whole circuit at tt, 27 C and 3.3 V (1.2299 V against 1.2283 V, `signoff sim signoff/scbandgap.toml model --corner tt`, sc_core extracted). Node voltages of one whole-circuit run showed that Veb and ΔVbe reached the capacitors as the diode run gives them (Veb of Q1 within 34 µV, the two sides' ΔVbe averaging to the dc value), so the error lay in the charge that the capacitors pass. The model took Cf from the current into the summing node with the output driven in φ2D, and that current also holds the 3.48 fF that the extracted wiring couples from each output net to its summing node outside the capacitor. That coupling holds vcm during φ1, when the auto-zero switch shorts the output to the summing node, and not Veb, so it lowers the Veb term by Co/Cf, about 1.1 mV.

The capacitor run now measures Co on its own, in φ1D with φ1 open, and the model weights Veb by 1 − Co/Cf. It also drives vb1 and vb2 in antiphase, and the two outputs in antiphase, because the phases swap the drive plates and move the outputs in opposite directions, so coupling from one side into the other side's summing node counts against Ct and Cf (9 fF of Ct and 1.4 fF of Cf). The model is now 0.33, 0.28 and 0.40 mV above the transistors at tt, ss_cold and ff_hot (model bench on bf82a7a, and the same in the clean-clone CI run on ae3b1bc; model against the schematic with sc_core extracted).
