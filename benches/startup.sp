Clock source start-up
.include fixture.spice

* enable at 1 ns, codes 0 and 15, vtune at VDD/2
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 0
vband3 band3_src 0 0
vvtune vtune_src 0 {vdd/2}

.include kick.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* start code 0 from enable
* A 10 ps step limit writes half the points of 5 ps. At tt t90 read 16.286
* against 16.275 ns, clock_valid 21.78 against 22.29 ns, and neither code had
* a runt at either step. From 2 to 5 ps at ss_cold, t90 read 27.498 against
* 27.507 ns and clock_valid 37.22 against 37.48 ns.
save v(en) v(tank_p) v(tank_n) v(clk2x)
tran 1p 90n 0 10p
wrdata startup_code0.txt v(en) v(tank_p) v(tank_n) v(clk2x)

* start code 15 from enable
alter vband0 dc = $vdd_level
alter vband1 dc = $vdd_level
alter vband2 dc = $vdd_level
alter vband3 dc = $vdd_level
save v(en) v(tank_p) v(tank_n) v(clk2x)
tran 1p 90n 0 10p
wrdata startup_code15.txt v(en) v(tank_p) v(tank_n) v(clk2x)
.endc
.end
