* Clock source top level
.subckt clock_source vdd vss en iref vtune band0 band1 band2 band3 clk2x clk1x_p clk1x_n tank_p tank_n

* bias and oscillator
xbias iref en pbias nbias vdd vss bias
xcontrol pbias en tail_gate vbias vdd vss vco_control
xcore tank_p tank_n vtune tail_gate vbias vdd vss vco_core
xbank tank_p tank_n band0 band1 band2 band3 en vdd vss cap_bank
xtank tank_p tank_n tank_coil

* doubled output
xdoubler tank_p tank_n dbl doubler_vbias doubler_tail vdd vss doubler_core
xdoubler_bias dbl doubler_tail nbias vdd vss doubler_bias
xdoubler_gate_bias doubler_vbias en vdd vss doubler_gate_bias
xload vdd dbl load_coil
xbuffer dbl clk2x en en vdd vss clock_buffer

* divider output
xcml tank_p tank_n clk1x_p clk1x_n cml_vbias nbias vdd vss cml_buffer
xcml_bias cml_vbias en vdd vss cml_bias

* supply decoupling
xdecap vdd vss decap

* wires between blocks, estimated
* The tank runs about 150 um from the core to the doubler and CML inputs on
* metal 4 and 5 at about 0.1 fF/um, the doubler output about 60 um to the
* buffer, and each bias line about 200 um.
cwire_tank_p tank_p vss 15f
cwire_tank_n tank_n vss 15f
cwire_dbl dbl vss 6f
cwire_pbias pbias vss 20f
cwire_nbias nbias vss 20f
.ends clock_source
