Cascodes in triode at ff, 125 C and 3.0 V
=========================================

At the crossing of the fast corner with the low supply (ff, 125 C, 3.0 V), the gain with the outputs at vcm ± 0.63 V fell to 66.4 dB (schematic simulation, build/work/ota/ol.sp). The diode-connected devices that bias the cascodes are in strong inversion, so the voltage they leave across the folding sources grew from 0.33 V at ss_cold to 0.61 V there, and the PMOS cascode on the high output and the NMOS cascode on the low output left saturation. The bias diodes are now wider (2.8/5 µm and 1.6/5 µm) and the PMOS cascodes are 320/3 µm, which brings that crossing to 81.1 dB while tt, ss_cold and ff_hot stay at 88.9, 88.0 and 87.5 dB from the same deck.

When the output cascodes were later moved into wells of their own against supply ripple, they lost their body effect and ran with less voltage across them. The same deck then gave 63.3 dB at that crossing, with 0.17 V across the high-side cascode. The cascode-bias diode is now 5/5 µm, which gives 85.9, 84.9 and 84.6 dB at tt, ss_cold and ff_hot, 80.3 dB at ff, 125 C, 3.0 V and 86.3 dB at ss, −40 C, 3.6 V (schematic simulation, build/work/ota/ol.sp).
