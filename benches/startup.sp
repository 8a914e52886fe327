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
* A 5 ps step limit costs 2.2 times less CPU than 2 ps. At ss_cold, t90 read
* 27.498 against 27.507 ns, clock_valid 37.22 against 37.48 ns, and neither
* code had a runt at either step.
save v(en) v(tank_p) v(tank_n) v(clk2x)
tran 1p 90n 0 5p
wrdata startup_code0.txt v(en) v(tank_p) v(tank_n) v(clk2x)

* start code 15 from enable
alter vband0 dc = $vdd_level
alter vband1 dc = $vdd_level
alter vband2 dc = $vdd_level
alter vband3 dc = $vdd_level
save v(en) v(tank_p) v(tank_n) v(clk2x)
tran 1p 90n 0 5p
wrdata startup_code15.txt v(en) v(tank_p) v(tank_n) v(clk2x)
.endc
.end
