* the macro with its clock, reset, trim pins and adc load; the deck supplies vdd and rst_src

Vccd vccd 0 {vdd_logic}

* clk_stop, when a deck sets it, must fall in a low half of the clock
.param clk_stop=1
Vclk clk_run 0 pulse(0 {vdd_logic} 0 2n 2n 29.25n 62.5n)
Bclk clk_src 0 v = time < clk_stop ? v(clk_run) : 0
Rclk clk_src clk 50
Rrst rst_src rst_n 50

* en stays high unless a deck sets when it falls (en_off) and rises again (en_on); en_start=0 holds it low from the start
.param en_start=1
.param en_off=1
.param en_on=1.5
Ven en_src 0 pwl(0 {en_start*vdd_logic} {en_off} {en_start*vdd_logic} {en_off+2n} 0 {en_on} 0 {en_on+2n} {vdd_logic})
Ren en_src en 50

* trim code on the static pins
Vt0 trim0_src 0 {vdd_logic*(floor(code/1)-2*floor(code/2))}
Vt1 trim1_src 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
Vt2 trim2_src 0 {vdd_logic*(floor(code/4)-2*floor(code/8))}
Vt3 trim3_src 0 {vdd_logic*(floor(code/8)-2*floor(code/16))}
Vt4 trim4_src 0 {vdd_logic*(floor(code/16)-2*floor(code/32))}
Rt0 trim0_src trim0 1k
Rt1 trim1_src trim1 1k
Rt2 trim2_src trim2 1k
Rt3 trim3_src trim3 1k
Rt4 trim4_src trim4 1k

Xmacro vdd 0 vccd clk rst_n en trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcm phi1 phi2 scbandgap_macro
* the adc has its own supply, so that i(vdd) is the reference's alone
* adc_start and adc_ramp, when a deck sets them, ramp it with vdd; by default it is steady
.param adc_start={vdd}
.param adc_ramp=1
Vdd_adc vdd_adc 0 pwl(0 {adc_start} {adc_ramp} {vdd})
Xadc vdd_adc 0 vccd phi1 phi2 vrefp vrefn vcm adc_load
