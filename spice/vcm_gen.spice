.subckt vcm_gen vdd vss vcm pd

* divider, four equal segments a leg, opened at the top in power-down
XMPD top pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ 170 ohm, vcm 0.5 mV below the plain divider; l=1 keeps it at 40 pA off at ff and 125 C
XRU1 top vu1 vss sky130_fd_pr__res_high_po w=0.35 l=70 $ 2 x 260 kohm keeps it near 6 uA
XRU2 vu1 vu2 vss sky130_fd_pr__res_high_po w=0.35 l=70
XRU3 vu2 vu3 vss sky130_fd_pr__res_high_po w=0.35 l=70
XRU4 vu3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=70
XRL1 vcm vl1 vss sky130_fd_pr__res_high_po w=0.35 l=70
XRL2 vl1 vl2 vss sky130_fd_pr__res_high_po w=0.35 l=70
XRL3 vl2 vl3 vss sky130_fd_pr__res_high_po w=0.35 l=70
XRL4 vl3 vss vss sky130_fd_pr__res_high_po w=0.35 l=70

* filter, 8 pf on 130 kohm thevenin gives about 1 us
XCF1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

Cw_vcm vcm vss 60f $ wire estimate, vcm runs to every block
.ends vcm_gen
