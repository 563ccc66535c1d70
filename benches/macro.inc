.subckt scbandgap_macro vdd vss vccd clk rst_n en trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcm phi1 phi2

Cw_clk clk vss 50f $ pin, wire and clock buffer input

* logic inputs
* in_low equals in_high so that an edge never passes through x, which
* Verilog counts as a second clock edge.
Ainputs [clk rst_n en] [clk_d rst_n_d en_d] logic_input
.model logic_input adc_bridge(in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=100p fall_delay=100p)

* phase generator
Aphase_gen [clk_d rst_n_d en_d] [phi1_q phi1d_q phi2_q phi2d_q hold_q pd_q park_q] phase_gen_cosim
.model phase_gen_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/phase_gen.vvp"] delay=300p)

* reset gating
* The asynchronous set and clear of the flops are repeated here, because
* d_cosim holds every output at 0 through the operating point and Icarus
* misses a reset that is already low at time 0.
Areset_inv rst_n_d reset_d logic_inverter
Aphi1_set [phi1_q reset_d] phi1_d logic_or
Aphi1d_set [phi1d_q reset_d] phi1d_d logic_or
Aphi2_clear [phi2_q rst_n_d] phi2_d logic_and
Aphi2d_clear [phi2d_q rst_n_d] phi2d_d logic_and
Ahold_set [hold_q reset_d] hold_d logic_or

* while rst_n is low, pd and park follow en itself
Aen_inv en_d en_n_d logic_inverter
Apd_run [pd_q rst_n_d] pd_run logic_and
Apd_reset [en_n_d reset_d] pd_reset logic_and
Apd [pd_run pd_reset] pd_d logic_or
Apark_run [park_q rst_n_d] park_run logic_and
Apark_reset [en_n_d reset_d] park_reset logic_and
Apark [park_run park_reset] park_d logic_or
.model logic_inverter d_inverter(rise_delay=10p fall_delay=10p input_load=1e-15)
.model logic_or d_or(rise_delay=10p fall_delay=10p input_load=1e-15)
.model logic_and d_and(rise_delay=10p fall_delay=10p input_load=1e-15)

* logic outputs
Aoutputs [phi1_d phi1d_d phi2_d phi2d_d hold_d pd_d park_d phi1_d phi2_d] [p1l p1dl p2l p2dl holdl pdl parkl phi1 phi2] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic} input_load=1e-15 t_rise=200p t_fall=200p)

Xcore vdd vss vccd p1l p1dl p2l p2dl holdl pdl parkl trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcm scbandgap

.ends
