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

Magic's and KLayout's rules caught a few slips in scripts/layout.py, each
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

Each block's short benches were run once at the crossings of the
specification's ranges with ``make crossings`` (``scripts/crossings.py`` on
the configurations in ``crossings/``, one run each without mismatch, on the
three drawn cells' extraction and the other blocks' schematics): ff at 105 C
and 1.62 V with res and cap low (ff_hot_low), ss at 105 C and 1.98 V with res
and cap high (ss_hot_high), ss at -20 C and 1.62 V with res and cap low
(ss_cold_rclow), and ff at -20 C and 1.98 V with res and cap high
(ff_cold_rchigh). The benches were tuning, swing, startup, current,
stability and idle of the whole circuit, and the alone bench of each drawn
cell. The bands and suppression benches were not run there.

Every simulation converged. These rows were met at all four crossings:
tuning_top (4.805 GHz at worst, ss_hot_high), tuning_bottom (3.908 GHz at
worst, ss_cold_rclow), swing (1.75 V at worst, ff_hot_low), startup (19.5 ns
at worst, ss_cold_rclow), clock_buffer_startup (21.9 ns), supply_current
(9.99 mA at worst, ff_cold_rchigh), disabled_current (6.5 uA at worst,
ff_hot_low, from leakage), clock_buffer_stability (72.3 degrees at worst),
clock_buffer_idle (no transition), core_swing (2.35 V at worst), doubler_h2
(0.50 V at worst, ff_hot_low) and bank_step (58.9 fF at worst).

Three rows were missed there, all of them rows already open at the corners.
clock_buffer_runts counted one short first pulse at ff_hot_low, ss_hot_high
and ss_cold_rclow. The device stress rows read 2.087 to 2.098 V at the two
crossings with a 1.98 V supply (ss_hot_high and ff_cold_rchigh), the same
overshoot of the clock buffer's last inverters as at ff_cold.

At ss_cold_rclow the disabled current less the reference was 0.0001 uA, and
the sign-off took so small a figure for one printed in the wrong unit. The
current bench now lists idle_ua as printed in uA.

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
