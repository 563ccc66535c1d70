Crossings of the operating ranges
=================================

Each block's shortest bench was run once at the crossings of the specification's ranges that the three sign-off corners do not reach, by `make crossings` (`signoff sim design/crossings.toml` with the benches bias, loop, ota_gain, level_shifter, switch and rails at the four corners below). The run used revision 2ff5783, with every block as its schematic except sc_core, which was extracted from its layout. The crossings are not part of CI.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - resistors and capacitors
     - temperature
     - vdd
   * - ss_cold_hv
     - ss
     - high
     - −40 C
     - 3.6 V
   * - ff_hot_lv
     - ff
     - low
     - 125 C
     - 3.0 V
   * - ss_rc_low
     - ss
     - low
     - −40 C
     - 3.0 V
   * - ff_rc_high
     - ff
     - high
     - 125 C
     - 3.6 V

Results
-------

.. list-table::
   :header-rows: 1

   * - block, figure
     - bound
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_low
     - ff_rc_high
   * - ptat_bias, bias_startup (%)
     - ≤ 1
     - 0.0009
     - 0.00004
     - 0.0014
     - 0.0008
   * - ptat_bias, vb1 leg current (µA)
     -
     - 10.96
     - 23.67
     - 14.59
     - 17.72
   * - fd_ota, DC gain at the φ2 output levels (dB)
     - ≥ 80
     - 85.7
     - 79.7
     - 85.8
     - 84.2
   * - fd_ota, φ1 phase margin (deg)
     - ≥ 60
     - 91.5
     - 92.6
     - 96.7
     - 91.0
   * - fd_ota, φ2 phase margin (deg)
     - ≥ 60
     - 91.9
     - 92.8
     - 96.1
     - 91.5
   * - fd_ota, common-mode phase margin (deg)
     - ≥ 45
     - 88.3
     - 89.5
     - 88.5
     - 89.4
   * - vbe_gen, ve loop phase margin (deg)
     - ≥ 45
     - 65.1
     - 57.0
     - 64.1
     - 59.0
   * - sc_core, R_on of the vcm switch (kΩ)
     - ≤ 20
     - 0.97
     - 1.54
     - 2.34
     - 1.08
   * - level_shifter, worst delay (ns)
     -
     - 1.95
     - 1.89
     - 2.25
     - 1.61
   * - level_shifter, output skew (ns)
     -
     - 0.05
     - 0.11
     - 0.18
     - 0.003
   * - supply_filter, vdrv corner (kHz)
     -
     - 773
     - 1176
     - 1307
     - 695
   * - supply_filter, vdrv drop at the shifters' mean current (mV)
     -
     - 16.3
     - 13.6
     - 12.3
     - 18.2
   * - vcm_gen, filter corner (kHz)
     -
     - 116
     - 168
     - 196
     - 99

Open cases
----------

One case is not met, and it stands in signoff/pending.

The OTA's open-loop gain at ff, 125 C and 3.0 V is 79.7 dB against the 80 dB that the settling budget takes for a finite-gain error under 1 mV (benches/ota_gain.sp). The margin of the cascodes there is the one described in the failure note "Cascodes in triode at ff, 125 C and 3.0 V". The error that the gain leaves is common to the trim, so it is trimmed out at 27 C, and the drift rows at ff_hot include it.

In the run on revision 2ff5783 the loop bench stopped at ss_cold_hv after the ve loop, because the OTA's φ2 operating point did not converge in the one deck that held both loops. The bench now runs them as two decks (failure note "Loop bench operating point with sc_core extracted"), and the OTA's figures at ss_cold_hv in the table come from `signoff sim design/crossings.toml loop --corner ss_cold_hv` on that version.
