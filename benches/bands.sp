Clock source band stepping
.include fixture.spice

* enable at 1 ns, code 0 while the oscillation settles
* The precharge of the tail filter ends 20 to 30 ns after enable and moves
* the amplitude by about 3 %, so the code holds until 34 ns. It then counts
* up by one every 4 ns, so the band pins carry a binary count.
.param settle=34e-9
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vband0 band0_src 0 pulse(0 {vdd} {settle} 50p 50p {4e-9-50e-12} 8e-9)
vband1 band1_src 0 pulse(0 {vdd} {settle+4e-9} 50p 50p {8e-9-50e-12} 16e-9)
vband2 band2_src 0 pulse(0 {vdd} {settle+12e-9} 50p 50p {16e-9-50e-12} 32e-9)
vband3 band3_src 0 pulse(0 {vdd} {settle+28e-9} 50p 50p {32e-9-50e-12} 64e-9)
vvtune vtune_src 0 {vdd/2}

.include kick.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* run every code once
save v(en) v(band0) v(band1) v(band2) v(band3) v(tank_p) v(tank_n) v(clk2x) v(clk1x_p) v(clk1x_n)
tran 1p 94n 0 2p
wrdata bands.txt v(en) v(band0) v(band1) v(band2) v(band3) v(tank_p) v(tank_n) v(clk2x) v(clk1x_p) v(clk1x_n)
.endc
.end
