* Ideal clock source with equal capacitance steps
* The tank runs at table_f0 / sqrt(1 + table_k code), so 1/f^2 is linear in
* the band code, plus table_bump on codes 1 to 14 alone, times
* (1 + 0.03 (vtune - 0.9) / 0.9), from en high on. The tail node rises
* linearly from 0 V at 1 ns to vdd at 11 ns.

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

* band code as a voltage, one volt a step
bcode code vss v = (v(band0) + 2 * v(band1) + 4 * v(band2) + 8 * v(band3)) / v(vdd)

* tank frequency per code
.param table_f0=2.5e9 table_k=0.048753 table_bump=0
bfrequency 0 phase i = 6.283185307 * ({table_f0} / sqrt(1 + {table_k} * v(code))
+ + (v(code) > 0.5 && v(code) < 14.5 ? {table_bump} : 0))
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
