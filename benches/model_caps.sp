model_caps: ct against code, cf, output coupling and the whole summing-node capacitance of sc_core, for the model

* sc_core held in phi2d, so ct sits on vb2 (side p) and vb1 (side n) and cf on the outputs.
* The summing nodes stay at vcm through 0 V sources, whose currents give each capacitance.
.param vmid = {vdd/2}
Vr_vdd r_vdd 0 {vdd}
Rr_well r_vdd vwell 50

Vr_sump r_sump 0 {vmid} ac 0
Vr_isump r_sump sump 0
Vr_sumn r_sumn 0 {vmid} ac 0
Vr_isumn r_sumn sumn 0

Vr_vb1 r_vb1 0 {vmid + 0.3} ac 0
Rr_vb1 r_vb1 vb1 50
Vr_vb2 r_vb2 0 {vmid + 0.25} ac 0
Rr_vb2 r_vb2 vb2 50
Vr_ve r_ve 0 {vmid - 0.35}
Rr_ve r_ve ve 50
Vr_vcm r_vcm 0 {vmid}
Rr_vcm r_vcm vcm 50
Vr_outp r_outp 0 {vmid} ac 0
Rr_outp r_outp outp 50
Vr_outn r_outn 0 {vmid} ac 0
Rr_outn r_outn outn 50

* phase lines in phi2d
Vr_p1 r_p1 0 0
Rr_p1 r_p1 p1 50
Vr_p1b r_p1b 0 {vdd}
Rr_p1b r_p1b p1b 50
Vr_p1d r_p1d 0 0
Rr_p1d r_p1d p1d 50
Vr_p1db r_p1db 0 {vdd}
Rr_p1db r_p1db p1db 50
Vr_p2d r_p2d 0 {vdd}
Rr_p2d r_p2d p2d 50
Vr_p2db r_p2db 0 0
Rr_p2db r_p2db p2db 50

* trim lines, set for each code below
Vr_t0 r_t0 0 0
Rr_t0 r_t0 t0 50
Vr_t0b r_t0b 0 {vdd}
Rr_t0b r_t0b t0b 50
Vr_t1 r_t1 0 0
Rr_t1 r_t1 t1 50
Vr_t1b r_t1b 0 {vdd}
Rr_t1b r_t1b t1b 50
Vr_t2 r_t2 0 0
Rr_t2 r_t2 t2 50
Vr_t2b r_t2b 0 {vdd}
Rr_t2b r_t2b t2b 50
Vr_t3 r_t3 0 0
Rr_t3 r_t3 t3 50
Vr_t3b r_t3b 0 {vdd}
Rr_t3b r_t3b t3b 50
Vr_t4 r_t4 0 0
Rr_t4 r_t4 t4 50
Vr_t4b r_t4b 0 {vdd}
Rr_t4b r_t4b t4b 50

Xdut 0 vwell vb1 vb2 ve vcm sump sumn outp outn p1 p1b p1d p1db p2d p2db
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b sc_core

.control
set num_threads=1
option numdgt=10
let frequency = 100e3
let omega = 2*pi*frequency
let vdd_level = @vr_vdd[dc]
let ctp = vector(32)
let ctn = vector(32)
let cfp = vector(1)
let cfn = vector(1)
let csump = vector(1)
let csumn = vector(1)
let cop = vector(1)
let con = vector(1)

* vb1 and vb2 in antiphase, as the phases swap them, so that coupling from one side's drive
* plates into the other side's summing node counts against Ct as it does in the reference
alter @vr_vb1[acmag] = 1
alter @vr_vb2[acmag] = 1
alter @vr_vb2[acphase] = 180
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let high = level*vdd_level
    let low = (1 - level)*vdd_level
    alter @vr_t{$&bit}[dc] = $&high
    alter @vr_t{$&bit}b[dc] = $&low
    let bit = bit + 1
  end
  ac lin 1 $&frequency $&frequency
  let ctp[code] = imag(i(vr_isump))/omega
  let ctn[code] = -imag(i(vr_isumn))/omega
  destroy
  let code = code + 1
end
alter @vr_vb1[acmag] = 0
alter @vr_vb2[acmag] = 0

* mid code for the rest
alter @vr_t4[dc] = $&vdd_level
alter @vr_t4b[dc] = 0
alter @vr_t0[dc] = 0
alter @vr_t0b[dc] = $&vdd_level
alter @vr_t1[dc] = 0
alter @vr_t1b[dc] = $&vdd_level
alter @vr_t2[dc] = 0
alter @vr_t2b[dc] = $&vdd_level
alter @vr_t3[dc] = 0
alter @vr_t3b[dc] = $&vdd_level

* feedback capacitors, outputs in antiphase for the same reason
alter @vr_outp[acmag] = 1
alter @vr_outn[acmag] = 1
alter @vr_outn[acphase] = 180
ac lin 1 $&frequency $&frequency
let cfp[0] = -imag(i(vr_isump))/omega
let cfn[0] = imag(i(vr_isumn))/omega
destroy
alter @vr_outp[acmag] = 0
alter @vr_outn[acmag] = 0

* everything on each summing node, from the node itself
alter @vr_sump[acmag] = 1
alter @vr_sumn[acmag] = 1
ac lin 1 $&frequency $&frequency
let csump[0] = imag(i(vr_sump))/omega
let csumn[0] = imag(i(vr_sumn))/omega
destroy
alter @vr_sump[acmag] = 0
alter @vr_sumn[acmag] = 0

* In phi1d with phi1 open, cf hangs on vb1 and ve, and only what couples the outputs to the
* summing nodes outside cf is left. That part holds vcm in phi1, not the diode voltage.
alter @vr_p1[dc] = 0
alter @vr_p1b[dc] = $&vdd_level
alter @vr_p1d[dc] = $&vdd_level
alter @vr_p1db[dc] = 0
alter @vr_p2d[dc] = 0
alter @vr_p2db[dc] = $&vdd_level
alter @vr_outp[acmag] = 1
alter @vr_outn[acmag] = 1
ac lin 1 $&frequency $&frequency
let cop[0] = -imag(i(vr_isump))/omega
let con[0] = imag(i(vr_isumn))/omega
destroy

let cop_ff = cop*1e15
let con_ff = con*1e15
let cfp_ff = cfp*1e15
let cfn_ff = cfn*1e15
let csump_ff = abs(csump*1e15)
let csumn_ff = abs(csumn*1e15)
let ctp_ff = ctp*1e15
let ctn_ff = ctn*1e15
if ctp_ff[16] > 5000 and ctn_ff[16] > 5000 and cfp_ff > 1000 and cfn_ff > 1000 and csump_ff > ctp_ff[16]+cfp_ff and csumn_ff > ctn_ff[16]+cfn_ff and cop_ff >= 0 and con_ff >= 0 and cop_ff < cfp_ff and con_ff < cfn_ff
  echo "cf_p_ff = $&cfp_ff"
  echo "cf_n_ff = $&cfn_ff"
  echo "csum_p_ff = $&csump_ff"
  echo "csum_n_ff = $&csumn_ff"
  echo "co_p_ff = $&cop_ff"
  echo "co_n_ff = $&con_ff"
  let code = 0
  while code < 32
    let p = ctp_ff[code]
    let n = ctn_ff[code]
    echo "ct_p_ff = $&p"
    echo "ct_n_ff = $&n"
    let code = code + 1
  end
else
  echo "error: capacitances out of range, cf $&cfp_ff $&cfn_ff fF, summing nodes $&csump_ff $&csumn_ff fF"
end
.endc
.end
