* CML buffer
.subckt cml_buffer inp inn outp outn vbias nbias vdd vss

* input isolation, 40 kohm
* Drawn as four bars of 21.25 um in series, which LVS merges.
xrisop vbias gp vss sky130_fd_pr__res_high_po w=0.69 l=85
xrison vbias gn vss sky130_fd_pr__res_high_po w=0.69 l=85

* tank coupling, 50 fF against about 25 fF at the gate
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* pair, 31 uA/um at 0.5 mA each gives gm/ID 9.4 at ss_cold (nfet_ss_cold table, L 0.15)
* Four fingers of 4 um each, drawn A A B B B B A A between dummies.
xpairp outn gp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpairn outp gn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* loads, 600 ohm give 0.3 V of common-mode drop at 0.5 mA a side
xrloadp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=4.1
xrloadn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=4.1

* tail mirror, 10 units of nbias for 1.0 mA at 12.5 uA/um
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
.ends cml_buffer
