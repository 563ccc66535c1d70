.subckt level_shifter vdd vccd vss in out outb

* input inverter
XMN0 inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ long, low leakage at ff and 125 C
XMP0 inb in vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, low leakage at ff and 125 C

* latch
XMN1 xb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ overpowers the pmos at ss, -40 C, 1.6 V gate drive, 3.6 V supply
XMN2 x inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ overpowers the pmos at ss, -40 C, 1.6 V gate drive, 3.6 V supply
XMP1 xb x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak, so the latch flips
XMP2 x xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak, so the latch flips

* skew trim
XMN3 xn x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP3 xn x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ low threshold delays the fast latch edge and advances the slow one
XMN4 xbn xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP4 xbn xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ low threshold delays the fast latch edge and advances the slow one

* output drivers
XMN5 out xn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ edges under 3 ns into 300 fF at tt
XMP5 out xn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ edges under 3 ns into 300 fF at tt
XMN6 outb xbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ edges under 3 ns into 300 fF at tt
XMP6 outb xbn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ edges under 3 ns into 300 fF at tt

Cw_inb inb vss 1f $ wire estimate
Cw_x x vss 2f $ wire estimate
Cw_xb xb vss 2f $ wire estimate
Cw_xn xn vss 2f $ wire estimate
Cw_xbn xbn vss 2f $ wire estimate

.ends
