* Start-up kick timing
* Run the circuit once without a kick. It stays balanced, so the run is cheap
* and shows when the tail node first reaches 90% of its final voltage, by
* which time the tail carries nearly half its final current. The kick source
* is then set to that time and the supply level kept for the deck's own
* thresholds. The tail node is a labelled net of the drawn core, so the
* timing survives extraction, which renames devices.
.control
save v(xdut.xcore.tail) v(supply)
tran 10p 16n 0 20p
let kick_time = -1
let tail_final = 0
meas tran tail_final find v(xdut.xcore.tail) at=15.5n
let tail_threshold = 0.9 * tail_final
meas tran kick_time when v(xdut.xcore.tail)=$&tail_threshold cross=1
let supply_level = v(supply)[0]
set vdd_level = $&supply_level
set kick_at = $&kick_time
if kick_time > 0
  alter @ikick[pulse] = [ 0 1.2e-4 $&kick_time 5e-12 5e-12 1e-11 1 ]
  let kick_ns = kick_time * 1e9
  echo "kick_time_ns = $&kick_ns"
else
  echo "kick: the tail node never reached 90% of its final voltage"
end
destroy all
.endc
