yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/gates

read_slang rtl/phase_gen.sv
synth -top phase_gen
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
write_verilog -noattr build/gates/phase_gen.v
