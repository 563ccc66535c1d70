diode pair characterisation over temperature
Vdd vdd 0 {vdd}
Vcms vcms 0 {vdd/2}
Rcm vcms vcm 200k
XB vdd 0 vb1 vb2 vbd ve iota iloop 0 vdd ptat_bias
XG vdd 0 vb1 vb2 vbd ve vcm iloop 0 vbe_gen
XMO iota iota 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
set num_threads=1
let ok = 1

* supply current at the corner temperature
op
let x = -i(vdd)*1e6
set idd_ua = $&x

* output at 27 c, the gain is applied after the sweep
dc temp 27 27 1
let x = v(vb1)-v(ve)
set veb27 = $&x
let x = v(vb1)-v(vb2)
set dvbe27 = $&x

* five temperatures of the drift rows
dc temp -40 125 41.25
let tc = vector(5)*41.25-40
let veb1 = v(vb1)-v(ve)
let dvbe = v(vb1)-v(vb2)
let cen = (v(vb1)+v(ve))/2-v(vcm)

* a core stuck at zero current gives no delta-vbe, so check it against kt/q ln(8)
let dvbe_ideal = 1.380649e-23*(tc+273.15)/1.602177e-19*ln(8)
let k = 0
while k < 5
  if abs(dvbe[k]/dvbe_ideal[k]-1) > 0.2
    let ok = 0
  end
  let k = k+1
end

* minimum-drift gain, coarse scan then fine
let gbest = 0
let sbest = 1
let g = 6
while g < 16
  let vo = veb1+g*dvbe
  let s = vecmax(vo)-vecmin(vo)
  if s < sbest
    let sbest = s
    let gbest = g
  end
  let g = g+0.01
end
let g = gbest-0.01
let glast = gbest+0.01
while g < glast
  let vo = veb1+g*dvbe
  let s = vecmax(vo)-vecmin(vo)
  if s < sbest
    let sbest = s
    let gbest = g
  end
  let g = g+0.0001
end
if gbest < 6.5
  let ok = 0
end
if gbest > 15.5
  let ok = 0
end

let vout27 = $veb27+gbest*$dvbe27
let idd = $idd_ua
let spread_ppm = sbest/(vout27*165)*1e6

if ok = 1
  let x = veb1*1e3
  let y = x[0]
  echo "veb1_m40c_mv = $&y"
  let y = x[1]
  echo "veb1_1c_mv = $&y"
  let y = x[2]
  echo "veb1_43c_mv = $&y"
  let y = x[3]
  echo "veb1_84c_mv = $&y"
  let y = x[4]
  echo "veb1_125c_mv = $&y"
  let x = dvbe*1e3
  let y = x[0]
  echo "dvbe_m40c_mv = $&y"
  let y = x[1]
  echo "dvbe_1c_mv = $&y"
  let y = x[2]
  echo "dvbe_43c_mv = $&y"
  let y = x[3]
  echo "dvbe_84c_mv = $&y"
  let y = x[4]
  echo "dvbe_125c_mv = $&y"
  let x = cen*1e3
  let y = x[0]
  echo "centring_m40c_mv = $&y"
  let y = x[1]
  echo "centring_1c_mv = $&y"
  let y = x[2]
  echo "centring_43c_mv = $&y"
  let y = x[3]
  echo "centring_84c_mv = $&y"
  let y = x[4]
  echo "centring_125c_mv = $&y"
  echo "g_opt = $&gbest"
  echo "vout_27c_v = $&vout27"
  echo "spread_ppm_per_c = $&spread_ppm"
  echo "idd_ua = $&idd"
else
  echo "diode characterisation failed: core not in its working state or no minimum found"
end
.endc
.end
