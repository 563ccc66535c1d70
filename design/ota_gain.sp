ota_gain: open-loop differential dc gain of fd_ota with its outputs at the phi2 levels, vcm +- 0.63 V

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

* Servos hold the outputs at vcm +- 0.63 V through 1e15 H, so the loops are closed at dc and open
* at every analysed frequency. The common-mode servo reaches the control node xdut.cmc by name.
* The 1 F capacitors put the servo side of each input at ac ground.
.param vod=1.26
Bsp sp 0 v = v(vcm) + 0.05*tanh(20*({vod}-v(outp)+v(outn)))
Bsn sn 0 v = v(vcm) - 0.05*tanh(20*({vod}-v(outp)+v(outn)))
Bcm cm 0 v = v(iota) + 0.3*tanh(20*((v(outp)+v(outn))/2-v(vcm)))
Lsp sp inp_dc 1e15
Lsn sn inn_dc 1e15
Lcm cm xdut.cmc 1e15
Cinp inp_dc 0 1
Cinn inn_dc 0 1

* differential test signal of 1 V
Vinp inp inp_dc dc 0 ac 0.5
Vinn inn inn_dc dc 0 ac 0.5 180

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(inp) v(inn)
let ok = 1

* the outputs must sit at the phi2 levels, or the gain belongs to another working point
op
let vd = v(outp)-v(outn)
let vc = (v(outp)+v(outn))/2-v(vcm)
let vi = v(inp)-v(inn)
if abs(vd-1.26) > 0.005 or abs(vc) > 0.005 or abs(vi) > 0.04
  let ok = 0
  echo "error: working point off, outputs $&vd V apart, common mode $&vc V from vcm"
end

* the gain must be flat over the decade below 1 Hz, or a pole sits too low to read dc
ac dec 10 0.1 1
let gain = db(v(outp)-v(outn))
let gain_low = gain[0]
let gain_high = gain[length(gain)-1]
if abs(gain_low-gain_high) > 0.05
  let ok = 0
  echo "error: gain not flat below 1 Hz, $&gain_low dB against $&gain_high dB"
end

if ok = 1
  echo "gain_db = $&gain_low"
end
.endc
.end
