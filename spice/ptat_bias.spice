.subckt ptat_bias vdd vss vb1 vb2 vbd ve iota iloop pd pdb

* delta-vbe core, 1 and 8 units
XQA vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB5 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB6 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB7 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB8 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XRP sb eb vss sky130_fd_pr__res_high_po w=1.41 l=58 $ 13.5k, 4 uA from vt ln(8)
XMNA na na ea vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=10 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ weak inversion, low vgs and offset
XMNB pc na sb vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=10 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ weak inversion, low vgs and offset

* core mirror
XMPA xa pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMPCA na pc xa vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPB xb pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMPCB pg pc xb vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XRC pg pc vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 0.45 V from mirror to cascode gates

* vb1 and vb2 pair, two devices in series for area
XMP1A x1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=133 l=10 as=38.57 ad=38.57 ps=266.58 pd=266.58 $ 16 uA, sigma(i1/i2) near 0.11%
XMP1B y1 pg x1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=133 l=20 as=38.57 ad=38.57 ps=266.58 pd=266.58
XMPC1 vb1 pc y1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMP2A x2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=133 l=10 as=38.57 ad=38.57 ps=266.58 pd=266.58 $ 16 uA, sigma(i1/i2) near 0.11%
XMP2B y2 pg x2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=133 l=20 as=38.57 ad=38.57 ps=266.58 pd=266.58
XMPC2 vb2 pc y2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* The pair is most of the load on pg. Larger devices slow the core, which then
* takes longer than the supply start-up rows allow to settle after power-up.

* vbd, ve, iota and iloop outputs
XMPD yd pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=5 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XMPCD vbd pc yd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=1 as=2.175 ad=2.175 ps=15.58 pd=15.58
XMPE ye pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPCE ve pc ye vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMPO yo pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMPCO iota pc yo vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPL yl pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMPCL iloop pc yl vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* start-up, off once na rises
* The pull-up chain takes its gates from pd rather than vss, so that it draws nothing in power-down.
XMSU1 su1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 0.4 uA standing pull-up
XMSU2 su2 pd su1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 0.4 uA standing pull-up
XMSU3 su3 pd su2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 0.4 uA standing pull-up
XMSU4 sx pd su3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 0.4 uA standing pull-up
XMSS sx na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS1 pg sx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ kick size, little overshoot

* power-down
* na and sx are discharged while off, so that the kick fires again at every wake.
* The pg pull-up is kept weak: its gate follows vdrv, which lags vdd on a fast supply ramp, and
* the kick must win while it conducts.
XMPD_PG pg pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak, about 2 uA against the kick's 50 uA with 2 V of lag
XMPD_NA na pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ long, 50 pA off at ff and 125 C against the 4 uA core
XMPD_SX sx pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ sx sits low while running, so its leakage is harmless

Cw_pg pg vss 50f $ wire estimate
Cw_pc pc vss 50f $ wire estimate
Cw_na na vss 20f $ wire estimate
Cw_sx sx vss 5f $ wire estimate
.ends
