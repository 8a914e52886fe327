* CML input bias
.subckt cml_bias vbias en vdd vss

* enable inverter for the bias switch
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input bias divider, about 70% of vdd at 36 uA
xbiassw vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtop vtop vbias vss sky130_fd_pr__res_high_po w=0.69 l=31.2
xrbot vbias vss vss sky130_fd_pr__res_high_po w=0.69 l=74.3
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* estimated wire loads
* vbias runs about 40 um to the drawn stage's isolation resistors.
cwire_vbias vbias vss 4f
.ends cml_bias
