.subckt fd_ota vdd vss inp inn outp outn vcm ibias p1 p1b p2 p2b rst rst_slow park
Xcore vdd vss inp inn outp outn ibias cmc fd_ota_core
Xcmfb vdd vss outp outn cmc vcm ibias p1 p1b p2 p2b rst rst_slow fd_ota_cmfb

* parking clamps
* Held from power-down until the bias is up again at wake. The summing-node pair is kept small, because
* its leakage at ff and 125 C and the park line's coupling land on sump and sumn. vbp and vcp get no
* clamp: a pull-up on vbp let the folding nodes fall to vss in a long sleep, and at wake their step
* coupled vcp about 1 V above vdd.
XMpark_inp inp park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 50 pA off at ff and 125 C
XMpark_inn inn park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 50 pA off at ff and 125 C
XMpark_outp outp park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 1 kohm, holds an output under 0.3 V against its folding source while the bias is up and park still high
XMpark_outn outn park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 1 kohm, holds an output under 0.3 V against its folding source while the bias is up and park still high
XMpark_cmc cmc park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, so little charge reaches cmc at release
.ends

* The amplifier and its common-mode feedback are separate subcircuits so that a loop bench can
* open the common-mode loop at cmc. Only fd_ota is instantiated in the design.

.subckt fd_ota_core vdd vss inp inn outp outn ibias cmc

* bias chain, every nmos at 0.5 uA/um and every pmos source at 0.25 uA/um
XMbias_in ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 4 uA in, also the cmfb reference
XMleg_a vbp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMref_src ref_a vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1/25 of a folding source
XMref_cas vbp vcp ref_a ref_a sky130_fd_pr__pfet_g5v0d10v5 w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ a cascode's density at 4 uA, in its own well like them
XMleg_b vcp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMdiode_cp vcp vcp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ the best split of the 0.87 V above the high output at ff, 125 C, 3.0 V
XMleg_c_src ref_c vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMleg_c_cas vcn vcp ref_c ref_c sky130_fd_pr__pfet_g5v0d10v5 w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58
XMdiode_cn vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=5 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ sets 0.25 to 0.5 V across the sinks

* folding-source bias bypassed to vdd, 1 pF units with their bottom plates on vdd
* The cascode line vcp stays on its diode. Bypassed with 4 pF, it carried every supply edge through
* the cascodes' gate-drain capacitance onto the outputs, 1.7 mV when an edge met the sampling instant.
XCbypass_vbp_1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 2 pF, with the source gates 50 times the line's 0.13 pF to vss
XCbypass_vbp_2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* The reference cascode sits in its own well, ref_a, which its gate alone moves quickly. A step of vcp
* at a wake from the off state pulled ref_a 0.35 V below vbp and opened vbp's drain junction to it.
XCref_a ref_a vbp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF against the cascode's 0.2 pF gate, so ref_a follows vbp

* input pair and tail
XMtail tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 as=34.8 ad=29 ps=243.48 pd=202.9 $ 100 uA, gm for phi2 settling with the adc load at its corner, held by the phi1 margin
XMin_p fold_n inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=10 as=41.76 ad=34.8 ps=291.48 pd=242.9 $ near weak inversion, gm 0.95 mS
XMin_n fold_p inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=10 as=41.76 ad=34.8 ps=291.48 pd=242.9 $ near weak inversion, gm 0.95 mS

* folding sources and cascodes
* Keep every pmos here out of l = 1.5 to 2.5 um. The kit's bin there carries a strong impact-ionization
* current at ss, which loads the outputs directly and takes the gain below 60 dB.
XMsrc_p fold_p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=400 l=4 nf=10 as=69.6 ad=58 ps=483.48 pd=402.9 $ 100 uA, long for output resistance
XMsrc_n fold_n vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=400 l=4 nf=10 as=69.6 ad=58 ps=483.48 pd=402.9 $ 100 uA, long for output resistance
XMcas_p outp vcp fold_p fold_p sky130_fd_pr__pfet_g5v0d10v5 w=600 l=3 nf=15 as=92.8 ad=92.8 ps=644.64 pd=644.64 $ 50 uA branch sets the slew, wide for headroom at ff 3.0 V
XMcas_n outn vcp fold_n fold_n sky130_fd_pr__pfet_g5v0d10v5 w=600 l=3 nf=15 as=92.8 ad=92.8 ps=644.64 pd=644.64 $ own well, so vdd has no drain junction on the output

* cascoded sinks, gates driven by the common-mode feedback
XMncas_p outp vcn sink_p vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 as=34.8 ad=29 ps=243.48 pd=202.9 $ l=2 for output resistance on the low output at ff, 125 C, 3.0 V
XMncas_n outn vcn sink_n vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 as=34.8 ad=29 ps=243.48 pd=202.9 $ l=2 for output resistance on the low output at ff, 125 C, 3.0 V
XMsink_p sink_p cmc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=5 as=17.4 ad=17.4 ps=121.74 pd=121.74 $ 50 uA, matches the 4 uA diode
XMsink_n sink_n cmc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=5 as=17.4 ad=17.4 ps=121.74 pd=121.74 $ 50 uA, matches the 4 uA diode

* wire estimates
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_fold_p fold_p vss 10f
Cw_fold_n fold_n vss 10f
Cw_tail tail vss 10f
Cw_cmc cmc vss 10f
.ends

.subckt fd_ota_cmfb vdd vss outp outn cmc vcm vref p1 p1b p2 p2b rst rst_slow

* sense capacitors, 100 fF units, top plates on cmc
XCsense_p cmc outp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCsense_n cmc outn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* switched capacitors, four times the sense ones so that a common-mode error falls fivefold a frame
XCswitch_p top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 400 ff
XCswitch_n top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 400 ff

* phi1, refresh between vcm and the sink reference
XMref_top_p top_p p1 vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 100 fF in 875 ns, small for injection
XMref_bot_pn bot_p p1 vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMref_bot_pp bot_p p1b vcm vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMref_top_n top_n p1 vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMref_bot_nn bot_n p1 vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMref_bot_np bot_n p1b vcm vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* phi2, in parallel with the sense capacitors
XMsense_top_p top_p p2 cmc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsense_bot_pn bot_p p2 outp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsense_bot_pp bot_p p2b outp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMsense_top_n top_n p2 cmc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsense_bot_nn bot_n p2 outn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsense_bot_np bot_n p2b outn vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset clamp
* While phi1 is held in reset, cmc has no dc path and leaks toward vss, which rails both outputs high.
* At the first phi2d after release the cf plates then step about 2 V onto the railed outputs and lift
* the summing nodes 0.3 V above vdd, into the pmos wells of sc_core. In a reset longer than about a
* microsecond cmc is tied to the outputs, so that the sinks hold them about a gate voltage above vss,
* clear of every junction, with no current into vcm. A short reset leaves cmc on its own charge,
* because leakage needs far longer to move it. Each clamp is two devices in series: rst opens it at
* once on release, and rst_slow, filtered, closes it only once reset has lasted.
XMclamp_cmp_slow cmc rst_slow clamp_p vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, so little charge reaches cmc as the gates fall
XMclamp_cmp clamp_p rst outp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ the fast side faces the output's 4 pf
XMclamp_cmn_slow cmc rst_slow clamp_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMclamp_cmn clamp_n rst outn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* mim bottom plates and wires
Cw_outp outp vss 4f
Cw_outn outn vss 4f
Cw_bot_p bot_p vss 4f
Cw_bot_n bot_n vss 4f
Cw_cmc cmc vss 5f
.ends
