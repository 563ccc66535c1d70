Power-down of the analog top
============================

The analog top turns its bias off on pd and holds its floating nodes at vss on park. Both are 1.8 V inputs from the phase generator, and each reaches vdrv through a latch level shifter of its own (Xls_pd and Xls_park), like the phase and reset inputs, so neither draws static current. With pd high, ptat_bias pulls its mirror gate pg to vdd, which stops every mirror leg and with them the diode legs, the ve pull-up and loop amplifier of vbe_gen and the bias of fd_ota. The start-up leg draws nothing and is re-armed, vbe_gen clamps ve and vbd to vss, and vcm_gen opens its divider at the top, so that vcm falls to vss through the lower leg. With park high, fd_ota clamps its summing nodes, its outputs and its common-mode control node (cmc) to vss. sc_core is unchanged. While the macro is off the phase generator holds the reset phase state, φ1 and φ1D high, so the plates of Cf and Ct sit on vb1, vb2 and ve, and each summing node is shorted to its output.

.. list-table::
   :header-rows: 1

   * - pin of the analog top
     - level
     - high
   * - pd
     - 1.8 V
     - bias off, ve and vbd at vss, vcm divider open. Falls as soon as a wake begins.
   * - park
     - 1.8 V
     - sump, sumn, vrefp, vrefn and cmc at vss. Rises with pd, and at wake falls a fixed number of frames after pd (two frames, 4 µs, to start with).

At wake, reset stays high one frame after park falls, and the frames then start. The macro's own pin en and its synchronisation are the phase generator's, and the datasheet's section Power-down gives the timing, the wake-up rows and the supply current over a duty cycle.

Devices
-------

.. list-table::
   :header-rows: 1

   * - block
     - device
     - W/L (µm)
     - gate
     - function
   * - ptat_bias
     - XMPD_PG, pfet
     - 0.5/4
     - pdb
     - pulls pg to vdd. It is weak because its gate follows vdrv, which lags vdd on a fast ramp (2.2 µA at 2 V of lag against the kick's 55 µA at tt).
   * - ptat_bias
     - XMPD_NA, XMPD_SX, nfet
     - 0.5/1
     - pd
     - discharge na and sx, so that the kick fires at every wake
   * - ptat_bias
     - XMSU1 to XMSU4
     - unchanged
     - pd, was vss
     - the start-up pull-up chain is cut while off
   * - vbe_gen
     - XMPD_VE, XMPD_VBD, nfet
     - 1/1
     - pd
     - clamp ve and vbd, with 70 pA off at ff_hot against the 8 µA pull-up and the 3 µA dummy leg
   * - vcm_gen
     - XMPD, pfet
     - 80/1
     - pd
     - opens the divider at the top. Its 150 to 194 Ω move vcm by −0.37 to −0.66 mV.
   * - fd_ota
     - XMpark_inp, XMpark_inn, nfet
     - 0.5/1
     - park
     - clamp the summing nodes, small because their leakage (about 50 pA at ff_hot) and the park line's coupling land on sump and sumn
   * - fd_ota
     - XMpark_outp, XMpark_outn, nfet
     - 2/0.5
     - park
     - clamp the outputs with about 1 kΩ, which holds them under 0.3 V while the bias is up and park still high
   * - fd_ota
     - XMpark_cmc, nfet
     - 0.5/1
     - park
     - clamps cmc, small so that little charge reaches cmc at release
   * - fd_ota
     - XCref_a, MIM
     - 15.7/15.7
     - 
     - 0.5 pF from ref_a, the well of the reference cascode, to vbp, so that a step of vcp at a wake cannot pull ref_a below vbp (doc/failures/fd_ota-reference-well-at-wake.rst)
   * - scbandgap
     - Xls_pd, Xls_park
     - level_shifter
     - pd, park
     - 1.8 V to vdrv, outputs off and offb, clamp and clampb

The clamps sit in the fd_ota wrapper, where cmc is visible, so that fd_ota_core and fd_ota_cmfb keep their ports for the loop bench. The bias lines of fd_ota (vbp and vcp) get no clamp. Each rises to vdd on its own diode leg once the bias is off, and the folding sources then stay slightly on, which keeps the folding nodes near vdd through any sleep. A pull-up on vbp let them fall to vss instead, with a hazard at wake (doc/failures/fd_ota-park-bias-pull-up.rst).

Off state
---------

benches/off.sp switches the analog top off 1 µs into a transient that starts awake, in the reset phase state at mid code, and reads the mean vdd current over the last 100 µs of a 1 ms sleep. By then vdrv, vwell and vcm have long settled, but the folding sources of fd_ota still turn off with their bias line, so the current falls as about 16 pC/t: 0.68 µA 25 µs after power-down at tt, 0.17 µA at 90 µs and 33 nA at 400 µs. The charge of that tail is about 0.1 nC a sleep. The project row off_current holds the figure to 1 µA at tt, and off_current_corners prints it at every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - off current after 1 ms (µA)
     - 0.0144
     - 0.0110
     - 0.0802

These come from ``signoff sim signoff/scbandgap.toml off --corner tt,ss_cold,ff_hot`` on revision 881d60a, with every block as its schematic and sc_core as its capacitance-only extraction.

Every node of the changed blocks was read at the end of the same runs. None is left without a defined level:

.. list-table::
   :header-rows: 1

   * - nodes
     - level at the end (tt, ss_cold, ff_hot)
     - held by
   * - sump, sumn, vrefp, vrefn, cmc, ve, vbd, mid, na, sx
     - within 10 µV of vss
     - the clamps, directly or through a closed switch
   * - vcm and the trim plates on it
     - 31 µV, 29 µV, 0.23 mV
     - the lower leg of the divider
   * - pg, pc
     - vdd
     - XMPD_PG
   * - vb1, vb2 and the Cf and Ct plates on them
     - 0.01 to 0.57 V
     - Q1 and Q2, emitter to the clamped ve
   * - iota, iloop, vcn, ne, x
     - 0.00 to 0.69 V, falling
     - their own nmos diodes
   * - vbp, vcp, pa, pb
     - 2.1 to 3.4 V, rising
     - their own pmos diode legs
   * - folding nodes, ref_a, ref_c
     - 2.9 to 3.5 V
     - the folding sources, slightly on
   * - stacked nodes of the ptat_bias mirrors and start-up chain (x1, y1, xa and the like)
     - up to 0.31 V (tt) and 0.49 V (ss_cold) above vdd, vdd at ff_hot
     - their well junctions. Channel charge pumps them up when pg rises, and leakage brings them back.
   * - ea, eb, sb
     - −0.15 V (tt), −0.28 V (ss_cold), 0 V (ff_hot)
     - the source junctions of XMNA and XMNB. The fall of na couples them below vss, and leakage brings them back.

The last two rows are internal nodes between devices that are off, without a path for current. They start from their working levels at every wake.

Awake
-----

With pd and park at vss the specification's rows keep their figures. The figures below compare revision 0f0ddfc, before power-down, with the circuit of revision 1cbe620 (the vref, vbe and loop runs on 4b28d17, which changes only comments), each from ``signoff sim signoff/scbandgap.toml BENCH --corner tt`` (schematic, sc_core extracted).

.. list-table::
   :header-rows: 1

   * - figure at tt
     - 0f0ddfc
     - 1cbe620
   * - vref: output at mid code (V)
     - 1.228285
     - 1.228285
   * - vref: supply current (µA)
     - 281.679
     - 281.677
   * - bias: bias_startup (%)
     - 0.00056
     - 0.00056
   * - vbe: ve_recovery, veb1_sample (µV)
     - −10.36, −35.20
     - −10.29, −35.18
   * - vbe: dvbe_phi1, dvbe_phi2 (µV)
     - −5.72, −0.061
     - −5.71, −0.063
   * - vbe: centring (mV)
     - 5.531
     - 5.533
   * - loop: φ1, φ2, common-mode and ve margins (deg)
     - 75.57, 107.06, 91.38, 61.56
     - 75.57, 107.05, 91.38, 61.56
   * - switch: vcm_switch_ron (kΩ)
     - 1.241
     - 1.241
   * - startup: startup_1us, startup_10us, startup_long_reset (µs)
     - 7.84, 9.85, 1.83
     - 7.84, 9.85, 1.83
   * - startup: well_forward_bias (V)
     - 0.171
     - 0.170

The start-up figures before power-down are those of the clean-clone CI run on revision 9d15ec4 (README), whose circuit is that of 0f0ddfc. The new shifters and switches add no measurable supply current, and the divider's current falls by 2 nA. vcm sits 0.49 mV lower at tt (``signoff sim design/crossings.toml rails``).

Wake
----

design/wake_bias.sp (``make wake-bias``) holds two copies of the analog top with their ADC loads in the reset phase state at mid code, driven by sources. The long copy starts from the operating point with pd and park high, the state of a long sleep. The short copy starts awake and is off for 2 µs. Both wake at the same instant, and park falls 4 µs after pd. Each time runs from the fall of pd to the last entry into a band of 1 mV around the value at the end of a 40 µs run, or 0.1 % for the OTA's bias current. The diode estimate is Veb1 + 10.5·ΔVbe, the output that the diode nodes alone give at mid code.

.. list-table::
   :header-rows: 1

   * - time after pd falls (µs)
     - tt, long
     - tt, 2 µs off
     - ss_cold, long
     - ss_cold, 2 µs off
     - ff_hot, long
     - ff_hot, 2 µs off
   * - vb1
     - 14.9
     - 11.2
     - 17.6
     - 12.6
     - 12.4
     - 9.4
   * - vb2
     - 14.9
     - 11.2
     - 17.6
     - 12.6
     - 12.4
     - 9.4
   * - ve
     - 15.1
     - 12.0
     - 17.7
     - 13.1
     - 12.8
     - 10.5
   * - vcm
     - 14.9
     - 11.6
     - 17.6
     - 12.8
     - 12.6
     - 10.0
   * - diode estimate
     - 7.0
     - 8.5
     - 4.4
     - 7.8
     - 7.7
     - 8.2
   * - OTA bias current, 0.1 %
     - 18.1
     - 18.0
     - 18.8
     - 18.6
     - 17.2
     - 17.1
   * - vbp
     - 13.0
     - 12.9
     - 12.8
     - 12.6
     - 12.8
     - 12.6

These come from ``signoff sim design/design.toml wake_bias --corner tt,ss_cold,ff_hot`` on revision 55397e6 (schematic, sc_core extracted). With park held to the end of the run (``--at park_delay=100u``), the diode estimate takes 4.8 to 7.8 µs and the other times grow by up to 3.5 µs.

The absolute levels follow vcm, which rises from vss through the divider's 130 kΩ into about 12 pF with the ADC's capacitors, and ve follows it through its loop. The differential output depends on Veb1 and ΔVbe, which the diode estimate shows within 1 mV by 8.5 µs at every corner. The start-up kick at full supply overshoots the bias: at tt the OTA's bias current reaches 2.5 times its final value 1 µs after pd falls and is still 35 % high when park falls, then decays with a time constant near 2.3 µs, which sets its 0.1 % time. Over every run no PMOS terminal of fd_ota rises above its well (the largest excess is −0.03 V), and the summing nodes and outputs stay at least 2.0 V below vwell, so releasing the clamps two frames after pd injects nothing into the wells. Whether the first φ2 samples meet the wake-up target is for the whole-circuit wake runs with the phase generator.
