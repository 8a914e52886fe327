* Supply decoupling
.subckt decap vdd vss

* fast part, 625 x (20 x 2 um) at about 8 fF/um2, 200 pF of gate capacitance
* Short channels keep the series resistance near 0.05 ohm, so the decap still
* holds vdd at the clock buffer's 5 GHz edges. With 50 pF the ripple on vdd
* moved the inverter chain's trip points enough to drop pulses at ss_cold, and
* with 80 pF it still dropped pulses after band steps at ss_cold.
xcap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 m=625 ad=5.8 as=5.8 pd=40.58 ps=40.58

* damped part, 625 units of 970 ohm and 20 x 2 um, 200 pF through 1.55 ohm
* The package lead's 0.5 nH and the fast part ring near 500 MHz with a Q near
* 8, and the clock buffer's resistor loads closed a loop through that peak. A
* second 200 pF through a resistor near sqrt(L/C) drops the peak impedance
* from about 10 to 2.6 ohm, and each unit carries its own resistor.
xrdamp vdd damp vss sky130_fd_pr__res_high_po w=1.41 l=3 m=625
xcdamp vss damp vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 m=625 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends decap
