off: supply current of the analog top in power-down, trim at mid code

* The trapezoidal rule rings by about 2 uA a step on the current of the capacitors that hang on vdd
* once the steps grow long, which swamps the figure, so this deck integrates with gear.
.option method=gear

.include spice/scbandgap.spice

Vdd vdd 0 {vdd}
Vccd vccd 0 {vdd_logic}

* reset phase state, as phase_gen holds it while off
Rphi1 vccd phi1 1k
Rphi1d vccd phi1d 1k
Rreset vccd reset 1k
Rphi2 phi2 0 1k
Rphi2d phi2d 0 1k

* The macro starts awake and is switched off 1 us in, not from an operating point with pd high,
* because a failed operating point silently becomes a transient one and leaves the latches between states.
Vdown down_src 0 pwl(0 0 1u 0 1.002u {vdd_logic})
Rpd down_src pd 1k
Rpark down_src park 1k

* mid code 16
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
Rt4 vccd trim4 1k

Xdut vdd 0 vccd phi1 phi1d phi2 phi2d reset pd park trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcm scbandgap

.control
set num_threads=1
save i(vdd) v(vdd) v(vcm) v(xdut.off) v(xdut.clamp) v(vrefp)

* The folding sources of fd_ota turn off with their bias line, which rises to vdd on its own diode leg
* only slowly, so the current keeps falling as about 16 pC/t (0.7 uA 25 us after power-down at tt).
* The run is a sleep of 1 ms, and the current is taken over its last 100 us.
tran 10n 1m 0 20u

* a failed measure keeps its old value, so start from impossible ones
let idd = 1
let vdd_end = -1
let off_end = -1
let clamp_end = -1
let vcm_end = 99
let out_end = 99
meas tran idd avg i(vdd) from=0.9m to=1m
meas tran vdd_end find v(vdd) at=1m
meas tran off_end find v(xdut.off) at=1m
meas tran clamp_end find v(xdut.clamp) at=1m
meas tran vcm_end find v(vcm) at=1m
meas tran out_end find v(vrefp) at=1m

* the source current is negative as it flows into the circuit
let ok = 1
if idd > 0 or vdd_end < 0
  let ok = 0
end
if off_end < 0.95*vdd_end or clamp_end < 0.95*vdd_end
  let ok = 0
end
if vcm_end > 0.01 or out_end > 0.01
  let ok = 0
end

if ok = 1
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "off bench failed: the macro did not reach its off state or a measure failed"
end
.endc
.end
