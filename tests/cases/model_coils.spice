* Coil models for the model bench tests
* tank coil, 1.5 nH, Q 10 at 3.3 GHz
.subckt tank_coil a b
ltank a mid 1.5n
rtank mid b 2.07
.ends tank_coil

* load coil
.subckt load_coil a b
lload a mid 3.0nH
rload mid b 10.367
.ends load_coil
