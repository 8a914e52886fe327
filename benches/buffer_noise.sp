Clock buffer noise and detector margin with a still tank
.include ../cells/clock_buffer.spice

* supply, enable and the still dbl node
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
xbuffer vdd clk2x en en vdd vss clock_buffer
ctree clk2x vss 50f

* test current into the preamplifier gate
itest 0 xbuffer.gate dc 0 ac 1

* current that lifts the rectifier's gate above the reference, through its 50 kohm
ishift 0 xbuffer.sense dc 0

.control
* return to Sparse 1.3, as ngspice runs no noise analysis on the KLU solver
option sparse
op

* integrated noise at the front output and at the rectifier's gate, 1 MHz to 50 GHz
noise v(xbuffer.first) itest dec 20 1e6 50e9
setplot noise2
let first_noise = onoise_total
set first_noise = $&first_noise

* white gate current with the same noise at the front output
* A trrandom source of standard deviation s and step ts has a one-sided
* density of 2 s^2 ts, so s = noise / sqrt(2 ts integral |Z|^2 df).
setplot noise1
let transimpedance_sq = (onoise_spectrum / inoise_spectrum)^2
let area = integ(transimpedance_sq)
let equivalent_bandwidth = area[length(area) - 1]
let step = 10e-12
let gate_sigma = $first_noise / sqrt(2 * step * equivalent_bandwidth)
set gate_sigma = $&gate_sigma

noise v(xbuffer.sense) itest dec 20 1e6 50e9
setplot noise4
let sense_noise = onoise_total
set sense_noise = $&sense_noise

* gate shift that pulls det to half the supply
dc ishift 0 4u 10n
let half = v(vdd)[0] / 2
let shift = v(xbuffer.sense) - v(xbuffer.ref)
let margin = -1
meas dc margin find shift when v(xbuffer.det)=$&half fall=1

* report
let first_noise_mv = $first_noise * 1e3
let gate_noise_ua = $gate_sigma * 1e6
let sense_noise_mv = $sense_noise * 1e3
echo "first_noise_mv = $&first_noise_mv"
echo "gate_noise_ua = $&gate_noise_ua"
echo "sense_noise_mv = $&sense_noise_mv"
if margin < 0
  echo "detector_margin_mv = -999"
else
  let margin_mv = margin * 1e3
  let margin_ratio = margin_mv / sense_noise_mv
  echo "detector_margin_mv = $&margin_mv"
  echo "margin_over_noise = $&margin_ratio"
end
.endc
.end
