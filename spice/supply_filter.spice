.subckt supply_filter vdd vss vwell vdrv

* Switch wells on a filtered rail. On vdd their drain and source junctions couple supply ripple
* into the plates and the summing nodes, unequally on the two sides.
XRwell vdd vwell vss sky130_fd_pr__res_high_po w=0.35 l=536 $ 500 kohm, the wells draw only leakage
XCwell vwell vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pf, corner at 160 khz

* driver rail of the sc_core level shifters
XRdrv vdd vdrv vss sky130_fd_pr__res_high_po w=1 l=16.5 $ 5.6 kohm, corner near 1 mhz with the reservoir
XCdrv1 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 29 pf, a phase edge takes up to 1.2 pc with the shifters' own crowbar at ff_hot
XCdrv2 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv3 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv4 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv5 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv6 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv7 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv8 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv9 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv10 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv11 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv12 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv13 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv14 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv15 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdrv16 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

Cw_vwell vwell vss 20f $ wire estimate
Cw_vdrv vdrv vss 40f $ wire estimate
.ends
