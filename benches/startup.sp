startup: phi2 samples after reset release or after a wake, from a vdd ramp, a reset held at the operating point or the off state

* KLU takes about a tenth off the run against Sparse 1.3, with the same output to 1 uV (vref at
* tt, back to back: 81.1 s against 91.5 s of analysis, 1.228227 V both). Only .noise needs Sparse.
.option klu

.param code=16
.param ramp=1u
.param vdd_start=0
.param t_release={ramp*3.0/vdd}
.csparam t_release={t_release}

* samples are taken from t_from, reset release unless a wake run sets it to the en edge
.param t_from={t_release}
.param run_after=40u
.csparam t_from={t_from}
.csparam t_stop={t_from+run_after}
.include spice/scbandgap.spice
.include benches/macro.inc
.include benches/adc_load.inc
.include benches/frame.inc

* The adc beside the reference shares its supply, so its switches' wells ramp with vdd. Held at full
* supply while vdd is still below a threshold, their junctions' leakage alone set the outputs up to
* 0.39 V above the lagging vwell at ss_cold (doc/failures/scbandgap-well-bias-at-power-up.rst).
.param adc_start={vdd_start}
.param adc_ramp={ramp}

* vdd_start at vdd holds the supply steady, so that the operating point is a reset held from long before
Vdd vdd 0 pwl(0 {vdd_start} {ramp} {vdd})
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd_logic})

.control
set num_threads=1
save v(vrefp) v(vrefn) v(phi2) v(vccd)
tran 1n $&t_stop 0 3.1n

let half = 0.5*v(vccd)[0]
let vd = v(vrefp)-v(vrefn)
echo "t_release_s = $&t_release"

* every phi2 that ends after t_from, counted on the saved waveform first because a failed meas keeps its old value
let n = length(time)
let high = (v(phi2) gt half)*(time gt t_from)
let falls = high[0,n-2]-high[1,n-1]
let count = floor(mean(falls gt 0.5)*(n-1)+0.5)
echo "samples = $&count"
let k = 1
while k <= count
  meas tran t_k when v(phi2)=$&half fall=$&k td=$&t_from
  meas tran v_k find vd at=$&t_k
  echo "sample_t_s = $&t_k"
  echo "sample_v_v = $&v_k"
  let k = k+1
end
.endc
.end
