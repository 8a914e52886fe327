* Coil models
* Lumped models of the two coils, which lie outside the drawn core. Each is
* an inductance with the series resistance that gives the coil its Q.

* tank coil, 2.65 nH differential, Q 10 at 2.2 GHz: R = 2 pi 2.2G 2.65n / 10
* The top of the range is lowest hot at the high supply. 2.65 nH keeps code 0
* at vtune VDD above 4.7 GHz at every crossing of the supply and temperature
* ranges with the passives at their process's corner, and code 15 at vtune 0
* well under 4.1 GHz. With ff transistors and high passives, 1.98 V and 105 C,
* code 0 reads 4.693 GHz.
.subckt tank_coil a b
ltank a mid 2.65n
rtank mid b 3.663
.ends tank_coil

* load coil, 3.0 nH from vdd to dbl, Q 8 at 4.4 GHz: R = 2 pi 4.4G 3.0n / 8
* The coil is 3.0 nH rather than 2.0 nH because the load impedance at a
* fixed Q and resonance scales with L. At 5.3 GHz, the top band at ss_cold,
* 2.0 nH left dbl at 0.4 V peak-to-peak, too little for the clock buffer.
.subckt load_coil a b
lload a mid 3.0n
rload mid b 10.367
.ends load_coil
