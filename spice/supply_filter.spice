.subckt supply_filter vdd vss vwell vdrv

* Switch wells on a filtered rail. On vdd their drain and source junctions couple supply ripple
* into the plates and the summing nodes, unequally on the two sides.
XRwell vdd vwell vss sky130_fd_pr__res_high_po w=0.35 l=536 $ 500 kohm, the wells draw only leakage
XCwell vwell vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pf, corner at 160 khz

* driver rail of the sc_core level shifters
XRdrv vdd vdrv vss sky130_fd_pr__res_high_po w=1 l=36 $ 12 kohm, 30 mV at the shifters' 2.6 uA mean
XCdrv1 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 13 pf reservoir, 50 mV per 0.66 pC edge, corner near 1 mhz
XCdrv2 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv3 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv4 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv5 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv6 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv7 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

Cw_vwell vwell vss 20f $ wire estimate
Cw_vdrv vdrv vss 40f $ wire estimate
.ends
