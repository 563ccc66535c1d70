PMOS cascodes lose the gain at ss
=================================

With the PMOS cascodes at 160/2 µm, the open-loop gain was 84 dB at tt but 57.5 dB at ss_cold (schematic simulation, open-loop development deck build/work/ota/ol.sp). The kit's pfet_g5v0d10v5 bin for lengths of about 1.5 to 2.5 µm gives an impact-ionization body current at the ss corner of 0.2 µA at 1.2 V across the device, 0.65 % of its drain current, and its slope of 0.75 µS loads the output directly instead of being divided by the cascode gain. A survey of the device alone at tt, ss_cold and ff_hot (build/work/ota/isubsurvey.py) shows no such current at lengths of 1, 3 and 4 µm. The cascodes and their bias replicas are now 3 µm long and the gain at the phi2 output levels was 88.0 dB at ss_cold from the same deck. After the later change of the cascode bias (note "Cascodes in triode at ff, 125 C and 3.0 V") it is 84.9 dB.
