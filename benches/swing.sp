Clock source swing at 4.70 GHz
.include fixture.spice

* enable at 1 ns, start near the band that holds 4.70 GHz
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vband0 band0_src 0 pulse({vdd} {vdd} 0 50p 50p 1 2)
vband1 band1_src 0 pulse({vdd} {vdd} 0 50p 50p 1 2)
vband2 band2_src 0 pulse(0 0 0 50p 50p 1 2)
vband3 band3_src 0 pulse(0 0 0 50p 50p 1 2)
vvtune vtune_src 0 {vdd/2}

.include kick.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let vdd_v = $vdd_level
let target = 4.70e9
let tolerance = 20e6
let code = 3
let vt = vdd_v / 2
let vt_last = -1
let f_last = 0
let found = 0
let tries = 0
let now = 32e-9

* settle at the first guess
save v(tank_p) v(tank_n) v(clk2x) all
stop when time > 32n
tran 1p 120n 0 2p

* tune band and vtune until the doubled output is at 4.70 GHz
* Each step measures the tank over the last 3 ns, moves vtune by a secant
* step within the band, and moves one band when vtune would leave 0 to VDD.
while tries < 12
  let tries = tries + 1
  let vdiff = v(tank_p) - v(tank_n)
  let from_time = now - 3e-9
  let first_rise = -1
  let last_rise = -1
  meas tran first_rise when vdiff=0 rise=1 from=$&from_time
  meas tran last_rise when vdiff=0 rise=5 from=$&from_time
  if last_rise <= first_rise
    echo "swing: no oscillation at step $&tries"
    break
  end
  let f2x = 2 * 4 / (last_rise - first_rise)
  let error = f2x - target
  if abs(error) < tolerance
    let found = 1
    break
  end

  * next vtune by secant, or a fixed first step
  if vt_last < 0
    let vt_next = vt - 0.3 * error / abs(error)
  else
    let vt_next = vt - error * (vt - vt_last) / (f2x - f_last)
  end
  let vt_last = vt
  let f_last = f2x
  let code_next = code
  if vt_next < 0
    let code_next = code + 1
  end
  if vt_next > vdd_v
    let code_next = code - 1
  end
  if code_next < 0
    echo "swing: 4.70 GHz lies above code 0"
    break
  end
  if code_next > 15
    echo "swing: 4.70 GHz lies below code 15"
    break
  end

  * step the band pins with 50 ps edges, or vtune alone
  if code_next = code
    let vt = vt_next
  else
    let vt = vdd_v / 2
    let vt_last = -1
    let bit = 0
    while bit < 4
      let weight = 2 ^ bit
      let old_level = vdd_v * (floor(code / weight) - 2 * floor(code / weight / 2))
      let new_level = vdd_v * (floor(code_next / weight) - 2 * floor(code_next / weight / 2))
      let edge_at = now
      if bit = 0
        alter @vband0[pulse] = [ $&old_level $&new_level $&edge_at 50e-12 50e-12 1 2 ]
      end
      if bit = 1
        alter @vband1[pulse] = [ $&old_level $&new_level $&edge_at 50e-12 50e-12 1 2 ]
      end
      if bit = 2
        alter @vband2[pulse] = [ $&old_level $&new_level $&edge_at 50e-12 50e-12 1 2 ]
      end
      if bit = 3
        alter @vband3[pulse] = [ $&old_level $&new_level $&edge_at 50e-12 50e-12 1 2 ]
      end
      let bit = bit + 1
    end
    let code = code_next
  end
  alter vvtune dc = $&vt
  let now = now + 6e-9
  delete all
  stop when time > $&now
  resume
end

* hold the final setting for the drift window and ten cycles
if found = 1
  let f2x_ghz = f2x / 1e9
  echo "f2x_reached_ghz = $&f2x_ghz"
  echo "swing_code = $&code"
  echo "swing_vtune_v = $&vt"
  let now = now + 10e-9
  delete all
  stop when time > $&now
  resume
  wrdata swing.txt v(tank_p) v(tank_n) v(clk2x) all
else
  echo "swing: no setting within 20 MHz of 4.70 GHz after $&tries steps"
end
.endc
.end
