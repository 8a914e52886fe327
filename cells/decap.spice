* decap
.subckt decap vdd vss
xc vdd vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
.ends
