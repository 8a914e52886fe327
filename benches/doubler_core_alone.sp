Doubler core alone
.include ../cells/doubler_core.spice
.include ../cells/doubler_bias.spice
.include ../cells/doubler_gate_bias.spice
.include ../cells/bias.spice
.include ../cells/clock_buffer.spice
.include ../cells/coils.spice
.include ../cells/decap.spice

* supply through the package lead
vdd supply 0 {vdd}
lsupply supply supply_lead 0.5n
rsupply supply_lead vdd 0.2

* reference, enable at 1 ns
iref iref 0 100u
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
ren en_src en 200

* tank drive, 2.2 GHz, 0.6 V peak a side around 0.55 V
* The amplitude and common mode are those of the tank in the suppression run
* at tt. 183 ohm a side stands for the tank's parallel resistance at
* resonance, about 366 ohm differential with Q 10 and 2.65 nH.
vdrive_p drive_p 0 sin(0.55 0.6 2.2g 0 0 0)
vdrive_n drive_n 0 sin(0.55 0.6 2.2g 0 0 180)
rdrive_p drive_p inp 183
rdrive_n drive_n inn 183

xbias iref en pbias nbias vdd 0 bias
xdoubler inp inn dbl doubler_vbias doubler_tail vdd 0 doubler_core
xdoubler_bias dbl doubler_tail nbias vdd 0 doubler_bias
xdoubler_gate_bias doubler_vbias en vdd 0 doubler_gate_bias
xload vdd dbl load_coil
xbuffer dbl clk2x en en vdd 0 clock_buffer
cclock clk2x 0 50f
xdecap vdd 0 decap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(inp) v(inn) v(dbl) v(doubler_tail)
tran 1p 70n 0 2p
wrdata doubler_core_alone.txt v(inp) v(inn) v(dbl) v(doubler_tail)
.endc
.end
