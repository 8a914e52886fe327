* Push-push doubler gate bias
.subckt doubler_gate_bias vbias en vdd vss

* enable inverter for the bias switch
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate bias divider, about 75% of vdd at 145 uA
* 75% rather than 70% lifts the tail node by about 0.08 V at 1.62 V. The
* divider's 2.3 kohm of source resistance charges the two coupling MIMs and
* the filter MIM in about 3 ns after enable. At 36 uA the gate bias was still
* rising 50 ns after enable.
xbiassw vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrtop vtop vbias vss sky130_fd_pr__res_high_po w=0.69 l=6.6
xrbot vbias vss vss sky130_fd_pr__res_high_po w=0.69 l=19.8
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* estimated wire loads
* vbias runs about 40 um to the drawn doubler core.
cwire_vbias vbias vss 4f
.ends doubler_gate_bias
