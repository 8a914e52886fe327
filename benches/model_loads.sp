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

* tank nodes replaying the running harmonics
* The series resistance is 1 mohm because the loads draw about 30 mA at f0,
* and 1 ohm put enough drop on the nodes to move the loads' capacitance by 1.5%.
@drive@
rdrive_p drive_p tank_p 1m
rdrive_n drive_n tank_n 1m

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
