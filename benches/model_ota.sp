model_ota: large-signal dc gain of fd_ota from vcm to the phi2 output levels, for the model

* bias, diodes and vcm from their own blocks, so that the tail follows the resistor corner
Vdd vdd 0 {vdd}
Xbias vdd 0 vb1 vb2 vbd ve iota iloop 0 vdd ptat_bias
Xdiodes vdd 0 vb1 vb2 vbd ve vcm iloop 0 vbe_gen
Xvcm vdd 0 vcm 0 vcm_gen

* the amplifier in phi2, whose switched common-mode feedback is open at dc
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Xdut vdd 0 inp inn outp outn vcm iota p2b p2 p2 p2b 0 0 0 fd_ota
Cw_outp outp 0 60f
Cw_outn outn 0 60f

* Servos hold the differential output at vod and the common mode at vcm, as in the ota_gain bench.
* The input difference that they need is what the summing nodes carry in phi2.
.param vod=0
Bsp inp 0 v = v(vcm) + 0.05*tanh(20*({vod}-v(outp)+v(outn)))
Bsn inn 0 v = v(vcm) - 0.05*tanh(20*({vod}-v(outp)+v(outn)))
Bcm cm 0 v = v(iota) + 0.3*tanh(20*((v(outp)+v(outn))/2-v(vcm)))
Lcm cm xdut.cmc 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* output at vcm, then at the output level of the reference, every 15 C
alterparam vod=0
reset
dc temp -40 125 15
let vin_zero = v(inp)-v(inn)
let vod_zero = v(outp)-v(outn)
set zero = $curplot
alterparam vod=1.234
reset
dc temp -40 125 15
let vin_full = v(inp)-v(inn)
let vod_full = v(outp)-v(outn)
let vin_zero = {$zero}.vin_zero
let vod_zero = {$zero}.vod_zero
let gain = (vod_full-vod_zero)/(vin_full-vin_zero)
wrdata model_ota.csv gain

let points = length(gain)
let worst = vecmax(abs(vod_full-1.234))+vecmax(abs(vod_zero))
if worst < 0.01 and points = 12 and vecmin(gain) > 100
  echo "points = $&points"
else
  echo "error: working point off, the servos did not hold the outputs"
end
.endc
.end
