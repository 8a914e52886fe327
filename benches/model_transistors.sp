Model bench, transistor reference
.include @header@
.include @netlist@
.include @root@/benches/fixture.spice

* enable at 1 ns, code 0 until settled, then codes 5, 7 and 15
* Bank cells only turn on in this order. A cell turning off takes about 20 ns
* to settle, far longer than a hold.
.param settle=@settle_ns@n hold=@hold_ns@n
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vband0 band0_src 0 pwl(0 0 {settle} 0 {settle+50p} {vdd})
vband1 band1_src 0 pwl(0 0 {settle+hold} 0 {settle+hold+50p} {vdd})
vband2 band2_src 0 pwl(0 0 {settle} 0 {settle+50p} {vdd})
vband3 band3_src 0 pwl(0 0 {settle+2*hold} 0 {settle+2*hold+50p} {vdd})
vvtune vtune_src 0 {vdd/2}

.include @root@/benches/kick.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* run the four codes
* A 5 ps step limit, as the startup, tuning and swing benches, costs about
* 0.6 times the CPU of 2 ps. It moves the transistors' frequencies by about
* 0.1% against the model, whose loads are replayed at 2 ps (design notes,
* "Model transistor run at 5 ps").
save v(tank_p) v(tank_n) v(xdut.xcore.tail) v(xdut.xdoubler.gp) v(xdut.xdoubler.gn)
tran 1p @stop_ns@n 0 5p
wrdata model_transistors.txt v(tank_p) v(tank_n) v(xdut.xcore.tail) v(xdut.xdoubler.gp) v(xdut.xdoubler.gn)
.endc
.end
