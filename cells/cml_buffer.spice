* CML buffer
.subckt cml_buffer inp inn outp outn nbias en vdd vss

* enable inverter for the bias switch
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input bias divider, about 70% of vdd at 36 uA
xbiassw vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtop vtop vbias vss sky130_fd_pr__res_high_po w=0.69 l=31.2
xrbot vbias vss vss sky130_fd_pr__res_high_po w=0.69 l=74.3
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input isolation, 40 kohm
xrisop vbias gp vss sky130_fd_pr__res_high_po w=0.69 l=85
xrison vbias gn vss sky130_fd_pr__res_high_po w=0.69 l=85

* tank coupling, 50 fF against about 25 fF at the gate
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* pair, 31 uA/um at 0.5 mA each gives gm/ID 9.4 at ss_cold (nfet_ss_cold table, L 0.15)
xpairp outn gp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpairn outp gn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* loads, 600 ohm give 0.3 V of common-mode drop at 0.5 mA a side
xrloadp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=4.1
xrloadn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=4.1

* tail mirror, 10 units of nbias for 1.0 mA at 12.5 uA/um
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* wire loads (estimates)
cwire_outp outp vss 5f
cwire_outn outn vss 5f
cwire_gp gp vss 2f
cwire_gn gn vss 2f
.ends cml_buffer
