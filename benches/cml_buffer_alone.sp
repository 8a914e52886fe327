CML buffer alone
.include ../cells/cml_buffer.spice
.include ../cells/cml_bias.spice
.include ../cells/bias.spice
.include ../cells/decap.spice

* supply through the package lead
vdd supply 0 {vdd}
lsupply supply supply_lead 0.5n
rsupply supply_lead vdd 0.2

* reference, enable at 1 ns
iref iref 0 100u
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
ren en_src en 200

* tank drive at the top band's 2.5 GHz, 0.6 V peak a side around 0.55 V
* The amplitude and common mode are the tank's in the suppression run at tt,
* and 183 ohm a side stands for the tank's parallel resistance at resonance.
vdrive_p drive_p 0 sin(0.55 0.6 2.5g 0 0 0)
vdrive_n drive_n 0 sin(0.55 0.6 2.5g 0 0 180)
rdrive_p drive_p inp 183
rdrive_n drive_n inn 183

xbias iref en pbias nbias vdd 0 bias
xcml inp inn outp outn cml_vbias nbias vdd 0 cml_buffer
xcml_bias cml_vbias en vdd 0 cml_bias
xdecap vdd 0 decap

* the PLL divider's inputs
cdivider_p outp 0 20f
cdivider_n outn 0 20f

.control
set num_threads=1
save v(outp) v(outn)
tran 1p 40n 0 2p
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2

* measure the settled output over the last 4 ns and the 4 ns before
let high_late = 0
let low_late = 0
let high_early = 0
let low_early = 0
let common_v = 0
meas tran high_late max diff from=36n to=40n
meas tran low_late min diff from=36n to=40n
meas tran high_early max diff from=32n to=36n
meas tran low_early min diff from=32n to=36n
meas tran common_v avg common from=36n to=40n
let cml_swing_v = high_late - low_late
let early_swing_v = high_early - low_early

* fail a swing that is still moving
let drift = abs(cml_swing_v - early_swing_v) / max(cml_swing_v, 1e-3)
if drift > 0.01
  echo "cml_buffer_alone: the output swing moved by more than 1% between windows"
  let cml_swing_v = 0
end
echo "cml_swing_v = $&cml_swing_v"
echo "cml_common_v = $&common_v"
.endc
.end
