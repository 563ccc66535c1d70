settle: error 800 ns after the third phi2 rises, against the end of the same phi2 held by stopping clk

* KLU takes about a tenth off the run against Sparse 1.3, with the same output to 1 uV (vref at
* tt, back to back: 81.1 s against 91.5 s of analysis, 1.228227 V both). Only .noise needs Sparse.
.option klu

.param code=16
.include spice/scbandgap.spice
.include benches/macro.inc
.include benches/adc_load.inc
.include benches/frame.inc

* the clock stops in the low half of the period before phi2 would fall, so phi2 stays high for 3 us more
.param clk_stop=6.11u

Vdd vdd 0 {vdd}
.include benches/cm_init.inc
Vrst rst_src 0 pwl(0 0 300n 0 302n {vdd_logic})

.control
set num_threads=1
save v(vrefp) v(vrefn) v(phi2) v(vccd)
tran 1n 9.12u 0 3.1n

let half = 0.5*v(vccd)[0]
let vd = v(vrefp)-v(vrefn)
meas tran t_rise when v(phi2)=$&half rise=3
let t_800 = t_rise+800n
let t_end = 9.11u
meas tran v_800 find vd at=$&t_800
meas tran v_end find vd at=$&t_end
meas tran phi2_end find v(phi2) at=$&t_end

* the 800 ns point must come before the clock stops, and phi2 must still be high at the end
if t_800 < 6.1u and phi2_end > half and v_end > 0
  let error_pct = abs(v_800-v_end)/v_end*100
  echo "error_pct = $&error_pct"
else
  echo "settle bench failed: phi2 was not held or the 800 ns point is after the clock stop"
end
.endc
.end
