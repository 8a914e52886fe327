* Push-push doubler
.subckt doubler inp inn dbl nbias en vdd vss

* enable inverter for the bias switch
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate bias divider, about 70% of vdd at 36 uA
xbiassw vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtop vtop vbias vss sky130_fd_pr__res_high_po w=0.69 l=31.2
xrbot vbias vss vss sky130_fd_pr__res_high_po w=0.69 l=74.3
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* gate isolation, 40 kohm per side keeps the tank loss under 1%
* Narrow poly keeps its parasitic off the gate, where it would cost drive.
xrisop vbias gp vss sky130_fd_pr__res_high_po w=0.35 l=40
xrison vbias gn vss sky130_fd_pr__res_high_po w=0.35 l=40

* tank coupling, 390 fF against about 45 fF at the gate
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* pair, 33 uA/um at 1 mA each gives gm/ID 9.4 at ss_cold (nfet_ss_cold table, L 0.15)
* Larger pairs load the tank beyond 40 fF a side. A smaller gate with a large
* coupling capacitor gives more second harmonic for the same tank load.
xpairp mid gp tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xpairn mid gn tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* cascode with its gate on vdd
* dbl swings about 0.8 V above vdd at ff_cold, which would put 2.3 V across
* the pair from drain to gate. The cascode keeps the pair's drain near 1.1 V.
* 25 uA/um at 2 mA gives gm/ID 10.4 at ss_cold (nfet_ss_cold table, L 0.15)
xcasc dbl vdd mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* tail mirror, 20 units of nbias for 2.0 mA
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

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
cwire_gp gp vss 3f
cwire_gn gn vss 3f
cwire_mid mid vss 5f
.ends doubler
