Cap bank alone
.include ../cells/cap_bank.spice

* supply through the package lead
vdd supply 0 {vdd}
lsupply supply supply_lead 0.5n
rsupply supply_lead vdd 0.2

* enable at once, code 0 until 20 ns, then code 15
ven en_src 0 {vdd}
ren en_src en 200
vband band_src 0 pulse(0 {vdd} 20n 50p 50p 1 2)
rband0 band_src band0 200
rband1 band_src band1 200
rband2 band_src band2 200
rband3 band_src band3 200

* tank drive, 2.2 GHz, 0.55 V peak a side around 0.6 V, through 25 ohm
* The swing and common mode are those of the tank at tt. The capacitance is
* taken from the voltage at the bank's pins, so the source resistance only
* lowers the swing a little at code 15.
vdrive_p drive_p 0 sin(0.6 0.6 2.2g 0 0 0)
vdrive_n drive_n 0 sin(0.6 0.6 2.2g 0 0 180)
rdrive_p drive_p tank_p 25
rdrive_n drive_n tank_n 25

xbank tank_p tank_n band0 band1 band2 band3 en vdd 0 cap_bank

.control
set num_threads=1
save v(drive_p) v(drive_n) v(tank_p) v(tank_n)
tran 1p 34n 0 2p

* fundamental of the differential voltage and current
* Over whole periods, the capacitance is the current's quadrature part over
* omega times the voltage. Code 0 is read from 14 to 19 ns, after the off
* cells' inner nodes have settled, and code 15 from 28 to 33 ns.
let omega = 2 * pi * 2.2e9
let vdiff = v(tank_p) - v(tank_n)
let idiff = ((v(drive_p) - v(tank_p)) - (v(drive_n) - v(tank_n))) / 50
let vsin = vdiff * sin(omega * time)
let vcos = vdiff * cos(omega * time)
let isin = idiff * sin(omega * time)
let icos = idiff * cos(omega * time)
let c0_ff = 0
let c15_ff = 0
let vs0 = 0
let vc0 = 0
let is0 = 0
let ic0 = 0
let vs15 = 0
let vc15 = 0
let is15 = 0
let ic15 = 0
meas tran vs0 integ vsin from=14n to=19n
meas tran vc0 integ vcos from=14n to=19n
meas tran is0 integ isin from=14n to=19n
meas tran ic0 integ icos from=14n to=19n
meas tran vs15 integ vsin from=28n to=33n
meas tran vc15 integ vcos from=28n to=33n
meas tran is15 integ isin from=28n to=33n
meas tran ic15 integ icos from=28n to=33n

* fail a run whose drive did not reach the pins
let v0 = sqrt(vs0^2 + vc0^2)
let v15 = sqrt(vs15^2 + vc15^2)
if v0 > 1e-12 and v15 > 1e-12
  let c0_ff = (ic0 * vs0 - is0 * vc0) / (omega * v0^2) * 1e15
  let c15_ff = (ic15 * vs15 - is15 * vc15) / (omega * v15^2) * 1e15
else
  echo "cap_bank_alone: no drive at the bank's pins"
end
let step_ff = (c15_ff - c0_ff) / 15
let ratio = 0
if c0_ff > 0
  let ratio = c15_ff / c0_ff
end
echo "bank_c0_ff = $&c0_ff"
echo "bank_c15_ff = $&c15_ff"
echo "bank_step_ff = $&step_ff"
echo "bank_ratio = $&ratio"
.endc
.end
