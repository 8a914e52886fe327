* two_pairs, extracted by Magic
.subckt two_pairs a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15
X1 vss b a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.2 as=0.6 ps=5.1 w=5 l=0.15
X2 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15
X3 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=4 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a b 1.5e-14
Cw1 a vss 2e-15
.ends two_pairs
