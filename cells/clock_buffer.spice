* Clock buffer

* self-biased first inverter with enable
.subckt clock_buffer_front in out en vdd vss
* P/N 2.5 balances tphl and tplh at fanout 2 (inverter_tt table, 34.4 and 33.8 ps)
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn out in foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* enable footer, four times the nfet width so it moves the trip point little
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* hold out high while disabled, so the chain output sits low
xhold out en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_buffer_front

* trip-point feedback, 40 kohm
* The loop crosses unity near 0.36 GHz at tt, well below the 3.8 GHz input.
.subckt clock_buffer_feedback a b vss
xr a b vss sky130_fd_pr__res_high_po w=0.69 l=85
.ends clock_buffer_feedback

* tapered inverters to the clock tree
* The first two stages copy the front's footer with the gate on vdd, so their
* trip points track the front's. Without it a few tens of mV of offset at the
* front's output hold the chain at a rail when dbl swings little.
.subckt clock_buffer_driver in out vdd vss
* taper 1, 2, 2 from the front, P/N 2.5 (inverter_tt table, fanout 2)
xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn1 s1 in f1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xf1 f1 vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn2 s2 s1 f2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xf2 f2 vdd vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=33.16 ps=41.45
xp3 out s2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xn3 out s2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
cwire_s1 s1 vss 2f
cwire_s2 s2 vss 3f
.ends clock_buffer_driver

.subckt clock_buffer in out en vdd vss

* coupling from dbl, 72 fF against about 30 fF at the gate
xcin in gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6

xfront gate first en vdd vss clock_buffer_front
xfeedback first gate vss clock_buffer_feedback
xdriver first out vdd vss clock_buffer_driver

* wire loads (estimates)
cwire_gate gate vss 2f
cwire_first first vss 2f
cwire_out out vss 5f
.ends clock_buffer
