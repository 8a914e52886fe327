Clock buffer first-stage loop stability
.include ../cells/clock_buffer.spice

* supply and enable
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* coupling from dbl, which sits at vdd through the load coil
xcin vdd gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cwire_gate gate vss 2f

* first stage with its real load, the tapered driver into the clock tree
xfront gate first en vdd vss clock_buffer_front
xdriver first out vdd vss clock_buffer_driver
cwire_first first vss 2f
cwire_out out vss 5f
ctree out vss 50f

* break the loop between the first-stage output and the feedback resistor
* Series voltage injection keeps the DC bias. The driving side (inverter
* output) is far lower in impedance than the resistor it feeds, so the
* voltage ratio alone gives the loop gain.
vinject first return dc 0 ac 1
xfeedback return gate vss clock_buffer_feedback

.control
ac dec 100 1e6 100e9
let loop = -v(first)/v(return)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* mark failures before measuring, since a failed meas leaves the old value
let unity = -1
let phase_at_unity = -999
meas ac unity when loop_db=0 fall=last
meas ac phase_at_unity find loop_phase when loop_db=0 fall=last
let dc_gain_db = loop_db[0]

if (unity > 0) & (phase_at_unity > -998)
  let phase_margin = 180 + phase_at_unity
  let unity_ghz = unity/1e9
  echo "phase_margin_deg = $&phase_margin"
  echo "unity_gain_ghz = $&unity_ghz"
else
  echo "phase_margin_deg = -999"
  echo "unity_gain_ghz = -999"
end
echo "loop_dc_gain_db = $&dc_gain_db"
.endc
.end
