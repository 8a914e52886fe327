Clock source fundamental suppression
.include fixture.spice

* enable at 1 ns at code 4, vtune at VDD/2
* The search starts at code 4 because the code nearest 4.4 GHz lay between 3
* and 5 at every corner and sample of the earlier runs, which searched from
* codes 0 and 15 (design notes, "Suppression search from code 4").
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vband0 band0_src 0 pulse(0 0 0 50p 50p 1 2)
vband1 band1_src 0 pulse(0 0 0 50p 50p 1 2)
vband2 band2_src 0 pulse({vdd} {vdd} 0 50p 50p 1 2)
vband3 band3_src 0 pulse(0 0 0 50p 50p 1 2)
vvtune vtune_src 0 {vdd/2}

.include kick.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let vdd_v = $vdd_level
let target = 4.40e9
let code = 4
let now = 75e-9
let chosen = -1
let previous = -1
let f2x = 0
let measured = vector(16) * 0 - 1

* A 5 ps step limit costs 0.6 times the CPU of 2 ps. At tt, with two
* mismatch samples, it chose the same codes and read the worse rejection
* 0.09 dB lower (61.56 against 61.64 dB).
* The first code is measured from 72 to 75 ns. The precharge ends up to
* 55 ns after enable (ss_hot, nominal), and the tank frequency then recovers
* over some 20 ns. From 57 ns three of the ten mismatch samples at ss_hot
* drifted 0.066% in frequency, and from 63 ns one still drifted 0.010%.
save v(tank_p) v(tank_n) v(clk2x) v(xdut.dbl) v(en) v(band0) v(band1) v(band2) v(band3)
stop when time > 75n
tran 1p 275n 0 5p

* search for the code nearest 4.4 GHz
* The frequency falls as the code rises. From code 4 the search steps towards
* 4.4 GHz until the error changes sign and keeps the nearer of the last two
* codes. The chosen code's missing neighbour is measured last, so that both
* neighbours' distances are printed. Ten settings at most, so the nearest
* code must lie within about five codes of code 4, or no code is chosen.
* Each code is measured over the last 3 ns of its hold, and the post script
* checks each window for drift.
let step = 0
let phase = 2
while step < 10
  let vdiff = v(tank_p) - v(tank_n)
  let from_time = now - 3e-9
  let first_rise = -1
  let last_rise = -1
  meas tran first_rise when vdiff=0 rise=1 from=$&from_time
  meas tran last_rise when vdiff=0 rise=5 from=$&from_time
  if last_rise <= first_rise
    echo "suppression: no oscillation at code $&code"
    let chosen = -1
    break
  end
  let f2x = 2 * 4 / (last_rise - first_rise)
  let measured[code] = f2x
  let code_next = -1

  if phase = 2
    * step towards the target until the error changes sign
    let bracketed = 0
    if previous >= 0
      if abs(previous - code) = 1
        if (measured[previous] - target) * (f2x - target) <= 0
          let bracketed = 1
        end
      end
    end
    if bracketed = 1
      let chosen = code
      if abs(measured[previous] - target) < abs(f2x - target)
        let chosen = previous
      end
    else
      let previous = code
      if f2x > target
        let code_next = code + 1
      else
        let code_next = code - 1
      end
      if code_next < 0
        let chosen = code
      end
      if code_next > 15
        let chosen = code
      end
    end
    if chosen >= 0
      let phase = 3
    end
  end
  if phase = 3
    * measure a missing neighbour, then return to the chosen code
    let code_next = chosen
    if chosen > 0
      if measured[chosen - 1] < 0
        let code_next = chosen - 1
      end
    end
    if chosen < 15
      if measured[chosen + 1] < 0
        let code_next = chosen + 1
      end
    end
    if code_next = chosen
      let phase = 4
    end
  end
  if code_next = code
    if phase = 4
      break
    end
  end

  * step the band pins with 50 ps edges
  * A step that turns a bank cell off is held 18 ns and any other step 10 ns.
  * The inner nodes of a cell turned off recharge slowly, and at ss_hot the
  * step from code 15 to 3 still drifted 0.051% in frequency 12 ns after it.
  * After the step from 0 to 15 at ss_cold the amplitude drifted 1.3% 8 ns
  * after it.
  let hold = 10e-9
  let bit = 0
  while bit < 4
    let weight = 2 ^ bit
    let old_level = vdd_v * (floor(code / weight) - 2 * floor(code / weight / 2))
    let new_level = vdd_v * (floor(code_next / weight) - 2 * floor(code_next / weight / 2))
    let edge_at = now
    if old_level > new_level
      let hold = 18e-9
    end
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
  let now = now + hold
  let step = step + 1
  delete all
  stop when time > $&now
  resume
  if phase = 4
    break
  end
end
if phase < 4
  let chosen = -1
end

* hold the chosen code for the DFT window
* A cell that turns off is charged by its clamps within a few cycles. The
* chosen code is held 9 ns past its search window, so the 8.5 ns DFT window
* starts at least 10.5 ns after the last code change.
if chosen >= 0
  let f_ghz = measured[chosen] / 1e9
  echo "suppression_code = $&chosen"
  echo "suppression_f2x_ghz = $&f_ghz"
  let error_mhz = (measured[chosen] - target) / 1e6
  echo "suppression_error_mhz = $&error_mhz"
  if chosen > 0
    let error_mhz = (measured[chosen - 1] - target) / 1e6
    echo "code_below_error_mhz = $&error_mhz"
  end
  if chosen < 15
    let error_mhz = (measured[chosen + 1] - target) / 1e6
    echo "code_above_error_mhz = $&error_mhz"
  end
  let now = now + 9e-9
  delete all
  stop when time > $&now
  resume
  wrdata suppression.txt v(tank_p) v(tank_n) v(clk2x) v(xdut.dbl) v(en) v(band0) v(band1) v(band2) v(band3)
else
  echo "suppression: no code chosen"
end
.endc
.end
