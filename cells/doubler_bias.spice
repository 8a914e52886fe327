* Push-push doubler bias
.subckt doubler_bias dbl vbias tail nbias en vdd vss

* enable inverter for the bias switch
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate bias divider, about 75% of vdd at 145 uA
* 75% rather than 70% lifts the tail node by about 0.08 V at 1.62 V. The
* divider's 2.3 kohm of source resistance charges the two coupling MIMs and
* the filter MIM in about 3 ns after enable. At 36 uA the gate bias was still
* rising 50 ns after enable.
xbiassw vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrtop vtop vbias vss sky130_fd_pr__res_high_po w=0.69 l=6.6
xrbot vbias vss vss sky130_fd_pr__res_high_po w=0.69 l=19.8
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* tail mirror, 20 units of nbias for 2.0 mA
* 12.5 uA/um keeps the saturation voltage under the 0.17 V that the tail node
* falls to at ss while the pair rectifies a large drive.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18

* tail bypass, 600 um2 at about 9 fF/um2
* The gate goes to vdd because the tail sits below threshold, where a
* grounded MOS capacitor would be depleted. L 1 um keeps the channel
* resistance near 1 ohm at 4.4 GHz.
xbypass tail vdd tail vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=10 m=3 ad=29 as=34.8 pd=202.9 ps=243.5

* load capacitance, tunes dbl with the 3.0 nH coil near 4.65 GHz at tt
* The resonance sits above the 4.4 GHz centre because cap-high MIM pulls it
* to 4.4 GHz in the ss corners, where the top band runs at 5.3 GHz.
xcload dbl vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* wire loads (estimates)
cwire_dbl dbl vss 10f
cwire_tail tail vss 5f
.ends doubler_bias
