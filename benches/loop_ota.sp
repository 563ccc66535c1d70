loop_ota: phase margins of the ota in phi1, phi2 and its common-mode loop

* sc_core is the feedback network of every loop, reached through its ports only, so that the
* extracted array replaces it once drawn. The trim sits at mid code and vwell is tied to vdd.
* The ve loop runs in its own deck (loop_ve.sp): in one matrix with these copies, the phi2
* operating point did not converge with sc_core extracted.

.include spice/scbandgap.spice
.include benches/adc_load.inc

* supply
Vota_vdd ota_vdd 0 {vdd}
Vota_vccd ota_vccd 0 {vdd_logic}

* Each loop copy has its own bias, diodes and vcm, so that the tail follows the resistor corner and
* the drive plates see the diode nodes' own impedance in series with ct.
Xota_dm_bias ota_vdd 0 ota_dm_vb1 ota_dm_vb2 ota_dm_vbd ota_dm_ve ota_ibias_dm ota_dm_iloop 0 ota_vdd ptat_bias
Xota_dm_diodes ota_vdd 0 ota_dm_vb1 ota_dm_vb2 ota_dm_vbd ota_dm_ve ota_vcm_dm ota_dm_iloop 0 vbe_gen
Xota_dm_vcm ota_vdd 0 ota_vcm_dm 0 vcm_gen
Xota_cm_bias ota_vdd 0 ota_cm_vb1 ota_cm_vb2 ota_cm_vbd ota_cm_ve ota_ibias_cm ota_cm_iloop 0 ota_vdd ptat_bias
Xota_cm_diodes ota_vdd 0 ota_cm_vb1 ota_cm_vb2 ota_cm_vbd ota_cm_ve ota_vcm_cm ota_cm_iloop 0 vbe_gen
Xota_cm_vcm ota_vdd 0 ota_vcm_cm 0 vcm_gen

* phases held by dc gate levels, ota_phase is 1 in phi1 and 0 in phi2
* phi1d and phi2d are held like phi1 and phi2, and the adc's shifters take the 1.8 V phases.
Vota_phase ota_phase 0 1
Bota_p1 ota_p1 0 v = v(ota_phase)*v(ota_vdd)
Bota_p1b ota_p1b 0 v = (1-v(ota_phase))*v(ota_vdd)
Bota_p2 ota_p2 0 v = (1-v(ota_phase))*v(ota_vdd)
Bota_p2b ota_p2b 0 v = v(ota_phase)*v(ota_vdd)
Bota_phi1 ota_phi1 0 v = v(ota_phase)*v(ota_vccd)
Bota_phi2 ota_phi2 0 v = (1-v(ota_phase))*v(ota_vccd)
Bota_vodset ota_vodset 0 v = (1-v(ota_phase))*1.24

* trim at mid code 16, only t4 set
Vota_t4 ota_t4 0 {vdd}
Vota_t4b ota_t4b 0 0
Vota_tlow ota_tlow 0 0
Vota_tlowb ota_tlowb 0 {vdd}

* differential loops, the block opened at its outputs
Xota_dm ota_vdd 0 ota_dm_sumn ota_dm_sump ota_dm_outp ota_dm_outn ota_vcm_dm ota_ibias_dm ota_p1 ota_p1b ota_p2 ota_p2b 0 0 0 fd_ota
Vota_zp ota_dm_outp_x ota_dm_outp dc 0 ac 0
Vota_zn ota_dm_outn_x ota_dm_outn dc 0 ac 0 180
Iota_zp 0 ota_dm_outp_x dc 0 ac 0
Iota_zn 0 ota_dm_outn_x dc 0 ac 0 180
Xota_dm_core 0 ota_vdd ota_dm_vb1 ota_dm_vb2 ota_dm_ve ota_vcm_dm ota_dm_sump ota_dm_sumn ota_dm_outp_x ota_dm_outn_x
+ ota_p1 ota_p1b ota_p1 ota_p1b ota_p2 ota_p2b
+ ota_tlow ota_tlowb ota_tlow ota_tlowb ota_tlow ota_tlowb ota_tlow ota_tlowb ota_t4 ota_t4b sc_core
Xota_dm_adc ota_vdd 0 ota_vccd ota_phi1 ota_phi2 ota_dm_outp_x ota_dm_outn_x ota_vcm_dm adc_load
* top-level wire estimates
Cota_dm_wp ota_dm_outp_x 0 60f
Cota_dm_wn ota_dm_outn_x 0 60f
Xota_dm_route 0 ota_dm_sump ota_dm_sumn ota_dm_outp_x ota_dm_outn_x ota_p1 ota_p1b ota_p2 ota_p2b summing_route

* common-mode loop, the two halves of the block opened at their control node
Xota_cm_core ota_vdd 0 ota_cm_sumn ota_cm_sump ota_cm_outp ota_cm_outn ota_ibias_cm ota_cm_cmc fd_ota_core
Xota_cm_cmfb ota_vdd 0 ota_cm_outp ota_cm_outn ota_cm_cmc_fb ota_vcm_cm ota_ibias_cm ota_p1 ota_p1b ota_p2 ota_p2b 0 0 fd_ota_cmfb
Vota_zc ota_cm_cmc ota_cm_cmc_fb dc 0 ac 0
Iota_zc 0 ota_cm_cmc dc 0 ac 0
Xota_cm_net 0 ota_vdd ota_cm_vb1 ota_cm_vb2 ota_cm_ve ota_vcm_cm ota_cm_sump ota_cm_sumn ota_cm_outp ota_cm_outn
+ ota_p1 ota_p1b ota_p1 ota_p1b ota_p2 ota_p2b
+ ota_tlow ota_tlowb ota_tlow ota_tlowb ota_tlow ota_tlowb ota_tlow ota_tlowb ota_t4 ota_t4b sc_core
Xota_cm_adc ota_vdd 0 ota_vccd ota_phi1 ota_phi2 ota_cm_outp ota_cm_outn ota_vcm_cm adc_load
* top-level wire estimates
Cota_cm_wp ota_cm_outp 0 60f
Cota_cm_wn ota_cm_outn 0 60f
Xota_cm_route 0 ota_cm_sump ota_cm_sumn ota_cm_outp ota_cm_outn ota_p1 ota_p1b ota_p2 ota_p2b summing_route

* dc paths that charge and the switched cmfb give the real circuit
* Each servo reaches its node through 1e15 H, so it is open at every analysed frequency. In phi2 the
* differential servos put the outputs at vcm +- 0.62 V, the levels that they settle to. The common-mode
* servo of the whole block reaches its internal control node xota_dm.cmc by name. The tanh limits keep
* the operating point off a false solution with railed inputs, which an unlimited servo finds at ff_hot.
Bota_dm_sp ota_dm_sp 0 v = v(ota_vcm_dm) - 0.05*tanh(20*(v(ota_vodset)-v(ota_dm_outp)+v(ota_dm_outn)))
Bota_dm_sn ota_dm_sn 0 v = v(ota_vcm_dm) + 0.05*tanh(20*(v(ota_vodset)-v(ota_dm_outp)+v(ota_dm_outn)))
Bota_dm_cm ota_dm_cm 0 v = v(ota_ibias_dm) + 0.3*tanh(20*((v(ota_dm_outp)+v(ota_dm_outn))/2-v(ota_vcm_dm)))
Lota_dm_sp ota_dm_sp ota_dm_sump 1e15
Lota_dm_sn ota_dm_sn ota_dm_sumn 1e15
Lota_dm_cm ota_dm_cm xota_dm.cmc 1e15
Bota_cm_sp ota_cm_sp 0 v = v(ota_vcm_cm) - 0.05*tanh(20*(v(ota_vodset)-v(ota_cm_outp)+v(ota_cm_outn)))
Bota_cm_sn ota_cm_sn 0 v = v(ota_vcm_cm) + 0.05*tanh(20*(v(ota_vodset)-v(ota_cm_outp)+v(ota_cm_outn)))
Bota_cm_cm ota_cm_cm 0 v = v(ota_ibias_cm) + 0.3*tanh(20*((v(ota_cm_outp)+v(ota_cm_outn))/2-v(ota_vcm_cm)))
Lota_cm_sp ota_cm_sp ota_cm_sump 1e15
Lota_cm_sn ota_cm_sn ota_cm_sumn 1e15
Lota_cm_cm ota_cm_cm ota_cm_cmc 1e15

.control
set num_threads=1

* With the diode pairs in the matrix, the phi2 operating point fails true gmin stepping at ss_cold for
* some ota sizes. A gmin of 1e-10 S lets it converge and moves the tt margins by under 0.01 deg.
option gmin=1e-10

save v(ota_dm_outp) v(ota_dm_outn) v(ota_dm_outp_x) v(ota_dm_outn_x) v(ota_cm_outp) v(ota_cm_outn) v(ota_cm_cmc) v(ota_cm_cmc_fb) v(ota_vcm_dm) v(ota_vcm_cm) v(ota_dm_vb1) v(ota_dm_vb2) v(ota_cm_vb1) v(ota_cm_vb2) v(xota_dm_diodes.mid) v(xota_cm_diodes.mid) v(ota_vodset) i(vota_zp) i(vota_zn) i(vota_zc)
set ota_fail = 0

* cases: 1 phi1 differential, 2 phi2 differential, 3 and 4 common mode in phi1 and phi2
foreach ota_case 1 2 3 4
  if $ota_case = 2 or $ota_case = 4
    alter vota_phase dc = 0
  else
    alter vota_phase dc = 1
  end

  * the outputs must sit where the servos put them, or the margins belong to another circuit
  op
  if $ota_case < 3
    let ota_vd = v(ota_dm_outp)-v(ota_dm_outn)
    let ota_vc = (v(ota_dm_outp)+v(ota_dm_outn))/2-v(ota_vcm_dm)
  else
    let ota_vd = v(ota_cm_outp)-v(ota_cm_outn)
    let ota_vc = (v(ota_cm_outp)+v(ota_cm_outn))/2-v(ota_vcm_cm)
  end
  if abs(ota_vd-v(ota_vodset)) > 0.02 or abs(ota_vc) > 0.02
    echo "error: loop case $ota_case working point off, outputs $&ota_vd V apart around $&ota_vc V"
    set ota_fail = 1
  end

  * the diode pair must carry its own delta-vbe, with the ve loop centred
  let ota_dvbe = 1.380649e-23*($temp+273.15)/1.602177e-19*ln(8)
  let ota_d_dm = (v(ota_dm_vb1)-v(ota_dm_vb2))/ota_dvbe-1
  let ota_d_cm = (v(ota_cm_vb1)-v(ota_cm_vb2))/ota_dvbe-1
  let ota_c_dm = v(xota_dm_diodes.mid)-v(ota_vcm_dm)
  let ota_c_cm = v(xota_cm_diodes.mid)-v(ota_vcm_cm)
  if abs(ota_d_dm) > 0.2 or abs(ota_d_cm) > 0.2 or abs(ota_c_dm) > 0.05 or abs(ota_c_cm) > 0.05
    echo "error: loop case $ota_case diode nodes off their working point"
    set ota_fail = 1
  end

  * voltage injection
  if $ota_case < 3
    alter @vota_zp[acmag] = 1
    alter @vota_zn[acmag] = 1
  else
    alter @vota_zc[acmag] = 1
  end
  ac dec 40 10 1g
  if $ota_case < 3
    let ota_tv = -(v(ota_dm_outp)-v(ota_dm_outn))/(v(ota_dm_outp_x)-v(ota_dm_outn_x))
  else
    let ota_tv = -v(ota_cm_cmc_fb)/v(ota_cm_cmc)
  end
  set ota_vplot = $curplot

  * current injection
  alter @vota_zp[acmag] = 0
  alter @vota_zn[acmag] = 0
  alter @vota_zc[acmag] = 0
  if $ota_case < 3
    alter @iota_zp[acmag] = 1
    alter @iota_zn[acmag] = 1
  else
    alter @iota_zc[acmag] = 1
  end
  ac dec 40 10 1g
  if $ota_case < 3
    let ota_iy = i(vota_zp)-i(vota_zn)
    let ota_ix = 2-i(vota_zp)+i(vota_zn)
  else
    let ota_iy = i(vota_zc)
    let ota_ix = 1-i(vota_zc)
  end
  alter @iota_zp[acmag] = 0
  alter @iota_zn[acmag] = 0
  alter @iota_zc[acmag] = 0
  let ota_ti = ota_iy/ota_ix
  let ota_tv = {$ota_vplot}.ota_tv
  let ota_t = (ota_tv*ota_ti-1)/(ota_tv+ota_ti+2)

  * worst phase margin over the falling 0 dB crossings
  let ota_db = db(ota_t)
  let ota_ph = 180/pi*cph(ota_t)
  let ota_f = real(frequency)
  let ota_pm = 1000
  let ota_ugf = 0
  let ota_k = 0
  let ota_last = length(ota_db)-1
  while ota_k < ota_last
    if ota_db[ota_k] >= 0 and ota_db[ota_k+1] < 0
      let ota_frac = ota_db[ota_k]/(ota_db[ota_k]-ota_db[ota_k+1])
      let ota_cross = 180+ota_ph[ota_k]+ota_frac*(ota_ph[ota_k+1]-ota_ph[ota_k])
      if ota_cross < ota_pm
        let ota_pm = ota_cross
        let ota_ugf = ota_f[ota_k]*(ota_f[ota_k+1]/ota_f[ota_k])^ota_frac/1e6
      end
    end
    let ota_k = ota_k+1
  end

  * a loop with positive dc feedback or no crossing gives no figure
  if real(ota_t[0]) <= 0 or ota_pm > 999
    echo "error: loop case $ota_case has no valid unity-gain crossing"
    set ota_fail = 1
  end
  set ota_pm{$ota_case} = "$&ota_pm"
  set ota_ugf{$ota_case} = "$&ota_ugf"
end

if $ota_fail = 0
  echo "ota_pm_phi1_deg = $ota_pm1"
  echo "ota_pm_phi2_deg = $ota_pm2"
  echo "ota_ugf_phi1_mhz = $ota_ugf1"
  echo "ota_ugf_phi2_mhz = $ota_ugf2"
  if $ota_pm3 < $ota_pm4
    echo "cmfb_pm_deg = $ota_pm3"
  else
    echo "cmfb_pm_deg = $ota_pm4"
  end
end
.endc
.end
