noise: estimate of the noise of one phi2 sample from .noise in phi1 and phi2 with kt/c

* The switches are resistors here, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal
* noise. The phi1 figure is the charge frozen on the summing nodes when phi1 opens, referred to the
* output through cf; it contains the kt/c of that opening. The phi2 figure is the output noise that
* the adc samples. Both are integrated from half the frame rate, below which auto-zero removes the
* amplifier's own noise.
.param code=16
.param cf=2p
.param cunit=41.88f
.param ct={49*200f+code*cunit}
.param ctoff={(31-code)*cunit}
.param cpar=0.4p
.param r_az=2k
.param r_plate=1k
.param r_adc=500

* common to both phases
Vn_vdd n_vdd 0 {vdd}
Vn_hi n_hi 0 {vdd}

.subckt noise_phase vdd vss p1 p1b p2 p2b sump sumn outp outn cfp cfn ctp ctn vb1 vb2 ve vcm
Xbias vdd vss vb1 vb2 vbd ve iota iloop ptat_bias
Xdiodes vdd vss vb1 vb2 vbd ve vcm iloop vbe_gen
Xvcm vdd vss vcm vcm_gen
Xota vdd vss sumn sump outp outn vcm iota p1 p1b p2 p2b fd_ota
Ccfp sump cfp {cf}
Cctp sump ctp {ct}
Ccfn sumn cfn {cf}
Cctn sumn ctn {ct}
Ctoffp sump vcm {ctoff}
Ctoffn sumn vcm {ctoff}
Cparp sump vss {cpar}
Cparn sumn vss {cpar}
.ends

* phi1: summing nodes on the outputs, plates on the diode nodes
Xn1 n_vdd 0 n_hi 0 0 n_hi n1_sump n1_sumn n1_outp n1_outn n1_cfp n1_cfn n1_ctp n1_ctn n1_vb1 n1_vb2 n1_ve n1_vcm noise_phase
Rn1_azp n1_sump n1_outp {r_az}
Rn1_azn n1_sumn n1_outn {r_az}
Rn1_cfp n1_cfp n1_vb1 {r_plate}
Rn1_ctp n1_ctp n1_vb1 {r_plate}
Rn1_cfn n1_cfn n1_ve {r_plate}
Rn1_ctn n1_ctn n1_vb2 {r_plate}
Bn1_q n1_q 0 v = ((cf+ct+ctoff+cpar)*(v(n1_sump)-v(n1_sumn)) - cf*(v(n1_cfp)-v(n1_cfn)) - ct*(v(n1_ctp)-v(n1_ctn)))/cf

* phi2: feedback closed, drive plates swapped, adc on the outputs
Xn2 n_vdd 0 0 n_hi n_hi 0 n2_sump n2_sumn n2_outp n2_outn n2_cfp n2_cfn n2_ctp n2_ctn n2_vb1 n2_vb2 n2_ve n2_vcm noise_phase
Rn2_cfp n2_cfp n2_outp {r_plate}
Rn2_ctp n2_ctp n2_vb2 {r_plate}
Rn2_cfn n2_cfn n2_outn {r_plate}
Rn2_ctn n2_ctn n2_vb1 {r_plate}
Rn2_adcp n2_outp n2_adcp {r_adc}
Rn2_adcn n2_outn n2_adcn {r_adc}
Cn2_adcp n2_adcp 0 2p
Cn2_adcn n2_adcn 0 2p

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
