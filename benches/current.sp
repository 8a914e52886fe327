Clock source supply current
.include fixture.spice

* disabled until 3 ns, then running at code 7 with vtune at VDD/2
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
save v(en) i(vdd)
tran 1p 40n 0 2p
wrdata current.txt v(en) i(vdd)
.endc
.end
