Doubler bias alone
.include ../cells/doubler_bias.spice
.include ../cells/bias.spice
.include ../cells/coils.spice
.include ../cells/decap.spice

* supply through the package lead
vdd supply 0 {vdd}
lsupply supply supply_lead 0.5n
rsupply supply_lead vdd 0.2

* reference, enabled
iref iref 0 100u
ven en 0 {vdd}

* The tail node sits near 0.3 V while the pair runs, so the bench holds it
* there and reads the mirror's current.
vtail tail_hold 0 0.3
rtail tail_hold tail 1

xbias iref en pbias nbias vdd 0 bias
xdoubler_bias dbl tail nbias vdd 0 doubler_bias
xload vdd dbl load_coil
xdecap vdd 0 decap

* unit current into dbl for the load's impedance
iload 0 dbl dc 0 ac 1

.control
set num_threads=1
op
let tail_ma = -i(vtail) * 1000
echo "tail_ma = $&tail_ma"

* load resonance of the drawn MIM with the coil, without the doubler's drain
ac dec 200 1g 20g
let phase = ph(v(dbl))
let resonance = 0
meas ac resonance when phase=0 cross=1
let load_resonance_ghz = resonance / 1e9
echo "load_resonance_ghz = $&load_resonance_ghz"
.endc
.end
