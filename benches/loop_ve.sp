loop_ve: phase margin of the ve loop in phi1d and phi2d

* sc_core is the load of the diode nodes, reached through its ports only, so that the extracted
* array replaces it once drawn. The trim sits at mid code.

* loop gain from the vcm input. mid/vcm is L/(1+L) because the amplifier
* sees only mid - vcm, so L = H/(1-H) without opening the loop inside vbe_gen.

Vve_dd ve_dd 0 {vdd}
Vve_sum ve_sum 0 {vdd/2}

* In both phases the summing nodes and outputs are held at vcm, as the ota holds them, so each
* diode node sees its own sc_core capacitors to ac ground.

* phi1d: cfn on ve, cfp and ctp on vb1, ctn on vb2
Vve_cm1 ve_cms1 0 dc {vdd/2} ac 1
Rve_cm1 ve_cms1 ve_cm1 200k
XVE_B1 ve_dd 0 ve_b11 ve_b21 ve_bd1 ve_e1 ve_ota1 ve_loop1 0 ve_dd ptat_bias
XVE_G1 ve_dd 0 ve_b11 ve_b21 ve_bd1 ve_e1 ve_cm1 ve_loop1 0 vbe_gen
XVE_O1 ve_ota1 ve_ota1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XVE_C1 0 ve_dd ve_b11 ve_b21 ve_e1 ve_sum ve_sum ve_sum ve_sum ve_sum
+ ve_dd 0 ve_dd 0 0 ve_dd
+ 0 ve_dd 0 ve_dd 0 ve_dd 0 ve_dd ve_dd 0 sc_core

* phi2d: ctn on vb1, ctp on vb2, ve unloaded
Vve_cm2 ve_cms2 0 dc {vdd/2} ac 1
Rve_cm2 ve_cms2 ve_cm2 200k
XVE_B2 ve_dd 0 ve_b12 ve_b22 ve_bd2 ve_e2 ve_ota2 ve_loop2 0 ve_dd ptat_bias
XVE_G2 ve_dd 0 ve_b12 ve_b22 ve_bd2 ve_e2 ve_cm2 ve_loop2 0 vbe_gen
XVE_O2 ve_ota2 ve_ota2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XVE_C2 0 ve_dd ve_b12 ve_b22 ve_e2 ve_sum ve_sum ve_sum ve_sum ve_sum
+ 0 ve_dd 0 ve_dd ve_dd 0
+ 0 ve_dd 0 ve_dd 0 ve_dd 0 ve_dd ve_dd 0 sc_core

* Cfn takes ct*dvbe from ve at every phi1d, so the sink runs about 0.3 uA below its dc value. These
* sources draw that average from ve in both phases, at the dvbe of the working point.
Bve_sc1 ve_e1 0 i = 10.5e-12*(v(ve_b11)-v(ve_b21))*500e3
Bve_sc2 ve_e2 0 i = 10.5e-12*(v(ve_b12)-v(ve_b22))*500e3

.control
set num_threads=1

let ve_ok = 1

* working point, the core running and the loop in regulation
op
let ve_dvbe_ideal = 1.380649e-23*($temp+273.15)/1.602177e-19*ln(8)
let ve_d1 = v(ve_b11)-v(ve_b21)
let ve_d2 = v(ve_b12)-v(ve_b22)
let ve_c1 = v(xve_g1.mid)-v(ve_cm1)
let ve_c2 = v(xve_g2.mid)-v(ve_cm2)
if abs(ve_d1/ve_dvbe_ideal-1) > 0.2
  let ve_ok = 0
end
if abs(ve_d2/ve_dvbe_ideal-1) > 0.2
  let ve_ok = 0
end
if abs(ve_c1) > 0.05
  let ve_ok = 0
end
if abs(ve_c2) > 0.05
  let ve_ok = 0
end

ac dec 50 1k 1g
let ve_h1 = v(xve_g1.mid)/v(ve_cm1)
let ve_h2 = v(xve_g2.mid)/v(ve_cm2)
let ve_l1 = ve_h1/(1-ve_h1)
let ve_l2 = ve_h2/(1-ve_h2)
let ve_m1 = db(ve_l1)
let ve_m2 = db(ve_l2)
let ve_p1 = 180+180/pi*cph(ve_l1)
let ve_p2 = 180+180/pi*cph(ve_l2)
if ve_m1[0] < 20
  let ve_ok = 0
end
if ve_m2[0] < 20
  let ve_ok = 0
end

* a failed measure keeps its old value, so start from impossible ones
let ve_fu1 = -1
let ve_fu2 = -1
let ve_pm1 = -999
let ve_pm2 = -999
meas ac ve_fu1 when ve_m1=0 fall=1
meas ac ve_fu2 when ve_m2=0 fall=1
meas ac ve_pm1 find ve_p1 when ve_m1=0 fall=1
meas ac ve_pm2 find ve_p2 when ve_m2=0 fall=1
if ve_fu1 < 0
  let ve_ok = 0
end
if ve_fu2 < 0
  let ve_ok = 0
end
if ve_pm1 < -900
  let ve_ok = 0
end
if ve_pm2 < -900
  let ve_ok = 0
end

if ve_ok = 1
  let ve_pm = ve_pm1
  if ve_pm2 < ve_pm1
    let ve_pm = ve_pm2
  end
  let ve_ugf1 = ve_fu1/1e6
  let ve_ugf2 = ve_fu2/1e6
  echo "ve_pm_deg = $&ve_pm"
  echo "ve_pm_phi1_deg = $&ve_pm1"
  echo "ve_pm_phi2_deg = $&ve_pm2"
  echo "ve_ugf_phi1_mhz = $&ve_ugf1"
  echo "ve_ugf_phi2_mhz = $&ve_ugf2"
else
  echo "ve loop bench failed: working point or measure not valid"
end
.endc
.end
