* Switched capacitor bank
.subckt cap_bank tank_p tank_n band0 band1 band2 band3 vdd vss

* unit cell sizes
* MIM 8.7 x 8.7 um is 157 fF at 2 fF/um2 with the kit's edge growth. The off
* cell keeps part of it through the switch junctions, so one cell steps the
* tank by about 65 fF, which 15 bands and the varactor span need.
* A 16 um switch at L 0.15 has 47 ohm on resistance at tt, which gives a cell
* Q near 20 at 2.2 GHz, twice that of the tank coil.

* The inner nodes of an off cell sit at 0.45 VDD from a divider on the
* inverted bit, so they swing inside the rails and the switch stays off.
* The point is below VDD/2 because the tank common mode rises at enable.
* An on cell has its inner nodes at vss. The divider and the inner node
* resistors scale with the cell count, so every bit settles in about 20 ns
* after the tank common mode steps at enable. Turning a cell on through
* those resistors took as long, with the switch at only 0.5 V of gate drive
* meanwhile, so a 1 um nfet a node (about 2 kohm) pulls an on cell's inner
* nodes to vss within a nanosecond. Off, it adds about 1 fF a node.

* The last bit inverter scales with the cell count (2 um of nfet a cell), so
* tank ripple coupled through the switch gates moves the bit line little.

* bit 0, 1 cell
xinv1p_0 bit_b0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n_0 bit_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p_0 bit0 bit_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv2n_0 bit0 bit_b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtop_0 bit_b0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=88
xrbot_0 mid0 vss vss sky130_fd_pr__res_high_po w=0.35 l=72
xra_0 inner_p0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb_0 inner_n0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xca_0 tank_p inner_p0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=1
xcb_0 tank_n inner_n0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=1
xsw_0 inner_p0 bit0 inner_n0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
* pull the inner nodes of an on cell to vss at once
xpullp_0 inner_p0 bit0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpulln_0 inner_n0 bit0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* bit 1, 2 cells
xinv1p_1 bit_b1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n_1 bit_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p_1 bit1 bit_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinv2n_1 bit1 bit_b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtop_1 bit_b1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=44
xrbot_1 mid1 vss vss sky130_fd_pr__res_high_po w=0.35 l=36
xra_1 inner_p1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrb_1 inner_n1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xca_1 tank_p inner_p1 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=2
xcb_1 tank_n inner_n1 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=2
xsw_1 inner_p1 bit1 inner_n1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
* pull the inner nodes of an on cell to vss at once
xpullp_1 inner_p1 bit1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xpulln_1 inner_n1 bit1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* bit 2, 4 cells
xinv1p_2 bit_b2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n_2 bit_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p_2 bit2 bit_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinv2n_2 bit2 bit_b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrtop_2 bit_b2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=22
xrbot_2 mid2 vss vss sky130_fd_pr__res_high_po w=0.35 l=18
xra_2 inner_p2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb_2 inner_n2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=5
xca_2 tank_p inner_p2 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=4
xcb_2 tank_n inner_n2 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=4
xsw_2 inner_p2 bit2 inner_n2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
* pull the inner nodes of an on cell to vss at once
xpullp_2 inner_p2 bit2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xpulln_2 inner_n2 bit2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* bit 3, 8 cells
xinv1p_3 bit_b3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n_3 bit_b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p_3 bit3 bit_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xinv2n_3 bit3 bit_b3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrtop_3 bit_b3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=11
xrbot_3 mid3 vss vss sky130_fd_pr__res_high_po w=0.35 l=9
xra_3 inner_p3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xrb_3 inner_n3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xca_3 tank_p inner_p3 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=8
xcb_3 tank_n inner_n3 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=8
xsw_3 inner_p3 bit3 inner_n3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8
* pull the inner nodes of an on cell to vss at once
xpullp_3 inner_p3 bit3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xpulln_3 inner_n3 bit3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8

* estimated wire loads
cwire_tank_p tank_p vss 10f
cwire_tank_n tank_n vss 10f
.ends cap_bank
