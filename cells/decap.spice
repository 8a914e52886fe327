* Supply decoupling
.subckt decap vdd vss

* 625 x (20 x 2 um) at about 8 fF/um2 gives 200 pF of gate capacitance
* Short channels keep the series resistance near 0.05 ohm, so the decap still
* holds vdd at the clock buffer's 5 GHz edges. With 50 pF the ripple on vdd
* moved the inverter chain's trip points enough to drop pulses at ss_cold.
xcap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 m=625 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends decap
