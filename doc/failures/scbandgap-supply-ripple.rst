Output shift under supply ripple
================================

With a 100 mV, 10 MHz square ripple on vdd, the trimmed output moved by up to 6.5 mV at ff_hot against a run without ripple (schematic simulation, ripple bench, whole circuit). Three changes were tried first: a 20 kΩ, 5 pF filtered supply for the ve loop amplifier, the sc_core switch wells on a rail filtered by 500 kΩ and 2 pF, and the fd_ota output cascodes in wells of their own. After them the clean-clone CI run gave 4.12, 3.70 and 4.33 mV at tt, ss_cold and ff_hot against the 2 mV row. These runs are not kept.

The cause is the unequal impedance of the diode nodes. During φ2 the output follows vb1 − vb2 through the closed loop with a gain of about Ct/Cf, and the charge held at the end of φ1 adds the same difference once more. Every supply edge kicks vb1, vb2 and ve by a common disturbance (the ptat_bias current sources, the switch gates and the OTA's input common mode, through Ct). Q2's emitter junction is 224 pnp units larger than Q1's, so vb2 carries about 3.2 pF more than vb1, and the two nodes take the same kick with different amplitude and decay. The difference lands on the output. The switch gates, driven to vdd by the level shifters, were the largest injection.

Two changes were made. The level shifters that drive sc_core run from vdrv, a rail taken from vdd through 5.6 kΩ of res_high_po and held by 29 pF of MIM capacitance (supply_filter), with a corner near 1 MHz. A MIM capacitor of 3.2 pF across Q1's junction, from vb1 to ve, gives vb1 and vb2 equal impedance. It is sized from the junction difference, which is 3.23, 3.35 and 3.03 pF at tt, ss_cold and ff_hot (schematic, a single-unit .ac run at each leg's current density, not kept), so it tracks the corners within 5 %. It goes to ve and not to vss, because the junction's other plate is the base. The same 3.2 pF from vb1 to vss overshot (+0.80 and −1.20 mV at the two phases below) and left a swing of 1.30 mV in vb1 − vb2, against 36 µV with the capacitor to ve. The bypass of the OTA's PMOS bias lines to vdd was not made, because the row is met without it.

Isolation runs
--------------

``make ripple-isolation`` runs the design as committed at revision de9d3f1, rebuilt from git, and the present design at tt, mid code, with the ripple's falling or rising edge 10 ns before the ADC switch opens. Each run puts one group of blocks on a clean supply while the rest sees the ripple. For the present design the drivers and wells groups feed their branch of supply_filter from the clean supply. The figures are output shifts in mV (schematic).

.. list-table::
   :header-rows: 1

   * - group on a clean supply
     - before, falling
     - before, rising
     - vdrv 12 kΩ, 13 pF, falling
     - vdrv 12 kΩ, 13 pF, rising
   * - none
     - −4.02
     - +3.09
     - −2.67
     - +2.16
   * - ptat_bias and vbe_gen
     - −3.05
     - +2.45
     - −1.86
     - +1.47
   * - vcm_gen
     - −3.78
     - +3.11
     - −2.46
     - +2.16
   * - fd_ota
     - −2.30
     - +1.77
     - −1.06
     - +0.71
   * - level shifters or vdrv
     - −2.70
     - +2.17
     - −2.66
     - +2.14
   * - switch wells
     - −3.99
     - +3.14
     - −2.66
     - +2.17

The runs of the middle design (first-cut vdrv filter of 12 kΩ and 13 pF) were made with the working copy before the diode-node capacitor and are not kept. With the capacitor added and the vdrv filter still at its first cut, scratch copies of the design gave −0.72 and +0.45 mV at the two phases, against +0.80 and −1.20 mV with the capacitor to vss and −1.77 and +1.34 mV with 1.2 pF to ve (not kept).

Driver rail
-----------

``signoff sim design/design.toml vdrv --corner C`` ramps vdd in 1 µs and reads vdrv over the third frame, with sc_core as its capacitance-only extraction and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - vdrv within 2 % of vdd after the ramp ends (µs)
     - 0.37
     - 0.49
     - 0.27
   * - mean drop below vdd (mV)
     - 8.6
     - 8.2
     - 9.3
   * - droop below the mean at a phase edge (mV)
     - 32.5
     - 25.2
     - 41.9
   * - auto-zero gate R_on with its nmos gate on vdrv, vcm ± 50 mV (kΩ)
     - 1.43
     - 3.09
     - 1.20

The first cut of 12 kΩ and 13 pF drooped by 59 mV at tt, and 7.5 kΩ with 22 pF by 55 mV at ff_hot, because a phase edge takes up to 1.2 pC with the shifters' own crowbar current.

Ripple bench
------------

``signoff sim signoff/scbandgap.toml ripple --corner C`` gives the worst shift over eight phases, in mV. The last row simulates sc_core as its capacitance-only extraction and the other blocks as schematics, the rows above it the schematic throughout.

.. list-table::
   :header-rows: 1

   * - design
     - tt
     - ss_cold
     - ff_hot
   * - before (CI run of de9d3f1)
     - 4.12
     - 3.70
     - 4.33
   * - diode-node capacitor, vdrv at 12 kΩ and 13 pF (not kept)
     - 1.05
     -
     -
   * - diode-node capacitor, vdrv at 5.6 kΩ and 29 pF
     - 0.99
     - 0.82
     - 1.09

At tt the worst phase is 25 ns after a falling edge (−0.99 mV), the last point of the grid on that edge. The 20-phase sweep of ``make ripple-sweep`` (shifts 5 ns apart against the grid) has not been run on this design yet, so it is still open whether the grid holds the worst phase. The isolation runs of the present design have not been repeated either.
