coupling: p-n difference of each phase and trim line's coupling into the summing nodes of sc_core

* Every analog port sits at vcm and both sides see the same levels, so only the drawn
* wiring can make the two summing nodes differ. Each line is driven in turn and the
* currents into sump and sumn, held through 0 V sources, give its two capacitances.
.param vmid = {vdd/2}
Vc_vdd c_vdd 0 {vdd}
Rc_well c_vdd vwell 50

Vc_sump c_sump 0 {vmid}
Vc_isump c_sump sump 0
Vc_sumn c_sumn 0 {vmid}
Vc_isumn c_sumn sumn 0

Vc_mid c_mid 0 {vmid}
Rc_vb1 c_mid vb1 50
Rc_vb2 c_mid vb2 50
Rc_ve c_mid ve 50
Rc_vcm c_mid vcm 50
Rc_outp c_mid outp 50
Rc_outn c_mid outn 50

* lines at the levels of phi2 and mid code
Vc_p1 c_p1 0 0
Rc_p1 c_p1 p1 50
Vc_p1b c_p1b 0 {vdd}
Rc_p1b c_p1b p1b 50
Vc_p1d c_p1d 0 0
Rc_p1d c_p1d p1d 50
Vc_p1db c_p1db 0 {vdd}
Rc_p1db c_p1db p1db 50
Vc_p2d c_p2d 0 {vdd}
Rc_p2d c_p2d p2d 50
Vc_p2db c_p2db 0 0
Rc_p2db c_p2db p2db 50
Vc_t0 c_t0 0 0
Rc_t0 c_t0 t0 50
Vc_t0b c_t0b 0 {vdd}
Rc_t0b c_t0b t0b 50
Vc_t1 c_t1 0 0
Rc_t1 c_t1 t1 50
Vc_t1b c_t1b 0 {vdd}
Rc_t1b c_t1b t1b 50
Vc_t2 c_t2 0 0
Rc_t2 c_t2 t2 50
Vc_t2b c_t2b 0 {vdd}
Rc_t2b c_t2b t2b 50
Vc_t3 c_t3 0 0
Rc_t3 c_t3 t3 50
Vc_t3b c_t3b 0 {vdd}
Rc_t3b c_t3b t3b 50
Vc_t4 c_t4 0 {vdd}
Rc_t4 c_t4 t4 50
Vc_t4b c_t4b 0 0
Rc_t4b c_t4b t4b 50

Xdut 0 vwell vb1 vb2 ve vcm sump sumn outp outn p1 p1b p1d p1db p2d p2db
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b sc_core

.control
set num_threads=1
let frequency = 100e3
let omega = 2*pi*frequency
let worst = vector(2)
let count = vector(2)
foreach line p1 p1b p1d p1db p2d p2db t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b
  alter @vc_{$line}[acmag] = 1
  ac lin 1 $&frequency $&frequency
  let into_p = -imag(i(vc_isump))/omega*1e15
  let into_n = -imag(i(vc_isumn))/omega*1e15
  let difference = into_p - into_n
  echo "line $line: $&into_p fF into sump, $&into_n fF into sumn"
  if abs(difference) > worst[0]
    let worst[0] = abs(difference)
  end
  if abs(into_p) > worst[1]
    let worst[1] = abs(into_p)
  end
  let count[0] = count[0] + 1
  destroy
  alter @vc_{$line}[acmag] = 0
end
* a line that is not driven leaves every current at zero
if count[0] = 16 and worst[1] > 1
  let largest = worst[0]
  echo "max_difference_ff = $&largest"
else
  let done = count[0]
  echo "error: only $&done of 16 lines were run"
end
.endc
.end
