startup: phi2 samples to 30 us after vdd ramps from 0 V, reset released as vdd passes 3.0 V

* KLU takes about a tenth off the run against Sparse 1.3, with the same output to 1 uV (vref at
* tt, back to back: 81.1 s against 91.5 s of analysis, 1.228227 V both). Only .noise needs Sparse.
.option klu

.param code=16
.param ramp=1u
.param t_release={ramp*3.0/vdd}
.include spice/scbandgap.spice
.include benches/macro.inc
.include benches/adc_load.inc
.include benches/frame.inc

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd_logic})
Vrelease release 0 {t_release}

.control
set num_threads=1
save v(vrefp) v(vrefn) v(phi2) v(vccd) v(release)
tran 1n 30u 0 3.1n

let half = 0.5*v(vccd)[0]
let vd = v(vrefp)-v(vrefn)
let t_release = v(release)[0]
echo "t_release_s = $&t_release"

* every phi2 that ends before 30 us
let count = floor((30u-t_release-1.9u)/2u)+1
let k = 1
while k <= count
  meas tran t_k when v(phi2)=$&half fall=$&k
  meas tran v_k find vd at=$&t_k
  echo "sample_t_s = $&t_k"
  echo "sample_v_v = $&v_k"
  let k = k+1
end
.endc
.end
