Clock buffer self-bias loop stability
.include ../cells/clock_buffer.spice

* supply and enable
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* The two loops are separate copies on ideal supplies, so both are excited
* at once and each is read from its own nodes.

* preamplifier loop, driven from dbl at vdd through the coupling capacitor
xcin vdd gate sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
cwire_gate gate vss 2f
xpreamp gate pre en vdd vss clock_buffer_preamp
xgain pre amp en vdd vss clock_buffer_gain
cwire_pre pre vss 2f
cwire_amp amp vss 3f
xcamp amp amp_load sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
camp_load amp_load vss 20f
* give the capacitor-only nodes a DC path, so the operating point converges
rleak_load amp_load vss 1g

* break the preamplifier loop at its feedback resistor
* Series voltage injection keeps the DC bias. The 1.4 kohm drain is well
* below the 10 kohm resistor it feeds, so the voltage
* ratio alone gives the loop gain.
vinject_pre pre pre_return dc 0 ac 1
xpreampfb pre_return gate vss clock_buffer_prefeedback

* front loop, with its input capacitor on the quiet amp_quiet node
camp_quiet amp_quiet vss 1p
rleak_quiet amp_quiet vss 1g
xcamp2 amp_quiet front_in sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
cwire_front_in front_in vss 2f
xfront front_in first en vdd vss clock_buffer_front
xdriver first out vdd s1 s2 vdd vss clock_buffer_driver
cwire_first first vss 2f
cwire_out out vss 5f
ctree out vss 50f

* break the front loop between its output and the feedback resistor
vinject_front first front_return dc 0 ac 1
xfeedback front_return front_in vss clock_buffer_feedback

.control
ac dec 100 1e6 100e9

* preamplifier loop, marking failures first since a failed meas keeps its old value
let pre_loop = -v(pre)/v(pre_return)
let pre_db = db(pre_loop)
let pre_phase = 180/pi*cph(pre_loop)
let pre_unity = -1
let pre_phase_at_unity = -999
meas ac pre_unity when pre_db=0 fall=last
meas ac pre_phase_at_unity find pre_phase when pre_db=0 fall=last
let pre_margin = 180 + pre_phase_at_unity
let pre_unity_ghz = pre_unity/1e9
let pre_dc_gain_db = pre_db[0]

* front loop
let front_loop = -v(first)/v(front_return)
let front_db = db(front_loop)
let front_phase = 180/pi*cph(front_loop)
let front_unity = -1
let front_phase_at_unity = -999
meas ac front_unity when front_db=0 fall=last
meas ac front_phase_at_unity find front_phase when front_db=0 fall=last
let front_margin = 180 + front_phase_at_unity
let front_unity_ghz = front_unity/1e9
let front_dc_gain_db = front_db[0]

echo "preamp_phase_margin_deg = $&pre_margin"
echo "preamp_unity_gain_ghz = $&pre_unity_ghz"
echo "preamp_dc_gain_db = $&pre_dc_gain_db"
echo "front_phase_margin_deg = $&front_margin"
echo "front_unity_gain_ghz = $&front_unity_ghz"
echo "front_dc_gain_db = $&front_dc_gain_db"

* report the worse loop
if (pre_unity < 0) | (pre_phase_at_unity < -998) | (front_unity < 0) | (front_phase_at_unity < -998)
  echo "phase_margin_deg = -999"
  echo "unity_gain_ghz = -999"
else
  if pre_margin < front_margin
    echo "phase_margin_deg = $&pre_margin"
    echo "unity_gain_ghz = $&pre_unity_ghz"
  else
    echo "phase_margin_deg = $&front_margin"
    echo "unity_gain_ghz = $&front_unity_ghz"
  end
end
.endc
.end
