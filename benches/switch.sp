on-resistance of the vcm transmission gate over vcm +- 50 mV

Vsw_vdd sw_vdd 0 {vdd}
Vsw_mid sw_mid 0 {vdd/2}
Vsw_offset sw_in sw_mid 0

* 1 mV across the closed gate, the current through Vsw_drop gives r_on
Vsw_drop sw_in sw_out -1m

* the summing-node short of sc_core, gates at the phi1 levels
XMsw_n sw_in sw_vdd sw_out 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsw_p sw_in 0 sw_out sw_vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

.control
set num_threads=1
save i(vsw_drop)
dc vsw_offset -0.05 0.05 0.005
let sw_i = abs(i(vsw_drop))
if length(sw_i) = 21 and vecmin(sw_i) > 1e-12
  let sw_ron = 1e-3/vecmin(sw_i)/1e3
  echo "ron_kohm = $&sw_ron"
else
  echo "error: switch sweep incomplete or gate open"
end
.endc
.end
