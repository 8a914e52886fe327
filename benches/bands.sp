Clock source band stepping
.include fixture.spice

* enable at 1 ns, code 0 while the oscillation settles
* The precharge of the tail filter and the varactor bias ends 33 to 54 ns
* after enable, so code 0 holds until 60 ns. The code then counts up by one
* every 8 ns, so the band pins carry a binary count. A step that turns bank
* cells off moves the tank frequency for about 6 ns while their inner nodes
* recharge, and the windows take the last 3 ns of each code.
.param settle=60e-9 hold=8e-9
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vband0 band0_src 0 pulse(0 {vdd} {settle} 50p 50p {hold-50e-12} {2*hold})
vband1 band1_src 0 pulse(0 {vdd} {settle+hold} 50p 50p {2*hold-50e-12} {4*hold})
vband2 band2_src 0 pulse(0 {vdd} {settle+3*hold} 50p 50p {4*hold-50e-12} {8*hold})
vband3 band3_src 0 pulse(0 {vdd} {settle+7*hold} 50p 50p {8*hold-50e-12} {16*hold})
vvtune vtune_src 0 {vdd/2}

.include kick.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* run every code once
* A 10 ps step limit writes half the points of 5 ps. At tt it read every
* band about 0.1% lower than 5 ps (code 0: 4.7106 against 4.7155 GHz), a DNL
* of 0.1305 against 0.1290 LSB and the same 16 bands. 5 ps read 0.03% lower
* than 2 ps. The bands run judges each code against its own tank frequency
* and the DNL in ratios, so a uniform shift leaves its rows unchanged.
save v(en) v(band0) v(band1) v(band2) v(band3) v(tank_p) v(tank_n) v(clk2x) v(clk1x_p) v(clk1x_n)
tran 1p 180n 0 10p
wrdata bands.txt v(en) v(band0) v(band1) v(band2) v(band3) v(tank_p) v(tank_n) v(clk2x) v(clk1x_p) v(clk1x_n)
.endc
.end
