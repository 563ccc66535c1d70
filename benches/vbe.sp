vbe: diode nodes of the running reference against their dc values in the reset state

.param code=16
.include spice/scbandgap.spice
.include benches/macro.inc
.include benches/adc_load.inc
.include benches/frame.inc

Vdd vdd 0 {vdd}
.include benches/cm_init.inc
Vrst rst_src 0 pwl(0 0 300n 0 302n {vdd_logic})

.control
set num_threads=1
save v(phi1) v(phi2) v(vccd) v(xmacro.xcore.vb1) v(xmacro.xcore.vb2) v(xmacro.xcore.ve) v(vcm)
tran 1n 6.3u 0 3.1n

let half = 0.5*v(vccd)[0]
let vb1 = v(xmacro.xcore.vb1)
let vb2 = v(xmacro.xcore.vb2)
let ve = v(xmacro.xcore.ve)
let dvbe = vb1-vb2
let veb1 = vb1-ve
let centre = (vb1+ve)/2-v(vcm)

* The reset state at time 0 is the dc state, with every diode at its bias current. The ve loop holds
* ve against vcm, which the switching also moves, so ve is taken against vcm.
let ve_vcm = ve-v(vcm)
let ve_dc = ve_vcm[0]
let veb1_dc = veb1[0]
let dvbe_dc = dvbe[0]

* the last instants of phi1 and phi2, where the summing nodes and the adc sample
meas tran t_phi1 when v(phi1)=$&half fall=3
meas tran t_phi2 when v(phi2)=$&half fall=3
let t_end1 = t_phi1-1n
let t_end2 = t_phi2-1n
meas tran ve_end1 find ve_vcm at=$&t_end1
meas tran veb1_end1 find veb1 at=$&t_end1
meas tran centre_end1 find centre at=$&t_end1
meas tran dvbe_end1 find dvbe at=$&t_end1
meas tran dvbe_end2 find dvbe at=$&t_end2

if t_phi2 > t_phi1
  let ve_error_uv = (ve_end1-ve_dc)*1e6
  let veb1_error_uv = (veb1_end1-veb1_dc)*1e6
  let centre_mv = centre_end1*1e3
  let dvbe_dc_mv = dvbe_dc*1e3
  let dvbe_phi1_error_uv = (dvbe_end1-dvbe_dc)*1e6
  let dvbe_phi2_error_uv = (dvbe_end2-dvbe_dc)*1e6
  echo "ve_error_uv = $&ve_error_uv"
  echo "veb1_error_uv = $&veb1_error_uv"
  echo "centre_mv = $&centre_mv"
  echo "dvbe_dc_mv = $&dvbe_dc_mv"
  echo "dvbe_phi1_error_uv = $&dvbe_phi1_error_uv"
  echo "dvbe_phi2_error_uv = $&dvbe_phi2_error_uv"
end
.endc
.end
