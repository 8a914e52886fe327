Clock source restart
.include fixture.spice

* enable at 1 ns, at the code that the sign-off sets, vtune at VDD/2
* The rows run the bench at codes 0 and 15, one run each (at = {code = ...}),
* so the two codes run side by side. The post script reads the code back
* from the band pins.
* The control section rewrites en with the disables and later enables.
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd} 1 {vdd} 2 {vdd} 3 {vdd} 4 {vdd} 5 {vdd}
+ 6 {vdd} 7 {vdd} 8 {vdd} 9 {vdd} 10 {vdd} 11 {vdd} 12 {vdd} 13 {vdd})
vband0 band0_src 0 {vdd * (code - 2 * floor(code / 2))}
vband1 band1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vband2 band2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vband3 band3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vvtune vtune_src 0 {vdd/2}

* kick after each re-enable
ikick_restart tank_n tank_p pwl(0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 0 8 0 9 0 10 0 11 0)

.include kick.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* set the enable timing
* Every window after an enable holds the start-up, the end of the precharge
* (54 ns after enable at ss_hot) and a settled final amplitude after it.
let first = 60e-9
let window = 60e-9
let edge = 50e-12
let on1 = 1e-9
let off1 = on1 + first
let on2 = off1 + 5e-9
let off2 = on2 + window
let on3 = off2 + 30e-9
let off3 = on3 + window
let on4 = off3 + 100e-9
let stop = on4 + window
let off1_end = off1 + edge
let on2_end = on2 + edge
let off2_end = off2 + edge
let on3_end = on3 + edge
let off3_end = off3 + edge
let on4_end = on4 + edge
alter @ven[pwl] = [ 0 0 1e-9 0 1.05e-9 $vdd_level $&off1 $vdd_level $&off1_end 0 $&on2 0 $&on2_end $vdd_level $&off2 $vdd_level $&off2_end 0 $&on3 0 $&on3_end $vdd_level $&off3 $vdd_level $&off3_end 0 $&on4 0 $&on4_end $vdd_level ]

* kick each re-enable as long after its edge as the first
let kick_delay = $kick_at - on1
if kick_delay > 0
  let kick2 = on2 + kick_delay
  let kick3 = on3 + kick_delay
  let kick4 = on4 + kick_delay
  let kick2_up = kick2 + 5e-12
  let kick3_up = kick3 + 5e-12
  let kick4_up = kick4 + 5e-12
  let kick2_down = kick2 + 15e-12
  let kick3_down = kick3 + 15e-12
  let kick4_down = kick4 + 15e-12
  let kick2_end = kick2 + 20e-12
  let kick3_end = kick3 + 20e-12
  let kick4_end = kick4 + 20e-12
  alter @ikick_restart[pwl] = [ 0 0 $&kick2 0 $&kick2_up 1.2e-4 $&kick2_down 1.2e-4 $&kick2_end 0 $&kick3 0 $&kick3_up 1.2e-4 $&kick3_down 1.2e-4 $&kick3_end 0 $&kick4 0 $&kick4_up 1.2e-4 $&kick4_down 1.2e-4 $&kick4_end 0 ]
end
set stop_at = $&stop

* run the code
* A 10 ps step limit writes half the points of 5 ps. At ss_cold, code 15,
* the three start-up times read 25.52, 26.23 and 26.36 ns against 25.49,
* 26.19 and 26.32 ns at 5 ps, with one runt in each window at both steps.
save v(en) v(tank_p) v(tank_n) v(clk2x) v(band0) v(band1) v(band2) v(band3)
tran 1p $stop_at 0 10p
wrdata restart.txt v(en) v(tank_p) v(tank_n) v(clk2x) v(band0) v(band1) v(band2) v(band3)
.endc
.end
