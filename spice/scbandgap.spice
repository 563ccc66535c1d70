.subckt scbandgap vdd vss vccd phi1 phi1d phi2 phi2d reset pd park trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcm

* filtered rails for the switch wells and the switch drivers
Xfilter vdd vss vwell vdrv supply_filter

* phases and reset to vdrv levels
Xls_p1 vdrv vccd vss phi1 p1 p1b level_shifter
Xls_p1d vdrv vccd vss phi1d p1d p1db level_shifter
Xls_p2 vdrv vccd vss phi2 p2 p2b level_shifter
Xls_p2d vdrv vccd vss phi2d p2d p2db level_shifter
Xls_rst vdrv vccd vss reset rst rstb level_shifter

* power-down and parking to vdrv levels
Xls_pd vdrv vccd vss pd off offb level_shifter
Xls_park vdrv vccd vss park clamp clampb level_shifter

* reset that has lasted, for the ota's common-mode clamp
XRrst rst rst_slow vss sky130_fd_pr__res_high_po w=0.35 l=536 $ 500 kohm, with the cap a 1 us delay that a bench's 300 ns reset never reaches
XCrst rst_slow vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pf

* trim bits to vdrv levels
Xls_t0 vdrv vccd vss trim0 t0 t0b level_shifter
Xls_t1 vdrv vccd vss trim1 t1 t1b level_shifter
Xls_t2 vdrv vccd vss trim2 t2 t2b level_shifter
Xls_t3 vdrv vccd vss trim3 t3 t3b level_shifter
Xls_t4 vdrv vccd vss trim4 t4 t4b level_shifter

* bias, diodes and common mode
Xbias vdd vss vb1 vb2 vbd ve iota iloop off offb ptat_bias
Xdiodes vdd vss vb1 vb2 vbd ve vcm iloop off vbe_gen
Xvcm vdd vss vcm off vcm_gen

* sump feeds back to vrefp, so it is the inverting input of that side
Xota vdd vss sumn sump vrefp vrefn vcm iota p1 p1b p2 p2b rst rst_slow clamp fd_ota
Xcore vss vwell vb1 vb2 ve vcm sump sumn vrefp vrefn p1 p1b p1d p1db p2d p2db
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b sc_core
Xroute vss sump sumn vrefp vrefn p1 p1b p2 p2b summing_route

* wire estimates between blocks
Cw_vb1 vb1 vss 40f
Cw_vb2 vb2 vss 40f
Cw_ve ve vss 40f
Cw_vrefp vrefp vss 60f
Cw_vrefn vrefn vss 60f
Cw_p1 p1 vss 20f
Cw_p1b p1b vss 20f
Cw_p1d p1d vss 30f
Cw_p1db p1db vss 30f
Cw_p2 p2 vss 20f
Cw_p2b p2b vss 20f
Cw_p2d p2d vss 30f
Cw_p2db p2db vss 30f
Cw_off off vss 40f
Cw_offb offb vss 10f
Cw_clamp clamp vss 20f
.ends scbandgap

* Summing-node route from sc_core to fd_ota, estimated until it is drawn. Assumed: sump and sumn on
* met4, 150 um long and 1 um wide, each between vss met4 shields at 1 um over a vss met3 plane, with
* the outputs and phase lines crossing under the plane and 5 um left unshielded at each pin.
.subckt summing_route vss sump sumn outp outn p1 p1b p2 p2b

* plane, fringe and shields
Cw_sump sump vss 50f
Cw_sumn sumn vss 50f

* unshielded ends, equal on both sides
Cc_sump_outp sump outp 0.2f
Cc_sump_outn sump outn 0.2f
Cc_sumn_outp sumn outp 0.2f
Cc_sumn_outn sumn outn 0.2f
Cc_sump_p1 sump p1 0.1f
Cc_sump_p1b sump p1b 0.1f
Cc_sump_p2 sump p2 0.1f
Cc_sump_p2b sump p2b 0.1f
Cc_sumn_p1 sumn p1 0.1f
Cc_sumn_p1b sumn p1b 0.1f
Cc_sumn_p2 sumn p2 0.1f
Cc_sumn_p2b sumn p2b 0.1f
.ends summing_route
