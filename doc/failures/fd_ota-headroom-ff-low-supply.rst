Cascodes in triode at ff, 125 C and 3.0 V
=========================================

At the crossing of the fast corner with the low supply (ff, 125 C, 3.0 V), the gain with the outputs at vcm ± 0.63 V fell to 66.4 dB (schematic simulation, build/work/ota/ol.sp). The diode-connected devices that bias the cascodes are in strong inversion, so the voltage they leave across the folding sources grew from 0.33 V at ss_cold to 0.61 V there, and the PMOS cascode on the high output and the NMOS cascode on the low output left saturation. The bias diodes are now wider (2.8/5 µm and 1.6/5 µm) and the PMOS cascodes are 320/3 µm, which brings that crossing to 81.1 dB while tt, ss_cold and ff_hot stay at 88.9, 88.0 and 87.5 dB from the same deck.

When the output cascodes were later moved into wells of their own against supply ripple, they lost their body effect and ran with less voltage across them. The same deck then gave 63.3 dB at that crossing, with 0.17 V across the high-side cascode. The cascode-bias diode is now 5/5 µm, which gives 85.9, 84.9 and 84.6 dB at tt, ss_cold and ff_hot, 80.3 dB at ff, 125 C, 3.0 V and 86.3 dB at ss, −40 C, 3.6 V (schematic simulation, build/work/ota/ol.sp).

At that crossing (ff_hot_lv in design/crossings.toml) the gain later read 79.7 dB against the 80 dB of the settling budget (schematic simulation, ``signoff sim design/crossings.toml ota_gain --corner ff_hot_lv``). The branch current there is about 59 µA, half as much again as at tt, so the folding source and the cascode above the high output need 0.49 V of saturation voltage out of the 0.87 V that the 3.0 V supply leaves them. The cascode-bias diode only moves that voltage between the two devices. Scratch copies of the ota_gain deck with the diode from 3.5 to 10 µm wide gave at most 79.8 dB, at the 5 µm it already had (schematic simulation, not kept). The PMOS cascodes are now 480/3 µm with their replicas at 48/3 µm, which takes their saturation voltage from 0.19 to 0.16 V. The NMOS cascodes are now 160/2 µm, twice as long at the same overdrive, which halves their output conductance on the low output from 10.9 to 5.4 µS. The diode stays at 5/5 µm, still the best split. ``signoff sim design/crossings.toml ota_gain --corner C`` on revision 326ae1f gives 88.9, 88.0 and 87.3 dB at tt, ss_cold and ff_hot, 82.1 dB at ff_hot_lv and 88.9 dB at ss_cold_hv (schematic simulation). On that revision (326ae1f, with both bias lines still bypassed) ``signoff sim signoff/scbandgap.toml loop --corner C`` gave OTA phase margins of at least 85.0 degrees in φ1 and φ2 and common-mode margins of at least 85.7 degrees at tt, ss_cold and ff_hot (schematic simulation of the OTA, with sc_core extracted). With only vbp bypassed, the clean-clone CI run on c3da08e gives at least 85.0 and 87.4 degrees.
