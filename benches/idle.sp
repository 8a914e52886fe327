Clock buffer idle with a still tank
.include fixture.spice

* enable at 1 ns, code 7, vtune at VDD/2
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vband0 band0_src 0 {vdd}
vband1 band1_src 0 {vdd}
vband2 band2_src 0 {vdd}
vband3 band3_src 0 0
vvtune vtune_src 0 {vdd/2}

* noise current into the preamplifier gate
* The buffer_noise bench's .noise run gives, for a white current in 10 ps
* steps with the same noise at the front output, 0.45, 0.37, 0.49 and
* 0.44 uA at tt, ss_cold, ss_hot and ff_cold. The largest, rounded up, is
* injected at every corner. The seed comes with the run.
inoise 0 xdut.xbuffer.gate trrandom(2 10p 0 0.5u 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* hold the VCO tail off, so the tank stays still
alter iref dc = 0

save v(en) v(clk2x) v(xdut.xbuffer.first)
tran 1p 40n 0 5p
wrdata idle.txt v(en) v(clk2x) v(xdut.xbuffer.first)
.endc
.end
