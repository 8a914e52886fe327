Clock source tuning range
.include fixture.spice

* enable at 1 ns, code 0, vtune at VDD/2, then VDD, then 0 V
* Each vtune step couples into the varactor gates, which recover through their
* bias network. Near the varactors' threshold, at VDD/2, they recover slowly
* and the frequency is most sensitive, so VDD/2 is measured first, settled by
* the precharge. The step to VDD holds 20 ns and the step to 0 V, which leaves
* the gates in strong inversion, holds 30 ns. In a run at tt with 30 and 40 ns
* holds, the windows at those shorter holds drifted at most 0.0032% and
* 0.0025% in frequency, against the 0.01% limit.
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 0
vband3 band3_src 0 0
vvtune vtune_src 0 pwl(0 {vdd/2} 60n {vdd/2} 60.05n {vdd} 80n {vdd} 80.05n 0 110n 0)

* replica of the VCO tail
* The drawn core's tail cannot be probed by name, so a copy of the tail pfet
* outside the circuit sees its gate, drain and source voltages through
* sensing sources and carries the same current through an ammeter.
etail_gate_sense tail_gate_copy 0 xdut.tail_gate 0 1
etail_drain_sense tail_copy 0 xdut.xcore.tail 0 1
etail_supply_sense supply_copy 0 vdd 0 1
vtail_meter supply_copy tail_source 0
xtail_copy tail_copy tail_gate_copy tail_source supply_copy sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=32 ad=69.6 as=73.95 pd=489.28 ps=519.86

.include kick.spice
.include stress.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* run code 0, the top of the range
* A 5 ps step limit costs half the CPU of 2 ps. At ss_hot the top and bottom
* bands read 0.036% and 0.02% lower, and the stress figure 0.2 mV lower.
save v(en) v(vtune_src) v(vtune) v(tank_p) v(tank_n) v(clk2x) l.xdut.xload.lload#branch l.xdut.xtank.ltank#branch vtail_meter#branch $stress_nodes
tran 1p 110n 0 5p
wrdata tuning_top.txt v(en) v(vtune_src) v(vtune) v(tank_p) v(tank_n) v(clk2x) l.xdut.xload.lload#branch l.xdut.xtank.ltank#branch vtail_meter#branch $stress_nodes

* run code 15, the bottom of the range
alter vband0 dc = $vdd_level
alter vband1 dc = $vdd_level
alter vband2 dc = $vdd_level
alter vband3 dc = $vdd_level
save v(en) v(vtune_src) v(vtune) v(tank_p) v(tank_n) v(clk2x) l.xdut.xload.lload#branch l.xdut.xtank.ltank#branch vtail_meter#branch $stress_nodes
tran 1p 110n 0 5p
wrdata tuning_bottom.txt v(en) v(vtune_src) v(vtune) v(tank_p) v(tank_n) v(clk2x) l.xdut.xload.lload#branch l.xdut.xtank.ltank#branch vtail_meter#branch $stress_nodes
.endc
.end
