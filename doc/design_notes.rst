Design notes
============

Each entry records a failure met while the clock source was designed, with
its cause and the fix that was taken. Figures come from the schematic with
estimated wire loads unless an entry says otherwise.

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
0.5 V and the cascode's at 1.53 V with 0.7 V of tank drive at 2.5 GHz.

Clock buffer overshoot at ff_cold
---------------------------------

The last inverters of the clock buffer overshoot both rails by about 0.1 V
through their gate-drain capacitance, so an nfet of the last stage sees
2.10 V from drain to source at ff_cold. A pfet header that drops the rail by
0.18 V cured it but cost too much speed at ss_cold, so it was taken out.
