rails: vcm_gen level and current, supply_filter drop and corners

Vdd vdd 0 dc {vdd} ac 1
Vdd_vcm vdd_vcm 0 dc {vdd} ac 1
Xvcm vdd_vcm 0 vcm 0 vcm_gen
Xfilter vdd 0 vwell vdrv supply_filter

* mean load of the nine shifters on vdrv, and well leakage
Idrv vdrv 0 2.6u
Iwell vwell 0 1n

.control
set num_threads=1
save v(vdd) v(vdd_vcm) v(vcm) v(vwell) v(vdrv) i(vdd_vcm)
let ok = 1

op
let vcm_error_mv = 1e3*(v(vcm)-v(vdd_vcm)/2)
let drop_vdrv_mv = 1e3*(v(vdd)-v(vdrv))
let drop_vwell_mv = 1e3*(v(vdd)-v(vwell))
let idd_vcm_ua = -1e6*i(vdd_vcm)
if abs(vcm_error_mv) > 100 or drop_vdrv_mv < 0 or drop_vdrv_mv > 500
  let ok = 0
end
set vcm_error = "$&vcm_error_mv"
set drop_vdrv = "$&drop_vdrv_mv"
set drop_vwell = "$&drop_vwell_mv"
set idd_vcm = "$&idd_vcm_ua"

* corners of the rails' response to vdd, and of vcm's
ac dec 50 1k 100meg
let hdrv = db(v(vdrv))
let hwell = db(v(vwell))
let hvcm = db(v(vcm)/0.5)
let f_vdrv = -1
let f_vwell = -1
let f_vcm = -1
meas ac f_vdrv when hdrv=-3 fall=1
meas ac f_vwell when hwell=-3 fall=1
meas ac f_vcm when hvcm=-3 fall=1
if f_vdrv < 0 or f_vwell < 0 or f_vcm < 0
  let ok = 0
end

if ok = 1
  let f_vdrv_khz = f_vdrv/1e3
  let f_vwell_khz = f_vwell/1e3
  let f_vcm_khz = f_vcm/1e3
  echo "vcm_error_mv = $vcm_error"
  echo "drop_vdrv_mv = $drop_vdrv"
  echo "drop_vwell_mv = $drop_vwell"
  echo "idd_vcm_ua = $idd_vcm"
  echo "f_vdrv_khz = $&f_vdrv_khz"
  echo "f_vwell_khz = $&f_vwell_khz"
  echo "f_vcm_khz = $&f_vcm_khz"
else
  echo "error: rails out of their working range or a corner not found"
end
.endc
.end
