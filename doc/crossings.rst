Crossings of the operating ranges
=================================

Each block's shortest bench was run once at the crossings of the specification's ranges that the three sign-off corners do not reach, by `make crossings` (`signoff sim design/crossings.toml` with the benches bias, loop, ota_gain, level_shifter, switch and rails at the four corners below). The run used revision d9fa4d1, with every block as its schematic except sc_core, which was extracted from its layout. The crossings are not part of CI.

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
     - 88.9
     - 82.1
     - 89.2
     - 86.8
   * - fd_ota, φ1 phase margin (deg)
     - ≥ 60
     - 89.0
     - 89.5
     - 92.9
     - 88.7
   * - fd_ota, φ2 phase margin (deg)
     - ≥ 60
     - 90.8
     - 91.7
     - 94.9
     - 90.5
   * - fd_ota, common-mode phase margin (deg)
     - ≥ 45
     - 86.8
     - 88.3
     - 87.3
     - 87.8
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

Every figure is within its bound. In the run on revision 2ff5783 the OTA's gain at ff_hot_lv was 79.7 dB, and it is now 82.1 dB with wider PMOS cascodes and longer NMOS cascodes (failure note "Cascodes in triode at ff, 125 C and 3.0 V"). In that run the loop bench also stopped at ss_cold_hv, because the OTA's φ2 operating point did not converge in the one deck that held both loops. The bench now runs them as two decks (failure note "Loop bench operating point with sc_core extracted").
