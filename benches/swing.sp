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
let vt_low = -1
let vt_high = -1
let f_low = 0
let f_high = 0
let found = 0
let tries = 0
let now = 60e-9
let phase = 0
let previous = -1
let f_previous = 0
let hold = 6e-9

* settle at the first guess
* The first step is measured from 57 to 60 ns, after the precharge, which
* ends up to 55 ns (ss_hot).
* A 5 ps step limit costs half the CPU of 2 ps. At ss_hot both settled on
* code 0 at vtune 1.11 V and read 1.7746 V at 4.7202 GHz against 1.7783 V at
* 4.7219 GHz.
save v(tank_p) v(tank_n) v(clk2x) all
stop when time > 60n
tran 1p 270n 0 5p

* tune band and vtune until the doubled output is at 4.70 GHz
* Each step measures the tank over the last 3 ns. The band comes first, with
* vtune at VDD/2, stepping until the error changes sign and keeping the
* nearer code. vtune then moves within that band. A vtune step couples
* through the varactors to their gates, which recover through the bias
* resistors with a time constant near 13 ns, so a vtune step is held 20 ns
* where a band step is held 6 ns. Within a band the search keeps settings
* below and above the target and interpolates between them, never closer
* than a fifth of the bracket to either end, because the varactor's C-V is
* steep near its midpoint. Until both sides are known, vtune moves by 0.3 V,
* then to the rail, and a band moves when the target lies beyond the rail.
* An end band that misses the target at VDD/2 is searched in vtune at once.
* Fourteen steps at most.
while tries < 14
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
  let code_next = code
  let vt_next = vt

  * find the nearest band at VDD/2
  if phase = 0
    let bracketed = 0
    if previous >= 0
      if (f_previous - target) * error <= 0
        let bracketed = 1
      end
    end
    if bracketed = 1
      let phase = 1
      if abs(f_previous - target) < abs(error)
        let code_next = previous
      end
    else
      let previous = code
      let f_previous = f2x
      if error > 0
        let code_next = code + 1
      else
        let code_next = code - 1
      end

      * stay in an end band, whose vtune range may still reach the target
      if code_next < 0 | code_next > 15
        let code_next = code
        let phase = 1
      end
    end
    if phase = 1
      if code_next = code
        let vt_next = vt - 0.3 * error / abs(error)
      end
    end
  else
    * keep the bracket, high vtune gives high frequency
    if error > 0
      let vt_high = vt
      let f_high = f2x
    else
      let vt_low = vt
      let f_low = f2x
    end

    * next vtune within the bracket, or towards the target
    if vt_low >= 0 & vt_high >= 0
      let width = vt_high - vt_low
      let vt_next = vt_low + (target - f_low) * width / (f_high - f_low)
      let edge_low = min(vt_low, vt_high) + 0.2 * abs(width)
      let edge_high = max(vt_low, vt_high) - 0.2 * abs(width)
      let vt_next = max(edge_low, min(edge_high, vt_next))
    else
      let vt_next = vt - 0.3 * error / abs(error)
      if vt_next < 0
        let vt_next = 0
        if vt = 0
          let code_next = code + 1
        end
      end
      if vt_next > vdd_v
        let vt_next = vdd_v
        if vt = vdd_v
          let code_next = code - 1
        end
      end
    end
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
    let hold = 20e-9
  else
    let vt = vdd_v / 2
    let vt_low = -1
    let vt_high = -1
    let hold = 6e-9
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
  let now = now + hold
  delete all
  stop when time > $&now
  resume
end

* hold the final setting for the drift window and ten cycles
* The setting is held 36 ns. A band step that turns a cell off leaves a slow
* frequency tail while the cell's inner nodes recharge. At ff_cold the step
* from code 2 to 1 still drifted 0.018% over 4 ns ending 26 ns after it.
if found = 1
  let f2x_ghz = f2x / 1e9
  echo "f2x_reached_ghz = $&f2x_ghz"
  echo "swing_code = $&code"
  echo "swing_vtune_v = $&vt"
  let now = now + 36e-9
  delete all
  stop when time > $&now
  resume
  wrdata swing.txt v(tank_p) v(tank_n) v(clk2x) all
else
  echo "swing: no setting within 20 MHz of 4.70 GHz after $&tries steps"
end
.endc
.end
