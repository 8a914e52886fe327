* bars, extracted by Magic
.subckt bars top bottom gate vss
X0 top n1 vss sky130_fd_pr__res_high_po_0p35 l=22
X1 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=22
X2 n2 mid vss sky130_fd_pr__res_high_po_0p35 l=18
X3 mid bottom vss sky130_fd_pr__res_high_po_0p35 l=20
X4 mid gate vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 top bottom vss sky130_fd_pr__res_high_po_1p41 l=3
Cw0 n1 vss 2e-15
Cw1 n2 gate 3e-16
Cw2 n1 n2 4e-16
Cw3 top gate 5e-17
.ends bars
