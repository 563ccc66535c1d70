ripple: output as the adc switch starts to open at the end of the third phi2, with a square ripple on vdd

* KLU takes about a tenth off the run against Sparse 1.3, with the same output to 1 uV (vref at
* tt, back to back: 81.1 s against 91.5 s of analysis, 1.228227 V both). Only .noise needs Sparse.
.option klu

.param code=16
.param ripple_amp=0.1
.param ripple_delay=0
.include spice/scbandgap.spice
.include benches/macro.inc
.include benches/adc_load.inc
.include benches/frame.inc

* 10 MHz square ripple with 1 ns edges, first rising edge at ripple_delay
Vdd vdd 0 pulse({vdd-ripple_amp/2} {vdd+ripple_amp/2} {ripple_delay} 1n 1n 49n 100n)
.include benches/cm_init.inc
Vrst rst_src 0 pwl(0 0 300n 0 302n {vdd_logic})

.control
set num_threads=1
save v(vrefp) v(vrefn) v(xadc.sample) v(vdd_adc)
tran 1n 6.6u 0 1.1n

* the switch's own injection moves the output as its gate falls, so the output is read as the gate leaves the rail
let vstart = 0.95*v(vdd_adc)[0]
let vd = v(vrefp)-v(vrefn)
meas tran t_open when v(xadc.sample)=$&vstart fall=3
meas tran vout find vd at=$&t_open
if vout > 0
  echo "ripple_vout_v = $&vout"
end
.endc
.end
