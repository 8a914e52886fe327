* Supply decoupling
.subckt decap vdd vss

* 66 x (20 x 5 um) at about 7.8 fF/um2 gives 51 pF of gate capacitance at
* 1.8 V (op cgg), which with the 0.5 nH supply lead resonates near 32 MHz
xcap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=1 m=66 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends decap
