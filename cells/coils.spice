* Coil models
* Lumped models of the two coils, which lie outside the drawn core. Each is
* an inductance with the series resistance that gives the coil its Q.

* tank coil, 2.7 nH differential, Q 10 at 2.2 GHz: R = 2 pi 2.2G 2.7n / 10
* The drawn core's wiring adds about 75 fF between the tank nodes and 90 fF
* from each to the tail, which took the top band at ss_hot to within 1% of
* 4.7 GHz with 3.0 nH. 2.7 nH moves every band up by 5.4%.
.subckt tank_coil a b
ltank a mid 2.7n
rtank mid b 3.732
.ends tank_coil

* load coil, 3.0 nH from vdd to dbl, Q 8 at 4.4 GHz: R = 2 pi 4.4G 3.0n / 8
* The coil is 3.0 nH rather than 2.0 nH because the load impedance at a
* fixed Q and resonance scales with L. At 5.3 GHz, the top band at ss_cold,
* 2.0 nH left dbl at 0.4 V peak-to-peak, too little for the clock buffer.
.subckt load_coil a b
lload a mid 3.0n
rload mid b 10.367
.ends load_coil
