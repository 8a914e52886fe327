* Bench fixture
.include ../cells/clock_source.spice
.include ../cells/coils.spice

* supply through the package lead
vdd supply 0 {vdd}
lsupply supply supply_lead 0.5n
rsupply supply_lead vdd 0.2

* reference sink and vtune source impedance
iref iref 0 100u
rvtune vtune_src vtune 1k

* control pins through 200 ohm
ren en_src en 200
rband0 band0_src band0 200
rband1 band1_src band1 200
rband2 band2_src band2 200
rband3 band3_src band3 200

* loads
cclk2x clk2x 0 50f
cclk1x_p clk1x_p 0 20f
cclk1x_n clk1x_n 0 20f

* start-up kick
* Zero until the deck has timed the tail current. 0.12 mA for 15 ps puts
* 1.8 fC into about 1.8 pF of differential tank capacitance, about 1 mV.
ikick tank_n tank_p pulse(0 0 1n 5p 5p 10p 1)

xdut vdd 0 en iref vtune band0 band1 band2 band3 clk2x clk1x_p clk1x_n tank_p tank_n clock_source
