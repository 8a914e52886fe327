Supply current readout into a 1 kohm load

* bench supply
vdd vsupply 0 1.8
lsupply vsupply supply_mid 0.5n
rsupply supply_mid vdd 0.2

* load
rload vdd 0 1k

* tank at 2.2 GHz, 0.5 V a side
vtank_p tank_p 0 sin(0.9 0.5 2.2e9)
vtank_n tank_n 0 sin(0.9 -0.5 2.2e9)

* enable
ven en_drive 0 pulse(0 1.8 3n 50p 50p 100n 200n)
ren en_drive en 200
cen en 0 10f

.option numdgt=8

.control
set wr_singlescale
set wr_vecnames
tran 5p 70n
wrdata current.txt v(en) i(vdd) v(tank_p) v(tank_n)
quit
.endc

.end
