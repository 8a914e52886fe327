Model bench, nonlinear loads of the tank
.include @header@
.include @netlist@
.include @fixture@

* enabled from the operating point, bank at code 0
ven en_src 0 {vdd}
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 0
vband3 band3_src 0 0
vvtune vtune_src 0 @vtune@

* tank nodes replaying the running harmonics through 1 ohm
@drive@
rdrive_p drive_p tank_p 1
rdrive_n drive_n tank_n 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* run from the operating point
save v(tank_p) v(tank_n) i(vdrive_p1) i(vdrive_n1)
tran 1p @stop_ns@n 0 2p
wrdata @output@ v(tank_p) v(tank_n) i(vdrive_p1) i(vdrive_n1)
.endc
.end
