vref: differential output at the end of a phi2 and the mean supply current since the first, trim code from param code

* KLU takes about a tenth off the run against Sparse 1.3, with the same output to 1 uV (vref at
* tt, back to back: 81.1 s against 91.5 s of analysis, 1.228227 V both). Only .noise needs Sparse.
.option klu

.param code=16
* the function rows take the third phi2 after reset; a command bench may take the second
.param sample=3
.csparam sample={sample}
.csparam t_stop={0.6u+2u*sample}
.include spice/scbandgap.spice
.include benches/macro.inc
.include benches/adc_load.inc
.include benches/frame.inc

Vdd vdd 0 {vdd}
.include benches/cm_init.inc
Vrst rst_src 0 pwl(0 0 300n 0 302n {vdd_logic})

.control
set num_threads=1
save v(vrefp) v(vrefn) v(phi2) v(vccd) i(vdd)
tran 1n $&t_stop 0 3.1n

let half = 0.5*v(vccd)[0]
let vd = v(vrefp)-v(vrefn)
meas tran t_first when v(phi2)=$&half fall=1
meas tran t_sample when v(phi2)=$&half fall=$&sample
meas tran vout find vd at=$&t_sample
meas tran idd avg i(vdd) from=$&t_first to=$&t_sample

* the source current is negative as it flows into the circuit
if vout > 0 and idd < 0 and sample > 1
  let idd_ua = -idd*1e6
  echo "vout_mid_v = $&vout"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
