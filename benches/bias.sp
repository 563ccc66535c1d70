ptat bias start-up on a slow supply ramp

* ramp copy, 0 V to vdd in 1 ms
Vdr vdr 0 pwl(0 0 1m {vdd})
Vcr vcr 0 pwl(0 0 1m {vdd/2})
Rcr vcr cmr 200k
XBR vdr 0 b1r b2r bdr er otar loopr 0 vdr ptat_bias
Vmr b1r q1r 0
XGR vdr 0 q1r b2r bdr er cmr loopr 0 vbe_gen
XOR otar otar 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* reference copy, stepped in 1 us and held
Vds vds 0 pwl(0 0 1u {vdd})
Vcs vcs 0 pwl(0 0 1u {vdd/2})
Rcs vcs cms 200k
XBS vds 0 b1s b2s bds es otas loops 0 vds ptat_bias
Vms b1s q1s 0
XGS vds 0 q1s b2s bds es cms loops 0 vbe_gen
XOS otas otas 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
set num_threads=1
save i(vmr) i(vms)
tran 100n 1.012m 0 1u

* a failed measure keeps its old value, so start from impossible ones
let iramp = -1
let iref = -1
meas tran iramp find i(vmr) at=1.01m
meas tran iref find i(vms) at=1.01m

* the reference must sit near 4 ln(8) kt/(q r), the vb1 output being four times the core
let iexp = 4*1.380649e-23*($temp+273.15)/1.602177e-19*ln(8)/13.5e3
let ok = 1
if iramp < -0.5
  let ok = 0
end
if iref < -0.5
  let ok = 0
end
if abs(iref) < 0.5*iexp
  let ok = 0
end
if abs(iref) > 2*iexp
  let ok = 0
end

if ok = 1
  let startup_error_pct = abs(abs(iramp)-abs(iref))/abs(iref)*100
  let i_ramp_ua = iramp*1e6
  let i_ref_ua = iref*1e6
  echo "startup_error_pct = $&startup_error_pct"
  echo "i_ramp_ua = $&i_ramp_ua"
  echo "i_ref_ua = $&i_ref_ua"
else
  echo "bias bench failed: reference not in its working state or a measure failed"
end
.endc
.end
