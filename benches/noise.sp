noise: estimate of the noise of one phi2 sample from .noise in phi1 and phi2 with kt/c

* The switches are resistors here, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal
* noise. The phi1 figure is the charge frozen on the summing nodes when phi1 opens, referred to the
* output through cf; it contains the kt/c of that opening. The phi2 figure is the output noise that
* the adc samples. Both are integrated from half the frame rate, below which auto-zero removes the
* amplifier's own noise.

* The capacitors are those of the extracted sc_core at the trim code, read by model_caps.sp and set
* by noise.py: cf and ct from each summing node to its plates, the trim caps left off to vcm, the
* output coupling outside cf, and the rest of the node to vss.
.param r_az=2k
.param r_plate=1k
.param r_adc=500

* common to both phases
Vn_vdd n_vdd 0 {vdd}
Vn_hi n_hi 0 {vdd}

.subckt noise_phase vdd vss p1 p1b p2 p2b sump sumn outp outn cfp cfn ctp ctn vb1 vb2 ve vcm
Xbias vdd vss vb1 vb2 vbd ve iota iloop vss vdd ptat_bias
Xdiodes vdd vss vb1 vb2 vbd ve vcm iloop vss vbe_gen
Xvcm vdd vss vcm vss vcm_gen
Xota vdd vss sumn sump outp outn vcm iota p1 p1b p2 p2b vss vss vss fd_ota
Ccfp sump cfp {cf_p-co_p}
Ccop sump outp {co_p}
Cctp sump ctp {ct_p}
Ctoffp sump vcm {ctoff_p}
Cparp sump vss {cpar_p}
Ccfn sumn cfn {cf_n-co_n}
Ccon sumn outn {co_n}
Cctn sumn ctn {ct_n}
Ctoffn sumn vcm {ctoff_n}
Cparn sumn vss {cpar_n}
.ends

* phi1: summing nodes on the outputs, plates on the diode nodes
Xn1 n_vdd 0 n_hi 0 0 n_hi n1_sump n1_sumn n1_outp n1_outn n1_cfp n1_cfn n1_ctp n1_ctn n1_vb1 n1_vb2 n1_ve n1_vcm noise_phase
Rn1_azp n1_sump n1_outp {r_az}
Rn1_azn n1_sumn n1_outn {r_az}
Rn1_cfp n1_cfp n1_vb1 {r_plate}
Rn1_ctp n1_ctp n1_vb1 {r_plate}
Rn1_cfn n1_cfn n1_ve {r_plate}
Rn1_ctn n1_ctn n1_vb2 {r_plate}
.param csum_p={cf_p+ct_p+ctoff_p+cpar_p}
.param csum_n={cf_n+ct_n+ctoff_n+cpar_n}
Bn1_q n1_q 0 v = (csum_p*v(n1_sump) - (cf_p-co_p)*v(n1_cfp) - co_p*v(n1_outp) - ct_p*v(n1_ctp) - ctoff_p*v(n1_vcm))/cf_p
+ - (csum_n*v(n1_sumn) - (cf_n-co_n)*v(n1_cfn) - co_n*v(n1_outn) - ct_n*v(n1_ctn) - ctoff_n*v(n1_vcm))/cf_n

* phi2: feedback closed, drive plates swapped, adc on the outputs
Xn2 n_vdd 0 0 n_hi n_hi 0 n2_sump n2_sumn n2_outp n2_outn n2_cfp n2_cfn n2_ctp n2_ctn n2_vb1 n2_vb2 n2_ve n2_vcm noise_phase
Rn2_cfp n2_cfp n2_outp {r_plate}
Rn2_ctp n2_ctp n2_vb2 {r_plate}
Rn2_cfn n2_cfn n2_outn {r_plate}
Rn2_ctn n2_ctn n2_vb1 {r_plate}
Rn2_adcp n2_outp n2_adcp {r_adc}
Rn2_adcn n2_outn n2_adcn {r_adc}
* the adc's sampling capacitors, as adc_load.inc draws them
XCn2_adcp1 n2_adcp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcp2 n2_adcp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcp3 n2_adcp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcp4 n2_adcp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcp5 n2_adcp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcp6 n2_adcp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcp7 n2_adcp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcp8 n2_adcp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcp9 n2_adcp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcp10 n2_adcp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcn1 n2_adcn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcn2 n2_adcn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcn3 n2_adcn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcn4 n2_adcn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcn5 n2_adcn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcn6 n2_adcn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcn7 n2_adcn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcn8 n2_adcn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcn9 n2_adcn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCn2_adcn10 n2_adcn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* dc paths that the switched circuit gives by charge, each through 1e15 H and so open in the analysis
Bn1_cm n1_cm 0 v = 0.9 + 10*((v(n1_outp)+v(n1_outn))/2 - v(n1_vcm))
Ln1_cm n1_cm xn1.xota.cmc 1e15
Bn2_cm n2_cm 0 v = 0.9 + 10*((v(n2_outp)+v(n2_outn))/2 - v(n2_vcm))
Ln2_cm n2_cm xn2.xota.cmc 1e15
Bn2_sp n2_sp 0 v = v(n2_vcm) - 0.05*tanh(20*(1.2-v(n2_outp)+v(n2_outn)))
Bn2_sn n2_sn 0 v = v(n2_vcm) + 0.05*tanh(20*(1.2-v(n2_outp)+v(n2_outn)))
Ln2_sp n2_sp n2_sump 1e15
Ln2_sn n2_sn n2_sumn 1e15

* starting guesses of the phase states, without which the operating point can fail at ss_cold
.nodeset v(n1_outp)={vdd/2} v(n1_outn)={vdd/2} v(n1_sump)={vdd/2} v(n1_sumn)={vdd/2}
.nodeset v(n2_outp)={vdd/2+0.6} v(n2_outn)={vdd/2-0.6} v(n2_sump)={vdd/2} v(n2_sumn)={vdd/2}

* the noise analysis needs an input; its gain is not used
Vn_in n_in 0 dc 0 ac 1
Rn_in n_in 0 1k

.control
set num_threads=1
op
let vod2 = v(n2_outp)-v(n2_outn)
let vcm2 = (v(n2_outp)+v(n2_outn))/2-v(n2_vcm)
let vcm1 = (v(n1_outp)+v(n1_outn))/2-v(n1_vcm)
echo "phi2_vod_v = $&vod2"

noise v(n1_q) vn_in dec 20 250k 10g
setplot noise2
let phi1_uv = onoise_total*1e6
setplot noise1
noise v(n2_outp,n2_outn) vn_in dec 20 250k 10g
setplot noise4
let phi2_uv = onoise_total*1e6
let total = sqrt(noise2.phi1_uv^2+phi2_uv^2)

if abs(op1.vod2-1.2) < 0.1 and abs(op1.vcm2) < 0.05 and abs(op1.vcm1) < 0.05 and total > 0
  echo "phi1_uvrms = $&noise2.phi1_uv"
  echo "phi2_uvrms = $&phi2_uv"
  echo "vn_uvrms = $&total"
  echo "vn_uvrms is an estimate from .noise and kt/c, not a transient noise run"
else
  echo "noise bench failed: the working point is not the phi1 and phi2 state or the noise is not positive"
end
.endc
.end
