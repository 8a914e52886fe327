Clock source supply current
.include fixture.spice

* disabled until 3 ns, then running at code 7 with vtune at VDD/2
* The run lasts 70 ns because the precharge ends up to 54 ns after enable
* (ss_hot), and the running draw is averaged over the last 5 ns.
ven en_src 0 pulse(0 {vdd} 3n 50p 50p 1 2)
vband0 band0_src 0 {vdd}
vband1 band1_src 0 {vdd}
vband2 band2_src 0 {vdd}
vband3 band3_src 0 0
vvtune vtune_src 0 {vdd/2}

.include kick.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* A 5 ps step limit read the running draw within 0.02% of 2 ps at tt, for
* 0.55 times the CPU.
save v(en) i(vdd) v(tank_p) v(tank_n)
tran 1p 70n 0 5p
wrdata current.txt v(en) i(vdd) v(tank_p) v(tank_n)
.endc
.end
