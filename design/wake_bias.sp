wake_bias: settling of the bias, the diode nodes, vcm and the ota's bias after pd falls

* Two copies of the analog top with the phases held in reset, each with its adc load. The long copy
* starts from the operating point with pd and park high, the state of a long sleep. The short copy
* starts awake, in reset, and is off for 2 us. Both wake at 3 us, and park falls park_delay later. A
* park_delay past the end of the run keeps the clamps on, so that the bias is seen alone.
.param code=16
.param t_wake=3u
.param park_delay=4u
.param t_end=43u
.include spice/scbandgap.spice
.include benches/adc_load.inc

Vdd vdd 0 {vdd}
Vccd vccd 0 {vdd_logic}

* reset phase state and mid code, common to both copies
Rphi1 vccd phi1 1k
Rphi1d vccd phi1d 1k
Rreset vccd reset 1k
Rphi2 phi2 0 1k
Rphi2d phi2d 0 1k
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
Rt4 vccd trim4 1k

* power-down and parking, 2 ns edges through 50 ohm
Vpd_long pd_long_src 0 pwl(0 {vdd_logic} {t_wake} {vdd_logic} {t_wake+2n} 0)
Vpark_long park_long_src 0 pwl(0 {vdd_logic} {t_wake+park_delay} {vdd_logic} {t_wake+park_delay+2n} 0)
Vpd_short pd_short_src 0 pwl(0 0 1u 0 {1u+2n} {vdd_logic} {t_wake} {vdd_logic} {t_wake+2n} 0)
Vpark_short park_short_src 0 pwl(0 0 1u 0 {1u+2n} {vdd_logic} {t_wake+park_delay} {vdd_logic} {t_wake+park_delay+2n} 0)
Rpd_long pd_long_src pd_long 50
Rpark_long park_long_src park_long 50
Rpd_short pd_short_src pd_short 50
Rpark_short park_short_src park_short 50

Xlong vdd 0 vccd phi1 phi1d phi2 phi2d reset pd_long park_long trim0 trim1 trim2 trim3 trim4
+ outp_long outn_long vcm_long scbandgap
Xadc_long vdd 0 vccd phi1 phi2 outp_long outn_long vcm_long adc_load
Xshort vdd 0 vccd phi1 phi1d phi2 phi2d reset pd_short park_short trim0 trim1 trim2 trim3 trim4
+ outp_short outn_short vcm_short scbandgap
Xadc_short vdd 0 vccd phi1 phi2 outp_short outn_short vcm_short adc_load

.csparam t_wake={t_wake}
.csparam t_end={t_end}
.csparam t_check={t_end-5u}
.csparam supply={vdd}

.control
set num_threads=1
save v(xlong.vb1) v(xlong.vb2) v(xlong.ve) v(vcm_long) v(xlong.off) v(xlong.vwell)
save v(xshort.vb1) v(xshort.vb2) v(xshort.ve) v(vcm_short) v(xshort.off) v(xshort.vwell)
save @m.xlong.xota.xcore.xmbias_in.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xshort.xota.xcore.xmbias_in.msky130_fd_pr__nfet_g5v0d10v5[id]
save v(xlong.sump) v(xlong.sumn) v(outp_long) v(outn_long) v(xshort.sump) v(xshort.sumn) v(outp_short) v(outn_short)
save v(xlong.xota.xcore.vbp) v(xlong.xota.xcore.vcp) v(xlong.xota.xcore.fold_p) v(xlong.xota.xcore.fold_n)
save v(xshort.xota.xcore.vbp) v(xshort.xota.xcore.vcp) v(xshort.xota.xcore.fold_p) v(xshort.xota.xcore.fold_n)
tran 10n $&t_end 0 50n

* Veb1 + 10.5 dVbe is the output that the diode nodes alone give at mid code
let long_vb1 = v(xlong.vb1)
let long_vb2 = v(xlong.vb2)
let long_ve = v(xlong.ve)
let long_vcm = v(vcm_long)
let long_vbp = v(xlong.xota.xcore.vbp)
let long_diodes = v(xlong.vb1)-v(xlong.ve)+10.5*(v(xlong.vb1)-v(xlong.vb2))
let long_iota = @m.xlong.xota.xcore.xmbias_in.msky130_fd_pr__nfet_g5v0d10v5[id]
let short_vb1 = v(xshort.vb1)
let short_vb2 = v(xshort.vb2)
let short_ve = v(xshort.ve)
let short_vcm = v(vcm_short)
let short_vbp = v(xshort.xota.xcore.vbp)
let short_diodes = v(xshort.vb1)-v(xshort.ve)+10.5*(v(xshort.vb1)-v(xshort.vb2))
let short_iota = @m.xshort.xota.xcore.xmbias_in.msky130_fd_pr__nfet_g5v0d10v5[id]

* each copy must start in its own state: the long one off, the short one running
let ok = 1
if v(xlong.off)[0] < 0.9*supply or long_vcm[0] > 0.01 or v(xshort.off)[0] > 0.1 or short_vcm[0] < 0.4*supply
  let ok = 0
  echo "error: a copy did not start in its state"
end

* Each time runs from the fall of pd to the last entry into the band around the value at the end
* of the run: 1 mV, or 0.1 % for the bias current. A signal that still moves by a fifth of its band
* over the last 5 us has no final value and fails the run.
set volts = ( long_vb1 long_vb2 long_ve long_vcm long_vbp long_diodes short_vb1 short_vb2 short_ve short_vcm short_vbp short_diodes )
set currents = ( long_iota short_iota )
foreach name $volts $currents
  let wave = $name
  let final = wave[length(wave)-1]
  let band = 1m
  if abs(final) < 1m
    let band = 1m*abs(final)
  end

  * a failed measure keeps its old value, so start from impossible ones
  let t_in = -1
  let at_check = 99
  let at_wake = 99
  meas tran at_check find wave at=$&t_check
  meas tran at_wake find wave at=$&t_wake
  let outside = abs(wave-final)-band
  meas tran t_in when outside=0 cross=last from=$&t_wake

  if abs(at_check-final) > 0.2*band or at_wake > 98
    let ok = 0
    echo "error: $name still moves at the end of the run"
  end
  if t_in < 0
    if abs(at_wake-final) < band
      let t_in = t_wake
    else
      let ok = 0
      echo "error: $name never enters its band"
    end
  end
  if ok = 1
    let settle_us = (t_in-t_wake)*1e6
    echo {$name}_us = $&settle_us
  end
end

* largest forward bias at any instant: the ota's pmos terminals against their wells (vdd, and the
* folding node for each cascode), and the summing nodes and outputs against the sc_core switch well
foreach copy long short
  let ota = vecmax(v(x{$copy}.xota.xcore.vcp))-supply
  let next = vecmax(v(x{$copy}.xota.xcore.fold_p))-supply
  let ota = 0.5*(ota+next+abs(ota-next))
  let next = vecmax(v(x{$copy}.xota.xcore.fold_n))-supply
  let ota = 0.5*(ota+next+abs(ota-next))
  let next = vecmax(v(outp_{$copy})-v(x{$copy}.xota.xcore.fold_p))
  let ota = 0.5*(ota+next+abs(ota-next))
  let next = vecmax(v(outn_{$copy})-v(x{$copy}.xota.xcore.fold_n))
  let ota = 0.5*(ota+next+abs(ota-next))

  let core = vecmax(v(x{$copy}.sump)-v(x{$copy}.vwell))
  let next = vecmax(v(x{$copy}.sumn)-v(x{$copy}.vwell))
  let core = 0.5*(core+next+abs(core-next))
  let next = vecmax(v(outp_{$copy})-v(x{$copy}.vwell))
  let core = 0.5*(core+next+abs(core-next))
  let next = vecmax(v(outn_{$copy})-v(x{$copy}.vwell))
  let core = 0.5*(core+next+abs(core-next))

  if ok = 1
    echo {$copy}_ota_well_v = $&ota
    echo {$copy}_core_well_v = $&core
  end
end

if ok = 0
  echo "wake_bias failed: see the errors above"
end
.endc
.end
