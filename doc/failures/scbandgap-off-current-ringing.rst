Off current swamped by the trapezoidal rule
===========================================

Once the analog top is off, nothing moves and ngspice takes steps of the bench's largest, 200 ns at first. The vdd current then alternated between about −1.9 and +1.9 µA from one step to the next at tt, against a mean below 0.5 µA, so the average over the last 10 µs depended on where the steps fell. The ringing is the trapezoidal rule's on the current of the capacitors that hang on vdd, the OTA's vbp bypass and the drain and source junctions of the pmos devices. benches/off.sp now integrates with gear, which gives a smooth current whose mean over the same interval is within 1 % of the ringing one at every corner (development runs of the off bench at tt, ss_cold and ff_hot, schematic with sc_core extracted, not kept).
