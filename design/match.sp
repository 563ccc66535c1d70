match: vb1 to vb2 current ratio of ptat_bias, for fixed-seed mismatch runs

Vdd vdd 0 {vdd}
XB vdd 0 vb1 vb2 vbd ve iota iloop 0 vdd ptat_bias

* outputs held at their working levels
Vb1 vb1 0 {vdd/2+0.33}
Vb2 vb2 0 {vdd/2+0.29}
Vbd vbd 0 {vdd/2+0.33}
Ve ve 0 {vdd/2-0.33}
Viota iota 0 1.0
Viloop iloop 0 1.0

.control
set num_threads=1
op
let ratio_error_pct = (i(vb1)/i(vb2)-1)*100
let i1_ua = i(vb1)*1e6
echo "ratio_error_pct = $&ratio_error_pct"
echo "i1_ua = $&i1_ua"
.endc
.end
