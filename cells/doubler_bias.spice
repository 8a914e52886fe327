* Push-push doubler bias
.subckt doubler_bias dbl tail nbias vdd vss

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
.ends doubler_bias
