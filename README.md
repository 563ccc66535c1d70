# scbandgap

scbandgap is a fully differential switched-capacitor bandgap reference for the delta-sigma battery-monitor ADC of a 3.3 V microcontroller, on SKY130 with g5v0d10v5 devices, pnp_05v5 diodes and cap_mim_m3_1 capacitors. It runs from 3.0 to 3.6 V and delivers Vref = 2(Ctp+Ctn)/(Cfp+Cfn)·ΔVbe + Vbe, about 1.232 V differential around VDD/2, at the end of every φ2. Vbe is sampled straight onto the OTA outputs, centred on vcm, during auto-zero, and the ΔVbe charge of Ct adds in φ2, so there is no second input capacitor and no buffer after the OTA. One trim of Ct at 27 C and 3.3 V sets the output to the datasheet target.

The whole reference is hand-written SPICE at transistor level. The phase generator is synthesisable SystemVerilog, simulated in ngspice through d_cosim and Icarus, with a self-checking testbench and a reset test of its own, and it goes through the stock OpenROAD flow on sky130hd. A numpy and scipy model of the reference (model/) takes its parameters from block runs at each corner, is compared with the whole circuit in CI, and gives the trim yield and the drift in 5 C steps over 10,000 parts a corner. doc/datasheet.rst is the datasheet. The capacitor array and its switches (sc_core) are drawn by a Magic script, layout/sc_core.tcl, from the kit's device generators (`make layout`, into build/layout/), and every whole-circuit row simulates sc_core as its capacitance-only extraction. The other blocks are simulated as schematics with estimated wire loads.

## Block diagram

```
 vdd ─┬──────────────┬─────────────────┬───────────────────────────────┐
      │              │                 │                               │
  ptat_bias ─16 µA─▶ vb1 ┐          vcm_gen ── vcm ──┬────────────┐    │
  (ΔVbe/R,  ─16 µA─▶ vb2 ├─ vbe_gen ─ ve              │            │    │
   cascoded, ─3 µA─▶ vbd ┘  (Q1 32u, Q2 256u,        │         fd_ota ── vrefp
   start-up) ─8 µA─▶ ve      dummy 5u, ve loop)       │       (folded  ── vrefn
                          │ vb1 vb2 ve                │        cascode,   ▲
                          ▼                           │        SC CMFB)   │ sump sumn
                       sc_core (Ct, Cf, trim caps, TGs) ◀──────────────────┘
                          ▲ p1 p1d p2 p2d (vdrv levels) ▲ t0..t4 (vdrv levels)
                     level_shifter ×4               level_shifter ×5
                          ▲ 1.8 V                        ▲ trim[4:0]
 clk ─▶ phase_gen (SystemVerilog) ─▶ phi1 phi1d phi2 phi2d ─▶ phi1, phi2 to the ADC
 en ──▶   (en synchronised)       ─▶ hold pd park ─▶ level_shifter ×3 ─▶ reset, bias off, clamps
```

| block | file | function |
|---|---|---|
| ptat_bias | spice/ptat_bias.spice | ΔVbe over res_high_po, cascoded PMOS mirrors, start-up leg that shuts off; off and re-armed on pd |
| vbe_gen | spice/vbe_gen.spice | Q1 and Q2 at 0.5 µA a unit, dummy leg, resistive midpoint and loop amplifier that hold ve; ve and vbd clamped to vss on pd |
| fd_ota | spice/fd_ota.spice | folded cascode, 100 µA tail, 50 µA branches, Castello SC common-mode feedback, inputs, outputs and cmc clamped to vss on park |
| vcm_gen | spice/vcm_gen.spice | VDD/2 from a res_high_po divider, filtered by 8 pF, opened at the top on pd |
| sc_core | spice/sc_core.spice | Cf of 10 and Ct of 49 units of 200 fF a side, 5-bit trim on the drive plates, transmission gates |
| supply_filter | spice/supply_filter.spice | RC-filtered rails for the switch wells (vwell) and the sc_core level shifters (vdrv) |
| level_shifter | spice/level_shifter.spice | 1.8 V to vdd, true and complement outputs |
| scbandgap | spice/scbandgap.spice | analog top |
| phase_gen | rtl/phase_gen.sv | divides 16 MHz into the 2 µs frame of φ1, φ1D, φ2, φ2D; synchronises en and sequences power-down and wake |

The capacitor network as built differs from the specification's "Ct near 11.2 pF". The kit's MIM model gives 200.0 fF for the 9.85 µm unit and 167.5 fF for the 9.002 µm trim cap (.ac of the kit's model at tt), so the network at mid code is as follows.

| item | as built | note |
|---|---|---|
| Cf, each side | 2.000 pF | 10 units |
| Ct, each side, mid code | 10.47 pF | 49 units and the 0.67 pF of trim bit 4 |
| trim step | 41.9 fF, 0.40 % of Ct | bit 0; bits 1 to 4 are 2, 4, 8 and 16 times |
| gain 2Ct/Cf, mid code | 10.47 | 9.80 at code 0, 11.10 at code 31 |

The gain is centred on the minimum-drift gain of the diodes as built, 10.53 at 0.5 µA a diode unit (design/diodes.sp, `make diodes`, schematic). The specification's 11.2 assumed a lower current density in the diodes, which were raised to 16 µA a leg for φ2 settling at ss_cold, and a Ct of 11.2 pF would leave the least-drift gain near code 1, at the end of the trim range.

## Ports

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vss | ground | 0 V | substrate and ground |
| vccd | supply | 1.8 V | logic rail |
| clk | input | 1.8 V | 16 MHz clock |
| rst_n | input | 1.8 V | asynchronous reset, active low; holds φ1 and φ1D high; low for at least three clock periods with clk running |
| en | input | 1.8 V | enable, active high; low powers the macro down at the next frame boundary, and a wake takes three frames before the first frame starts |
| trim[4:0] | input | 1.8 V, static | Ct trim code, 16 is mid code |
| vrefp, vrefn | output | analog | reference, valid at the end of φ2 |
| vcm | output | analog | VDD/2, reset level for the ADC's sampling capacitors |
| phi1, phi2 | output | 1.8 V | phases for the ADC, which samples on the falling edge of φ2 |

## Results

Every figure below comes from the clean-clone run of .ci/run on revision 78d9906 (`signoff run signoff/scbandgap.toml`), with sc_core simulated as its capacitance-only extraction in every whole-circuit row and in the loop bench, and every other block as its schematic. The bias and switch rows do not contain sc_core. The trim and drift rows take five fixed-seed mismatch samples at each corner and the table gives the worst. Every other row is the nominal part. The rows of the specification's table use the code that the production trim finds at that corner and sample, and the function, loop and bias rows use mid code.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical, output at mid code (V) | 1.15 to 1.30 | 1.2283 | | | met |
| function_corners, output at mid code (V) | 1.10 to 1.35 | 1.2283 | 1.2263 | 1.2212 | met |
| trim_accuracy, after trim (%) | ≤ 0.25 | 0.088 | 0.069 | 0.084 | met |
| drift, box method (ppm/C) | ≤ 40 | 24.9 | 25.6 | 26.9 | met |
| drift_stretch (ppm/C) | ≤ 25 | 24.9 | 25.6 | 26.9 | met at tt, missed at ss_cold and ff_hot (stretch, gates nothing) |
| line_regulation, 3.0 to 3.6 V (mV) | ≤ 2 | 0.28 | 0.19 | 0.61 | met |
| supply_ripple, 100 mV at 10 MHz (mV) | ≤ 2 | 1.22 | 1.05 | 1.34 | met |
| settling, 800 ns after φ2 rises (%) | ≤ 0.01 | 0.00008 | 0.0034 | 0.00008 | met |
| startup_1us (µs) | ≤ 20 | 7.84 | 9.81 | 7.86 | met |
| startup_10us (µs) | ≤ 20 | 9.85 | 9.81 | 9.86 | met; at ss_cold the fifth sample lies at the edge of the 1 mV band, so the time can be a frame longer, depending on the phase of the rst_n release against clk |
| supply_current (µA) | ≤ 400 | 281.7 | | | met |
| noise_estimate, .noise and kT/C estimate (µVrms) | ≤ 400 | 346 | 284 | 428 | missed at ff_hot (stretch) |
| ota_phase_margin_phi1 (deg) | ≥ 60 | 75.6 | 74.0 | 74.2 | met |
| ota_phase_margin_phi2 (deg) | ≥ 60 | 107.1 | 110.3 | 104.1 | met |
| cmfb_phase_margin (deg) | ≥ 45 | 91.6 | 91.0 | 92.3 | met |
| ve_loop_phase_margin (deg) | ≥ 45 | 61.6 | 67.6 | 54.8 | met |
| bias_startup (%) | ≤ 1 | 0.0006 | 0.0026 | 0.0005 | met |
| model_agreement, model against transistors at 27 C, 3.3 V (mV) | ≤ 2 | 0.39 | 0.30 | 0.47 | met |
| logic_bench, mismatches of the self-checking bench | 0 | 0 | | | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | met |
| flow_violations, routing violations | 0 | 0 | | | met |
| flow_setup_slow, flow_hold_slow (ns) | ≥ 0 | 14.68, 0.237 | | | met |
| flow_setup_fast, flow_hold_fast (ns) | ≥ 0 | 16.42, 0.149 | | | met |

That run ended in SIGNOFF PASS for sc_core and SIGNOFF OPEN for scbandgap. Every row of the specification is met, the two stretch rows are printed as notes, and the one open row is the project row least_drift_code, which stands in signoff/pending (below). The faults check caught the two planted circuit faults, the logic fault and the wake fault of scbandgap and the layout fault of sc_core.

The project's own rows, from the same run:

| row | bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vcm_switch_ron, R_on of the auto-zero switch (kΩ) | ≤ 20 | 1.24 | 2.34 | 1.08 |
| ve_recovery, ve against vcm as φ1 falls (µV) | ±100 | −10.3 | −11.7 | −6.3 |
| veb1_sample, Veb of Q1 as φ1 falls (µV) | ±100 | −35.1 | −34.2 | −27.7 |
| dvbe_phi1, vb1 − vb2 at the end of φ1 (µV) | ±10 | −5.69 | −5.36 | −4.54 |
| dvbe_phi2, vb1 − vb2 at the end of φ2 (µV) | ±10 | −0.06 | −0.93 | 0.10 |
| centring, (vb1 + ve)/2 − vcm (mV) | ±25 | 5.53 | 7.97 | 1.60 |
| startup_long_reset, settling after a long reset (µs) | ≤ 20 | 1.83 | 1.83 | 5.83 |
| well_forward_bias, largest PMOS terminal of sc_core over vwell during the start-up runs (V) | ≤ 0.3 | 0.185 | 0.193 | 0.170 |
| model_mirror, I1/I2 − 1 in the model's diode run (%) | ±0.3 | −0.0007 | −0.0006 | −0.0007 |
| model_trim_code, code the production trim finds on the model | 4 to 27 | 18 | 17 | 18 |
| model_drift_5c, trimmed model from −40 to 125 C in 5 C steps (ppm/C) | ≤ 40 | 24.7 | 25.3 | 24.2 |
| model_temperature, model against the trimmed part at the five drift temperatures (mV) | ≤ 2 | 0.37 | 0.55 | 0.44 |
| least_drift_code, each part's least-drift code less its trimmed code, five samples (code) | ±0.75 | −0.46 to 0.88 | | |
| least_drift_code_mean, the same averaged over the five parts (code) | ±0.75 | 0.17 | | |
| flow_netlist_bench, self-checking bench on the routed netlist | 0 | 0 | | |
| flow_netlist_reset, routed netlist's outputs unknown after reset | 0 | 0 | | |
| off_current, vdd current 1 ms after power-down (µA) | ≤ 1 at tt | 0.014 | 0.011 | 0.080 |
| wake_time, en rising to every later φ2 sample within 1 mV after 2 µs off (µs) | ≤ 20 | 10.04 | 10.04 | 10.04 |
| wake_forward_bias, largest PMOS terminal of sc_core and fd_ota over its well, same run (V) | ≤ 0.3 | −0.11 | −0.09 | −0.15 |
| wake_bound_time, the same from the bounding off states (µs) | ≤ 20 | 12.03 | 8.03 | 10.03 |
| wake_bound_forward_bias, the same runs (V) | ≤ 0.3 | 0.002 | 0.001 | 0.021 |

least_drift_code is missed and stands in signoff/pending. One of the five parts at tt lies 0.88 code from its least-drift code. The trim chooses an integer code that brings the output at 27 C to the target, while mismatch of Veb moves each part's least-drift code on its own, here from 17.54 to 18.05. The average over the parts, 0.17 code, is what a stale target moves, and least_drift_code_mean bounds it. With the target that was left from the schematic before sc_core was drawn, every part read about a code low (doc/failures/trim-stale-target.rst). doc/startup.rst gives the start-up runs, the long reset and the well figures.

Pin en powers the macro down at the next frame boundary and wakes it in three frames: the bias starts at once behind clamps that hold the summing nodes, the outputs, the OTA's common-mode control node, ve and vbd at vss, the clamps release after two frames, and the first frame starts one frame later (doc/power_down.rst, and the datasheet's section Power-down for the timing and the supply current over a duty cycle). The wake bench times the wake after 2 µs off, and the start-up bench times wakes from the off state with the floating nodes set to vdd and to vss as initial conditions. The off bench reads the supply current 1 ms after power-down. The specification's rows run with en high, and the new devices changed the order of the mismatch draws, so the figures of the mismatch samples moved (least_drift_code among them) while the nominal figures held to within a few µV. The fd_ota well capacitor that the bounding wakes called for moved well_forward_bias at tt from 0.171 to 0.185 V.

sc_core's own configuration (`signoff run signoff/sc_core.toml`, extracted) gave SIGNOFF PASS in the same run: trim_step 0.033, 0.064 and 0.019 of a step at tt, ss_cold and ff_hot (limit 0.5), and phase_coupling_balance 0.069 fF (limit 1 fF).

The datasheet target is 1.23220 V at 27 C and 3.3 V, with a step of +2.2695 mV a code, from `make datasheet-target` on revision 7c182fe at tt with sc_core extracted (least box drift of 22.1 ppm/C at code 17.71). It replaced 1.23439 V, which came from the schematic before sc_core was drawn. The vb1/vb2 mirror gives σ(I1/I2) = 0.11 % over 20 fixed-seed samples at tt (`make match`). Over 30 fixed-seed mismatch samples at tt the untrimmed output at mid code was 1.22835 V with σ = 0.77 mV on revision 2ff5783, before the OTA and its ADC load changed (`make spread`, doc/spread.rst), which needed codes 18 to 20 at ±3σ.

## Layout of sc_core

![sc_core layout](doc/sc_core_layout.png)

The plot is generated by layout/plot.py (`make layout-plot`) from the GDS that `make layout` writes. The array holds the 118 units of Cf and Ct in eight columns of 17 rows, each column one side's, p and n columns interleaved and mirrored about the vertical axis, with Cf in the central rows and a ring of 54 dummy units tied to vss. The summing nodes leave the top of the array on met4 and met5 straps to the single row of 30 transmission gates, whose PMOS sit in one nwell on vwell. The drive plates leave the bottom edge and reach the switch row around the array, so no drive-plate wire runs beside a summing-node wire. The block measures 62 099 µm².

`signoff run signoff/sc_core.toml` judges the drawn block alone: DRC in KLayout and Magic, LVS with netgen (196 devices), the capacitance-only extraction (3713 fF of wiring), the trim_step row and the project row phase_coupling_balance, which bounds the p–n difference of any phase or trim line's coupling into sump and sumn to 1 fF. The planted layout fault, tests/faults/phi2d_along_sump.patch, lays a φ2D spur under the sump bus, which DRC and LVS pass and phase_coupling_balance catches.

The planted circuit fault, tests/faults/divider_top_length.patch, gives the top resistor of vbe_gen's divider a length of 356 µm in place of 536 µm. The ve loop still holds mid at vcm, but ve then sits about a tenth of Veb low, and the project row centring of the vbe bench fails at every corner (−59.7, −69.1 and −44.9 mV at tt, ss_cold and ff_hot against ±25 mV, `signoff sim signoff/scbandgap.toml vbe` on a patched copy of revision e0432f3, schematic with sc_core extracted). The faults check of the clean-clone CI run on 9d15ec4 caught it as well.

The second circuit fault, tests/faults/mirror_leg_width.patch, gives the upper device of the vb2 leg of the vb1/vb2 mirror a width of 123 µm in place of 133 µm. The reference still works and the trim absorbs the shift, but the mirror ratio that the model takes from its diode run moves to 2.89 % at tt (`signoff sim signoff/scbandgap.toml model --corner tt` on a patched copy of revision bf82a7a, schematic with sc_core extracted), and the project row model_mirror (±0.3 %) fails. The logic fault, tests/faults/phi1d_fall_inclusive.patch, decodes φ1D with <= in place of <, so that it falls on the edge that raises φ2, and logic_bench reads 45 mismatches (`python3 benches/logic.py` on a patched copy of revision a91856a, RTL). The faults check of the clean-clone CI run on 9d15ec4 caught both.

The wake fault, tests/faults/wake_skips_bias_wait.patch, lets phase_gen go from off straight to running on the clock edge that sees en, so that the bias, the clamps and the analog reset all release together and the first frame starts while the bias is still starting. The outputs, released with the common-mode control node at vss, rise into the wells of their cascodes, and wake_forward_bias read 0.49 V at tt and 0.57 V at ff_hot (−0.001 V at ss_cold) in the faults check of the clean-clone CI run on 78d9906, which caught it and the other three faults of scbandgap.

## Model

model/scbandgap_model.py computes Vout(T, code) = G(T)·[w·Veb(T) + (Ctp/Cfp + Ctn/Cfn)·ΔVbe(T)] + Vinj. Veb(T) of Q1 follows the diode law, fitted to a dc run of ptat_bias, vbe_gen and vcm_gen from −40 to 125 C, and ΔVbe(T) = n·VT·ln(8·I1/I2) with the mirror ratio read in the same run. The capacitor ratios, the share w of Cf that sampled Veb and the summing-node capacitance come from ac runs of sc_core (extracted), G(T) = 1/(1 + 1/(Aβ)) from the OTA's large-signal gain to the output level, and Vinj from the charge that the φ1 switches leave as they open. benches/model.py runs those blocks at the corner's process, at 27 C and 3.3 V, and one whole-circuit run at mid code, 27 C and 3.3 V beside them, and prints model.error_mv for model_agreement. Run with --trimmed (bench model_trimmed), it runs the production trim on the whole circuit and the drift row's five temperatures at the corner's supply, and prints the largest difference from the model at the code found (row model_temperature). `make yield` draws 10,000 parts a corner with the σ of each term from 20 fixed-seed mismatch samples of the block runs, trims each with trim/production.py's own trim function, with every reading carrying the noise row's largest figure over the square root of the 256 frames averaged, and sweeps it in 5 C steps. It also prints each part's least-drift code against its trimmed code, found as the trim bench finds it.

## Trim

The production trim reads the output at 27 C and 3.3 V at mid code, computes code = 16 + round((target − Vmid)/step) from the datasheet's target and signed step, clamps it to 0 to 31, applies it and reads again. It then refines the code once with the step that the two readings give and reads a last time, and keeps whichever code read lies closest to the target. It refuses a missing, garbled, non-finite or implausible reading and a measured step of the wrong sign or more than 20 % from the datasheet's, and fails a part whose final error exceeds 0.25 %, including one that no code brings within it. A reading is the differential output at the falling edge of φ2, averaged over 256 frames (`python3 trim/production.py --help` and the datasheet's trim section define it). The target and the step are in trim/datasheet.toml, written by `make datasheet-target` from the typical design: the output at 27 C of the code of least box drift.

```
python3 trim/production.py --measure "TESTER-COMMAND {code}"
```

The measurement command is run with the code in place of `{code}` and must print one line `vout_v = X`. The exit status is 0 for a trimmed part, 1 for a part whose final error exceeds the limit (with the reason on stderr) and 2 for a refused trim.

## Running

Run the reference at the typical corner, mid code, and print its output:

```
make vref
```

Run the tests (pytest on the trim script and the bench measurements in the project's own Python environment, which the Makefile makes from requirements.txt, then the layout of sc_core and `signoff run` on each configuration in signoff/):

```
make test
```

CI runs .ci/run, which installs the system packages it uses, builds the phase generator from source and runs `make test`. Every make target that simulates first builds what it simulates (the phase generator, the layout of sc_core and the Python environment). `make test` takes FLOW_HOME from the environment or else /opt/orfs/flow, and stops with one line that names a missing tool, a PDK_ROOT that does not hold the sky130A kit, or a FLOW_HOME that does not hold OpenROAD-flow-scripts.

Runs outside CI, whose figures are recorded in doc/: `make yield` (the datasheet's "Model and trim yield" and doc/yield_drift.png), `make plots` (the datasheet's plots), `make crossings` (doc/crossings.rst), `make spread` (doc/spread.rst), `make ripple-isolation` and `make ripple-sweep` (the failure note "Output shift under supply ripple"), `make first-sample` (the first three φ2 samples after reset against the settled output, at each corner's drift temperatures), `make wake-bias` (doc/power_down.rst), `make cycling` (ten power-down and wake cycles in one run at tt, the datasheet's section Power-down), `make match`, `make diodes`, `make level-shifter` and `make datasheet-target`. The runs outside CI are configured in design/design.toml and design/crossings.toml, with their decks and scripts beside them. benches/ holds what CI runs, with the shared Python of the command benches in benches/lib. `make logic` runs phase_gen's testbench and reset test on the RTL (or on a netlist given as NETLIST=), and `make flow` runs the stock OpenROAD flow into build/flow, whose routed netlist is build/flow/results/sky130hd/phase_gen/base/6_final.v.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus shim (ivlng), Icarus Verilog 13, Python 3.11 (pytest, numpy, scipy and matplotlib, pinned in requirements.txt and installed by the Makefile into build/venv), GNU make, Magic, netgen and KLayout for the layout of sc_core, OpenROAD, Yosys with slang and OpenROAD-flow-scripts in $FLOW_HOME for the flow of phase_gen, the SKY130 PDK under $PDK_ROOT, and `signoff`, the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints with the report.

## Simulation time

The clean-clone run of .ci/run on revision e329c97, beside ../shared and with an empty HOME, took 2714 s of wall time on 8 cores (`/usr/bin/time -f "%e s wall" bash .ci/run`): the rows of scbandgap 2172 s and its faults 514 s. It ended in SIGNOFF PASS for sc_core and SIGNOFF OPEN for scbandgap, with the lock compared and passed for both and least_drift_code at 0.88 code as on 78d9906, and exit 0. That revision changed documents only since 3cc33bb, whose clean-clone run took 2071 s (rows 1622 s, faults 423 s). Both exceed the 30 minutes that CI aims at. The speed of this machine varies, by up to a factor of two over a day, and timings compare only when they are run back to back. The machine is busy throughout the rows, so their wall time follows the total CPU time of the runs. The faults come after the rows, and signoff gives each of the four faults of scbandgap two of its eight slots, so the wake fault runs two of its corners and then the third.

Power-down added to CI the wake bench (a production trim, a reference and one wake run of 29 µs a corner), two wake runs of 25 µs a corner in the start-up bench, the off bench and the wake fault, which reruns the wake bench at every corner. One wake run of 29.3 µs took 143 s of wall time on one thread at tt with the machine otherwise idle (wake bench on revision eae1b9d) and 151 s in the CI run on 78d9906. None of it was paid for by a shorter bench. Each row of the specification names the bench that prints its figure, so the trimmed benches (trim, line, ripple, settle, startup, current and noise) cannot share one production trim and each still runs its own. The project rows of the longest project benches (wake and model_trimmed) come first among the project rows instead, because signoff starts the benches in the order of their rows, and the two then run beside the start-up bench rather than after it. The clean-clone run on 78d9906, before that order, took 1809 s (rows 1449 s, faults 328 s). A run on 9477f9e with twelve slots for signoff, which gave each fault three, took 2042 s (rows 1780 s, faults 232 s). The default of eight slots was then restored, and the run on 3cc33bb took 1622 s for the rows and 423 s for the faults, so the machine's speed moved the times as much as the slots did, and the effect of the slots was not separated.

The longest benches are the start-up bench (24 whole-circuit runs: at each corner the trim's two readings, three start-up runs 40 µs after reset release, the 10 µs ramp 49 µs in all, two wakes of 25 µs and a reference), the ripple bench (39 runs at a 1.1 ns step) and the trim bench (105 runs). One whole-circuit run from the reset state to the third φ2 sample (`make vref` at tt in a fresh clone, the layout of sc_core included) took 38.6 s of CPU on one thread. Each whole-circuit deck runs exactly one transient, because the Icarus co-simulation cannot be restarted in one ngspice process. The trim, drift, line and start-up reference runs read the second φ2 after reset, which lies within 87 µV of the sixth at every corner and drift temperature, 0.007 % of the output and 4 % of a trim step (`make first-sample` on the circuit of revision 9d15ec4, design/first_sample.sp, schematic with sc_core extracted).

The off bench, one static transient of 1 ms, takes about 9 s of CPU a corner (`signoff sim signoff/scbandgap.toml off --corner tt` under `/usr/bin/time` on revision d4de74e, with the extraction of sc_core).

## Open items

Every part of the specification is built, every row of the specification is met, and so is every project row of power-down. signoff/pending holds one project row, least_drift_code, with its figure and reason (Results). Two stretch rows are missed and gate nothing: drift_stretch (25.6 ppm/C at ss_cold, 26.9 at ff_hot) and noise_estimate at ff_hot (428 µVrms). The pulse of about 0.33 ns that the routed netlist of phase_gen can put on pd at the release of reset (doc/failures/phase_gen-reset-multiplexer-pulse.rst) was not simulated into the analog top. CI exceeds its 30 minutes: 2714 s on e329c97, 2071 s on 3cc33bb, 1809 s on 78d9906 (Simulation time), and the power-down runs were not paid for by shorter benches. The temperature frame and the digital curvature correction of the plan are not built yet. Design failures met on the way are described in doc/failures/, and doc/design_review.rst holds the reviews of the plan, of the first build, of the signed-off build and of the plan for the modes.
