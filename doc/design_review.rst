Design review
=============

The plan was reviewed once before any design work, by reading the specification, the locked limits and the plan and working concrete cases by hand from the kit's models. A second reading of the plan and the specification added the cases S1 to S3. Neither round simulated anything. The first build was then read at review as a designer would (its netlists, benches, a clean clone's CI run and the waveforms of a mid-code run at ss_cold and of a ripple run at tt), and the changes that followed it were reviewed once more. That round added T1 to T7. The signed-off build, with sc_core drawn and extracted, was read once more through its netlists, benches, command scripts, model, trim script, datasheet and CI logs, and that round added U1 to U12. The plan for the modes beyond the specification was reviewed once more, which gave V1 to V5. V2, V3 and V5 concern power-down and are built. V1 and V4 concern the temperature frame and the curvature correction, which are not built yet, and are not listed here. The table gives each case that held, the fix taken, and the run that now covers it. Every run named here is a schematic simulation, with sc_core extracted from U1 on.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - ve had only an NMOS sink, so only the PNP base current could pull it up after the Cfn kick at every φ1D, and from power-up it took 16 to 30 µs to reach its level.
     - high
     - An 8 µA PTAT pull-up from ptat_bias into ve, so the loop drives ve both ways, with a loop crossover of 4 MHz or more.
     - startup_1us and startup_10us at every corner; the vbe bench prints ve's error against vcm at the instant φ1 falls; ve_loop_phase_margin.
   * - R2
     - A settled value taken from a run with a slower clock moves the reference by about 0.3 mV, so the 0.01 % settling row reads false.
     - medium
     - The settle bench stops clk in the low half of the period before φ2 would fall, and takes the settled value 3 µs later in the same φ2.
     - settling at every corner.
   * - R3
     - The switches that pass vcm sit in the transmission-gate dead zone at ss, −40 C, 3.0 V, and a 1/0.5 µm gate there was taken as 100 kΩ, which drops the φ1 phase margin to about 32°.
     - medium
     - The auto-zero shorts are 4/0.5 µm NMOS with 8/0.5 µm PMOS. With the kit's model a 1/0.5 µm gate is 12 kΩ at ss_cold, not 100 kΩ (switch bench with those sizes, schematic), so the case was pessimistic, but the sizing stands.
     - ota_phase_margin_phi1 at ss_cold; the switch bench prints R_on at each corner, with a goal of 20 kΩ.
   * - R4
     - An amplifier holding (vbd + ve)/2 at vcm with two input pairs carries Veb/2 across each pair, where its gain is near zero, so ve runs to a rail on a 1 % tail mismatch.
     - medium
     - Two equal 500 kΩ res_high_po resistors from vbd to ve and a single pair comparing their midpoint with vcm.
     - ve_loop_phase_margin at every corner; the vbe bench prints (vb1 + ve)/2 − vcm.
   * - R5
     - A one-point trim with a fixed step misses by 0.25 % when the part's step is 10 % off, turns the wrong way on a slope of the other sign, and clamps a garbled reading to code 31.
     - medium
     - The production trim reads at mid code, applies the computed code, refines once with the measured step and reads again. It refuses missing, garbled, non-finite and implausible readings, a slope of the wrong sign and a code outside 0 to 31.
     - tests/test_trim.py with the synthetic parts of tests/cases/trim_parts.toml; trim_accuracy.
   * - R6
     - The locked rows imply about 150 whole-circuit transients, so CI would pass 30 minutes at 40 s a run.
     - medium
     - A whole-circuit run was timed and the benches sized from it: a 3.1 ns maximum step, start-up runs that end at 40 µs, and one ngspice run for each ripple phase.
     - The CPU time of one run and the CI wall time, recorded in the README.
   * - R7
     - A folded cascode slews at its branch current, not its tail, so the slew was 7 V/µs.
     - low
     - 40 µA in each cascode branch, half the 80 µA tail.
     - settling at ss_cold.
   * - R8
     - The noise estimate was 250 to 330 µVrms; recomputed it is 350 to 400 µVrms.
     - low
     - Estimate corrected; the stretch row stands.
     - noise_estimate at every corner.
   * - R9
     - A vb1/vb2 mirror error of 3 to 4 % leaves 7 to 9 mV of box after the single trim.
     - low
     - The pair is sized for σ(I1/I2) of 0.3 % or less (see S2).
     - drift with five mismatch samples at each corner.
   * - S1
     - bias_startup and the start-up rows compared the end of a run with its own last value, so a core stuck at zero current reads 0 % and a dead output counts as settled.
     - high
     - The bias bench takes its reference from a second copy stepped up and held, which must carry within a factor of two of 4·ln 8·kT/(qR). The start-up bench takes its settled value from a separate run of the trimmed part that must lie within 2 % of the datasheet target, and reports a run whose last sample is more than 1 mV away as not settled.
     - bias_startup, startup_1us and startup_10us at every corner.
   * - S2
     - Threshold mismatch of the vb1/vb2 mirror gives an error almost constant over temperature, which the Ct trim turns into a PTAT residue of +1.9 and −2.8 mV at 3σ and 1 % σ, enough with the curvature to reach 43 ppm/C.
     - medium
     - The pair is two 133/10 µm and 133/20 µm devices in series a side at 16 µA, which gives σ(I1/I2) of 0.11 % in 20 fixed-seed samples of design/match.sp at tt (make match). The model carries I1/I2 with its temperature shape from its diode run, and make yield draws it with σ of 0.10 to 0.12 % from 20 fixed-seed samples a corner. All 200 model parts a corner stay within 40 ppm/C after trim, at 30.6 ppm/C at most.
     - drift with five mismatch samples at each corner; make yield (the datasheet's "Model and trim yield"); the project row model_mirror bounds the mirror's systematic error in the model's diode run to 0.3 %, and the planted fault tests/faults/mirror_leg_width.patch moves it.
   * - S3
     - Four ripple phases 25 ns apart, all at one position of the ripple against the sampling edge, miss a disturbance that peaks a few ns after a supply edge.
     - medium
     - The ripple bench places a rising and a falling ripple edge 2, 5, 10, 20 and 25 ns before the instant the ADC's switch opens, in ten runs against one without ripple, and reports the largest shift.
     - supply_ripple at every corner.
   * - T1
     - Under ripple the output at the sampling instant follows vb1 − vb2 times 2Ct/Cf, about 10.5. Each supply edge kicked vb1 (32 PNP units) by 5.5 mV and vb2 (256 units) by 3 mV at tt, because the two nodes have different capacitance, and the output moved 4.1 mV.
     - high
     - vb1, vb2 and ve present equal impedance to a common disturbance through MIM capacitance. The sc_core level shifters run from vdrv, a filtered driver rail of supply_filter, and the OTA's folding-source bias line is bypassed to vdd. The cascode bias line is not, because bypassed it carried each supply edge onto the outputs (failure note "Output shift under supply ripple").
     - supply_ripple at every corner; the isolation runs of the failure note "Output shift under supply ripple" (make ripple-isolation).
   * - T2
     - The loop bench carried its own copy of sc_core's capacitors and switches, so the phase margins would never see the drawn array.
     - medium
     - The loop bench instantiates sc_core, which is the extracted netlist once sc_core has its layout. Its ve loop and OTA loops run as two decks (benches/loop_ve.sp and benches/loop_ota.sp), because in one matrix the OTA's φ2 operating point did not converge with sc_core extracted.
     - ota_phase_margin_phi1, ota_phase_margin_phi2, cmfb_phase_margin and ve_loop_phase_margin with sc_core extracted.
   * - T3
     - The production trim ended with a traceback and exit status 1, the status of a failing part, when the measurement command could not start or the datasheet file was missing or garbled, so a tester would bin a good part.
     - medium
     - Each of these is a refusal with exit status 2 and a one-line reason.
     - tests/test_trim.py.
   * - T4
     - Ct is 10.47 pF a side at mid code, where the specification asks for near 11.2 pF.
     - low
     - The design keeps the minimum-drift gain (2Ct/Cf of 10.47 at mid code, against 10.53 for least drift at 0.5 µA a diode unit from make diodes), and the README states Ct, Cf and the gain as built.
     - trim codes at every corner and sample; drift.
   * - T5
     - The eight-phase ripple grid (2, 5, 10 and 25 ns after each edge) can miss a peak that a design change moves between grid points, by up to half at a 20 ns decay.
     - medium
     - A 20-phase sweep at tt, 5 ns apart and 0.5 ns apart within 2 ns of each edge, after the change put the worst phase 20 ns after a falling edge (1.10 mV, against 1.07 mV on the grid), so the grid gained 20 ns after each edge.
     - make ripple-sweep, recorded in the failure note "Output shift under supply ripple".
   * - T6
     - sc_core held the 500 kΩ res_high_po of its well filter, so a layout of MIM and MOS devices only would fail LVS, and tying the wells to vdd to pass it would remove the filter.
     - medium
     - The well and driver filters form the leaf block supply_filter at the top level, and sc_core takes vwell as a port.
     - LVS of sc_core; supply_ripple.
   * - T7
     - The locked trim_step row is met about 13 times over, and no layout slip that LVS misses moves it. A phase line with 6.7 fF more coupling into one summing node than into the other moves the output 2 mV across 3.0 to 3.6 V.
     - low
     - The row stays as the trim DAC's check. A project row on the extracted sc_core bounds the p–n difference of each phase and trim line's coupling into sump and sumn, and the planted layout fault is one that DRC and LVS pass and that row catches.
     - sc_core's own configuration (signoff/sc_core.toml); line_regulation with sc_core extracted; the layout fault.
   * - U1
     - The 10 µs start-up run ended about 19.8 µs after vdd reached 3.0 V, and a part that never settled printed the run length as its figure, which passed the 20 µs rows. A part that entered the 1 mV band on its last sample also passed.
     - high
     - Every start-up run lasts 40 µs after reset release, and a run whose last three φ2 samples are not all within 1 mV fails the bench with the reason. A third run starts from the reset state with the common-mode control node at vss, the end of what a long reset can leave it at (doc/startup.rst).
     - startup_1us, startup_10us and the project row startup_long_reset at every corner; pytest cases of a record that never settles at the 10 µs ramp's timing and of one that enters the band on its last sample.
   * - U2
     - The loop bench took the OTA bias from an ideal PTAT source and held vb1, vb2 and ve with ideal sources, so the margins saw neither the bias resistor's corner nor the diode nodes in series with Ct.
     - high
     - loop_ota.sp instantiates ptat_bias, vbe_gen and vcm_gen for each loop copy, and only the dc servos remain. The φ1 crossover moved to 20 to 30 MHz, near the folding-node pole (note "OTA margins behind an ideal bias and ideal diode nodes").
     - The four phase-margin rows at every corner; the loop bench at the four crossings (doc/crossings.rst).
   * - U3
     - The noise estimate used an ideal capacitor network, labelled as the extracted sc_core.
     - medium
     - The noise bench takes Cf, Ct at the code, the trim capacitors on vcm and each summing node's capacitance from the extracted sc_core through model_caps.sp. The row stays an estimate.
     - noise_estimate at every corner (stretch, missed at ff_hot, note "Noise estimate at ff_hot"); pytest cases of the network's parameters.
   * - U4
     - The trim target dated from the first-cut schematic, so every part was trimmed about a code from its least-drift point, and no check noticed a stale target.
     - high
     - The target is regenerated from the present design with sc_core extracted and names its revision (trim/datasheet.toml). A project row takes the trim bench's five temperatures at tt and the step that the trim measured, scaled as PTAT, and bounds the least-drift code against the code chosen to 0.75 code (note "Trim target left behind by the drawn sc_core").
     - least_drift_code at tt over five samples; drift and drift_stretch at every corner.
   * - U5
     - vwell rises through 500 kΩ and 2 pF, so a PMOS drain or source of sc_core that runs ahead of it forward-biases the vertical PNP beneath it, next to the diode array.
     - medium
     - A project row on every net that a PMOS of sc_core touches, over both ramps and the long reset. Its first reading (0.39 V at ss_cold) came from the bench's ADC supply, which was up before vdd, so the ADC load's supply now ramps with vdd, as the ADC's own does, and the datasheet requires it. With the wider OTA the summing node then rose 0.305 V above vwell at tt after a 10 µs ramp, lifted by the first φ2D onto outputs railed in reset. In a reset longer than about 1 µs fd_ota now ties its common-mode control node to the outputs, which then sit near 0.9 V (note "Outputs above the switch wells before the supply is up").
     - well_forward_bias at every corner (0.3 V).
   * - U6
     - sump and sumn carried no wire or coupling outside sc_core, where the output is most sensitive to a p–n imbalance.
     - medium
     - A summing_route estimate in the analog top: met4 between vss shields over a vss plane, 50 fF to vss a node and equal couplings to the outputs and phase lines, until the route is drawn.
     - line_regulation at every corner.
   * - U7
     - The MIM that matches vb1 to vb2 tracks Q2's junction only while MIM and junction move together, and ripple had not been run where they part.
     - medium
     - make crossings runs the ripple bench at ss devices with low capacitors and at ff devices with high capacitors.
     - doc/crossings.rst (1.63 and 0.88 mV against 2 mV, revision 458cfbc).
   * - U8
     - A part whose computed code lay outside 0 to 31 was refused as bad input, a part that no code could trim was refused rather than failed, the reading was not defined, and the refinement took an unbounded step.
     - medium
     - The trim clamps to the end code, reads it and bins on the final error, keeps the best code read, and refuses a measured step more than 20 % from the datasheet's. The reading is the differential output at the end of φ2, averaged over 256 frames. make yield draws each reading's noise and trims 10,000 parts a corner.
     - pytest cases at both end codes and both step signs, a part that no code trims, noisy readings and a command-line status 1; make yield (datasheet).
   * - U9
     - The model was compared with the transistors only at 27 C, untrimmed and at mid code, and its block runs at ss_cold and ff_hot were taken at −40 and 125 C but used at 27 C.
     - medium
     - A bench runs the production trim on the transistors and the drift row's five temperatures, and compares the model at the code found. The block runs are taken at 27 C and 3.3 V at every corner.
     - model_temperature at every corner (2 mV).
   * - U10
     - A fresh clone's make vref stopped for want of the layout of sc_core, and make test needed FLOW_HOME, which only CI set.
     - high
     - Every make target that simulates depends on what it simulates. make test takes FLOW_HOME's default, and the Makefile names a missing tool, kit or variable in one line.
     - make vref in a fresh clone with an empty HOME (README).
   * - U11
     - The datasheet's typical column was a worst case, and it had no absolute maximum ratings or integration notes.
     - low
     - Columns restated as the nominal part at tt, the worst over corners and samples, and the limit. Absolute maximum ratings from the devices' valid ranges, and notes on routing, decoupling, power sequencing, reset and the trim code.
     - The datasheet.
   * - U12
     - The ADC load was an ideal 2 pF, though the ADC's capacitors follow the MIM corner (2.27 pF at ss_cold), where φ2 settling then missed its row (0.0107 %).
     - medium
     - The load is ten MIM units a side. fd_ota runs a 100 µA tail and 50 µA branches, every signal-path device widened at its former current density (note "Phi2 settling with the ADC load at its corner").
     - settling at every corner; supply_current; the φ1 margin at ss_rc_low (63.9 deg, the smallest loop figure, doc/crossings.rst).
   * - V2
     - In power-down with the OTA off and φ1 held, the summing nodes, the outputs and the common-mode sense capacitors would float on about 14 pF tied mostly to vb1 and vb2, drift toward a rail over a long sleep, and be lifted about 1 V above vdd as vb1 rises at the wake, forward-biasing PMOS drains of sc_core and fd_ota into their wells at every wake.
     - high
     - The summing nodes, outputs and cmc are clamped to vss on park, ve and vbd on pd, by NMOS switches at vdrv level. At a wake the bias starts behind the clamps, the clamps release two frames later, and the frames start one frame after that (doc/power_down.rst). The bounding wakes then showed the well of fd_ota's reference cascode 0.35 V below vbp, which a 0.5 pF capacitor from that well to vbp removed (note "Reference cascode well below its drain at wake").
     - wake_forward_bias and wake_bound_forward_bias at every corner (at most 0.021 V against 0.3 V), from a wake after 2 µs off and wakes from the off state with the floating nodes set to vdd and to vss; the planted fault wake_skips_bias_wait, a wake that skips the frames behind the clamps, reads 0.49 V at tt and 0.57 V at ff_hot in the faults check of CI (−0.001 V at ss_cold).
   * - V3
     - Ten wake cycles with off times up to 200 µs are 600 to 700 µs in one co-simulation, over an hour of CPU a corner, and 200 µs never reaches the leaked state that bounds a real sleep.
     - high
     - In CI one wake after 2 µs off (bench wake) and the two bounding wakes from initial conditions (in the start-up bench, sharing its trim), 25 to 30 µs each. The ten cycles are a make target outside CI (make cycling).
     - wake_time and wake_bound_time at every corner (at most 12.03 µs against 20 µs); make cycling on 78d9906, ten wakes after 2.9 to 201 µs off, all within 10.06 µs (datasheet, Power-down); the wall times in the README.
   * - V5
     - An asynchronous power-down would cut a φ2 short while the output settles, and raise φ1 on the same event with no non-overlap.
     - medium
     - en passes a two-flop synchroniser, the macro goes off only at the frame boundary after φ2D falls, and the first frame after a wake starts at a frame boundary. rst_n stays asynchronous, and while it is low the bias and clamps follow en at once.
     - logic_bench, which drops en at each of the 32 counts and checks every φ2 and φ2D length and the non-overlap; logic_reset with en and rst_n in both orders; both on the routed netlist (flow_netlist_bench, flow_netlist_reset).

Findings not taken
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - id
     - finding
     - reason
   * - X1
     - The average switched current (0.3 µA out of vb1, 0.6 µA into vb2) was said to lower ΔVbe by 2.9 mV and the output by 33 mV.
     - The charge moves in transients that settle long before each phase ends, so at the sampling instants Q1 and Q2 carry their bias currents. The vbe bench prints vb1 − vb2 at the end of φ1 and of φ2 against the value in the reset state, where no charge moves.
   * - X2
     - The start-up bench releases rst_n at one phase of clk; at ss_cold, after the 10 µs ramp, another phase can add a frame.
     - The 20 µs requirement leaves room for one more frame; the datasheet and README state it.
