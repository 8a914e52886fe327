* Clock buffer

* self-biased preamplifier with enable
* A resistor-loaded nfet keeps its gain at 5 GHz in the ss corners, where an
* inverter at its trip point has both devices near threshold.
.subckt clock_buffer_preamp in out en vdd vss
* about 1.4 kohm, which drops vdd to the gate's 0.8 V at 0.6 mA
* Drawn at the kit's 1.41 um width, with the length scaled from 1.06 um by 4.4 um.
xrload vdd out vss sky130_fd_pr__res_high_po w=1.41 l=5.85
* 45 uA/um gives gm/ID 7.4 at tt and 7.7 at ss_cold (nfet tables, L 0.15)
xn out in foot vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=1.74 as=2.32 pd=8.58 ps=12.58
* enable footer, three times the nfet width
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=49.32
.ends clock_buffer_preamp

* second gain stage
* A 4/3 copy of the preamplifier at the same current density, so its output
* sits near the preamplifier's DC level without a feedback resistor.
.subckt clock_buffer_gain in out en vdd vss
xrload vdd out vss sky130_fd_pr__res_high_po w=1.41 l=4.4
* 45 uA/um, as in the preamplifier (nfet_tt table, gm/ID 7.4)
xn out in foot vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* enable footer, three times the nfet width
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=51.48 ps=60.9
.ends clock_buffer_gain

* self-biased inverter with enable
.subckt clock_buffer_front in out en vdd vss
* P/N 2.5 balances tphl and tplh at fanout 2 (inverter_tt table, 34.4 and 33.8 ps)
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn out in foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* enable footer, four times the nfet width so it moves the trip point little
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* hold out high while disabled, so the chain output sits low
xhold out en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_buffer_front

* preamplifier feedback, 10 kohm
* A band step moves the tank amplitude, and with it the rectified DC level at
* the drain. The loop must restore it within a nanosecond, so it is kept fast.
.subckt clock_buffer_prefeedback a b vss
xr a b vss sky130_fd_pr__res_high_po w=0.69 l=21
.ends clock_buffer_prefeedback

* trip-point feedback, 10 kohm
* A slower loop leaves the front off its trip point for about 2 ns after a
* band step, and at 5 GHz in the ss corners the driver then drops pulses.
.subckt clock_buffer_feedback a b vss
xr a b vss sky130_fd_pr__res_high_po w=0.69 l=21
.ends clock_buffer_feedback

* tapered inverters to the clock tree
* The first stage copies the front's footer with the gate on vdd, so its trip
* point tracks the front's. open gates the fourth stage: low, it holds s4 high
* and out low whatever the front does. The gate sits one stage before the
* output because a stage that has rested passes a shorter first pulse. Gated
* at the second stage, three rested stages cut the first clk2x pulse to 40 to
* 70 ps at ss_cold, against 96 ps in steady state.
.subckt clock_buffer_driver in out open s1 s2 vdd vss
* copy of the front, with its footer on vdd, so its trip point tracks the front's
xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn1 s1 in f1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xf1 f1 vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* two restoring stages, fanout 1.4
* They put two stage delays between the release latch's clock and the gated
* stage, which is the latch's own delay.
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* gated stage, fanout 1.6 (inverter_ss_cold table, tplh 49.0 ps at fanout 2)
xp4 s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xn4 s4 s3 f4 vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=7.38 ps=14.76
xf4 f4 open vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=0.15 nf=8 ad=3.712 as=4.64 pd=26.88 ps=33.6
* hold s4 high while closed, minimum size as it only holds a node
xhold4 s4 open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* about 40 fF of gate against the 50 fF tree, fanout near 1.3
xp5 out s4 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xn5 out s4 vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54
.ends clock_buffer_driver

* latch with clear, transparent while ck is high
* Clocked inverters in and back, both pull-downs on one clear footer, so a
* low clear_b pulls x high and q low against any data or clock.
.subckt clock_buffer_latch d q ck ckb clear_b vdd vss
* 2 um pfets in series, so the full-rate master passes a fall in one
* 100 ps phase at ss_cold. With 1 um it took seven periods.
xpin1 pin d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpin2 x ckb pin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnin2 x ck nin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnin1 nin d foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq q x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq q x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stack holds
* Each stack's middle node is held at the far rail while its data device is
* off. Left floating, such a node is lifted past the rail by the clock's
* gate-drain charge, with the other terminal of its device at a rail.
xnpre pin d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xppre nin d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* keeper, weaker than the input path
xpback1 pback q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpback2 x ck pback vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnback2 x ckb nback vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnback1 nback q foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak holds on the keeper's middle nodes, 2 um channels as in the gating latch
* A keeper made of a weak inverter, never switched off, slowed every flop
* and cut the first clk2x pulse to 69 ps at ss_cold.
xnbackpre pback q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpbackpre nback q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clear, with the footer's node held high while cleared
xnfoot foot clear_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfoot foot clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpclear x clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clock_buffer_latch

* divide-by-2, true single-phase clock
* Dynamic nodes are fine here because the divider only runs while the chain
* toggles, and the release latches hold their state statically. About 9 um
* of clocked gate. A divider of two static latches divided by 7 at ss_cold.
.subckt clock_buffer_divider ck q run vdd vss
* series pfets three times the nfet, so x1 rises within a 100 ps low phase
* at ss_cold although a now starts from vss
xp1 a qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 x1 ck a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 x1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um, so the holds below leave it dividing by 2 at ss_cold, not by 3
xp3 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 x2 x1 b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* qb rises only while ck is high, so its pfet is wide enough to get there in 100 ps
xp4 qb x2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xn4 qb ck c vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn5 c x2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* stack holds
* Each stack's middle node is held at the far rail while its outer device is
* off. Floating, the node between the series pfets was lifted by the clock
* to 2.282 V at ff_cold.
xna a qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc c x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* stopped-state holds
* The chain stops with ck high, where x2 is left dynamic. Over a long
* disable it leaks to mid-rail and 55 uA flow through xp4, xn4 and xn5 at
* tt. While stopped, x2 is held high and x1 low, so qb settles low and no
* stack conducts.
xpstop x2 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnstop x1 stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpstopinv stop run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnstopinv stop run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output buffer for the flops' clocks, about 8 um of gate
xpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_buffer_divider

* Schmitt inverter
.subckt clock_buffer_schmitt in out vdd vss
xp1 pmid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out in pmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out in nmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 nmid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak feedback devices keep the hysteresis small
* det settles only 0.35 to 0.45 V below half the supply at ss_hot, and
* 0.5 um feedback devices at minimum length released the clock 3 ns late.
xpfb pmid out vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnfb nmid out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends clock_buffer_schmitt

* minimum inverter
.subckt clock_buffer_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends clock_buffer_inverter

* clock tap inverter, P/N 2.5 as in the front
.subckt clock_buffer_tap in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 nf=1 ad=1.088 as=1.088 pd=8.08 ps=8.08
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends clock_buffer_tap


* gating latch, transparent while ck is high and ckb low, inverting
.subckt clock_buffer_gate d open ck ckb clear_b vdd vss
* wide pfets, so x flips early in the 100 ps window at ss_cold
* With 3 um and the keeper holds, one first clk2x pulse in 21 came out
* 78.8 ps wide at ss_cold.
* The clocked devices sit next to x. With the data devices there, the
* stacks' middle nodes floated and were kicked past the rails by the clock,
* 2.31 V drain to source at ff_cold.
xpin1 pin d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin2 x ckb pin vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The closing path starts a stage later, from s2, so its devices are wider
* and the inverters below are skewed to close fast.
xnin2 x ck nin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnin1 nin d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Hold each stack's middle node at the far rail while its data device is
* off, so the clocked device does not share charge with x. Without them x
* dipped after the release at ss_hot and the first clk2x pulse reached
* only 0.99 V.
xppre nin d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnpre pin d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* two inverters to the 25.6 um footer
xpdelay1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xndelay1 xb x vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpq open xb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnq open xb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* keeper, 0.5 um channels
* With minimum channels it pulled a half-flipped x back in the next opaque
* phase, and x took a second period to flip. A weak inverter from xb that is
* never switched off fought the input for the whole of s1's low phase, and x
* never flipped at ss_cold.
xpback1 pback xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpback2 x ck pback vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnback2 x ckb nback vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnback1 nback xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The keeper's middle nodes are left floating. Held through 2 um channels,
* they still fought the input while s1 and s2 overlap, and the release bench
* at ss_hot left a 1.2 V partial first pulse. Floating, pback reaches 2.248 V
* against vss at ff_cold.
* clear pulls x low, so open goes low
* The master clears at the same time, so d is high and the input pfets are
* off by then.
xclear clear_b clear vdd vss clock_buffer_inverter
xnclear x clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_buffer_gate

.subckt clock_buffer in out en release vdd vss

* coupling from dbl, about 30 fF against 45 fF at the gate with its Miller part
* dbl swings 0.8 to 2 V peak-to-peak across the bands. A larger share drives
* the preamplifier deep into rectification, and its DC level then jumps with
* the tank amplitude at every band step.
xcin in gate sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* two resistor-loaded gain stages
xpreamp gate pre awake vdd vss clock_buffer_preamp
xpreampfb pre gate vss clock_buffer_prefeedback
xgain pre amp awake vdd vss clock_buffer_gain

* coupling to the front, 60 fF against about 20 fF
xcamp amp front_in sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* amplitude detector
* While the tank is still, the front idles at its own trip point, where a few
* mV of noise would toggle the chain (about 3e4 of gain from the gate). A
* rectifier on the gain stage's output holds clk2x low until dbl swings.
* The buffer_noise bench (.noise, 1 MHz to 50 GHz) puts 2.2 mV rms on its
* gate at tt against a 107 mV gate shift to trip it, sigma 7.3 mV over 30
* mismatch samples. That is three times the 35 mV that six times the noise
* plus three sigma asks for (95 mV against 1.8 mV rms at ff_cold).
* reference, 29 uA through 42 kohm
* Disabled and for the first 4 ns, the header is off and ref sits at vss, so
* the rectifier draws nothing and its gate rises from below when released.
xpref ref_top go_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrref ref_top ref vss sky130_fd_pr__res_high_po w=0.35 l=42
* ten times the rectifier's width, so the rectifier idles near 3 uA
xnref ref ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* pull-down, minimum size as it only holds a node
xnrefoff ref go_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 50 kohm bias and about 14 fF of coupling, over half of amp's swing at the gate
xrbias ref sense vss sky130_fd_pr__res_high_po w=0.35 l=50
xcsense amp sense sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* rectifier, small so it loads amp with a few fF
xnsense det sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 105 kohm pull-up, so 9 uA pulls det to half the supply
xrdet vdd det vss sky130_fd_pr__res_high_po w=0.35 l=105
* about 35 fF, so det falls within a few ns of the first full swings
xcdet det vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* delayed enable
* Disabled, the front's input sits at vdd, so at enable the front's output
* swings to vss for about half a nanosecond before its self-bias loop pulls it
* back to the trip point. The rectifier would read that as a swing, so det is
* held high until about 4 ns after enable, on this 40 kohm and 140 fF.
xrdelay en en_slow vss sky130_fd_pr__res_high_po w=0.69 l=84
xcdelay en_slow vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* Discharge en_slow at once when en falls, so a short disable restarts the
* hold-off in full instead of from wherever the 40 kohm left it.
xinvert en en_b vdd vss clock_buffer_inverter
xnslow en_slow en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum inverters square the ramp
xpgo1 go_b en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngo1 go_b en_slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpgo2 en_late go_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngo2 en_late go_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset, twice the rectifier's drive
xpreset det en_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release request
* The Schmitt stage keeps the slow det ramp from chattering into the flops.
xschmitt det swinging vdd vss clock_buffer_schmitt
* en enters here rather than clearing the flops, so a stop passes the same
* retiming as a release. Cleared at once by en, the flops let the gate close
* at any phase, and 7 of 21 stops at ss_hot left a partial last pulse.
xprequest1 request_b qualified vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprequest2 request_b release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprequest3 request_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrequest1 request_b qualified nrequest1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnrequest2 nrequest1 release nrequest2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnrequest3 nrequest2 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrequest request_b request vdd vss clock_buffer_inverter

* stage currents held on a few ns after en falls
* A re-enable charges the node at once through the pfet, so the delay always
* starts in full. The gate closes through the retiming about 2.5 ns after en
* falls at ss_cold, and the 200 fF here hold the stages on for about twice
* that. After a short disable the detector's hold-off keeps the request low
* until the flops have flushed.
xpawake hold en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrawake hold hold_drain vss sky130_fd_pr__res_high_po w=0.69 l=84
xnawake hold_drain en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcawake hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xawake1 hold hold_b vdd vss clock_buffer_inverter
xawake2 hold_b awake vdd vss clock_buffer_inverter

* halved clock
* The divider's tap hangs on s1, which swings rail to rail. With it and the
* latches' clock inputs, s1 carries about 24 um of gate.
xtap3 s1 divider_clock vdd vss clock_buffer_tap
xdivider divider_clock half awake vdd vss clock_buffer_divider
xhalf half half_b vdd vss clock_buffer_tap

* swing qualification
* The request waits about 1.5 ns after swinging rises, on 20 kohm and 50 fF,
* so the driver's inner stages have switched cleanly for several more
* periods. At ss_cold the clock was released while the tank amplitude was
* still rising, and the start-up runs carried a partial pulse. en_b clears
* the delay at once, as it clears en_slow. A count of halved clock cycles was
* tried first and loaded the divider until it stopped toggling at ss_cold.
xrqualify swinging qualify_ramp vss sky130_fd_pr__res_high_po w=0.69 l=42
xcqualify qualify_ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xnqualify qualify_ramp en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqualify qualify_ramp qualified_b vdd vss clock_buffer_schmitt
xqualified qualified_b qualified vdd vss clock_buffer_inverter

* two synchronising flops on the halved clock, cleared once the stages stop
xsync1a request sync1_mid half_b half awake vdd vss clock_buffer_latch
xsync1b sync1_mid sync1 half half_b awake vdd vss clock_buffer_latch
xsync2a sync1 sync2_mid half_b half awake vdd vss clock_buffer_latch
xsync2b sync2_mid sync2 half half_b awake vdd vss clock_buffer_latch

* full-rate master, then the gating latch, clocked from the driver
* The gated stage ignores its footer while s3 is low. The gating latch is
* open while s1 is low, two stages earlier, and open follows x through two
* inverters, so open moves early in s3's low phase. Its delay is made of
* stages like the driver's and tracks it over the corners. The master is
* open while s1 is high.
xstage sync2 staged s1 s2 awake vdd vss clock_buffer_latch
xstaged staged staged_b vdd vss clock_buffer_tap
xgate staged_b open s2 s1 awake vdd vss clock_buffer_gate

* squaring and drive
xfront front_in first awake vdd vss clock_buffer_front
xfeedback first front_in vss clock_buffer_feedback
xdriver first out open s1 s2 vdd vss clock_buffer_driver
.ends clock_buffer
