Clock buffer alone
.include ../cells/clock_buffer.spice
.include ../cells/decap.spice

* supply through the package lead, with the decap
vdd supply 0 {vdd}
lsupply supply supply_lead 0.5n
rsupply supply_lead vdd 0.2
vss vss 0 0
xdecap vdd vss decap

* dbl as the whole circuit drives it at code 0, vtune VDD
* The amplitude and source resistance are those of the release bench, which
* read them from the whole circuit at ss_cold. The hot corner's set is
* chosen below from the simulation temperature.
vdbl dbl_src 0 sin({vdd} 0.474 4.98e9)
rdbl dbl_src dbl 300

* enable at 0.5 ns and the release held high, through 200 ohm
ven en_src 0 pulse(0 {vdd} 0.5n 50p 50p 1 2)
ren en_src en 200
vrelease release_src 0 {vdd}
rrelease release_src release 200

xbuffer dbl clk2x en release vdd vss clock_buffer
ctree clk2x vss 50f

* corner probe
rcorner corner vss 1k
vcorner corner vss 0

.csparam vdd_level = {vdd}

.control
set num_threads=1
op
let temperature = @rcorner[temp]
set frequency = 4.98e9
if temperature > 50
  alter @vdbl[sin] = [ $&vdd_level 0.481 4.83e9 ]
  alter rdbl = 370
  set frequency = 4.83e9
end
echo "clock_buffer_alone: temperature $&temperature C, dbl at $frequency Hz"

save v(clk2x)
tran 1p 30n 0 2p
let period = 1 / $frequency

* smallest peak-to-peak over each of the last ten periods
let swing_v = 999
let failed = 0
let cycle = 0
while cycle < 10
  let start = 30n - (cycle + 1) * period
  let stop = 30n - cycle * period
  let high = -1
  let low = 99
  meas tran high max v(clk2x) from=$&start to=$&stop
  meas tran low min v(clk2x) from=$&start to=$&stop
  if high - low < swing_v
    let swing_v = high - low
  end
  if high < 0
    echo "clock_buffer_alone: no maximum in period $&cycle"
    let failed = 1
  end
  if low > 98
    echo "clock_buffer_alone: no minimum in period $&cycle"
    let failed = 1
  end
  let cycle = cycle + 1
end
if failed > 0
  let swing_v = 0
end
echo "swing_v = $&swing_v"
.endc
.end
