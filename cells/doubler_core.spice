* Push-push doubler core
.subckt doubler_core inp inn dbl vbias tail vdd vss

* gate isolation, 10 kohm per side
* The gates charge through these resistors and the coupling MIMs after
* enable. 40 kohm gave an 18 ns time constant, and the tail ran in triode
* through the measured windows while the gate bias was still rising. 10 kohm
* settles in about 4 ns and costs under 2% of the tank's loss.
xrisop vbias gp vss sky130_fd_pr__res_high_po w=0.35 l=11
xrison vbias gn vss sky130_fd_pr__res_high_po w=0.35 l=11

* tank coupling, 390 fF against about 45 fF at the gate
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* pair, 33 uA/um at 1 mA each gives gm/ID 9.4 at ss_cold (nfet_ss_cold table, L 0.15)
* Larger pairs load the tank beyond 40 fF a side. A smaller gate with a large
* coupling capacitor gives more second harmonic for the same tank load.
* Eight fingers of 3.75 um interleave as A B B A in each half of the drawn cell.
xpairp mid gp tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.4375 pd=32.32 ps=40.4
xpairn mid gn tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.4375 pd=32.32 ps=40.4

* cascode with its gate on vdd
* dbl swings about 0.8 V above vdd at ff_cold, which would put 2.3 V across
* the pair from drain to gate. The cascode keeps the pair's drain near 1.1 V.
* 25 uA/um at 2 mA gives gm/ID 10.4 at ss_cold (nfet_ss_cold table, L 0.15)
xcasc dbl vdd mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
.ends doubler_core
