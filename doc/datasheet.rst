scbandgap datasheet
===================

scbandgap is a fully differential switched-capacitor bandgap reference for SKY130, built as a hard macro for the delta-sigma battery-monitor ADC of a 3.3 V microcontroller. It runs from a 3.0 to 3.6 V supply with g5v0d10v5 devices, pnp_05v5 diodes and cap_mim_m3_1 capacitors, and delivers a differential reference of 1.232 V around VDD/2 at the end of every φ2 of a 500 kHz frame. One production trim of a 5-bit capacitor code at 27 C and 3.3 V sets the output to the target below.

During φ1 the OTA is auto-zeroed with each summing node shorted to its own output, and Vbe of Q1 is sampled straight onto the output-side plates of the feedback capacitors, centred on vcm. In φ2 the drive plates of Ct swap between the two diode nodes, so the ΔVbe charge adds to the held Vbe and

   Vref = Vbe + 2(Ctp + Ctn)/(Cfp + Cfn) · ΔVbe

appears across vrefp and vrefn, which drive the ADC's 2 pF sampling capacitors directly. There is no second input capacitor and no buffer after the OTA. The phase generator (phase_gen) divides the 16 MHz clock into φ1, φ1D, φ2 and φ2D with one clock period of non-overlap, and the ADC samples on the falling edge of φ2.

Every figure below names its source, listed under "Runs" at the end, and says whether it comes from the model, from the schematic, or from the schematic with sc_core simulated as its capacitance-only extraction (written "extracted sc_core"). The analog blocks other than sc_core are simulated as schematics with estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vss
     - ground
     - 0 V
     - substrate and ground
   * - vccd
     - supply
     - 1.8 V
     - logic rail
   * - clk
     - input
     - 1.8 V
     - 16 MHz clock
   * - rst_n
     - input
     - 1.8 V
     - asynchronous reset, active low, holds φ1 and φ1D high and φ2 and φ2D low; low for at least three clock periods with clk running
   * - en
     - input
     - 1.8 V
     - enable, active high; low powers the macro down at the next frame boundary (Power-down)
   * - trim[4:0]
     - input
     - 1.8 V, static
     - Ct trim code, 16 is mid code
   * - vrefp, vrefn
     - output
     - analog
     - reference, valid at the end of φ2
   * - vcm
     - output
     - analog
     - VDD/2, reset level for the ADC's sampling capacitors
   * - phi1, phi2
     - output
     - 1.8 V
     - phases for the ADC, which samples on the falling edge of φ2

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - logic rail vccd
     - 1.6
     - 1.8
     - 1.95
     - V
   * - junction temperature
     - −40
     -
     - 125
     - C
   * - clock frequency (2 ns edges, 50 Ω source)
     -
     - 16
     -
     - MHz
   * - load on each output, connected in φ2 and reset to vcm in φ1
     -
     - 2
     -
     - pF

The three corners simulated are tt (3.3 V, 27 C, vccd 1.8 V), ss_cold (ss devices, high resistors and capacitors, 3.0 V, −40 C, vccd 1.6 V) and ff_hot (ff devices, low resistors and capacitors, 3.6 V, 125 C, vccd 1.95 V).

Absolute maximum ratings
------------------------

The ratings come from the voltage ranges over which the kit's device models are valid. The analog part uses only g5v0d10v5 devices, pnp_05v5 diodes and cap_mim_m3_1, whose gate oxide (5.5 V) bounds vdd. The phase generator and the input stage of every level shifter use 1.8 V core devices and sky130_fd_sc_hd cells, which bound vccd and the logic inputs. No ESD structure is part of the macro, so the pins must be protected at the pad ring. Operation is specified only under the operating conditions above.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - max
     - unit
     - limiting device
   * - vdd to vss
     - −0.3
     - 5.5
     - V
     - g5v0d10v5 gate to source
   * - vccd to vss
     - −0.3
     - 1.95
     - V
     - 1.8 V core devices
   * - clk, rst_n, en, trim[4:0]
     - −0.3
     - vccd + 0.3, at most 1.95
     - V
     - 1.8 V core devices, junctions to vss and vccd
   * - vrefp, vrefn, vcm
     - −0.3
     - vdd + 0.3
     - V
     - drain junctions of the output and switch devices
   * - junction temperature, operating
     - −40
     - 125
     - C
     - range of the simulated corners

Integration
-----------

vrefp and vrefn are a differential pair and must be routed as one: side by side, of equal length, over a ground plane and away from the clock, the phase lines and any digital bus. Each output drives the ADC's sampling capacitor of 2 pF in φ2 and is held by the OTA alone, with no buffer, so the route adds to the load that the settling figure assumes. The benches carry 60 fF of wire a side, and the settling time constant grows in proportion to the load of each side in φ2 (about 4.3 pF with the ADC's capacitor, Cf in series with the summing node and the common-mode feedback). An aggressor that couples into one output shifts the reading by its charge over the load at the sampling instant.

vdd should be decoupled next to the macro. The supply ripple figure is for a 100 mV square at 10 MHz, and a larger ripple, or one locked to the frame at another phase, adds to the output in proportion. vcm is a divider with a Thevenin time constant of about 1 µs and may load only the ADC's sampling capacitors in φ1, never a dc path.

The ADC that takes the reference must run from the same vdd as the macro, and its supply must never come up ahead of vdd. Its sampling switches connect to vrefp and vrefn, and a powered ADC supply would hold the outputs above the filtered switch well of sc_core while vdd ramps (doc/failures/scbandgap-well-bias-at-power-up.rst). The benches bring vccd up before vdd, and the other order was not simulated. rst_n must be held low until vdd has reached 3.0 V, and the first φ2 sample within 1 mV of the settled output then comes within the start-up time above. A reset held low for any time leaves the macro in the state from which the long-reset figure is taken.

The trim code is applied on the static pins trim[4:0] before rst_n is released, from the part's fuse or non-volatile memory, and must not change while the ADC converts. After a change of the code, readings are valid 40 µs later, as the trim procedure below takes them.

Electrical characteristics
--------------------------

The nominal column is the part without mismatch at tt. The worst column is the figure nearest its limit over the three corners and, where the source says so, the mismatch samples, or the range where the limit has two ends. Every row other than the untrimmed output and the loop margins is taken with the code that the production trim finds on that part. Every figure is simulated, on the schematic with sc_core as its capacitance-only extraction, except those marked as the model.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - nominal, tt
     - worst over corners and samples
     - limit
     - unit
     - source
   * - output at mid code, before trim
     - end of the third φ2 at the corner's supply and temperature
     - 1.2283
     - 1.2212 to 1.2283
     - 1.10 to 1.35
     - V
     - CI
   * - untrimmed spread, σ
     - tt, mid code, 30 mismatch samples
     - 0.77
     - 
     - 
     - mV
     - spread
   * - trim target
     - 27 C, 3.3 V
     - 1.23220
     - 
     - 
     - V
     - target
   * - trim error
     - 27 C, 3.3 V, after the production trim
     - 
     - 0.088
     - 0.25
     - %
     - CI, five samples a corner
   * - temperature drift, box method
     - −40, 1.25, 42.5, 83.75 and 125 C
     - 22.8
     - 26.9
     - 40 (25 stretch)
     - ppm/C
     - plots (nominal), CI (five samples a corner)
   * - temperature drift, box method
     - −40 to 125 C in 5 C steps
     - 
     - 32.0 (99 % of parts within 29.1)
     - 40
     - ppm/C
     - yield, model, 10,000 parts a corner
   * - line regulation
     - 3.0 to 3.6 V
     - 0.28
     - 0.61
     - 2
     - mV
     - CI
   * - supply ripple rejection
     - 100 mV square at 10 MHz, 1 ns edges, worst of ten phases
     - 1.22
     - 1.34
     - 2
     - mV
     - CI
   * - settling error 800 ns after φ2 rises
     - ADC load of 2 pF MIM a side
     - 0.00008
     - 0.0034
     - 0.01
     - %
     - CI
   * - start-up, 1 µs ramp
     - vdd reaching 3.0 V to every later φ2 sample within 1 mV
     - 7.84
     - 9.81
     - 20
     - µs
     - CI
   * - start-up, 10 µs ramp
     - as above; at ss_cold the fifth φ2 sample lies at the edge of the 1 mV band, so the start-up time can be one frame (2 µs) longer than the figure given, depending on the phase of the rst_n release against clk
     - 9.85
     - 9.86
     - 20
     - µs
     - CI
   * - recovery after a long reset
     - reset release to every later φ2 sample within 1 mV
     - 1.83
     - 5.83
     - 20
     - µs
     - CI
   * - forward bias of a switch terminal over its well
     - ramps and long reset
     - 0.185
     - 0.193
     - 0.3
     - V
     - CI
   * - supply current
     - en high, 3.3 V, 27 C, clock and logic rail excluded
     - 281.7
     - 
     - 400
     - µA
     - CI
   * - output noise per φ2 sample (estimate)
     - .noise of the OTA and diode nodes plus kT/C, extracted capacitances
     - 346
     - 428
     - 400 (stretch)
     - µVrms
     - CI
   * - OTA phase margin, φ1
     - switches held in φ1
     - 75.6
     - 74.0
     - 60 at least
     - deg
     - CI
   * - OTA phase margin, φ2
     - switches held in φ2, ADC load
     - 107.1
     - 104.1
     - 60 at least
     - deg
     - CI
   * - common-mode loop phase margin
     - 
     - 91.6
     - 91.0
     - 45 at least
     - deg
     - CI
   * - ve loop phase margin
     - 
     - 61.6
     - 54.8
     - 45 at least
     - deg
     - CI
   * - model against transistors
     - untrimmed output at mid code, 27 C, 3.3 V
     - 0.39
     - 0.47
     - 2
     - mV
     - CI, model
   * - model against transistors
     - trimmed part at the five drift temperatures
     - 0.37
     - 0.55
     - 2
     - mV
     - CI, model

The capacitor network has Cf of 10 units of 200 fF a side and Ct of 49 units plus the trim capacitors. At mid code 2Ct/Cf is 10.45 in the extracted network (model bench in CI, tt), where the minimum-drift gain of the diodes as built is 10.53 (design/diodes.sp, ``make diodes``, schematic). The specification's Ct near 11.2 pF assumed a lower current density in the diodes. The diode legs carry 16 µA (0.5 µA a PNP unit) for φ2 settling at ss_cold, and at that density a Ct of 11.2 pF would leave the least-drift gain near code 1, so Ct is 10.47 pF at mid code.

.. image:: vref_temperature.png

.. image:: settling.png

.. image:: startup.png

Power-down
----------

With en low the macro draws only leakage. The bias of ptat_bias is off, and with it the OTA, the diode legs and the ve loop, the divider of vcm is open, and the phase generator holds the reset phase state, φ1 and φ1D high and φ2 and φ2D low. The summing nodes, the outputs, the OTA's common-mode control node, ve and vbd are clamped to vss, so nothing floats during a sleep of any length. vrefp, vrefn and vcm are not valid while the macro is off or waking. phi1 stays high and phi2 low throughout, so the ADC sees no φ2 edge until the first frame after the wake.

en passes a two-flop synchroniser on clk. The phase generator goes off only at a frame boundary, so a φ2 is never cut short, and the first frame after a wake starts at a frame boundary and is whole. At a wake the bias starts at once behind the clamps, the clamps release two frames later, and the frames start one frame after that, with the OTA's common-mode node tied to the outputs meanwhile as in a long reset.

.. list-table::
   :header-rows: 1

   * - event
     - clock periods of 62.5 ns
   * - power-down (pd, park and hold rise, phases in the reset state)
     - at the frame boundary one clock after φ2D falls: the end of the frame in which en fell during counts 0 to 29, else the end of the next (2 to 34 after en falls)
   * - wake edge W (bias on)
     - 2 to 3 after en rises
   * - clamps released
     - W + 64
   * - first frame, count 0
     - W + 96
   * - first φ2 falls
     - W + 126, 128 to 129 after en rises (8.0 µs)
   * - en falling during a wake
     - off again 2 to 3 after en falls

clk must run while en changes and through the wake. While rst_n is low, the bias and the clamps follow en at once, because there is no frame to protect, and the state that en asks for is loaded on every clock, so rst_n must stay low for at least three clock periods with clk running and en steady. A release with en high starts the frames at once, as it does without the pin, and a release with en low leaves the macro off.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - nominal, tt
     - worst
     - limit
     - unit
     - source
   * - wake-up after 2 µs off
     - en rising to every later φ2 sample within 1 mV, trimmed, after power-down at a frame boundary
     - 10.04
     - 10.04
     - 20
     - µs
     - CI
   * - wake-up from the bounding off states
     - as above, from the off state with summing nodes, outputs and cmc at vdd or at vss and ve at vss
     - 12.03
     - 12.03
     - 20
     - µs
     - CI
   * - forward bias of a pmos terminal of sc_core or fd_ota over its well
     - off time and wakes
     - −0.11
     - 0.021
     - 0.3
     - V
     - CI
   * - supply current, off
     - 3.3 V, 27 C, 1 ms after power-down
     - 0.014
     - 0.080 at ff_hot
     - 1 at tt
     - µA
     - CI
   * - charge drawn in the first 20 µs of a wake
     - 3.3 V, 27 C
     - 6.41
     - 8.59 at ff_hot
     - 
     - nC
     - CI
   * - vcm within 1 mV of its level
     - after the wake edge, long sleep
     - 14.9
     - 17.6 at ss_cold
     - 
     - µs
     - wake-bias

The off current falls after power-down as the OTA's folding sources turn off with their bias line, about 16 pC/t, 0.68 µA 25 µs after power-down at tt and 33 nA after 400 µs, about 0.1 nC in all (doc/power_down.rst, the off bench on revision 881d60a). The en path adds two level shifters, whose latches draw no static current, and clamp and enable switches, and the supply current with en high is 281.677 µA against 281.679 µA without them (vref at mid code, tt, revisions 1cbe620 and 0f0ddfc).

For a converter that raises en for a window T_en every period P, the mean supply current at 3.3 V and 27 C is

   I = [Q_wake + I_on (T_en − 20 µs + 1 µs) + Q_tail] / P + I_off

with Q_wake = 6.41 nC for the first 20 µs, I_on = 281.7 µA, I_off = 0.014 µA, Q_tail = 0.1 nC, and 1 µs for the mean wait to the frame boundary after en falls. A window of 100 µs, 20 µs of wake and 80 µs of conversion, gives 2.95 µA at a period of 10 ms (1 % duty) and 29.3 µA at 1 ms (10 % duty).

Ten power-down and wake cycles in one run at tt, with en changed off the clock grid, gave off times of 2.94, 201, 4.00, 101, 6.00, 51.1, 8.00, 31.1, 11.0 and 21.1 µs and wake times of 10.005 to 10.058 µs, with no miss of the 20 µs and no pmos terminal of sc_core or fd_ota above its well (largest −0.076 V, the folding node of fd_ota). The run is ``make cycling`` (design/cycling.py) on revision 78d9906, schematic with sc_core extracted, 703 µs of simulated time in 2357 s of wall time on one thread. Its shortest off time is 2.94 µs, and the wake bench covers 2.02 µs.

Trim
----

The trim changes Ct on both sides in 31 steps of 0.4 % of Ct, from a gain of 9.80 at code 0 to 11.10 at code 31. The datasheet's step is +2.2695 mV a code at the output, and the output rises with the code.

.. image:: trim_transfer.png

trim/production.py trims one part at 27 C and 3.3 V from a measurement command, which the script runs with the code in place of ``{code}`` and which must print one line ``vout_v = X``, the tester reading defined below:

```
python3 trim/production.py --measure "TESTER-COMMAND {code}"
```

Every reading is the differential output vrefp − vrefn, sampled at the falling edge of φ2 (the instant at which the ADC samples) and averaged over 256 consecutive frames. A meter that averages the output continuously reads about half the reference, because the output returns to vcm in every φ1.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - quantity
     - vrefp − vrefn, differential
   * - instant
     - falling edge of φ2, synchronous with phi2
   * - frames averaged (N)
     - 256, 512 µs
   * - start
     - at least 40 µs after the trim pins change, twice the start-up limit
   * - conditions
     - 27 C, 3.3 V
   * - noise of one reading
     - 22 µVrms at tt, 27 µVrms at ff_hot

N follows from the noise estimate of one φ2 sample, 346 µVrms at tt and 428 µVrms at ff_hot (CI). The mean of 256 frames has a σ of at most 27 µV, which is 1.2 % of a step and 0.002 % of the output. Each frame's kT/C is sampled anew in φ1 and the auto-zero removes the OTA's low-frequency noise, so the frames are taken as independent samples.

1. The output is read at mid code (16).
2. The code is computed as 16 + round((target − reading)/step) with the datasheet's target and signed step, clamped to 0 to 31, and the output is read at that code.
3. The part's own step is taken from the two readings. A step of the wrong sign, or one more than 20 % from the datasheet's step, refuses the trim.
4. The code is refined once, from whichever of the two readings lies nearer the target, with the part's own step, clamped to 0 to 31, and the output is read a last time.
5. Of the codes read, the one whose reading lies closest to the target is applied and reported, and a code read twice counts by its later reading. The part passes if that reading lies within 0.25 % of the target.

A part that needs a code beyond 0 or 31 is read at the end code and binned on that reading. It fails with the reason when no code brings it within 0.25 %.

The 20 % bound on the measured step holds the step's own spread with margin. The steps measured by the trim in CI lie 0.5 % below to 3.8 % above the datasheet's step over the three corners and five mismatch samples a corner. One code step of the drawn trim capacitors is within 6.4 % of the nominal step at every corner (sc_core's trim_step row), and the reading noise gives a step measured over one code a σ of 1.6 %. A step further off means a wrong reading or a trim pin that was not applied, so the trim is refused rather than binned.

A missing, garbled, non-finite or implausible reading (outside 1.0 to 1.45 V), a measured step out of its bound, an unusable measurement command and a missing or garbled datasheet file each refuse the trim.

.. list-table::
   :header-rows: 1

   * - exit status
     - meaning
   * - 0
     - part trimmed, final error within 0.25 %
   * - 1
     - part fails, final error beyond 0.25 % (including a part that no code brings within it), with the reason on stderr
   * - 2
     - trim refused (bad reading, measured step out of bound, datasheet or command), with a one-line reason on stderr

The target is the typical design's output at 27 C at the code of least box drift, 1.23220 V at code 17.71 (22.1 ppm/C), written by ``make datasheet-target`` on revision 7c182fe with sc_core extracted. It is regenerated whenever a change of the design moves it. The codes found in CI were 17 to 19.

CI checks the target against the present design. From the trim bench's five temperatures at tt and five mismatch samples, it finds the code of least box drift of each trimmed part, taking the step at each temperature as PTAT from the step that the trim measured at 27 C (step(T) = step(27 C)·(T + 273.15)/300.15). The project row least_drift_code_mean bounds the mean, over the five parts, of that code less the code chosen to 0.75 code, and reads 0.17 code. With the target that was left from the schematic before sc_core was drawn, the parts read about a code low (doc/failures/trim-stale-target.rst). The row least_drift_code bounds each part's offset to 0.75 code as well, and is missed: one of the five parts lies 0.88 code off, and the others within −0.46 to 0.67 code, because mismatch of Veb moves each part's least-drift code apart from the code that trims its output at 27 C (17.54 to 18.05 in these parts). The model gives the same picture, with 74 to 82 % of its parts within 0.75 code (below).

Model and trim yield
--------------------

model/scbandgap_model.py computes

   Vout(T, code) = G(T) [w Veb(T) + (Ctp/Cfp + Ctn/Cfn) ΔVbe(T)] + Vinj

with each parameter taken from a block run at the same corner (benches/model.py):

.. list-table::
   :header-rows: 1

   * - term
     - law
     - block run
   * - Veb(T) of Q1
     - Vg0 (1 − T/T0) + Veb0 T/T0 − η VT ln(T/T0), fitted within 26 µV
     - ptat_bias, vbe_gen and vcm_gen at dc from −40 to 125 C (benches/model_diodes.sp)
   * - ΔVbe(T)
     - n VT ln(8 I1/I2), n fitted (1.012), I1/I2 of the vb1/vb2 mirror read in the same run
     - benches/model_diodes.sp
   * - Ct(code)/Cf and w
     - charge gain of each side, w = 1 − Co/Cf where Co couples the output net to the summing node outside Cf
     - sc_core as the netlist in use, extracted (benches/model_caps.sp)
   * - G(T)
     - 1/(1 + 1/(Aβ)), A the OTA's large-signal gain to the output level, β = Cf over the summing node's capacitance
     - fd_ota with its bias (benches/model_ota.sp)
   * - Vinj
     - −(qp/Cfp − qn/Cfn), the charge that the φ1 switches leave on each summing node
     - sc_core with φ1 opening (benches/model_switch.sp)
   * - reading noise
     - kT/C of both summing nodes through Cf
     - capacitances of benches/model_caps.sp

The model is compared with a whole-circuit run at mid code, 27 C and 3.3 V at each corner in CI (row model_agreement, 2 mV). ``make yield`` runs the block runs without mismatch and over 20 fixed-seed mismatch samples at each corner, takes the σ of each term from those samples (Veb of Q1, the mirror ratio I1/I2 with its temperature shape, the emitter-area ratio, the capacitor ratio and the injection), and draws 10,000 parts a corner from a fixed seed. Each part is trimmed by trim/production.py's own trim function, with every reading carrying noise of the largest noise estimate over the square root of the 256 frames averaged (26.8 µV), and is then swept from −40 to 125 C in 5 C steps.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - σ of Veb, Q1 (µV)
     - 824
     - 859
     - 781
   * - σ of I1/I2 (%)
     - 0.111
     - 0.117
     - 0.103
   * - σ of the emitter-area ratio (%)
     - 0.062
     - 0.058
     - 0.066
   * - σ of the capacitor ratio (%)
     - 0.010
     - 0.010
     - 0.010
   * - σ of the injection (µV)
     - 15.6
     - 12.9
     - 16.2
   * - untrimmed output, mean (V)
     - 1.2290
     - 1.2300
     - 1.2270
   * - untrimmed output, σ (mV)
     - 0.90
     - 0.93
     - 0.85
   * - codes at ±3σ
     - 16.4 to 18.7
     - 15.7 to 18.0
     - 17.1 to 19.4
   * - codes found
     - 16 to 19
     - 15 to 18
     - 17 to 20
   * - largest trim error (%)
     - 0.095
     - 0.099
     - 0.095
   * - trim yield, 0.25 % (95 % lower bound)
     - 10,000 of 10,000 (99.97 %)
     - 10,000 of 10,000 (99.97 %)
     - 10,000 of 10,000 (99.97 %)
   * - drift, mean, 99th percentile and largest (ppm/C)
     - 25.5, 27.6, 30.3
     - 26.0, 29.1, 32.0
     - 25.0, 27.5, 30.5
   * - parts within 40 ppm/C
     - 100 %
     - 100 %
     - 100 %
   * - parts within 25 ppm/C (stretch)
     - 47.6 %
     - 6.2 %
     - 73.2 %
   * - least-drift code less trimmed code, mean and σ
     - 0.20, 0.50
     - 0.51, 0.46
     - −0.14, 0.46
   * - parts within 0.75 code of their least-drift code
     - 82.2 %
     - 81.5 %
     - 74.1 %

.. image:: yield_drift.png

The model's untrimmed σ at tt (0.90 mV) is above the 0.77 mV of the whole circuit over 30 samples on an earlier revision (spread). The model draws its terms independently, and the correlation between them in the circuit was not measured. The model holds the supply at 3.3 V, so it carries neither line regulation nor ripple.

Phase generator
---------------

phase_gen is synthesisable SystemVerilog (rtl/phase_gen.sv), a 5-bit frame counter with the four phases decoded from its next count into flip-flops, a two-flop synchroniser on en and a power state of three flops that drive pd (bias off), park (clamps on) and hold (the analog reset).

.. list-table::
   :header-rows: 1

   * - signal
     - rises at count
     - falls at count
     - drives
   * - φ1
     - 0
     - 14
     - summing-node shorts, CMFB refresh
   * - φ1D
     - 0
     - 15
     - Cf to vb1 and ve, Ct to vb1 and vb2
   * - φ2
     - 16
     - 30
     - CMFB, ADC sampling
   * - φ2D
     - 16
     - 31
     - Cf to the outputs, Ct swapped

.. list-table::
   :header-rows: 1

   * - state
     - pd
     - park
     - hold
     - phases
   * - running
     - 0
     - 0
     - 0
     - as the table above
   * - off
     - 1
     - 1
     - 1
     - reset levels
   * - wake, first two frames
     - 0
     - 1
     - 1
     - reset levels
   * - wake, third frame
     - 0
     - 0
     - 1
     - reset levels

hold is rst_n inverted or the power state's own flop, so that the analog reset still falls exactly as rst_n rises. While rst_n is low, pd and park are the inverse of en, and the power state loads what the synchronised en asks for on every clock. That multiplexer can give a pulse of about 0.33 ns on pd at the release of reset in the routed netlist (doc/failures/phase_gen-reset-multiplexer-pulse.rst).

Its self-checking testbench (rtl/tb/phase_gen_tb.sv) compares every output at every clock against a reference model of its own, frames and power state alike. It drops en at each of the 32 counts of the frame, with off times shorter than the synchroniser and wakes that en aborts, and checks that every φ2 lasts 14 clock periods and every φ2D 15, one clock of non-overlap at every edge, no phase edge while the macro is off or waking, and the first frame exactly three frames after the wake edge. The reset test (rtl/tb/phase_gen_reset_tb.sv) counts unknown outputs, pd, park and hold included, from the first assertion of reset, over a reset from power-up, one asserted mid-frame, and en changed before reset, while it is held and after its release. Both pass on the RTL and on the routed netlist with the cell library's Verilog models, with no mismatch and no unknown output (CI). The stock OpenROAD flow on sky130hd (flow/flow.py, ``make flow``) routes it with no violation and times it with a 5 % derate on the routed layout with its extracted parasitics; the slack below is from CI.

.. list-table::
   :header-rows: 1

   * - figure
     - slow (ss, −40 C, 1.60 V)
     - fast (ff, 100 C, 1.95 V)
   * - setup slack (ns)
     - 14.68
     - 16.42
   * - hold slack (ns)
     - 0.237
     - 0.149

The setup slack was 37 ns before en was added. The worst path now runs from rst_n through the multiplexer of pd to its output, and it takes both the 25 ns input delay of rst_n and the 20 ns output delay that the SDC gives every output.

Layout
------

sc_core, the capacitor array and its switches, is drawn by layout/sc_core.tcl from the kit's device generators in Magic. The 118 units of Cf and Ct lie in one common-centroid array with p and n columns interleaved and a ring of dummy units, and the drawn block passes DRC and LVS in its own configuration (signoff/sc_core.toml).

.. image:: sc_core_layout.png

Open items
----------

Every row of the specification is met, and so is every project row of power-down. The project row least_drift_code is missed, as given under Trim, and stands in the pending list. Two stretch rows are missed and gate nothing: the box drift reaches 26.9 ppm/C at ff_hot and 25.6 ppm/C at ss_cold against the 25 ppm/C stretch, and the noise estimate reaches 428 µVrms at ff_hot against 400 µVrms. Curvature of Veb dominates the drift and is not corrected in this design.

Runs
----

.. list-table::
   :header-rows: 1

   * - source
     - run
   * - CI
     - the clean-clone .ci/run on revision 78d9906, `signoff run signoff/scbandgap.toml`, SIGNOFF OPEN with least_drift_code the one open row
   * - wake-bias
     - ``make wake-bias`` on revision 55397e6 (doc/power_down.rst), the analog blocks driven by sources
   * - target
     - ``make datasheet-target`` on revision 7c182fe at tt (trim/datasheet.toml)
   * - spread
     - ``make spread`` on revision 2ff5783 (doc/spread.rst), before the OTA and its ADC load changed
   * - yield
     - ``make yield`` on revision 9d15ec4, which also wrote doc/yield_drift.png
   * - plots
     - ``make plots`` on revision 9d15ec4 at tt, named in each plot
