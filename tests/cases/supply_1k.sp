Supply current readout into a 1 kohm load

* bench supply
vdd vsupply 0 1.8
lsupply vsupply supply_mid 0.5n
rsupply supply_mid vdd 0.2

* load
rload vdd 0 1k

* enable
ven en_drive 0 pulse(0 1.8 3n 50p 50p 100n 200n)
ren en_drive en 200
cen en 0 10f

.option numdgt=8

.control
set wr_singlescale
set wr_vecnames
tran 5p 10n
wrdata current.txt v(en) i(vdd)
quit
.endc

.end
