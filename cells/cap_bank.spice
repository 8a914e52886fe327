* Switched capacitor bank

* unit cell
* MIM 8.7 x 8.7 um is 157 fF at 2 fF/um2 with the kit's edge growth. The off
* cell keeps part of it through the switch junctions, so one cell steps the
* tank by about 65 fF, which 15 bands and the varactor span need.
* A 16 um switch at L 0.15 has 47 ohm on resistance at tt, which gives a cell
* Q near 20 at 2.2 GHz, twice that of the tank coil.
* The inner nodes of an off cell sit at 0.45 VDD from the cell's own divider,
* so they swing inside the rails and the switch stays off. The point is below
* VDD/2 because the tank common mode rises at enable. An on cell has its
* inner nodes at vss, and its divider supply is low. Every cell has the same
* resistors, so every cell sees the same bias and the same settling.
.subckt cap_bank_cell tank_p tank_n bit supply vss inner_p inner_n tap
xca tank_p inner_p sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=1
xcb tank_n inner_n sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=1
xsw inner_p bit inner_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pull the inner nodes of an on cell to vss at once
* Through the bias resistors alone an on cell took about 20 ns to discharge,
* with its switch at 0.5 V of gate drive meanwhile. A 1 um nfet (about
* 2 kohm) does it within a nanosecond and adds about 1 fF a node when off.
xpullp inner_p bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulln inner_n bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias the inner nodes of an off cell
* 12 uA from the supply line. The inner node resistors load the tank by
* about 1 % of its parallel conductance a cell. The long resistors are drawn
* as straight bars of 18 or 22 um in series, whose extra heads add about 2 %
* to each and leave the divider ratios within 0.5 %.
xrtop supply mid vss sky130_fd_pr__res_high_po w=0.35 l=88
xrbot mid vss vss sky130_fd_pr__res_high_po w=0.35 l=72
xra inner_p mid vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb inner_n mid vss sky130_fd_pr__res_high_po w=0.35 l=20

* clamp the inner nodes of a cell turning off
* A cell turns off with its inner nodes at vss, so the tank drives them
* 0.6 V below vss and the cell conducts and loads the tank until the bias
* resistors have charged them, with a time constant of about 15 ns. The
* clamps, with their gates at 0.25 VDD from a divider of their own, charge the
* nodes from the tank swing within a few cycles. They conduct only below about
* -0.1 V, which the inner nodes of a biased off cell never reach.
xrctop supply tap vss sky130_fd_pr__res_high_po w=0.35 l=132
xrcbot tap vss vss sky130_fd_pr__res_high_po w=0.35 l=44
xclampp supply tap inner_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampn supply tap inner_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cap_bank_cell

.subckt cap_bank tank_p tank_n band0 band1 band2 band3 en vdd vss

* Every bit driver below scales with its bit's cell count, so each cell sees the
* same edges and the same supply line level whatever its bit.

* invert enable
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0, 1 cell
xinv1p_0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n_0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p_0 bit0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv2n_0 bit0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* supply the dividers while enabled and the bit is off
xnorpa_0 norm0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnorpb_0 supply0 band0 norm0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnorna_0 supply0 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnornb_0 supply0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 cells
xinv1p_1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1n_1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p_1 bit1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinv2n_1 bit1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* supply the dividers while enabled and the bit is off
xnorpa_1 norm1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnorpb_1 supply1 band1 norm1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnorna_1 supply1 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnornb_1 supply1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2, 4 cells
xinv1p_2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv1n_2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2p_2 bit2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinv2n_2 bit2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* supply the dividers while enabled and the bit is off
xnorpa_2 norm2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnorpb_2 supply2 band2 norm2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnorna_2 supply2 enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnornb_2 supply2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 3, 8 cells
xinv1p_3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinv1n_3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv2p_3 bit3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xinv2n_3 bit3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* supply the dividers while enabled and the bit is off
xnorpa_3 norm3 enb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnorpb_3 supply3 band3 norm3 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnorna_3 supply3 enb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnornb_3 supply3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit cells in the drawn row order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3
* Each cell's inner nodes and clamp bias are nets of this level, named as the
* layout labels them, so that a probe reads the same node in the schematic and
* in the extraction. The drawing adds a dummy cell at each end, MIMs alone with
* both plates on vss, which LVS drops.
xcell1_bit3 tank_p tank_n bit3 supply3 vss xcell1_bit3_inner_p xcell1_bit3_inner_n xcell1_bit3_tap cap_bank_cell
xcell2_bit2 tank_p tank_n bit2 supply2 vss xcell2_bit2_inner_p xcell2_bit2_inner_n xcell2_bit2_tap cap_bank_cell
xcell3_bit3 tank_p tank_n bit3 supply3 vss xcell3_bit3_inner_p xcell3_bit3_inner_n xcell3_bit3_tap cap_bank_cell
xcell4_bit1 tank_p tank_n bit1 supply1 vss xcell4_bit1_inner_p xcell4_bit1_inner_n xcell4_bit1_tap cap_bank_cell
xcell5_bit3 tank_p tank_n bit3 supply3 vss xcell5_bit3_inner_p xcell5_bit3_inner_n xcell5_bit3_tap cap_bank_cell
xcell6_bit2 tank_p tank_n bit2 supply2 vss xcell6_bit2_inner_p xcell6_bit2_inner_n xcell6_bit2_tap cap_bank_cell
xcell7_bit3 tank_p tank_n bit3 supply3 vss xcell7_bit3_inner_p xcell7_bit3_inner_n xcell7_bit3_tap cap_bank_cell
xcell8_bit0 tank_p tank_n bit0 supply0 vss xcell8_bit0_inner_p xcell8_bit0_inner_n xcell8_bit0_tap cap_bank_cell
xcell9_bit3 tank_p tank_n bit3 supply3 vss xcell9_bit3_inner_p xcell9_bit3_inner_n xcell9_bit3_tap cap_bank_cell
xcell10_bit2 tank_p tank_n bit2 supply2 vss xcell10_bit2_inner_p xcell10_bit2_inner_n xcell10_bit2_tap cap_bank_cell
xcell11_bit3 tank_p tank_n bit3 supply3 vss xcell11_bit3_inner_p xcell11_bit3_inner_n xcell11_bit3_tap cap_bank_cell
xcell12_bit1 tank_p tank_n bit1 supply1 vss xcell12_bit1_inner_p xcell12_bit1_inner_n xcell12_bit1_tap cap_bank_cell
xcell13_bit3 tank_p tank_n bit3 supply3 vss xcell13_bit3_inner_p xcell13_bit3_inner_n xcell13_bit3_tap cap_bank_cell
xcell14_bit2 tank_p tank_n bit2 supply2 vss xcell14_bit2_inner_p xcell14_bit2_inner_n xcell14_bit2_tap cap_bank_cell
xcell15_bit3 tank_p tank_n bit3 supply3 vss xcell15_bit3_inner_p xcell15_bit3_inner_n xcell15_bit3_tap cap_bank_cell
.ends cap_bank
