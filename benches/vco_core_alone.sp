VCO core alone
.include ../cells/vco_core.spice
.include ../cells/vco_control.spice
.include ../cells/bias.spice
.include ../cells/coils.spice
.include ../cells/decap.spice

* supply through the package lead
vdd supply 0 {vdd}
lsupply supply supply_lead 0.5n
rsupply supply_lead vdd 0.2

* reference, enable at 1 ns, vtune at VDD/2 through 1 kohm
iref iref 0 100u
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
ren en_src en 200
vvtune vtune_src 0 {vdd/2}
rvtune vtune_src vtune 1k

* code 0 loading
* About 0.6 pF a side stands for the bank's off cells, the doubler, the CML
* stage and the wiring between blocks at code 0.
cload_p tank_p 0 0.6p
cload_n tank_n 0 0.6p

* kick the tank at 20 ns
* The tail is up by then at every corner, so a fixed time serves this bench.
ikick tank_n tank_p pulse(0 1.2e-3 20n 5p 5p 10p 1)

xbias iref en pbias nbias vdd 0 bias
xcontrol pbias en tail_gate vbias vdd 0 vco_control
xcore tank_p tank_n vtune tail_gate vbias vdd 0 vco_core
xtank tank_p tank_n tank_coil
xdecap vdd 0 decap

.control
set num_threads=1
save v(tank_p) v(tank_n) v(xcore.tail)
tran 1p 70n 0 2p
let diff = v(tank_p) - v(tank_n)

* measure the settled tank
let core_freq_ghz = 0
let core_swing_v = 0
let early_swing_v = 0
let t_first = -1
let t_last = -1
let high_late = 0
let low_late = 0
let high_early = 0
let low_early = 0
let tail_v = 0
meas tran t_first when diff=0 rise=1 from=55n
meas tran t_last when diff=0 rise=11 from=55n
meas tran high_late max diff from=60n to=70n
meas tran low_late min diff from=60n to=70n
meas tran high_early max diff from=50n to=60n
meas tran low_early min diff from=50n to=60n
meas tran tail_v avg v(xcore.tail) from=60n to=70n
if t_last > t_first
  let core_freq_ghz = 10 / (t_last - t_first) / 1e9
end
let core_swing_v = high_late - low_late
let early_swing_v = high_early - low_early

* fail a swing that is still moving
let drift = abs(core_swing_v - early_swing_v) / max(core_swing_v, 1e-3)
if drift > 0.01
  echo "vco_core_alone: the tank swing moved by more than 1% between windows"
  let core_swing_v = 0
end
if core_freq_ghz = 0
  let core_swing_v = 0
end
echo "core_freq_ghz = $&core_freq_ghz"
echo "core_swing_v = $&core_swing_v"
echo "core_tail_v = $&tail_v"
.endc
.end
