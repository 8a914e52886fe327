Clock source tuning range
.include fixture.spice

* enable at 1 ns, code 0, vtune at VDD/2 until 34 ns, then 10 ns at 0 and at VDD
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 0
vband3 band3_src 0 0
vvtune vtune_src 0 pwl(0 {vdd/2} 34n {vdd/2} 34.05n 0 44n 0 44.05n {vdd} 54n {vdd})

.include kick.spice
.include stress.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* run code 0, the top of the range
save v(en) v(vtune_src) v(vtune) v(tank_p) v(tank_n) v(clk2x) l.xdut.xload.lload#branch $stress_nodes
tran 1p 54n 0 2p
wrdata tuning_top.txt v(en) v(vtune_src) v(vtune) v(tank_p) v(tank_n) v(clk2x) l.xdut.xload.lload#branch $stress_nodes

* run code 15, the bottom of the range
alter vband0 dc = $vdd_level
alter vband1 dc = $vdd_level
alter vband2 dc = $vdd_level
alter vband3 dc = $vdd_level
save v(en) v(vtune_src) v(vtune) v(tank_p) v(tank_n) v(clk2x) l.xdut.xload.lload#branch $stress_nodes
tran 1p 54n 0 2p
wrdata tuning_bottom.txt v(en) v(vtune_src) v(vtune) v(tank_p) v(tank_n) v(clk2x) l.xdut.xload.lload#branch $stress_nodes
.endc
.end
