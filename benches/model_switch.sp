model_switch: charge that the phi1 summing-node switches leave on sump and sumn as they open, for the model

* sc_core in phi1 with its outputs held at vcm, as the auto-zeroed ota holds them. The summing
* nodes follow the outputs through the closed switches and float once phi1 opens.
.param vmid = {vdd/2}
Vr_vdd r_vdd 0 {vdd}
Rr_well r_vdd vwell 50


Vr_vb1 r_vb1 0 {vmid + 0.3}
Rr_vb1 r_vb1 vb1 50
Vr_vb2 r_vb2 0 {vmid + 0.25}
Rr_vb2 r_vb2 vb2 50
Vr_ve r_ve 0 {vmid - 0.35}
Rr_ve r_ve ve 50
Vr_vcm r_vcm 0 {vmid}
Rr_vcm r_vcm vcm 50
Vr_outp r_outp 0 {vmid}
Rr_outp r_outp outp 50
Vr_outn r_outn 0 {vmid}
Rr_outn r_outn outn 50

* phase lines in phi1 and phi1d; phi1 opens at 20 ns with a 1 ns edge
Vr_p1 r_p1 0 pwl(0 {vdd} 20n {vdd} 21n 0)
Rr_p1 r_p1 p1 50
Vr_p1b r_p1b 0 pwl(0 0 20n 0 21n {vdd})
Rr_p1b r_p1b p1b 50
Vr_p1d r_p1d 0 {vdd}
Rr_p1d r_p1d p1d 50
Vr_p1db r_p1db 0 0
Rr_p1db r_p1db p1db 50
Vr_p2d r_p2d 0 0
Rr_p2d r_p2d p2d 50
Vr_p2db r_p2db 0 {vdd}
Rr_p2db r_p2db p2db 50

* trim lines at mid code
Vr_t0 r_t0 0 0
Rr_t0 r_t0 t0 50
Vr_t0b r_t0b 0 {vdd}
Rr_t0b r_t0b t0b 50
Vr_t1 r_t1 0 0
Rr_t1 r_t1 t1 50
Vr_t1b r_t1b 0 {vdd}
Rr_t1b r_t1b t1b 50
Vr_t2 r_t2 0 0
Rr_t2 r_t2 t2 50
Vr_t2b r_t2b 0 {vdd}
Rr_t2b r_t2b t2b 50
Vr_t3 r_t3 0 0
Rr_t3 r_t3 t3 50
Vr_t3b r_t3b 0 {vdd}
Rr_t3b r_t3b t3b 50
Vr_t4 r_t4 0 {vdd}
Rr_t4 r_t4 t4 50
Vr_t4b r_t4b 0 0
Rr_t4b r_t4b t4b 50

Xdut 0 vwell vb1 vb2 ve vcm sump sumn outp outn p1 p1b p1d p1db p2d p2db
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b sc_core

.control
set num_threads=1
option numdgt=10
save v(sump) v(sumn)
tran 0.1n 80n 0 0.1n
meas tran vp_before find v(sump) at=19n
meas tran vn_before find v(sumn) at=19n
meas tran vp_after find v(sump) at=79n
meas tran vn_after find v(sumn) at=79n
let step_p_uv = (vp_after-vp_before)*1e6
let step_n_uv = (vn_after-vn_before)*1e6
if abs(vp_before-@vr_vdd[dc]/2) < 0.01 and abs(vn_before-@vr_vdd[dc]/2) < 0.01 and abs(step_p_uv) < 1e5
  echo "step_p_uv = $&step_p_uv"
  echo "step_n_uv = $&step_n_uv"
else
  echo "error: summing nodes not at vcm before phi1 opens, or a step beyond 100 mV"
end
.endc
.end
