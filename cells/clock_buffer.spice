* Clock buffer

* self-biased preamplifier with enable
* A resistor-loaded nfet keeps its gain at 5 GHz in the ss corners, where an
* inverter at its trip point has both devices near threshold.
.subckt clock_buffer_preamp in out en vdd vss
* about 1.4 kohm, which drops vdd to the gate's 0.8 V at 0.6 mA
xrload vdd out vss sky130_fd_pr__res_high_po w=1.06 l=4.4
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
* point tracks the front's. go gates the second stage: low, it holds s2 high
* and out low whatever the front does.
.subckt clock_buffer_driver in out go vdd vss
* copy of the front, with its footer on vdd, so its trip point tracks the front's
xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn1 s1 in f1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xf1 f1 vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* fanout 1.6 (inverter_ss_cold table, tplh 49.0 ps at fanout 2)
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xn2 s2 s1 f2 vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=7.38 ps=14.76
xf2 f2 go vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=0.15 nf=8 ad=3.712 as=4.64 pd=26.88 ps=33.6
* hold s2 high until go, minimum size as it only holds a node
xhold2 s2 go vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 40 fF of gate against the 50 fF tree, fanout near 1.3
xp3 out s2 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xn3 out s2 vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54
cwire_s1 s1 vss 2f
cwire_s2 s2 vss 3f
.ends clock_buffer_driver

.subckt clock_buffer in out en vdd vss

* coupling from dbl, about 30 fF against 45 fF at the gate with its Miller part
* dbl swings 0.8 to 2 V peak-to-peak across the bands. A larger share drives
* the preamplifier deep into rectification, and its DC level then jumps with
* the tank amplitude at every band step.
xcin in gate sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* two resistor-loaded gain stages
xpreamp gate pre en vdd vss clock_buffer_preamp
xpreampfb pre gate vss clock_buffer_prefeedback
xgain pre amp en vdd vss clock_buffer_gain

* coupling to the front, 60 fF against about 20 fF
xcamp amp front_in sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* amplitude-qualified output
* While the tank is still, the front idles at its own trip point, where a few
* mV of noise would toggle the chain (about 3e4 of gain from the gate). A
* rectifier on the gain stage's output holds clk2x low until dbl swings.
* The buffer_noise bench (.noise, 1 MHz to 50 GHz) puts 2.2 mV rms on its
* gate at tt against a 107 mV gate shift to trip it, sigma 7.3 mV over 30
* mismatch samples. That is three times the 35 mV that six times the noise
* plus three sigma asks for (95 mV against 1.8 mV rms at ff_cold). A latch
* with a hysteresis of that size could not switch at 5.1 GHz at ss_cold.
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
* minimum inverters square the ramp
xpgo1 go_b en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngo1 go_b en_slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpgo2 en_late go_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngo2 en_late go_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset, twice the rectifier's drive
xpreset det en_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* go when enabled and swinging
* series pfets four times the nfets, so go rises within a few hundred ps
* into the second stage's 25.6 um footer
xpgo3 go_mid go_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpgo4 go det go_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xngo3 go go_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xngo4 go det vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* squaring and drive
xfront front_in first en vdd vss clock_buffer_front
xfeedback first front_in vss clock_buffer_feedback
xdriver first out go vdd vss clock_buffer_driver

* wire loads (estimates)
cwire_gate gate vss 2f
cwire_pre pre vss 2f
cwire_amp amp vss 2f
cwire_front_in front_in vss 2f
cwire_first first vss 2f
cwire_out out vss 5f
.ends clock_buffer
