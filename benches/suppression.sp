Clock source fundamental suppression
.include fixture.spice

* enable at 1 ns at code 0, vtune at VDD/2
ven en_src 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vband0 band0_src 0 pulse(0 0 0 50p 50p 1 2)
vband1 band1_src 0 pulse(0 0 0 50p 50p 1 2)
vband2 band2_src 0 pulse(0 0 0 50p 50p 1 2)
vband3 band3_src 0 pulse(0 0 0 50p 50p 1 2)
vvtune vtune_src 0 {vdd/2}

.include kick.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let vdd_v = $vdd_level
let target = 4.40e9
let code = 0
let now = 32e-9
let f_top = 0
let f_bottom = 0
let f_code = 0
let chosen = -1

save v(tank_p) v(tank_n) v(clk2x) v(xdut.dbl)
stop when time > 32n
tran 1p 80n 0 2p

* measure codes 0 and 15, then the code between them nearest 4.4 GHz
* Three settings in all: the two ends, and the interpolated code, which is
* kept when it lies within 0.6 of a band step of 4.4 GHz and otherwise moved
* one band towards it, once.
let step = 0
while step < 4
  let vdiff = v(tank_p) - v(tank_n)
  let from_time = now - 3e-9
  let first_rise = -1
  let last_rise = -1
  meas tran first_rise when vdiff=0 rise=1 from=$&from_time
  meas tran last_rise when vdiff=0 rise=5 from=$&from_time
  if last_rise <= first_rise
    echo "suppression: no oscillation at setting $&step"
    break
  end
  let f2x = 2 * 4 / (last_rise - first_rise)
  let code_next = -1
  if step = 0
    let f_top = f2x
    let code_next = 15
  end
  if step = 1
    let f_bottom = f2x
    let code_next = floor(15 * (f_top - target) / (f_top - f_bottom) + 0.5)
    if code_next < 0
      let code_next = 0
    end
    if code_next > 15
      let code_next = 15
    end
  end
  if step >= 2
    let band_step = (f_top - f_bottom) / 15
    if abs(f2x - target) <= 0.6 * band_step
      let chosen = code
      break
    end
    if step = 3
      let chosen = code
      break
    end
    if f2x > target
      let code_next = code + 1
    else
      let code_next = code - 1
    end
    if code_next < 0
      let chosen = code
      break
    end
    if code_next > 15
      let chosen = code
      break
    end
  end

  * step the band pins with 50 ps edges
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
  let now = now + 5e-9
  let step = step + 1
  delete all
  stop when time > $&now
  resume
end

* hold the chosen code for the DFT window
* The bank's switch nodes settle through high-value bias resistors in about
* 20 ns, so the DFT window starts 13.5 ns after the last code change.
if chosen >= 0
  let f_ghz = f2x / 1e9
  echo "suppression_code = $&chosen"
  echo "suppression_f2x_ghz = $&f_ghz"
  let now = now + 22e-9
  delete all
  stop when time > $&now
  resume
  wrdata suppression.txt v(tank_p) v(tank_n) v(clk2x) v(xdut.dbl)
else
  echo "suppression: no code chosen"
end
.endc
.end
