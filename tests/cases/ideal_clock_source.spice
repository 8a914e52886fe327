* Ideal clock source for bench deck tests
* The tank runs at 2.5 GHz x (1 - 0.017 code) x (1 + 0.03 (vtune - 0.9) / 0.9)
* from en high on, so a deck's searches have known answers. The tail node
* rises linearly from 0 V at 1 ns to vdd at 11 ns, so it first reaches 90% of
* its final voltage at 10 ns.

.subckt ideal_tail vdd vss
btail tail vss v = v(vdd) * min(max((time - 1e-9) / 10e-9, 0), 1)
.ends ideal_tail

.subckt clock_source vdd vss en iref vtune band0 band1 band2 band3 clk2x clk1x_p clk1x_n tank_p tank_n
xcore vdd vss ideal_tail

* pin loads
cen en vss 10f
cvtune vtune vss 100f
cb0 band0 vss 5f
cb1 band1 vss 5f
cb2 band2 vss 5f
cb3 band3 vss 5f
riref iref vdd 10k

* phase of the tank, advancing while en is high
bfrequency 0 phase i = 6.283185307 * 2.5e9
+ * (1 - 0.017 * (v(band0) + 2 * v(band1) + 4 * v(band2) + 8 * v(band3)) / v(vdd))
+ * (1 + 0.03 * (v(vtune) - 0.9) / 0.9) * (v(en) > 0.5 * v(vdd) ? 1 : 0)
cphase phase 0 1
rphase phase 0 1e15

* outputs
btank_p tank_p vss v = 0.9 + 0.5 * sin(v(phase))
btank_n tank_n vss v = 0.9 - 0.5 * sin(v(phase))
bdbl dbl vss v = v(vdd) + 0.3 * sin(2 * v(phase)) + 0.003 * sin(v(phase))
bclk2x clk2x vss v = 0.5 * v(vdd) * (1 + tanh(8 * sin(2 * v(phase) + 0.3)))
bclk1x_p clk1x_p vss v = 1.5 + 0.3 * sin(v(phase))
bclk1x_n clk1x_n vss v = 1.5 - 0.3 * sin(v(phase))
.ends clock_source
