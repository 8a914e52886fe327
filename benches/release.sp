Clock buffer release across one clock period
.include ../cells/clock_buffer.spice

* supply through the package lead, with the decap
vdd supply 0 {vdd}
lsupply supply supply_lead 0.5n
rsupply supply_lead vdd 0.2
vss vss 0 0
xdecap vdd vss decap

* dbl as the whole circuit drives it at code 0, vtune VDD
* A probe deck of the whole circuit (the startup fixture at code 0 and vtune
* VDD, extracted core, schematic clock_buffer, signoff sim, 40 ns) gave dbl
* 0.474 V peak at 4.98 GHz at ss_cold and 0.481 V peak at 4.83 GHz at ss_hot,
* read from 34 to 40 ns, around a mean of 1.60 V. Its .ac run at the
* operating point gave dbl's own impedance as about 300 and 370 ohm at those
* frequencies. The measured amplitude is applied behind that resistance, so
* the buffer's input sees a few percent less than in the whole circuit.
vdbl dbl_src 0 sin({vdd} 0.474 4.98e9)
rdbl dbl_src dbl 300

* control pins through 200 ohm
* The release pulses every 45 periods plus 10 ps, so 21 pulses step its
* arrival across one period. Each stays high for 4 ns, and the low time
* between them also stops the clock through the same retiming, which takes
* up to about 3.2 ns at ss_cold.
ven en_src 0 pulse(0 {vdd} 0.5n 50p 50p 1 2)
ren en_src en 200
vrelease release_src 0 pulse(0 {vdd} 20n 50p 50p 4n 9.0462n)
rrelease release_src release 200

xbuffer dbl clk2x en release vdd vss clock_buffer
ctree clk2x vss 50f

* corner probe
rcorner corner vss 1k
vcorner corner vss 0

.csparam vdd_level = {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* pick the source of this corner from the simulation temperature
op
let temperature = @rcorner[temp]
if temperature > 50
  alter @vdbl[sin] = [ $&vdd_level 0.481 4.83e9 ]
  alter rdbl = 370
  alter @vrelease[pulse] = [ 0 $&vdd_level 20e-9 5e-11 5e-11 4e-9 9.3267e-9 ]
end
echo "release: temperature $&temperature C"

* sweep the arrival in one run
save v(en) v(release) v(dbl) v(clk2x)
tran 2p 216n 0 4p
wrdata release.txt v(en) v(release) v(dbl) v(clk2x)
.endc
.end
