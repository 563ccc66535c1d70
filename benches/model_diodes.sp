model_diodes: Veb of Q1, delta-Vbe and the vb1/vb2 mirror ratio against temperature, for the model

Vdd vdd 0 {vdd}

* the diode pair as it runs in the reference, with its own bias and vcm; vi1 and vi2 read the mirror
XB vdd 0 mb1 mb2 vbd ve iota iloop 0 vdd ptat_bias
Vi1 mb1 vb1 0
Vi2 mb2 vb2 0
XG vdd 0 vb1 vb2 vbd ve vcm iloop 0 vbe_gen
Xvcm vdd 0 vcm 0 vcm_gen
XMO iota iota 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ sink for iota in place of fd_ota's input diode (w=8 l=2), near its voltage; the diode legs have their own mirror legs, so it sets no diode current

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vb1) v(vb2) v(ve) v(vcm) i(vi1) i(vi2)

* 5 C steps over the whole range
dc temp -40 125 5
let veb1 = v(vb1)-v(ve)
let dvbe = v(vb1)-v(vb2)
let mirror = i(vi1)/i(vi2)
let centre = (v(vb1)+v(ve))/2-v(vcm)
wrdata model_diodes.csv veb1 dvbe mirror centre

* a core stuck at zero current gives no delta-vbe
let tk = vector(34)*5-40+273.15
let dvbe_ideal = 1.380649e-23*tk/1.602177e-19*ln(8)
let worst = vecmax(abs(dvbe/dvbe_ideal-1))
let points = length(veb1)
if worst < 0.2 and points = 34
  echo "points = $&points"
else
  echo "error: diode pair not in its working state or sweep incomplete"
end
.endc
.end
