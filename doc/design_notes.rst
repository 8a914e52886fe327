Design notes
============

Each entry records a failure met while the clock source was designed, with
its cause and the fix that was taken. Every figure comes from the schematic
with estimated wire loads. Unless an entry says otherwise, it comes from a
``signoff sim`` run of the named bench on the whole circuit. Figures marked
as from a block test come from a scratch testbench of that block alone, with
an ideal sine standing in for the tank, and that testbench is not kept in the
project.

Stability bench found no clock buffer stages
--------------------------------------------

The stability bench instantiates the first stage and its feedback resistor
apart, and signoff supplies only the netlists of listed cells that a deck
instantiates, so ngspice stopped on an unknown subcircuit. The deck now
includes the clock buffer's own file, from which signoff drops the listed
cell and keeps the stage subcircuits.

Tuning segments too short for vtune to settle
---------------------------------------------

vtune settles behind its 1 kohm with a time constant of about 1.5 ns and
carries about 130 mV peak-to-peak of tank ripple through the varactor
capacitance. With 6 ns segments the 0 V and VDD steps never held within
20 mV for 4 ns, so both locked tuning figures failed. The segments are now
10 ns long, and the post script averages vtune over each tank period before
it looks for a steady level.

Band thresholds in the control section
--------------------------------------

ngspice does not evaluate ``{vdd}`` inside ``.control`` commands, so a meas
with ``val={vdd/2}`` failed. The decks read the supply level from the ideal
source node once (``benches/kick.spice``) and build their thresholds from it.

Clock path dead at the slow corners
-----------------------------------

The first clock buffer was a self-biased inverter chain. At ss_cold and
ss_hot, where Vtn plus abs(Vtp) is close to the 1.62 V supply, an inverter at
its trip point has almost no gain at 4.4 to 5 GHz, and only 3 (ss_cold) and 7
(ss_hot) of the 16 bands gave a clean clk2x. Two resistor-loaded nfet gain
stages at about 45 uA/um now come first, self-biased through the original
feedback resistor, and drive the self-biased inverter through MIM.

Doubler pair above its rating
-----------------------------

dbl swings around vdd, so at ff_cold the push-push pair would see more than
2 V from drain to source. An nfet cascode with its gate on vdd sits between
the joined drains and dbl, and keeps the pair's drain-source voltage near
0.5 V and the cascode's at 1.53 V with 0.7 V of tank drive at 2.5 GHz (block
test, 2.0 nH load). With the 3.0 nH load the tuning bench at ff_cold reads
1.983 V on the cascode, so this entry is not closed.

Clock buffer overshoot at ff_cold
---------------------------------

The last inverters of the clock buffer overshoot both rails by about 0.1 V
through their gate-drain capacitance, so an nfet of the last stage sees
2.10 V from drain to source at ff_cold. A pfet header that drops the rail by
0.18 V cured it but cost too much speed at ss_cold, so it was taken out.

Amplitude step at the end of the tail precharge
-----------------------------------------------

The precharge pulse must last about 30 ns, because the 100 uA reference
diode is all that slews the 1.6 pF tail gate from vdd to pbias. A pulse cut to
8 ns left the tail too weak at the kick, and the tank never started. When the
pulse ends, the tank amplitude steps by about 3 %, so the first benches read a
drift of 3.2 % where they began to measure at 21 ns. The benches now measure
from 32 to 34 ns on.

Slow band changes
-----------------

An off bank cell has its inner nodes at 0.45 VDD through high-value
resistors. When the cell turned on, the nodes discharged through the same
resistors in about 20 ns, with the switch at only 0.5 V of gate drive
meanwhile, so the tank frequency crept after every code change. The band
search in the swing bench then chased a moving frequency and failed at
ss_cold, and the suppression bench measured a drifting amplitude. A 1 um nfet
on each inner node, driven by the bit, now pulls an on cell to vss within a
nanosecond. The same change scaled the last bit inverter with the cell count.

Code search window too short at the bottom band
-----------------------------------------------

The searches time four tank periods from the first rising crossing in a
2.5 ns window. At 1.9 GHz four periods take 2.1 ns, so a first crossing late
in the window left the fifth outside it and the measure failed. The window is
now 3 ns.

Clock path at the top of the range at ss_cold
---------------------------------------------

At ss_cold the top band reaches 5.1 to 5.3 GHz doubled, where the 2.0 nH load
gave only 0.4 V peak-to-peak at dbl (block test). The load coil is now 3.0 nH
with the same Q of 8, which raises the load impedance at 5.2 GHz from 131 to
232 ohm at ss_cold (an .ac block test of dbl), and the load MIM was reduced so that the load resonates at 4.64 GHz
at tt, 4.40 GHz at ss_cold and 4.91 GHz at ff_cold. The decap went from 50 to
200 pF with 2 um channels, which cut the ripple on vdd at ff_cold from about
11 mV to about 4 mV and stopped it from moving the inverters' trip points.

On bank switches at ff_cold
---------------------------

An on bank switch has its gate at vdd while its inner nodes carry some tank
ripple around vss, so at ff_cold its gate-source voltage peaks at 2.03 V.
The off switches, which the plan's headroom rule addressed, stay at 1.83 V.

Risk probe at ss_cold
---------------------

The tuning and startup benches were run once at ss_cold (ss, 1.62 V, -20 C,
cap and res high) with ``signoff sim``, on the schematic. The tank spans
3.65 GHz (code 15, vtune 0) to 5.22 GHz (code 0, vtune VDD) doubled, and the
varactor moves code 0 from 4.87 to 5.22 GHz over vtune 0 to VDD. The VCO tail
keeps 0.33 V from source to drain, averaged while running, against the
0.45 V that the plan expected. The pfet table gives the tail a gm/ID of 8.6
there against 9.0 at 0.6 V, so it is still saturated, but with little margin.
Start-up takes 12.5 ns at code 0 and 22.2 ns at code 15 from enable to 90 % of
the final amplitude, and clk2x is valid 21.5 ns after enable at code 15, all
against the 50 ns limit. Code 15 starts more slowly because its larger
capacitance lowers the tank's parallel resistance and so the loop gain at the
DC point.

Pulses dropped after band steps at ss_cold
------------------------------------------

After a band step that turns on a higher bit, the tank amplitude dips for
about 1.3 ns. With 40 kohm self-bias loops and 100 fF of input coupling, the
clock buffer's front stayed 0.1 to 0.2 V off its trip point for about 2 ns,
and the driver dropped pulses in the measured window (12 of 16 bands at
ss_cold). The loops now use 10 kohm and the input coupling is about 30 fF,
which also keeps the preamplifier from rectifying the dbl swing. The worst
band at ss_cold is 0.99 % off twice the tank frequency, against the 1 % rule.

Clock buffer toggles with a still tank
--------------------------------------

With the reference current removed, the VCO stays still, yet clk2x toggled
rail to rail at about 480 MHz (200 pF of decap) or 690 MHz (50 pF). The
AC-coupled, self-biased stages of the clock buffer and the supply network
(0.5 nH lead, on-chip decap) form a loop that oscillates when dbl is quiet.
The first clock_valid measure counted those cycles, and the start-up bench
with iref removed printed 0.14 ns instead of 999. A clk2x cycle now counts
only when the tank oscillates and the cycle lies within 5 % of half the tank
period. The oscillation itself is not cured yet and is listed as open.
