Design notes
============

Each entry records a failure met while the clock source was designed, with
its cause and the fix that was taken. Unless an entry says otherwise, a
figure comes from a ``signoff sim`` run of the named bench on the whole
circuit. Entries up to "Doubler tail in triode at ss" come from the schematic
with estimated wire loads. Later entries come from the drawn cells'
extraction where those cells were drawn by then, and say so where they
compare the two. Figures marked as from a block test or a probe deck come from
a scratch testbench that is not kept in the project.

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

Doubler tail in triode at ss
----------------------------

The tuning bench at ss_hot read 0.15 to 0.17 V across the doubler's tail and
1.06 to 1.65 mA through the load coil, against the mirror's 2.0 mA. The tail
was not short of headroom at its operating point. The pair's gates charge
their 390 fF coupling MIMs through the isolation resistors, and with 40 kohm
and a 36 uA divider the gate bias was still rising 50 ns after enable, so
every measured window saw a low tail node. The isolation resistors are now
10 kohm (under 2% of the tank's loss), the gate divider draws 145 uA at 75%
of vdd, and the tail mirror runs at 12.5 uA/um. The same bench (tt, ss_cold,
ss_hot, ff_cold, schematic) then read at least 0.35 V across the tail and
1.70 to 1.96 mA.

Top band near its limit on the drawn core
-----------------------------------------

With vco_core drawn, Magic finds about 75 fF between the tank nodes and 90 fF
from each to the tail, most of it between gate fingers and contacts, so it
grows with the total width rather than the finger count. The tuning bench
then read 4.809 GHz at tt and 4.749 GHz at ss_hot for code 0 at vtune VDD,
1% above the 4.7 GHz limit (3.0 nH tank coil). The tank coil is now 2.7 nH
with the same Q of 10, which moves every band up by 5.4%. The tuning bench on
the drawn core then read 5.023 GHz at ss_hot for the top and 3.955 GHz at
ff_cold for the bottom.

Swing search cycling on the drawn core
--------------------------------------

The swing bench at tt and ss_cold stopped without a setting within 20 MHz of
4.70 GHz after twelve steps. A vtune step couples through the varactors to
their gates, which recover through the 1 kohm gate resistors and the bias
divider with a time constant near 13 ns, so a frequency read 6 ns after a
step is far from its final value, and the secant steps cycled around the
target. The search now picks the nearest band at VDD/2 first and then moves
vtune within a bracket, holding each vtune step for 20 ns. The same bench
then found 4.70 GHz at all four corners, on the drawn core.

Clock buffer toggling with a still tank
---------------------------------------

With the VCO still and en high, clk2x toggled at about 480 MHz through the
0.5 nH supply lead and the 200 pF decap, and the chain's gain of about 3e4
would also toggle on noise. Two cures were tried first. A Schmitt trigger as
the first driver stage never toggled at 5.2 GHz at ss_cold or ss_hot in a
block test, and a keeper latch on the first stage, sized for the noise, left
code 0 at ss_cold without a clock. The clock buffer now holds clk2x low until
a rectifier on the gain stage's output sees dbl swing. The rectifier idles
near 3 uA, and its trip margin is 95 to 125 mV against 35 mV of need at tt
(six times the 2.2 mV rms at its gate from the buffer_noise .noise run plus
three sigma of 30 mismatch samples). At enable the front's output swings to
vss for half a nanosecond before its self-bias settles, which the rectifier
read as a swing, so the qualified output is held off for about 4 ns after
enable. Coupling the rectifier from the front's output instead of the gain
stage added 5 fF there and gave code 0 at ss_cold a 33/67 duty cycle. The
decap now adds a second 200 pF through 1.55 ohm, near sqrt(L/C), which drops
the supply's peak impedance from about 10 to 2.6 ohm (hand calculation); a
split of 80 pF fast and 120 pF damped raised the impedance at 4.7 GHz from
0.18 to 0.41 ohm and dropped pulses after band steps at ss_cold. The idle
bench then counted no clk2x transition at any corner.

Runt at the first clk2x pulse
-----------------------------

The qualified output rises at any point of the clock cycle, so the first
clk2x pulse can be cut short: 88 ps against a 253 ps doubled period at tt,
code 15, in the startup bench. Three attempts retimed the release to the
falling edge of the first driver stage's output (s1).

1. Pass-gate master and slave latches with weak keepers. At ss_cold, code 0,
   s1 swings only from 0.2 to 1.3 V near 5 GHz, and the master never flipped,
   so clk2x never started (startup bench, schematic probe deck).
2. Clocked-inverter master and slave. The retiming worked, but the extra
   6 fF on s1 left the chain unable to swing at code 0 at ss_cold in the
   all-schematic probe.
3. The same with minimum devices (3 fF on s1). On the drawn core at ss_cold
   the footer gate, about 45 fF, still took 130 ps to rise, and the first
   whole pulse was 70 ps against 81 ps (40% of the period). The startup bench
   counted one runt at tt and one at ss_cold, no better than without the
   retiming.

The retiming was taken out. The runt row stays open with its best figure.

Start-up reference runs biased at ss_cold
-----------------------------------------

With the drawn bank, the startup bench at ss_cold, code 0, read a final
amplitude of 1.42 V from its reference run against 1.28 V at the end of the
start-up run, so t90 failed. The reference run started oscillating from the
DC point, where the tail at ss_cold is in triode and its drain sits near
1.58 V. When the oscillation pulled the tail's drain down to about 1.2 V, the
tail's gate-drain capacitance pulled the gate 35 mV down with it, and the
150 kohm filter lets it recover only over about 200 ns, so the reference ran
with 20% more tail current than it settles to. In the start-up run the
precharge holds the gate at pbias through the same step. The final amplitude
now comes from the last 5 ns of a 90 ns start-up run, and the window from 55
to 60 ns must already lie within 1% of it.

Light higher bits were settling, not scaling
--------------------------------------------

The bands bench at tt read tank steps of 36 and 25 MHz from code 3 to 4 and
from 7 to 8 against about 45 MHz elsewhere. With every code held 12 ns
(schematic, tt) the bank's static DNL was only 0.08 LSB. The bands bench
measures 1.5 to 4 ns after each step, and a cell that turns off starts with
its inner nodes at vss, so the tank drove them 0.6 V below vss and the cell
conducted until its bias resistors had charged them, with a time constant
near 15 ns. At code 7 to 8 the tank amplitude dipped 18% meanwhile. Two small
scaling errors were found on the way: the first bit inverter fed its bit's
divider, so bit 3's off bias sat at 0.686 V against 0.793 V for bit 0, and
bit 3's 2.5 um resistors carried the kit's fixed head resistance of about
690 ohm. Each unit cell now has its own divider, every bit driver scales with
its cell count, and two 2 um clamps with their gates at 0.25 VDD charge the
inner nodes of a cell that turns off within a few cycles. They conduct only
below about -0.1 V, which a biased off cell never reaches. The bands bench
then read a largest DNL of 0.12 LSB at tt and 0.21 to 0.22 LSB at the other
corners on the schematic. Without the clamps, per-cell bias alone gave 0.32
LSB at tt and 0.46 LSB at ff_cold.

On bank switches at ff_cold, three attempts
-------------------------------------------

An on cell's inner nodes follow the tank's common-mode ripple at twice the
tank frequency, because the MIM is about 230 ohm at 4.4 GHz against the 2
kohm pull-downs, and they dip to -0.066 V while the switch gate sits at vdd,
so the switch sees 2.033 V gate-source at ff_cold (tuning bench, schematic).
Pull-downs of 4 um instead of 1 um gave 2.009 V, a 10 kohm gate resistor on
each switch 2.043 V (the worst device moved to the pull-downs), and both
together 2.000 V. None reaches 1.98 V, and at ff_cold the bench's vdd itself
reaches 1.981 V, so the bank's own inverters read 1.98 to 1.99 V from supply
ripple. The simpler cell was kept, and the stress rows stay open.

Drawing the core cells
----------------------

Magic's and KLayout's rules caught a few slips in the drawing, each
found by ``signoff run`` on the cell's own configuration. The varactor gate
strap and the doubler's gate crossings sat closer than 1.2 um to a MIM's
bottom plate (capm.2b_a, capm.11), and now pass 1.5 um above it. Varactor and
nfet diffusion lay more than 15 um from a p-tap (LU.2), so substrate strips
run between the rows. Gate contacts sat 0.19 um from p diffusion (licon.9 with
psdm.5a), so the contact row moved up by 0.05 um. Via and contact cuts centred
on half-grid points snapped to 0.195 um (via2.1a) or uneven sizes, so cuts()
now snaps each cut to the grid and a test checks every cut's size. LVS found
the dummy gates open after metal 1 columns were shortened, a driver n-well
without its vdd tap, and resistor bars sized to the schematic's resistance
instead of its length (netgen compares lengths after series merging), all
mended. In the bank, Magic named the unit cells' inner nets
xcell1_bit3_inner_p where the schematic has xcell1_bit3.inner_p, so the
stress probes were lost. Those nets are now nets of the bank itself, with
matching labels.

Extraction of the bank
----------------------

The drawn bank adds about 147 fF to each tank node, 105 fF of it from the
MIMs' edges to the cells' inner nodes, and an off cell's capacitance doubles
(code 0 from 97 to 208 fF at tt, bank alone). The top band on the fully drawn
core then read 4.835 GHz at ss_hot against 5.340 GHz on the schematic
(tuning bench), still 2.9% above the 4.7 GHz limit.

Crossings
---------

Each block's short benches are run once at the crossings of the
specification's ranges with ``make crossings`` (``scripts/crossings.py`` on
the configurations in ``crossings/``, one run each without mismatch, on the
drawn cells' extraction and the other blocks' schematics). The corners are
every crossing of tt, ss and ff with 1.62 and 1.98 V and -20 and 105 C that
the sign-off corners leave out, with res and cap high at ss, low at ff and
nominal at tt, and four where the passives go against the transistors. The
benches are tuning, swing, startup, current, stability and idle of the
whole circuit, and the alone bench of vco_core, doubler_core and cap_bank.
The bands and suppression benches are not run there.

The figures below come from ``make crossings`` with the 2.65 nH tank coil,
except at ff_hot_high_rchigh and tt_hot_high_rchigh, which were added after
it and have only the tuning bench (``signoff sim``, runs
l265_tuning_ff_hot_high_rchigh and l265_tuning_tt_hot_high_rchigh). The
tuning figures at the sign-off corners are in the README.

==================== ======= ======== ====== ===== ============ ============
Corner               Process Passives Supply Temp  Code 0, VDD  Code 15, 0 V
                                      (V)    (C)   (GHz)        (GHz)
==================== ======= ======== ====== ===== ============ ============
tt_cold_low          tt      nominal  1.62   -20   4.926        3.804
tt_cold_high         tt      nominal  1.98   -20   4.881        3.788
tt_hot_low           tt      nominal  1.62   105   4.773        3.744
tt_hot_high          tt      nominal  1.98   105   4.740        3.724
ss_cold_high         ss      high     1.98   -20   4.888        3.680
ss_hot_high          ss      high     1.98   105   4.754        3.632
ff_cold_low          ff      low      1.62   -20   4.919        3.907
ff_hot_low           ff      low      1.62   105   4.775        3.838
ff_hot_high          ff      low      1.98   105   4.734        3.814
ss_cold_rclow        ss      low      1.62   -20   4.975        3.939
ff_cold_rchigh       ff      high     1.98   -20   4.815        3.653
tt_hot_high_rchigh   tt      high     1.98   105   4.720        3.615
ff_hot_high_rchigh   ff      high     1.98   105   4.693        3.597
==================== ======= ======== ====== ===== ============ ============

These rows were met at every crossing that ran them: tuning_bottom (3.939
GHz at worst, ss_cold_rclow), swing (1.77 V at worst, ff_hot_low), startup
(22.3 ns at worst, ss_cold_rclow), clock_buffer_startup (31.2 ns),
supply_current (11.59 mA at worst, ff_hot_high), clock_buffer_stability
(69.5 degrees at worst, ss_cold_high), clock_buffer_idle (no transition),
coil_current_rms (24.4 mA at worst, ss_cold_high), vco_tail_current (3.11
mA), doubler_tail_current (2.31 mA), core_swing (2.27 V at worst,
ff_hot_low), doubler_h2 (0.46 V at worst, ff_hot_low) and bank_step (58.9 fF
at worst, ss_cold_rclow).

Four rows were missed. tuning_top read 4.693 GHz at ff_hot_high_rchigh,
where high passives cost about 1% at the top against the low passives of
ff_hot_high. disabled_current read 17.2 uA at ff_hot_high, against 8.5 uA at
ff_hot_low and 0.28 uA at ss_hot_high, and where it leaks has not been
looked at. Both stand open in ``signoff/pending``. clock_buffer_runts
counted one cut first pulse at ff_hot_low and ss_hot_high, and the device
stress rows read 2.246 to 2.262 V at every crossing with a 1.98 V supply,
both rows already open at the sign-off corners.

At ss_cold_rclow the disabled current less the reference reads under 0.001
uA, which the sign-off would take for a figure printed in the wrong unit, so
the current bench lists idle_ua as printed in uA.

Sign-off time with the drawn bank
---------------------------------

The first clean-clone ``.ci/run`` with all three cells drawn took 28 min 35 s
of wall time and 179 minutes of CPU on 8 cores, 93 minutes of it in the 40
suppression runs. The bank's extraction held 1850 capacitors and 270 resistor
bars, because its long resistors are drawn as straight bars in series. The
bank's netlist now also joins resistor bars in series whose middle node
touches nothing but capacitors, hangs those capacitors on the far end, and
drops capacitors under 0.1 fF, which leaves 90 resistors and 916 capacitors
with 95.7% of Magic's capacitance. The bank alone then ran in 24.5 s of CPU
against 38.1 s, with the same step per LSB (69.3 against 69.1 fF at tt).
Because the bank's clamps now settle a cell that turns off within a few
cycles, the suppression bench holds the chosen code 17 ns instead of 27 ns
before the end of its DFT window. The suppression run at tt then took 73 s
of CPU against 108 s, and its tank was settled within 1% at tt, ss_cold and
ff_cold.

Model load runs driven by a sinusoid
------------------------------------

The model's first load runs drove the tank nodes with a sinusoid at the
running amplitude and common mode. At tt the model then missed the
transistors by 3.33% at code 0 with the amplitude taken as half the
peak-to-peak, and by 2.52% with the fundamental's amplitude. The running
tank carries about 7.6% of third harmonic and 55 mV of common-mode ripple at
2f0 from the doubler, and the loads' capacitance depends on the waveform, not
only on its fundamental. The load runs now replay harmonics 1 to 5 of each
tank node as recorded in the transistor run, which took the error to 0.86%.
The remaining error came from the 1 ohm through which the loads were driven.
They draw about 30 mA at f0, and the drop reshaped the node waveforms, which
moved the load capacitance by 1.5%. Replaying the recorded waveforms as a PWL
gave 1.581 pF where the transistor run needs 1.605 pF, which pointed there
rather than at the slow bias nodes (a 120 ns transistor run at ff_cold moved
the frequency by only 0.1%). With 1 mohm the error at tt is 0.13%, and the
largest over the four corners is 0.31% (ss_cold). Each figure comes from
``signoff sim signoff/clock_source.toml model`` on the extracted core.

Model runs stopped at the slow corners
--------------------------------------

At ss_cold the model's own ngspice runs stopped on a BSIM parameter check
("Pclm is not positive", a bank nfet). A command bench runs ngspice itself,
and ngspice did not read the start-up file that the sign-off gives its own
decks. The bench now writes the project's ``.spiceinit`` into its run folder
and points ``SPICE_USERINIT_DIR`` at it.

Model reference drifting at code 15
-----------------------------------

With 8 ns holds, the transistor run's code 15 window drifted 0.82% at
ss_cold, inside the 1% check but close to it. Turning on the MSB's eight
cells dips the amplitude by about 15%, and it recovers over about 4 ns. The
holds after code 0 are now 10 ns, which leaves a drift of 0.02%.

Calibration bench stopped the VCO at the wrong time
---------------------------------------------------

The cases with a VCO that stops part way through the search or the final
count first cleared a cycle counter in the same time step as a reference
edge, whose pending increment then overwrote it. The VCO stopped at once,
and the cases passed for the wrong reason. The behavioural VCO now stops at
a fixed reference-cycle mark, and a probe of band_cal's state showed it
stopping in the third search window and in the final window.

Slack of the routed band_cal at each corner
-------------------------------------------

The stock flow's final metrics give only the worst slack over the slow and
fast corners together. A hook in the flow's final session
(``flow/band_cal/corner_slack.tcl``) writes each corner's setup and hold
slack, and the calflow bench checks that their minimum agrees with the
flow's own metric within 1 ps before it prints the figures.

Tank wiring over the kit's current-density limits
-------------------------------------------------

The first drawing of the core and the bank carried the tank on thin met4 and
single cuts. The core's tank ports were met4 0.8 um wide and 27.9 um long
(1.64 ohm a side) and carried about 20 mA rms, against 14.9 mA/um for met4.
The bank's buses were met4 1.5 um wide and 323 um long, fed from one end,
and each cell reached its switch through one via1 and one via2. The doubler's
mid strap carried its 2 mA through three via2 cuts. Because the extraction
was capacitance only, none of this resistance was simulated.

The three cells were redrawn with the tank on stacked met4 and met5. In
vco_core each port is a bar 6.4 um wide that runs into a plate over the
varactor MIM and into two straps through the pair rows, and met5 crossings
between and above the pairs join the halves. The bank's buses are 8 um of
met5 over 2.9 um of met4, with the tank ports at the row's centre, and each
cell's inner node reaches its switch through 24 via1 and 20 via2 cuts. The
doubler's mid strap is 2.6 um wide on 24 and 30 via2 cuts. Every wire that
carries more than 1 mA is declared beside the drawing with its design
current, and the current-density test measures each in the GDS.

Two steps of the redraw cost tank capacitance and were taken back. Pair
tracks 1.4 um tall with 0.35 um between tank_p and tank_n, and straps with
met3 over the whole row, raised the extracted capacitance between the tank
nodes from 75.5 fF to 128.7 fF. The tracks are now 1.0 um tall and the
straps carry met3 only at their row taps, which leaves 106 fF. KLayout and
Magic then found met5 straps 0.6 um apart (met5.2), via4 arrays of the port,
plate and strap overlapping (via4.2), and the 8 um plate 0.3 um from the
varactor gate crossing (met4.5b). Between the straps there is now 1.8 um,
each via4 array stops short of its neighbour, and the plate ends 0.5 um from
the crossing. LVS found the port-side strap of the right half starting above
the port. In the bank, the inner via stack came within 0.11 um of the clamp
gate line on met2, and a bus of 4 um of met4 made the cells' straps subject
to the wide-metal spacing (met4.5a), so the bus's met4 stays under 3 um.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tank wiring a side, from the drawn geometry
     - Smallest current-density margin
   * - vco_core
     - 0.150 ohm to the varactor MIM, 0.863 ohm to the farthest pair row
     - 2% (tail straps)
   * - cap_bank
     - 0.540 ohm to the end cells' MIMs
     - 16% (inner via1 arrays)
   * - doubler_core
     - 0.030 ohm to the coupling MIMs
     - 3% (pair tail and mid tracks)

The 0.3 ohm a side is met to the MIMs of the core and the doubler, and not
to the core's pair rows or the bank's end cells, both of which are open in
signoff/pending.

Tank wiring resistance in simulation
------------------------------------

Magic's resistance extraction (``parasitics = "rc"``) ran on the redrawn
vco_core in 13 s and gave 27,220 resistors, 1,201 of them on tank_p. Solved
as a network, it puts 0.212 ohm between the tank_p port and the varactor
MIM, and 1.075 ohm from the port to the pair's 184 drain terminals taken
together with equal currents, contacts and row tracks included. On the
landed layout the same reading gave 4.222 ohm and 6.401 ohm. The merged
netlists therefore keep Magic's capacitance and add the tank's wiring
resistance computed from the drawn geometry (layout/wiring.py), which gives
0.150 ohm to the MIM and 0.863 ohm to the farthest pair row. The bank's cells
hang on a ladder of bus segments from the centre, each with its strap and
its inner vias. Each netlist's header states this. Magic's resistance
extraction also ran on doubler_core (1,722 resistors, 3 s) and cap_bank
(11,642 resistors, 10 s). It gives 0.060 ohm from inp to its coupling MIM
against the computed 0.030 ohm, and 0.147 to 0.567 ohm from the bank's
tank_p port to its cells' MIMs against the computed 0.540 ohm for the end
cell.

The tuning bench at tt measured what the wiring moves. The runs are named
by their folders under build/runs in the working tree. "Landed" is the
landed layout's extraction, "with its resistance" adds 1.64 ohm at each core
port and the one-end bus ladder with 7.91 ohm of vias a cell, as the design
review did.

.. list-table::
   :header-rows: 1

   * - Run
     - Layout
     - clk2x code 0, vtune VDD (GHz)
     - tank amplitude code 0 (V)
     - clk2x code 15, vtune 0 (GHz)
     - tank amplitude code 15 (V)
   * - before_c_tuning_tt
     - landed, capacitance only
     - 4.904
     - 1.264
     - 3.800
     - 1.023
   * - before_r_tuning_tt
     - landed, with its resistance
     - 5.041
     - 1.115
     - 3.843
     - 0.775
   * - after_c_tuning_tt
     - redrawn, capacitance only
     - 4.807
     - 1.249
     - 3.755
     - 1.014
   * - wired2_tuning_tt
     - redrawn, with its resistance
     - 4.854
     - 1.194
     - 3.755
     - 0.989

The landed wiring took 12% of the tank amplitude at code 0 and 24% at code
15, and raised clk2x by 2.8% and 1.1%. The redrawn wiring takes 4.4% and
2.5%, and raises clk2x by 1.0% at code 0 and not measurably at code 15.
Against the landed layout without resistance, the redrawn cells with theirs
run 1.0% and 1.2% lower in clk2x, from the added tank capacitance. One tuning run at tt
took 148 s of CPU on the landed layout and 149 s on the redrawn one with its
wiring resistance, both measured under the same load (143 s with the bank's
bus lumped into one resistor a side, which gave the same frequencies within
0.1 MHz).

The rows on the redrawn core were run once each with ``signoff sim`` on the
whole circuit, the three drawn cells from their extraction with the wiring
resistance and the other blocks from their schematics, without mismatch
samples except where the table says so.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Run
     - Corner
     - Figure
   * - tuning_top
     - at least 4.7 GHz
     - wired2_tuning_tt, wired_tuning_CORNER
     - tt, ss_cold, ss_hot, ff_cold
     - 4.854, 4.927, 4.786, 4.873 GHz
   * - tuning_bottom
     - at most 4.1 GHz
     - the same runs
     - tt, ss_cold, ss_hot, ff_cold
     - 3.755, 3.637, 3.629, 3.860 GHz
   * - swing
     - at least 1.0 V
     - wired_swing_ss_hot
     - ss_hot
     - 1.739 V
   * - startup
     - at most 50 ns
     - wired_startup_CORNER
     - ss_cold, tt
     - 25.7, 13.8 ns
   * - fundamental_rejection
     - at least 30 dB
     - wired_suppression_ss_hot, 2 samples
     - ss_hot
     - 60.9 and 67.2 dB
   * - function_corners and bank_steps
     - 16 bands, at most 0.5 LSB
     - wired_bands_ff_cold
     - ff_cold
     - 16 bands, 0.123 LSB
   * - supply_current and disabled_current
     - at most 12 mA and 10 uA
     - wired_current_tt
     - tt
     - 9.38 mA, 0.019 uA

All of these are met. The top band at ss_hot, the tightest, moved from 4.841
GHz to 4.786 GHz. The same runs repeat the open rows: the clock buffer's
overshoot at ff_cold (2.098 V), the bank switches at ff_cold (2.015 V
gate-source), and one short first clk2x pulse at tt and, on this core, at
ss_cold as well.

On bank switches lifted off vss, three attempts
-----------------------------------------------

An on cell's switch sees its gate at vdd while its inner nodes dip below vss
with the tank's common-mode ripple. Each attempt lifted the inner nodes of an
on cell a little above vss. The cell's pull-downs took their source from the
cell's supply line instead of vss, and the bit's NOR pulled that line low to
a lift node instead of vss. The lift node was a divider of res_high_po from
vdd through a 2 um pfet that enb turns off while disabled, held by a MIM to
vss.

The first attempt was run on the bank's schematic, with a divider of 12 um
over 1.1 um (0.35 um wide, about 26 uA) and a 16 um square MIM, at ff_cold
in a scratch copy of the project with the other drawn cells from their
extraction. The second was the same circuit drawn beside the bit drivers with
a 10 um square MIM, LVS matched and DRC clean, and run on its extraction
(runs lift_CORNER under build/runs). Its lift sat at 0.244 V with every cell
off and at 0.139 to 0.202 V at code 15 (ff_cold). The third, again on the
schematic, had a stiffer divider (1.41 um by 3.2 um over 5.73 um by 1.15 um,
about 0.3 mA), whose lift sat at 0.029 to 0.077 V at code 15. The bank
without the lift was run the same way on its schematic, and on its drawing in
a scratch copy of the commit before the second attempt. Each figure below is
read from 20 ns on in each tuning run, which gives the bench's own
gate_stress_max_v where a switch is the worst device.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, no lift
     - First attempt
     - Third attempt
     - Drawn, no lift
     - Second attempt
   * - largest bank switch gate voltage, ff_cold (V)
     - 2.020
     - 1.858
     - 1.973
     - 2.015
     - 1.851
   * - gate_stress_max_v, ff_cold (V)
     - 2.020
     - 1.997
     - 1.997
     - 2.015
     - 1.994
   * - clk2x code 15, vtune 0, ff_cold (GHz)
     - 3.924
     - 3.919
     - 3.920
     - 3.860
     - 3.855
   * - largest DNL, ff_cold (LSB)
     - 0.134
     - 0.235
     - 
     - 
     - 0.334
   * - largest DNL, tt (LSB)
     - 0.130
     - 
     - 0.307
     - 0.143
     - 0.785
   * - supply current / disabled less the reference, tt
     - 
     - 
     - 9.76 mA / 0.019 uA
     - 
     - 9.50 mA / 0.019 uA

Each attempt kept the switches inside 1.98 V. The bank's figure stayed at
1.994 to 1.997 V from its own bit inverters (xinv2p_3 and its neighbours),
whose bit lines ride about 15 mV above the bench's 1.98 V supply, so the
stress row stays open with the clock buffer's 2.098 V. The drawn second
attempt broke bank_steps at tt: code 8 ran only 1.8 MHz below code 7 instead
of about 60 MHz. When a bit turns on, its cells' inner nodes fall from 0.45
VDD to the lift, and that charge (about 2 pC for bit 3) drained through the
divider's 6 kohm instead of straight to vss, far slower than the bench's 4 ns
per code. The third attempt's stiffer divider settles in time (0.307 LSB) but
leaves only 0.05 V of lift and 7 mV of margin on the switches. The drawn lift
was taken back, the bank is the one without it, and the third attempt is not
drawn.


Restart after a short disable
-----------------------------

vco_control's enable delay discharged through the same 300 kohm that
charges it, about 50 ns, while the tail gate was already pulled to vdd. An
enable that followed a short disable found the delay node still high, so the
precharge never fired and the tail gate crept from vdd towards pbias
through the 150 kohm filter. Disabled from 60 to 70 ns at tt, code 0 (a
probe deck on the extracted core), the tail gate was still at 1.10 V
against 0.70 V of pbias 90 ns after the re-enable, and the tank never
started again. An nfet driven by the inverted enable now empties the
delay node within a nanosecond of en falling, so every enable starts with
the full delay and precharge. The restart bench disables for 5, 30 and
100 ns after the oscillation has settled, at codes 0 and 15, and measures
each start-up as the startup bench does. On the extracted core its worst
start-up after a re-enable was 15.8 ns at tt, 25.0 ns at ss_cold, 21.1 ns at
ss_hot and 13.3 ns at ff_cold, always within 1 ns of the start-up after the
first enable in the same run. It counted one short clk2x pulse after some
re-enables at every corner, from the clock buffer's release.

Bias drifting after the precharge
---------------------------------

At ss_cold, code 15, the tank amplitude fell 13% and the frequency rose 1.0%
between 35 and 250 ns after enable. Three causes were found in turn, each
with a settle probe deck (enable at 1 ns, code 15, vtune VDD/2, on the
extracted core).

1. The precharge ended 21 ns after enable, before the tank at ss_cold,
   code 15, had reached full swing (about 30 ns). The tail drain then fell
   by 0.3 V and pulled the tail gate 50 mV below pbias through the tail's
   gate-drain capacitance, and the 150 kohm filter let it recover with a
   time constant near 200 ns. The tank's common-mode step also pulled vbias
   down after the fast divider had let go. The delay capacitor is now
   4 by 9 um, which ends the precharge 41 ns after enable at tt, 39 ns at
   ss_cold, 54 ns at ss_hot and 33 ns at ff_cold (tuning bench).
2. The 10 um transmission gate that bypasses the filter dumped its channel
   charge on the tail gate when it opened, 5.5 mV at tt, which stepped the
   amplitude by 2% and then drifted back over 200 ns. The gate is now 2 um.
   This slows the tail gate's approach to pbias by about 3 ns at ss_cold,
   inside the precharge.
3. The fast divider's pfet let go before its nfet, and the nfet alone then
   pulled vbias down by about 250 mV for under a nanosecond (ff_cold and
   ss_cold). The varactor gates kept 14 to 40 mV of that dip for about
   50 ns. Two inverters that sharpen the delay's edge were not enough at
   ss_cold, where the pulse gate's minimum devices still took about 1 ns to
   swing the large switch gates. Two inverters sized to their loads now
   drive the nfet and then the pfet switches.

With the three changes the same probe at ss_cold read 1.9097 GHz 45 ns after
enable and 1.9090 GHz at 100 ns, and an amplitude 0.26% lower at 100 ns than
at 50 ns. The startup bench on the extracted core then read a worse-code
start-up of 16.1 ns at tt, 25.9 ns at ss_cold, 21.6 ns at ss_hot and 13.4 ns
at ff_cold, against 13.6, 24.0, 15.8 and 12.3 ns in the last clean-clone
sign-off run, because the smaller bypass lets the tail current rise more
slowly.

The precharge now lasts 33 to 54 ns, so a bench that measures sooner than
that after enable measures while the fast divider still draws its current.
At ss_hot the end of the precharge raised the amplitude by 0.3% and lowered
the frequency by 0.06%, 3 ns before the tuning bench's VDD/2 window and the
bands bench's code 0 window. The current bench measures 32 to 37 ns after
enable, and at tt it read 9.79 mA against 9.40 mA with the earlier
vco_control. The model bench's code 0 window (30 to 34 ns) also falls inside
the precharge. Both now measure after it (see Benches measured inside the
precharge).

Tuning and band windows before the bias settled
-----------------------------------------------

The tuning bench measured 7.5 to 10 ns after each vtune step, and the
varactor gates, which a step pulls along through the varactors' own
capacitance, were still far from their bias then. The bands bench measured
1.5 to 4 ns after each code step, and at tt its code 8 window drifted 1.0%
in frequency, so clk2x read 4.2827 GHz against twice the tank's 2.1294 GHz
in the same window, 0.56% apart. The recovery depends on where the gates
sit on their C-V curve. In a tuning run at tt that held 0 V, VDD/2 and VDD
for 45 ns each, the frequency was still rising 0.2% every 5 ns 45 ns after
the step from 0 V to VDD/2, while after the step from VDD/2 to VDD it was
within 0.02% of its final value in 20 ns. The tuning bench therefore measures VDD/2 first, where the precharge
settles the gates, and then holds VDD for 30 ns and 0 V for 40 ns, where the
capacitance is flat in strong inversion. A band probe deck with 10 ns holds
at tt showed every code within 0.02% of its final frequency 7 ns after its
step. The bands bench holds each code 8 ns and measures the last 3 ns,
because a window ending 7 ns after the step still drifted 0.038% at
ss_cold.
Both post scripts now also fit the tank's cycle frequency across each window
and reject a window that drifts more than 0.01% (tuning) or 0.05% (bands),
and a band passes only when clk2x runs within 0.2% of twice the tank
frequency. With these changes the bands bench at tt read code 8 at
4.2539 GHz against twice 2.1271 GHz, and the largest DNL fell from 0.211 to
0.133 LSB.

VCO tail current without a probe
--------------------------------

The drawn core is simulated from its extraction, which renames the tail
pfet, so its current cannot be saved by name, and an ammeter between the
core and the rest of the circuit would be an ideal element inside the IP.
The tuning bench instead copies the tail pfet outside the circuit. Three
sensing sources give the copy the drawn tail's gate, drain and source
voltages, and an ammeter in its source carries the same current. On the
schematic at tt the copy's average agreed with the tail device's own within
0.04% over five windows (a probe deck that saves both). The tank coil's rms
current and the load coil's mean current are read from the coil models,
which lie outside the drawn cells.

Sign-off time of the settled benches
------------------------------------

Holding every level until the bias settles lengthens three benches. Measured
with ``signoff sim`` on the extracted core, one corner at a time on a shared
machine, the CPU time per corner is:

======== ======= ======= ======= =======
Bench    tt      ss_cold ss_hot  ff_cold
======== ======= ======= ======= =======
restart  380 s   389 s   378 s   386 s
tuning   352 s   395 s   308 s   357 s
bands    284 s   206 s   218 s   225 s
======== ======= ======= ======= =======

Before, the tuning bench took 130 s and the bands bench 112 s at tt. Together
the three add about 48 CPU-minutes to a sign-off run over the four corners.
The restart bench runs at a 5 ps step limit, which costs 2.4 times less than
the 2 ps of the other benches. At ss_cold, code 15, the two limits gave
start-up times within 0.02 ns of each other, and the first clk2x pulse after
the last re-enable came out 5 ps wider with the longer step. Each window
after an enable lasts 60 ns, because the precharge ends up to 54 ns after
enable (ss_hot) and the final 5 ns must follow it. The tank reached 90% of
its amplitude within 26 ns of every re-enable at every corner, and the whole
run is 376 ns long for each code.

Tank wiring under 0.3 ohm a side
--------------------------------

The redrawn core reached its pair rows through 0.863 ohm a side and the
bank its end cells through 0.540 ohm, against the 0.3 ohm a side that the
Tank wiring section of Clock source architecture allows. The core's figure also ran through the wrong taps. Its farthest row
lies in the other half, whose drain taps had 20 via2 and 20 via3 cuts rather
than the 24 of the half it counted, so the path was in fact 0.921 ohm. In
the core, 0.342 ohm of that sat in the single row's two tap arrays, 0.35 ohm
in the straps, and the rest in the port bar and the crossing. In the bank,
0.478 ohm sat in the half bus.

Two attempts were made, each drawn, checked by DRC and LVS, extracted and
run through the tuning bench at ss_hot and tt on the whole circuit, the
drawn cells from their extraction with the wiring resistance and the other
blocks from their schematics. The baseline runs (r2_base) still had the CML
buffer without its input wiring resistance, which the later runs include.

The first attempt moved the core's tank ports off the 30 um bars at the
cell's edges to the middle of the lower met5 crossings, between the nfet and
pfet rows, where the coil's terminals land from above. A bar of 9.8 um now
only links the tank_p strap to the varactor plate. The bank's met5 bus grew
from 8 um to 16 um and each cell's strap from 1 um to 6 um. That met the
limit in the bank (0.273 ohm) and brought the core to 0.609 ohm, of which the
row taps were still 0.342 ohm.

The second attempt widened the core's drain taps and straps. Under its
strap each drain track widens to the spacing of the neighbouring tracks
(1.6 um for tank_p, 2.15 um for tank_n), and tank_n's met3 and met4 pad joins
its gate track's pad, which gives 64 to 96 cuts per array instead of 20 to 24.
The straps are 5.0 um (inner) and 5.2 um (outer) wide, 1.7 um apart for the
met5 spacing. The outer straps now cover x = 8.3 um to 13.5 um, so the outer
tail straps moved from 10.2 um to 15 um off the axis to clear the tank_n pads
on met3. The ports sit on the axis, which balances the two halves (0.277 ohm
and 0.285 ohm to their farthest drain taps). Each strap is declared in three
pieces, split at its port's height and at the farthest drain tap, so that
the path's strap share is measured and not prorated, because the met5 gaps
under the other net's crossings fall just above the port.

.. list-table::
   :header-rows: 1

   * - Run
     - vco_core to the pair rows (ohm)
     - vco_core to the varactor MIM (ohm)
     - cap_bank to the end cell (ohm)
     - tuning_top ss_hot, tt (GHz)
     - tuning_bottom ss_hot, tt (GHz)
   * - r2_base
     - 0.921
     - 0.150
     - 0.540
     - 4.782, 4.850
     - 3.627, 3.753
   * - r2_a1
     - 0.609
     - 0.256
     - 0.273
     - 4.766, 4.831
     - 3.625, 3.749
   * - r2_a2
     - 0.285
     - 0.198
     - 0.273
     - 4.727, 4.789
     - 3.616, 3.738

Each run name stands for two runs under build/runs, one at ss_hot and one
at tt (for example r2_a2_ss_hot and r2_a2_tt). Both cells now meet 0.3 ohm
a side, and their rows were taken out of signoff/pending. The cost is tank
capacitance. The bank's wider bus adds 18 fF from each tank node to vss
(207 fF in all on tank_p). The core's wider straps and taps raise the
capacitance between the tank nodes from 106 fF to 121 fF and to the tail
from 95 fF to 98 fF. Together they move the top band at ss_hot from 4.782
GHz to 4.727 GHz, which leaves 27 MHz of margin on tuning_top. The lower
wiring resistance also loses less swing: the core's own row gives 2.52 V at
tt and 2.40 V at ss_hot (r2_a2_signoff_vco_core), up from 2.46 V and 2.33 V.

The second attempt was also run at ss_cold and ff_cold (r2_a2_ss_cold,
r2_a2_ff_cold). The top band gives 4.865 GHz and 4.802 GHz there, the bottom
band 3.622 GHz and 3.837 GHz, and device_stress_tuning at ff_cold stays at
the open 2.098 V of the clock buffer.

Swing search above code 0
-------------------------

With the second attempt, the swing bench at ss_hot (r2_a2_swing_ss_hot)
prints no swing. Its band search runs at vtune VDD/2 first, where code 0 now
gives about 4.64 GHz, and it stops with "4.70 GHz lies above code 0" instead
of raising vtune within code 0, which reaches 4.727 GHz at VDD. Before this
work code 0 ran 6 MHz below 4.70 GHz at VDD/2, inside the search's 20 MHz
tolerance, so the search never had to leave the band search. A scratch
copy of the bench under build/scratch, whose search goes on into code 0's
vtune steps, measured 1.738 V of swing at 4.708 GHz (code 0, vtune 1.11 V)
and 1.690 V of device stress (r2_a2_swingfix_ss_hot). The search now stays
in an end band that misses the target at VDD/2 and steps vtune there. With
the settled swing bench it measured 1.757 V at 4.722 GHz (code 0, vtune
1.11 V) at ss_hot and 1.973 V at tt (`signoff sim`, swing_ss_hot and
swing_tt).

The other rows on the second attempt were run once each at the corner where
they were tightest before. All are met except the one already open.

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Corner
     - Figure
   * - startup
     - r2_a2_startup_ss_cold
     - ss_cold
     - 25.5 ns
   * - fundamental_rejection, no mismatch
     - r2_a2_suppression_ss_hot
     - ss_hot
     - 76.0 dB at code 3, 4.397 GHz
   * - function_corners and bank_steps
     - r2_a2_bands_ff_cold
     - ff_cold
     - 16 bands, 0.179 LSB
   * - supply_current and disabled_current
     - r2_a2_current_tt
     - tt
     - 9.37 mA, 0.019 uA

The startup run repeats the short first clk2x pulse at ss_cold
(clock_buffer_runts, 1 pulse).

CML buffer tail over its limit
------------------------------

Once the CML buffer's tail wiring was declared at its 1.5 mA design current,
the current-density test found its mirror's source and drain tracks and the
pair's source track on met2 alone, good for 1.26, 1.31 and 0.89 mA at 105 C.
The vss port was also labelled on the substrate ring, so the stage's current
ran out along the source track to 8 via1 cuts at each end and through the
ring's met1. The three tracks now carry met3 over their met2 on via2 arrays
along their length (3.04 mA or more), the tail strap joins the two met3
tracks directly, and vss is labelled on the source track's met3. The
doubler bias met its limits as drawn, with its smallest margin of 33% on
each bypass strap's via2 array, declared for the whole 3 mA.

Runt count blind to partial pulses
----------------------------------

The start-up bench counted clk2x pulses between crossings of VDD/2 only, so
a pulse that rose to 0.80 V (ss_cold, code 15) or 0.72 V (ss_hot, code 0)
was not seen, and the row read 0 where the clock tree would have taken a
partial pulse. ``count_runts`` in ``clockmeas/waveform.py`` now sorts every
sample into below 10% of VDD, above 90% and between. A stretch in between
that returns to the level it left is a partial pulse, a stretch that crosses
is an edge, and the time between two full edges is a pulse that must last
40% of the doubled period. The start-up, release and stop benches count
with it.

Release of the clock at any phase
---------------------------------

The clock buffer released clk2x with ``go``, a gate of the amplitude
detector's output, straight onto the 25.6 um footer of the driver's second
stage, so the first pulse could be clipped at any phase. The release now
passes through a Schmitt stage on det, an AND with the release input, two
flops on a halved clock and a full-rate master latch into a gating latch
that drives the footer. Several arrangements failed at 4.98 GHz at ss_cold
(release probe deck, the clock buffer alone driven as in the release bench,
schematic), and the present one follows from them.

1. Tap inverters and latches clocked from first. first swings only 0.2 to
   1.3 V there, and the taps stopped toggling. With the latches' clock
   inputs on first and s1 themselves, the extra 4 to 5 um of gate on each
   node left s1 swinging 0.25 to 1.28 V once the driver ran, and clk2x
   stayed high with partial low pulses.
2. Clocks from two tap inverters on amp, beside the front. They run at a
   higher fanout than the driver and drifted against it by about half a
   period between tt and ss_cold, so at tt the footer rose after the gated
   stage's input had risen.
3. Gating the second of five driver stages with a 10 um footer, as small and
   early a stage as the chain has. A stage that has rested passes a shorter
   first pulse, and three rested stages after the gate turned a first low
   pulse 7 ps short at s2 into a first clk2x pulse of 40 to 70 ps against
   96 ps in steady state.
4. A TSPC divider with 1 um devices. Its output reached only 1.1 V because
   qb rises only while the clock is high, and its pfet is now 4 um. A 1.25 um
   tap into it did not swing at all, so its tap is 3.5 um on s1.
5. Latches with the data devices next to the storage node, to stop the
   middle node of each stack from sharing charge with it. The floating middle
   nodes were then kicked past the rails by the clock, 2.31 V drain to source
   at ff_cold (tuning bench), and the clocked devices are next to the
   storage node again, with wider input devices that beat the charge sharing.

The gate therefore acts on the fourth of five driver stages, one stage
before the output, with the original 25.6 um footer. The gating latch is
clocked from s1 and s2, two stages ahead of the gated stage's input, and
open follows it through two inverters, so the footer moves early in the
gated stage's low input phase at every corner. The plan's gate on a small
early stage was not kept, for the reason in the third attempt. Over the 21
arrivals of the release bench the first clk2x pulse is 92 to 93 ps wide at
ss_cold and 95 ps at ss_hot, against the 80 ps limit, the smallest margin of
the release.

Schmitt stage on det at ss_hot
------------------------------

With a hysteresis of about a fifth of the supply, the Schmitt stage on det
released the clock 3.1 ns after det had crossed half the supply at ss_hot,
where det settles only 0.35 to 0.45 V below that point with the top band's
drive. Its feedback devices are now 0.42 by 0.6 um, and it switches 1.0 ns
after det crosses (release probe deck, ss_hot).

Stop at any phase of the clock
------------------------------

At first en cleared the flops at once. The full-rate master latch, with
1 um input pfets in series, then took seven periods to pass the low at
ss_cold, and clk2x kept running 2 ns after en fell (stop bench). With twice
as wide inputs it stopped within 0.95 ns, but the cleared flops reached the
master at any phase, and 7 of 21 stops at ss_hot left a partial last pulse
of 0.27 to 1.36 V. en now enters the request gate beside det and the release
input, so a stop passes the same retiming as a release, about 2.5 ns, and
the stage currents stay on about twice that long on a 200 fF delay. The
flops and latches are cleared only when the currents stop, and after a
short disable the detector's hold-off keeps the request low while the flops
flush.

Late data into the gating latch
-------------------------------

With en falling 120 ps into the sweep at ss_hot, the last clk2x pulse
before the stop reached only 0.76 V (stop bench). The master latch's output
went to the gating latch's 7 um of input gate through a minimum inverter,
rose over 150 ps, and closed the gate as s3 rose. A 5.25 um inverter now
drives it. The gating latch's storage node had also dipped after it flipped,
from charge sharing with the clocked stacks' middle nodes and a keeper that
pulled a half-flipped node back, so each middle node is now held at the far
rail while its data device is off, and the keeper has 0.5 um channels.

First pulses during start-up at ss_cold
---------------------------------------

The release and stop benches drive the clock buffer with dbl at its settled
amplitude, and there every release and stop is clean. In the start-up runs
of the whole circuit at ss_cold (startup bench, extracted core, schematic
clock_buffer) the clock is released while the tank amplitude is still
rising, and clk2x carries one partial pulse of 0.38 V at code 0 and one short
pulse of 76.8 ps at code 15, just before the first whole pulse. At ss_hot
there is none. The detector qualifies the clock before the driver's inner
stages swing fully, so the gate opens into stages that do not yet switch
cleanly. A later release, from a higher detector threshold or a longer
retiming, was not tried, and the runt row stays open at ss_cold.

Device stress of the five-stage driver and the release logic
------------------------------------------------------------

With the retimed release the tuning bench at ff_cold (extracted core,
schematic clock_buffer) reads 2.282 V, up from 2.098 V, and the swing bench
2.280 V on the same device. The worst device is
the divider's clocked pfet: the node between its two series pfets floats
while both are off and the clock lifts it above vdd, with the other side at
vss. The gating latch's keeper reads 2.248 V for the same reason, and every
driver stage overshoots the rail by about 0.12 V through its gate-drain
capacitance (2.095 to 2.101 V on s2, s3, s4 and clk2x). On switches of the
bank read 2.019 V.

One attempt at edge-rate control was made. About 240 ohm of res_high_po
(1.41 by 1 um) in series with each predriver output, s3 into the gated
stage and s4 into the output stage, took the output stage from 2.101 to
2.064 V and the gated stage from 2.096 to 2.059 V, and the swing bench at
ss_hot still read 1.59 V. The restoring stages and the release logic were
unchanged, so the figure stayed at 2.282 V. The resistors were not kept,
because the release, stop and start-up runs at ss_cold were not repeated
with them. Since vdd itself reaches 1.979 V at ff_cold, any node that
overshoots the rail by more than a few mV with the other terminal at a rail
exceeds the 1.98 V rating, and edge-rate control on two stages cannot close
the row.

Benches measured inside the precharge
-------------------------------------

The current, suppression, swing and model benches took their first window
30 to 37 ns after enable, while the precharge still ran (it ends up to 54 ns
after enable, at ss_hot). At tt the current bench read 9.77 mA there and
9.28 mA after the precharge. Each of these benches now measures after 57 ns
and checks the tank for drift in every window it uses, with the tuning
run's limits (1% of amplitude, 0.01% of frequency). A window that follows a
band step takes the bands run's frequency limit of 0.05%.

======================= ================================================
Bench                   Windows
======================= ================================================
current                 runs 70 ns and averages the last 5 ns
suppression             first code at 57 to 60 ns, each later code over
                        the last 3 ns of its hold, DFT window at the end
swing                   first step at 57 to 60 ns, final setting held
                        36 ns
model                   code 0 at 58 to 62 ns, then codes 5, 7 and 15
                        every 10 ns
======================= ================================================

A band step that turns a bank cell off leaves a slow frequency tail, with a
time constant near 18 ns, while the cell's inner nodes recharge. Three
windows failed before the holds were set:

1. Suppression with 8 ns holds at tt drifted 0.052% after the step from
   code 15 to 5. With 12 ns holds at ss_hot it still drifted 0.051% after
   the step from 15 to 3. A step that turns a cell off is now held 18 ns and
   any other step 10 ns, because the step from 0 to 15 at ss_cold left the
   amplitude 1.3% off 8 ns after it.
2. The suppression DFT window drifted 0.029% at tt against the 0.01% limit,
   12.8 ns after the last code step. It now takes the 0.05% limit of a
   window after a band step.
3. The swing search's final setting drifted 0.012% at tt with a 10 ns hold,
   and 0.018% at ff_cold with a 20 ns hold, both after the step from code 2
   to 1. The final setting is now held 36 ns.

The figures after the move are listed below. The drawn cells were
simulated from their merged extraction and the other blocks from their
schematics (``signoff sim`` runs under build/runs, no mismatch samples).
Suppression's rejection here is the nominal circuit, which lies far above
the sampled figures that the row judges. The swing at ss_cold and ss_hot
comes from runs that held the final setting 20 ns, and every other figure
from the benches as they now stand.

=============================== ======= ======= ======= =======
Figure                          tt      ss_cold ss_hot  ff_cold
=============================== ======= ======= ======= =======
supply current (mA)             9.277   8.079   8.328   10.418
disabled current less iref (uA) 0.019   0.0001  0.125   0.027
rejection, nominal (dB)         80.7    75.6    76.6    78.7
code nearest 4.4 GHz            5       5       4       6
clk2x swing at 4.70 GHz (V)     1.967   1.801   1.739   2.147
model against transistors (%)   0.263   0.442   0.181   0.293
band overlap, model (%)         149.8   135.9   141.7   155.3
=============================== ======= ======= ======= =======

The swing and tuning runs at ff_cold still read 2.097 and 2.098 V of device
stress, the overshoot of the clock buffer's last inverters that is already
an open item.

The idle bench runs 40 ns, so at tt and ss_hot its window ends before the
precharge does, and the end of the precharge is not covered by it. That
bench was not changed here.

Sign-off time after the move
----------------------------

Each bench was run with ``/usr/bin/time`` around ``signoff sim`` at one
corner, two at a time on a machine shared with other runs, so a figure can
vary by about 20%. The column before gives the bench as it was at tt. CPU
seconds per corner:

=========== ====== ======= ======= ======= =======
Bench       before tt      ss_cold ss_hot  ff_cold
=========== ====== ======= ======= ======= =======
current     50     56      67      51      70
suppression 94     108     97      120     107
swing       123    197     155     164     288
model       176    252     234     244     267
bands       216    120     124     106     147
tuning      401    304     311     287     354
=========== ====== ======= ======= ======= =======

The swing runs at ss_cold and ss_hot held the final setting 20 ns, 16 ns
less than now. The restart bench was not changed and takes about 380 s a
corner (previous note). Three changes pay for part of the longer benches:

* The bands, current and suppression benches run at a 5 ps step limit. At
  tt the bands read every band 0.03% lower than at 2 ps, with a DNL of
  0.1252 against 0.1259 LSB and all 16 bands valid. The current read
  9.2773 against 9.2760 mA. Suppression, with two mismatch samples at tt,
  chose code 5 in both and read 61.56 and 72.51 dB against 61.64 and
  75.61 dB. The worse sample, which the row takes, moved by 0.09 dB. The
  better one read 3.1 dB lower, where the fundamental is near the
  simulation's numerical floor.
* The tuning bench holds VDD for 20 ns and 0 V for 30 ns instead of 30 and
  40 ns. In the 130 ns run at tt the windows at those holds drifted at most
  0.0032% and 0.0025% in frequency, and the shorter run read 4.8612 and
  3.7551 GHz against 4.8609 and 3.7548 GHz.
* pytest runs on every core through pytest-xdist. With two workers the
  suite took 160 s of wall time. Its longest test, the startup bench's dead
  oscillator case, takes 124 s alone and bounds the wall time on any number
  of cores.

The model's transistor run was tried at a 5 ps step limit and kept at 2 ps.
At tt it cost 175 s against 252 s, but the model against the transistors
read 0.374% against 0.263%, because the step moves the reference and not
the model.

Counted over a clean-clone CI, the suppression runs (40) cost about 9
CPU-minutes more than before, the model runs (eight with the band overlap
fault) about 10 more, and the swing runs about 5 more. The bands and tuning
benches cost about 7 and 3 less. With the 174 CPU-minutes that the settled
benches brought, that is about 188 CPU-minutes, above the aim of 180, before
the new drawn cells and clock buffer are counted.

Clock buffer drawn: wiring loads stop the clock
-----------------------------------------------

The clock buffer is drawn by ``layout/clock_buffer.py`` in four pairs of
rows. Each pair faces one routing channel, every net runs on its own metal 3
track, and each device pin drops to its track on metal 2 from below or on
metal 4 from above. The drawing passes DRC in KLayout and Magic and matches
the schematic in netgen, but on its extraction the clock is never released.
The clock buffer alone bench (``signoff/clock_buffer.toml``, buffer driven
at 4.98 GHz with 0.474 V peak through 300 ohm) reads a clk2x swing of 1.81 V
at ss_cold and 1.99 V at tt on the schematic, and at most 10.4 mV at any of
the four corners on the extraction.

The cause is wiring capacitance. The schematic carried estimated loads of 2
to 5 fF a node, and the extraction (merged netlist) gives these:

========== ============= ==============
Net        Estimate (fF) Extracted (fF)
========== ============= ==============
gate       2             12.3
pre        2             16.5
amp        2             15.7
front_in   2             17.5
first      2             15.5
s1         2             31.5
s2         2             24.1
s3         2             11.1
s4         3             12.7
out        5             8.4
sense      none          9.1
det        none          58.2
========== ============= ==============

At tt the gain stage's output swing falls from 1.44 to 1.15 V peak-to-peak
and front_in from 1.16 to 0.81 V, so first swings 1.06 V instead of rail to
rail. s1 then stays between 0.44 and 1.34 V, the divide-by-2 stops, and the
release flops never see a clock. sense couples only about 60% of amp's swing
against 85% in the schematic, and det falls to 0.96 V in 28 ns where the
schematic reaches 0.18 V in 15 ns. A scratch copy of the extracted netlist
with all wiring capacitance cut to a quarter still failed at ss_cold (s1
between 0.23 and 1.20 V), and with none it worked, so the stages have less
margin than any drawing of this size costs.

With the drawn cell listed in a scratch copy of the models configuration,
the whole circuit behaves the same way (signoff sim, extracted clock_buffer):

============ ======== ========================================== ========
Bench        Corner   Result                                     CPU (s)
============ ======== ========================================== ========
startup      tt       tank starts (t90 16.3 ns), clock_valid 999  465
startup      ss_cold  tank starts (t90 27.5 ns), clock_valid 999  460
release      ss_cold  21 of 21 arrivals never release             246
stop         ss_cold  21 of 21 stops fail, nothing was released   294
idle         tt       0 transitions                               110
swing        ss_hot   0 V, the band search stops as on the        161
                      schematic
============ ======== ========================================== ========

At tt the startup run also counted 72 partial clk2x pulses at code 0 while
the gate was closed.

Three changes were made and kept. The rectifier, its bias resistor and its
coupling MIM moved into the signal path's pfet row beside amp (amp 24.9 to
15.7 fF, sense 21.5 to 9.1 fF). Every pfet of the front and driver now sits
above its nfet, so first and the driver's stages run a few microns instead
of 20. s1 and s2 take the outer tracks of their channels, with open's link
between theirs, because their coupling counts twice. They were not enough.

Sizing for the drawn loads
~~~~~~~~~~~~~~~~~~~~~~~~~~

No sizing of the present stages was found that meets the swing row on the
drawn wiring within the current row. The study used a probe deck of the
signal path alone, from the coupling MIM to the 50 fF tree, with the release
logic's clock inputs as gate loads on s1 and s2 and each node's extracted
wiring capacitance (table above) lumped to ground. At ss_cold it gives the
extraction's swings within 0.05 V at every node (first 0.39 V against
0.43 V, amp 0.98 V against 0.99 V), and without the wiring it gives the
schematic's. The swing row of the buffer alone reads 5.8 mV at tt, 0.04 mV
at ss_cold, 0.8 mV at ss_hot and 10.4 mV at ff_cold on today's extraction
(run cb_signoff, about 60 s of CPU a corner).

The cause lies in the front. At its trip point at ss_cold the nfet and pfet
thresholds (0.68 and 0.89 V in the plan's headroom table) take the whole
1.62 V supply, and the front's nfet carries 9.7 uA with a gm of 0.19 mS,
against 114 uA and 1.05 mS at tt. The front therefore switches only on a
large input, about 1.1 V peak-to-peak at front_in, which the schematic gave
with 1.3 V at amp. A resistor-loaded stage with 0.6 to 0.8 mA reaches about
1 V peak-to-peak at 5 GHz into amp's drawn load, and the coupling MIM passes
0.7 of that. With less than a full swing, each inverter after the front
loses more, and s1 ends between 0.66 and 0.81 V.

These were tried on the probe deck unless a run is named. Swings are
peak-to-peak, "passes" means s2 above 1.3 V and clk2x above 1.4 V, and the
currents are the buffer's in the probe deck at 4.98 GHz.

+------------------------------------------------------+--------------------------------+
| Change                                               | Result at ss_cold              |
+======================================================+================================+
| extracted netlist with the resistor bars kept apart  | first 0.42 V, as with joined   |
| instead of joined (run nojoin_ss_cold)               | bars                           |
+------------------------------------------------------+--------------------------------+
| wiring a quarter of the extraction's, sizes as drawn | s2 0.97 V, clk2x 0.11 V        |
+------------------------------------------------------+--------------------------------+
| 70 random sizings of the gain stages, their loads,   | none passes, amp at most 1.08  |
| the coupling MIM, the front and stages 1 to 3,       | V, s2 at most 0.49 V           |
| wiring 1.15 times the extraction's                   |                                |
+------------------------------------------------------+--------------------------------+
| 90 more in a wider range, footers up to twice,       | none passes, front_in at most  |
| wiring 1.1 times                                     | 0.98 V                         |
+------------------------------------------------------+--------------------------------+
| 40 with low-threshold devices in the front and       | none passes, s2 at most 1.10 V |
| stages 1 to 3                                        |                                |
+------------------------------------------------------+--------------------------------+
| wiring 0.65 times on every node, 60 random sizings   | 1 passes, drawing 5.8 mA at tt |
|                                                      | against 3.9 mA                 |
+------------------------------------------------------+--------------------------------+
| wiring half on every node, 60 random sizings         | 3 pass at ss_cold and ss_hot   |
|                                                      | (clk2x 1.73 V or more),        |
|                                                      | drawing 5.5 to 5.8 mA at tt    |
+------------------------------------------------------+--------------------------------+
| the same 3 sizings with s1 and s2 wired as drawn and | none passes, s3 at most 1.17 V |
| half the wiring elsewhere                            |                                |
+------------------------------------------------------+--------------------------------+
| wiring 0.3 times on the signal path's own nodes and  | 1 passes, drawing 5.8 mA at tt |
| 0.8 times on s1 and s2, 40 random sizings            |                                |
+------------------------------------------------------+--------------------------------+
| extracted netlist with the large sizes below (runs   | divider runs, det stays at     |
| x2_ss_cold and x2_tt)                                | 1.15 V, no release             |
+------------------------------------------------------+--------------------------------+

The large sizes were a 24 um preamplifier on 1.0 kohm, a 40 um gain stage
on 0.6 kohm, a 16 um coupling MIM, the front and the first driver stage five
times and stages 2 and 3 four and three times as drawn. The buffer then drew
7.2 mA at tt before any release, against 2.5 mA as drawn. sense follows amp
through the 2.5 um MIM, and amp swings less than in the schematic at every
sizing that feeds a larger front, so det never falls.

The whole circuit draws 9.40 mA at tt against the 12 mA row, so the buffer
may grow by about 2 mA. A drawing with half of today's wiring on every node
from gate to s2, including the runs of s1 and s2 into the release logic,
together with a front and driver stages two to three times as drawn, is the
nearest design that the study found within that. In today's drawing the
feedback resistors, loads and footers lie between the stages they join, so
gate, pre, amp and first each span 20 to 33 um of their channel, and s1
spans 43 um of the release channel besides its own. The detector also needs a coupling
point that keeps its swing.

Two changes of the channel drawing were measured on the extraction and not
kept. Feedback resistors of 0.35 um width in two bars, with the same
resistance, took front_in from 17.5 to 13.0 fF and gate from 12.3 to 9.4 fF,
but the taller row put first at 17.3 fF and s1 at 33.9 fF. A track pitch of
1.2 um instead of 0.8 um lengthened every drop as much as it saved in
coupling (first 18.3 fF, s1 32.9 fF). Half the wiring would need the
stages abutted with short direct links rather than a shared channel.

Until then the whole-circuit benches simulate the schematic, the drawn cell
stays out of the models configuration, and the swing row of the buffer alone
stays open.

Wide-metal notch beside a source strap
--------------------------------------

Magic reported met1.3a where a 0.4 um source strap joined a 3 um supply rail
next to the rail's edge, though no two shapes were closer than 0.3 um. A
wide device's source strap and the rail together formed metal that is 3 um
wide in both directions, and the halo rule then applies to every feature
attached within 0.28 um of it. Each source column now has its own 0.4 um
strap to the rail, and the wide rails are 2.9 um, so no such region forms.

Floating nodes of the release logic
-----------------------------------

Nodes of the release logic floated and were lifted past the rail by the
clock. The divide-by-2 had a node between its series pfets, each latch had
a middle node in every clocked stack, and the gating latch's keeper had two.
In the divide-by-2 and the latches, each stack's middle node is now held at
the far rail while its outer device is off, by a 0.42 um device gated like
the outer one. The holds on the data stacks agree with the data, so they
have minimum channels. The holds on the latches' keeper stacks meet the
input through the keeper's clocked device while the clocks overlap, so they
have 2 um channels. The latch's clear footer is held high while cleared.

The gating latch's keeper nodes are left floating. No hold was found that
leaves its storage node free to flip within one of s1's low phases.

Five arrangements failed on the way (release probe deck, the clock buffer
alone driven as in the release bench, schematic, unless a run is named).

1. Holds with minimum channels on the keeper stacks. The gating latch's
   storage node was pulled back during each overlap of s1 and s2, and every
   release left a partial clk2x pulse of 1.19 to 1.22 V (release bench,
   ss_cold, 21 of 21).
2. Holds with 2 um channels on the gating latch's keeper. One first clk2x
   pulse in 21 came out 78.8 ps wide at ss_cold with 3 um input pfets, and
   with 4 um the release bench at ss_hot still left one 78.8 ps pulse and
   one partial pulse of 1.2 V (b7_release_ss_hot).
3. Keepers made of a weak inverter with 1 um channels and no clocked
   device. Such a keeper fights the input for the whole of s1's low phase.
   The gating latch did not flip within a release, and the flops became
   slow enough to cut one first clk2x pulse to 69 ps.
4. A divide-by-2 made of two static latches. It divided by 7 at ss_cold.
5. The true single-phase divider with holds and its original sizes. It
   divided by 3 at ss_cold, because the node between the series pfets now
   starts each rise from vss. The series pfets are now 3 um and the second
   stage 2 um, and it divides by 2 at every corner in a block test driven
   through two tap inverters.

The gating latch's input pfets are 4 um, up from 3 um, so its storage node
flips early in s1's low phase. The divider's three dynamic nodes (x1, x2 and
qb) remain. They hold charge for half a clock period while the chain
toggles and are not in a stack.

Release delayed after the detector
----------------------------------

The request now waits for swinging to pass a 20 kohm and 50 fF delay and a
Schmitt stage, about 3.5 ns at ss_cold (release probe deck, swinging at
14.0 ns and qualified at 17.5 ns), so the driver's inner stages have run for
that long before the retiming starts. en_b clears the delay at once, as it
clears en_slow. The release bench's first release now arrives 20 ns after
the start instead of 16 ns, and the stop bench holds en high for 22 ns in
each window, so that both still find the clock qualified.

A count of halved clock cycles was tried first, three flops on the divider's
output. Its clock taps loaded the divider's output until the halved clock
stopped toggling at ss_cold, and the request never rose.

With the delay and the changes in "Floating nodes of the release logic",
the start-up bench at ss_cold (b4_startup_ss_cold, extracted core,
schematic clock_buffer, gating latch input pfets still 3 um) counts no runt
at code 0 or code 15, against one 87.9 ps pulse at code 15 before
(base_startup_ss_cold). In that run the tank had settled about 3 ns before
the pulse, so the pulse did not come from the tank amplitude. In a start-up
probe deck at code 15 the gating latch's storage node rose over two of s1's
low phases before open rose, and open rising late in s3's high phase cuts
the first pulse. t90 is 27.5 ns and the first valid clock comes 37.8 ns after
enable, against 32.7 ns before.

Cost of the release and stop benches
------------------------------------

The release bench sweeps its 21 arrivals in one 216 ns transient, and the
stop bench now sweeps its 21 falls of en in one 627 ns transient, with en
high for 22 ns and low for at least 7.6 ns in each window. Both step at most
4 ps. With a limit of 10 ps the step stayed at the limit throughout, and the
driver's chain stopped toggling, so no release started clk2x (release bench,
ss_cold). The costs per corner are in the table, against 3.4 to 4 CPU
minutes for each bench before.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU time
   * - release
     - b5_release_ss_cold
     - 107 s
   * - release
     - d1_release_ss_hot
     - 117 s
   * - stop
     - b6_stop_ss_cold
     - 308 s

The release bench comes close to the 1.5 CPU minutes that were aimed at.
The stop bench does not. Every window must run from enable through the
detector's hold-off, the swing qualification and the retiming, about
20 ns, before en can fall at the next phase, so a sweep of 21 phases costs
at least 21 such windows. A shorter sweep would test fewer phases, which is
not done.

First clk2x pulse still cut at some phases
------------------------------------------

With the final release logic (gating latch input pfets 4 um, keeper nodes
unheld, latch and divider holds, swing delay), three sweeps still find one
cut pulse each, always the first pulse after the gate opens.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Corner
     - Runts
   * - startup
     - d5_startup_ss_cold
     - ss_cold
     - 1, code 15, 81.4 ps against 106 ps
   * - release
     - d1_release_ss_hot
     - ss_hot
     - 1 in 21, partial, 1.18 V
   * - stop
     - d2_stop_ss_cold
     - ss_cold
     - 1 in 21, partial, 0.166 V, at the release after enable

In the release bench at ss_hot the first pulse narrows step by step as the
arrival moves through the period (92.5, 91.7, 88.9 ps, then the partial
pulse, then 97.0 ps after the latency jumps by one halved clock period). The
open signal therefore does not move at a fixed point of s3's low phase. The
full-rate master latch is transparent while s1 is high and passes sync2 as
soon as it arrives, so when sync2 changes late in that phase the gating
latch receives its data late in its own window, its storage node flips
over two of s1's low phases, and open rises while s3 is high. The holds and
the wider divider probably moved sync2 against s1, so sweeps that were
clean before now find one such phase. A master-slave flop on s1 in place
of the master latch would give the gating latch a whole phase of setup
time. It was not tried, and the three rows stay open in signoff/pending.

Retiming the release at full rate, not kept
-------------------------------------------

The runt of the release bench at ss_hot was traced in the release probe
deck, which is the release bench's deck with the release logic's nodes
saved (clock buffer alone, schematic). Release 8 (a0_release_ss_hot, one
partial pulse of 0.664 V) arrives while sync1's first latch is closing.
The latches have weak keepers and pass the half-settled level on, so sync2
rises over 400 ps, the master latch takes three of s1's high phases to flip
and the gating latch two of s1's low phases, and open crosses half the
supply 22 ps after s3 has risen. Even for a clean release (release 7) the
gating latch's storage node flips over two windows, and open crosses 41 ps
into s3's low phase. The retiming into the full-rate clock only works by
luck of phase.

Seven arrangements were tried. Each keeps the halved clock and the two
synchronising flops. Runs named with a letter and a corner are
``signoff sim`` runs of the whole bench. The others are probe decks, either
the whole sweep or the first 60 ns (five releases, or two stop windows).

Bank switch gates below vdd
---------------------------

Before this change the tuning bench at ff_cold read 2.277 V and the swing
bench 2.268 V (runs base_tuning_ff_cold and base_swing_ff_cold, extracted
core, schematic clock_buffer). The ten worst terminals of both runs belong
to the clock buffer's divide-by-2 and gating latch, led by the divider's
xn2 (gate-drain, 2.277 V), so the holds added to the divider did not bring
its floating node inside the rating. In the bank the on switches of bit 3
and their pull-downs read 2.012 V, the second bit inverters 1.990 V (their
drain rides about 10 mV above vdd at code 15 and below vss at code 0), and
the enable inverter 1.981 V.

Lifting an on cell's inner nodes (see "On bank switches lifted off vss,
three attempts") moves two MIM plates' charge through the lift each time a
bit turns on. Lowering the switch gate instead moves only gate charge, a
few hundred fF per bit. Both inverters of each bit now run from
gate_supply, a divider of res_high_po at about 0.95 VDD, so a bit line and
the bandb node that drives it stay below the rail.

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Corner
     - Result
   * - A second latch, open while s1 is low, ahead of the master, making a
       flop on the rise of s1
     - release probe, whole sweep
     - ss_hot
     - 18 of 21 releases start more than 3.5 ns late, 18 runts
   * - Faster latches (data and clocked nfets and clear footer 2 um, output
       inverter 2 and 1 um), single master
     - release probe, whole sweep
     - ss_hot
     - 20 runts, partial pulses of 0.29 to 0.44 V
   * - Both of the above
     - release probe, whole sweep
     - ss_hot, ss_cold
     - 0 runts at ss_hot. 5 runts at ss_cold, where the divide-by-2 divided
       by 3
   * - Flop, faster latches with the clocked nfet at 1 um, gating latch
       data devices 8 um, its first inverter's nfet 2.5 um, divider series
       pfets 2.5 um
     - f1_release and f1_stop at ss_cold and ss_hot
     - ss_cold, ss_hot
     - release 0 at ss_hot and 3 at ss_cold (partial pulses of 1.12 to
       1.44 V as the gate closes). Stop 0 at ss_hot. At ss_cold clk2x still
       moved 3.5 ns after en fell in 6 of 21 windows
   * - The same with 4 um data pfets in the latches, a 1 um clear pfet,
       the gating latch's clocked nfet 6 um and its first inverter's pfet
       6 um
     - h4_release at ss_cold and ss_hot
     - ss_cold, ss_hot
     - 0 at ss_hot, 2 at ss_cold (first pulses of 78.1 and 78.5 ps against
       80.3 ps). The stop at ss_cold took 2.1 ns instead of 3.1 ns (stop
       probe)
   * - The flop's first latch as a cell of its own with 3 um nfets on s2
     - release probe, 60 ns
     - ss_cold
     - 2 partial pulses of 1.32 and 1.38 V in 5 releases
   * - Present logic, the gating latch's first inverter with an 8 um pfet,
       so a half-flipped storage node leaves open alone
     - m1_release at ss_cold and ss_hot
     - ss_cold, ss_hot
     - 0 at ss_hot. At ss_cold 7 of 21 releases start more than 3.5 ns
       late, and 3 runts

The faster latches make the timing repeatable. sync2 then changes at a
fixed point of s1, within 40 ps of s1's fall at both ss corners, because
the divider runs from s1. What fails is the time that a latch of these
sizes needs, 100 to 170 ps from its clock edge to its output at ss_cold,
against a 100 ps phase. With the flop, the second latch and the tap deliver
staged_b 110 to 145 ps after s1 rises at ss_hot, 10 to 45 ps into the
gating latch's window, so open moves within 30 ps of s3's edges and a sweep
passes or fails on a few ps. With the single master, staged_b is as late
whenever sync2 arrives while s1 is high. A fixed delay cannot place sync2
in the gating latch's setup slot either, because the logic's delays shrink
by about 40% at the fast corners while the period does not.

The divide-by-2 also limits what can be added on s1. With the flop's first
latch on s1, it counted by 2 at ss_cold only with its series pfets at 2 or
2.5 um (release probe, 60 ns). At 1.5, 4 and 5 um it divided by 3, and at
3 um it skipped counts. A 1 um wider clocked nfet in the latches, which
adds 1 um on s1, made it divide by 3 again.

A working retiming needs one of two things. Either the full-rate latches
settle within about 60 ps at ss, which needs a clock buffer for the release
logic off s1 so that their clock inputs no longer load s1, or the gating
latch opens only in every other window, in the half of the halved clock in
which sync2 stays still, which gives sync2 about 270 ps of slot instead of
about 60 ps. Neither was built. The clock buffer stays as it was, and the
three runt rows stay open with the figures above.

The restart bench at ss_cold (base_restart_ss_cold) shows the same cut
first pulse. At code 15 each of the three re-enables is followed by one
short pulse, 88.1 to 97.1 ps wide against 106.7 ps, and at code 0 there is
none. Its start-up after a re-enable is at most 26.5 ns.

The start-up bench on the present logic counts no runt at tt
(base_startup_tt, clock valid 21.8 ns after enable) and one at ss_hot
(base_startup_ss_hot), a first pulse of 67.0 ps at code 0 with the clock
valid 34.0 ns after enable.

The stop bench at ss_hot on the present logic (base_stop_ss_hot) reads 999.
The clock is released 21.9 to 22.1 ns after each enable, as en falls at
22 ns, so no window has a running clock to stop. The retiming with the
flop released it by 21.5 ns there (f1_stop_ss_hot), and the release has
slowed by about 2 ns at ss_hot since the bench's windows were set. Either
the release at ss_hot must come sooner or each window must be longer, which
would lengthen the bench.

Device stress with the held divider
-----------------------------------

With the stack holds of "Floating nodes of the release logic", the tuning
bench at ff_cold (base_tuning_ff_cold, extracted core, schematic
clock_buffer) reads 2.277 V, against 2.282 V before. The node between the
divider's series pfets is now held, and its pfet reads 2.218 V. The worst
device is the divider's xn2, gate to drain, between the dynamic nodes x1
and x2, which the clock lifts past the rail while they float. The divider's
xn4 reads 2.221 V for the same reason, and the gating latch's keeper pfet
2.263 V on its unheld middle node. The row stays open.

Disabled current through the divide-by-2
----------------------------------------

With the retimed release, the current bench read 52.8 uA of disabled
current at tt against the 10 uA row (run old_current_tt, on the circuit
before the floating-node holds, and 54.8 uA in cpu_current_tt after them).
An operating point of the whole circuit with en low put 58 uA through the
divide-by-2's xp4, xn4 and xn5. The chain stops with the divider's clock
high, where x2 is a dynamic node, and at DC it settles at mid-rail, which
leaves every device of the qb stack on. The divider now holds x2 high and
x1 low while the stages are stopped (awake low), through 0.42 um devices, so
qb settles low and no stack conducts. The current bench reads 0.027 uA at
tt and 0.17 uA at ss_hot (runs dis_current_tt and dis_current_ss_hot).

Solver
------

signoff's decks ran on ngspice's Sparse 1.3 solver. With ``options = "klu"``
in each configuration, the current bench at tt took 137 s of CPU against
222 s (runs klu_current_tt and dis_current_tt) and printed the same supply
and disabled currents to five digits.

ngspice runs no noise analysis on KLU. In the clean-clone CI run of commit
909ca4d the model bench failed at every corner when its linear deck reached
``.noise`` ("Noise simulation is not (yet) supported with 'option KLU'").
That deck and the buffer_noise deck now switch to Sparse 1.3 with ``option
sparse`` in their control sections. The linear deck of the CI run at tt,
rerun by hand with that line, completed its noise analysis in 71 s.

Step limits of the startup, tuning and swing benches
----------------------------------------------------

The startup, tuning and swing benches now run at a 5 ps step limit, as the
bands, current, suppression and restart benches already did. Each pair of runs
below holds everything else equal (``signoff sim``, extracted core,
schematic clock buffer, KLU solver).

============================= =============== ===============
Figure                        2 ps            5 ps
============================= =============== ===============
startup ss_cold, t90 (ns)     27.507          27.498
startup ss_cold, clock valid  37.48           37.22
(ns)
startup ss_cold, runts        0 and 0         0 and 0
tuning ss_hot, top (GHz)      4.7369          4.7352
tuning ss_hot, bottom (GHz)   3.6136          3.6128
tuning ss_hot, stress (V)     1.8302          1.8300
tuning ss_hot, doubler        1.934           1.984
current, largest (mA)
swing ss_hot, swing (V)       1.7783          1.7746
swing ss_hot, frequency (GHz) 4.7219          4.7202
CPU per run (s)               763, 1097, 748  351, 552, 366
============================= =============== ===============

The runs are hold_startup_ss_cold, s5_startup_ss_cold, s2_tuning_ss_hot,
s5_tuning_ss_hot, s2_swing_ss_hot and s5_swing_ss_hot. Both swing runs
settled on code 0 at vtune 1.11 V. tuning_top keeps 35 MHz of margin at
ss_hot. The doubler's largest window current moves 2.6%, against its 3 mA
row.

Sign-off time on a slower machine
---------------------------------

The machine that ran the figures above is slower than the one that ran the
earlier timing notes. The current bench at tt, on the circuit as it was
before the figures of "Disabled current through the divide-by-2", took
193 s of CPU (run old_current_tt) against 56 s in "Sign-off time after the
move", about 3.4 times as long. Counted from the runs here, a whole sign-off
would cost about 3.4 times the 188 CPU-minutes estimated there, beyond the
120 minutes that CI may take on 8 cores. Three changes answer this:

* Every configuration names the KLU solver (``options = "klu"``), 1.6 times
  faster than Sparse 1.3 (see "Solver").
* The startup, tuning and swing benches run at a 5 ps step limit (table
  above).
* ``make signoff`` starts every configuration at once. A drawn cell's run
  holds four short simulations and single-threaded DRC and LVS, and run one
  after another they left most cores idle for several minutes each.

The tuning, swing, model, stop and restart benches are allowed 60 minutes a
run, since the restart run at ss_cold took 27 minutes on Sparse 1.3 with the
machine busy (base_restart_ss_cold).

   * - Attempt
     - Divider
     - Largest switch voltage, ff_cold (V)
     - Largest bank voltage, ff_cold (V)
     - Bands, tt / ff_cold / ss_hot
   * - none
     - 
     - 2.012
     - 2.012
     - 16 (datasheet) / 16 (datasheet) / 16 (base_bands_ss_hot)
   * - 1 (a1)
     - 2 um over 56 um, 0.35 um wide, 2.6 kohm source, 38 uA, nfet switch
       at the foot
     - 1.908
     - 1.988, xnorpb_0 and xnornb_0
     - 14 / not run / not run
   * - 2 (a2), kept
     - 1.41 by 2 um over 12 um, 0.6 kohm source, 0.15 mA
     - 1.903
     - 1.988, xnorpb_0 and xnornb_0
     - 16 / 16 / 16
   * - 3 (a3)
     - as 2, every bit driver nfet and the enable inverter returning
       through a foot of 1.41 by 1.2 um, pfet switch at the top
     - 1.877
     - 1.965, xnorpb_0
     - not run / 16 / 13
   * - 3 revised (a4)
     - as 3, second inverters back on vss, pfet 16 um
     - not run
     - not run
     - not run / not run / 15

The first attempt fed the divider through 2.6 kohm and failed the bands
bench at tt: codes 4 and 8 drifted by -0.067% and -0.205% across their
window, because the bit line that turns on there charged the gates of four
or eight switches through that resistance, and the tank's amplitude and
frequency followed for several ns. The second kept the ratio with a 0.6
kohm source and passed. In both, the bank's worst devices moved to the
first inverter and the NOR (1.983 to 1.988 V at a1): their gates sit on a
band pin at 1.98 V while the node they pull low ripples 4 to 8 mV below
vss, and the enable inverter and the divider's nfet switch see the same
from en.

The third attempt returned those nfets through gate_foot, the divider's
bottom, 60 to 100 mV above vss at ff_cold, with the divider switched at
its top by a pfet that enb turns off. Every bank device was then inside
the rating in both benches at ff_cold (runs a3_tuning_ff_cold and
a3_swing_ff_cold, tuning_top 4.816 GHz, tuning_bottom 3.845 GHz, swing
2.162 V) and the bands bench passed at ff_cold, but at ss_hot it lost codes
2, 4 and 8 to drift (-0.053, -0.117 and -0.269%, a3_bands_ss_hot). Its
bit lines fell only to gate_foot, so a cell turning off kept its switch
gate above vss while the tank drove its inner nodes below vss. With the
second inverters back on vss (a4_bands_ss_hot) only code 8 still drifted
(-0.080%): the tank ran about 2 ns late into bit 3's band, because the NOR
of bit 3 dumps its supply line's charge into gate_foot through 0.45 kohm,
which lifts the foot for that time and holds bandb3, and with it the bit 3
drivers, off. A foot for the first inverters alone, with the NOR's return
joined to it through a resistor of some tens of kohm, would keep the lift
without the bounce. It was not drawn, and the bank keeps the second
attempt: at ff_cold its switches read 1.903 V (a2_tuning_ff_cold, with
tuning_top 4.815 GHz and tuning_bottom 3.845 GHz), and its largest DNL is
0.125 LSB at tt (a2_bands_tt), 0.124 LSB at ff_cold (a2_bands_ff_cold) and
0.134 LSB at ss_hot (a2_bands_ss_hot).
At ss_hot tuning_top reads 4.737 GHz and tuning_bottom 3.616 GHz
(a2_tuning_ss_hot).
The divider adds about 0.15 mA while enabled.

The stress rows stay open on the clock buffer (2.277 and 2.268 V), on the
bank's first inverters and NOR gates (1.988 V), and, by a few tenths of a mV,
on the enable inverters of vco_control, doubler_gate_bias, cml_bias and
bias, whose gate sits on en at 1.98 V.

Gate supply taken back
~~~~~~~~~~~~~~~~~~~~~~

The bank's bit drivers on the gate supply near 0.95 VDD (attempt a2 above)
were checked at ss_cold only after they had been kept. The bands run there
counted 15 bands, because code 8 drifted 0.064% across its window against
the 0.05% limit after a band step (pre_bands_ss_cold). Code 8 is the step
that turns bit 3 on, whose eight cells charge their switch gates through the
gate supply's 0.6 kohm source. The bit drivers are back on vdd, and the on
switches read 2.012 V again at ff_cold.

Suppression's first window after the precharge
----------------------------------------------

In the clean-clone CI run of commit 909ca4d, three of the ten mismatch
samples of the suppression bench at ss_hot (samples 1, 7 and 9) printed
-999, because code 0 drifted up to 0.066% in frequency across its first
window, 57 to 60 ns, against the 0.01% limit. The timing had been chosen on
the nominal circuit alone. After the precharge ends, about 54 ns after
enable at ss_hot, the tank frequency dips and recovers over some 20 ns
(sample 7: 4.6505 GHz at 53 ns, 4.6522 GHz at 65 ns). With the first
window at 63 to 66 ns, sample 7 still drifted 0.010%
(late_suppression_ss_hot). It now lies at 72 to 75 ns, where all ten
samples settle (later_suppression_ss_hot) and the smallest rejection at
ss_hot is 51.0 dB (sample 6). Each suppression run simulates 15 ns more.

Varactor bias fault stopped the model bench
-------------------------------------------

The clean-clone CI run of commit 9e09812 failed its faults check: with the
planted varactor bias return, the model bench stopped at its first hold,
whose tank frequency drifted -0.074% across 58 to 62 ns against the 0.01%
that the hold required, so band_overlap gave no value at any corner and the
fault counted as not caught. The drift check had been added for U6 as an
error that ended the bench. The bench now measures each hold's envelope and
frequency drift and prints them as three rows of the project's own
(model_hold_envelope_drift, model_first_hold_drift and
model_step_hold_drift, with the start-up, tuning and bands benches' limits
of 1%, 0.01% and 0.05%), and goes on to fit and print the model. An
unsettled hold still fails the sign-off, through its row. Under the fault
at tt the bench printed a band overlap of -93.3% against 152.7% without it,
and the first hold drifted 0.073% (runs fault_model_tt and p5_model_tt).

Model transistor run at 5 ps
----------------------------

The model's transistor run now runs at a 5 ps step limit, which the earlier
note "Sign-off time after the move" had tried and not kept. At tt the model
against the transistors reads 0.316% against 0.263% at 2 ps, within the 2%
row (p5_model_tt); the larger step lowers the transistors' frequencies and
not the model's, whose loads are still replayed at 2 ps. The six load runs
and the linear run depend only on the transistor run, so the bench now runs
them side by side, one single-threaded ngspice each. At tt the whole bench
took 851 s of CPU.

Suppression search from code 4
------------------------------

Each suppression run measured codes 0 and 15 before it interpolated the
code nearest 4.4 GHz, about 28 ns of simulation that never held the chosen
code. In the clean-clone run of 909ca4d the chosen code lay between 3 and 5
at every corner and sample. The search now holds code 4 from the start and
steps towards 4.4 GHz from there, with the same bracketing, neighbours and
drift checks. A nearest code more than about five codes away would exhaust
the ten settings and print no code. At ss_hot the ten samples chose code 3,
as before, and the smallest rejection read 50.90 dB against 51.01 dB
(s4_suppression_ss_hot against later_suppression_ss_hot).

Restart codes as separate runs
------------------------------

The restart bench ran codes 0 and 15 one after the other in a run of some
28 minutes with the machine busy, the longest of the sign-off. Its rows now
set the code (``at = {code = [0, 15]}``), so each code is its own run and the
two run side by side; the post script reads the code back from the band
pins. At ss_cold the split runs gave the figures of the clean-clone run of
909ca4d, which ran both codes in one transient: 26.32 ns and one runt in
each window at code 15, 15.29 ns and no runt at code 0
(split_restart_ss_cold).

Sign-off cost, bench by bench
-----------------------------

One run of each bench at tt, seven at a time on the 8-core machine
(``signoff sim``, extracted core, ``/usr/bin/time``), before the changes of
the last four notes:

=============== ===================== =====================
Bench           CPU a run (s)         Runs in a sign-off
=============== ===================== =====================
suppression     412                   40
restart         about 1700            4
idle            about 165             24
model           890                   4, and 4 more under the fault
tuning          564                   4
startup         474                   4
bands           470                   4
stop            410 (ss_hot)          2
swing           373                   4
current         185                   4
release         152 (ss_hot)          2
=============== ===================== =====================

The suppression runs are 40% of the clock source's simulation. Every run
steps at its 5 ps limit almost everywhere: the restart run at tt wrote 200
points a ns in every window, quiet or not, so the step limit and not the
truncation error sets the cost.

Step limits of 10 ps
--------------------

Because every run steps at its limit, a 10 ps limit halves the points of a
run. Each pair below holds everything else equal (``signoff sim``,
extracted core, schematic clock buffer, KLU solver):

=================================== =============== ===============
Figure                              5 ps            10 ps
=================================== =============== ===============
restart ss_cold code 15, t90 after  25.49, 26.19,   25.52, 26.23,
5, 30 and 100 ns off (ns)           26.32           26.36
restart ss_cold code 15, runts      1, 1, 1         1, 1, 1
startup tt, t90 (ns)                16.275          16.286
startup tt, clock valid (ns)        22.293          21.781
startup tt, runts                   0 and 0         0 and 0
bands tt, code 0 (GHz)              4.7155          4.7106
bands tt, DNL (LSB)                 0.1290          0.1305
bands tt, bands                     16              16
suppression ss_hot, smallest        50.90           50.77
rejection (dB)
suppression ss_hot, samples that    10              9
settled in their first window
=================================== =============== ===============

The runs are split_restart_ss_cold, s10_restart_ss_cold, prof_startup_tt,
s10_startup_tt, prof_bands_tt, s10_bands_tt, s4_suppression_ss_hot and
s10_suppression_ss_hot. The restart, startup and bands benches now run at
10 ps. The bands run reads every frequency about 0.1% lower, as the
trapezoidal rule lowers an LC tank's frequency by about (w h)^2 / 12, but it
judges each code against its own tank and the DNL in ratios. The
suppression bench stays at 5 ps: at 10 ps sample 4 read a frequency drift of
0.011% across its first window against the 0.01% limit, where 5 ps read it
settled, because the coarser step adds timing noise to the zero crossings
that the drift fit uses. The tuning, swing and model runs stay at 5 ps,
since their frequencies are held to rows within 1% of their limits and
their device stress is read from node peaks that a coarser step would clip.

Calibration bench tolerance on the final code
---------------------------------------------

The calibration bench played each table's fractional count per window and
accepted either the nearest code or a neighbour within 2 counts of its
distance from the target, since a fractional count can read one count either
way. Two neighbours that straddle the target often differ in distance by
less than that. At ff_cold codes 6 and 7 count 354.80 and 350.14, and the
old bench, run against the farther-code fault, passed corner_ff_cold on
code 6. The VCO now plays each code's count rounded to a whole number of
divided periods per window, so band_cal reads it exactly, and the bench
compares band, done and error with its own search over the sixteen counts
with no tolerance. A monitor counts the divided edges inside band_cal's
window gate and fails any window that differs from the played count. Against
the fault, the bench now fails all four corner cases and every table case
except all_above, which ends on code 15 without a final decision.

Top of the range hot at the high supply
---------------------------------------

No run had put tt or ff at 1.98 V and 105 C. There code 0 at vtune VDD read
4.688 GHz at ff and 4.693 GHz at tt (tuning bench, extracted core, 2.7 nH
tank coil, runs present_tuning_ff_hot_high and present_tuning_tt_hot_high),
against 4.735 GHz at ss_hot and 4.800 GHz at tt. The top of the range falls
with temperature and with supply, and the frequency plan had left 35 MHz at
ss_hot and nothing at the high supply. ``signoff/clock_source_hot.toml`` now
holds both tuning rows at tt and ff, 1.98 V and 105 C.

The fix is a smaller tank coil with the same Q of 10, which moves every band
up by the same ratio. It also moves the phase at which the clock buffer's
retimed release meets the clock, so the cut first pulses of the open runt
rows move between corners and codes. Five values were tried, each with the
startup runs at the four corners and, for the last three, the restart runs
at ss_cold and ss_hot (``signoff sim``, extracted core):

====== =============== ======================== ===============================
Coil   Code 0 at       Startup runts            Restart runts (corner, code:
(nH)   ff_hot_high                              windows of three)
       (GHz)
====== =============== ======================== ===============================
2.70   4.688           ss_hot 0                 ss_cold 15: 3
2.60   4.782           tt 0, ss_cold 15,        ss_cold 15: 3 (ss_cold 15
                       ss_hot 0                 alone was run)
2.62   4.763           tt 0, ss_hot 0,          not run
                       ss_hot 15
2.64   4.744           ss_hot 0                 tt 0: 2, ss_hot 0: 3,
                                                ss_hot 15: 3
2.65   4.734           ss_hot 0                 ss_cold 0: 1, ss_hot 0: 3,
                                                ss_hot 15: 1
2.66   not run         ss_cold 15               ss_cold 15: 1, ss_hot 0: 3
====== =============== ======================== ===============================

The runts of the 2.70 nH row come from the clean-clone run of 71cac38. The
other runs are l26_*, l262_*, l264_*, l265_* and l266_* of the startup,
restart and tuning benches. With 2.65 nH the restart runs at tt and ff_cold
found no runt.

2.60 and 2.62 nH were left out because their startup runs cut first pulses
at corners that had none, tt among them. 2.64 nH cut first pulses in the
restart runs at tt, and 2.66 nH in the startup run at ss_cold. 2.65 nH was
kept. It leaves the startup runs as they were, and each runt row's figure at
1, but its restart runs cut the first pulse at ss_hot after every re-enable
at code 0 and after the 30 ns disable at code 15, where 2.7 nH cut none at
ss_hot in the run of 71cac38 and one in that of 909ca4d. Each of the three
coils under 2.7 nH whose restart runs were made (2.64, 2.65 and 2.66 nH) cut
first pulses at ss_hot, so the faster clock there makes the cut more
frequent. Its cure is the retiming of the release, which stays open
(restart_runts in ``signoff/pending``). The release and stop sweeps drive
the clock buffer at 4.98 GHz, which stays above code 0 at ss_cold with the
new coil, so they are unchanged.

In the clean-clone run of 6d38a66 the hot rows read 4.740 GHz at tt and
4.734 GHz at ff, and code 0 reads 4.782 GHz at ss_hot. With ff transistors
and high passives at 1.98 V and 105 C the top still reads 4.693 GHz (see
Crossings), which stays open.
