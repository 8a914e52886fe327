* Start-up kick timing
* Run the circuit once without a kick. It stays balanced, so the run is cheap
* and shows when the tail current first reaches half its final value. The
* kick source is then set to that time and the supply level kept for the
* deck's own thresholds.
.control
save @m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8[id] v(supply)
tran 10p 16n 0 20p
let kick_time = -1
let tail_final = 0
meas tran tail_final find @m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8[id] at=15.5n
let tail_half = tail_final / 2
meas tran kick_time when @m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8[id]=$&tail_half cross=1
let supply_level = v(supply)[0]
set vdd_level = $&supply_level
set kick_at = $&kick_time
if kick_time > 0
  alter @ikick[pulse] = [ 0 1.2e-4 $&kick_time 5e-12 5e-12 1e-11 1 ]
  let kick_ns = kick_time * 1e9
  echo "kick_time_ns = $&kick_ns"
else
  echo "kick: the tail current never reached half its final value"
end
destroy all
.endc
