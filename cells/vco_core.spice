* VCO core
.subckt vco_core tank_p tank_n vtune tail_gate vbias vdd vss

* cross-coupled nfet pair
* Both pairs are sized for start-up from the DC point at ss_cold, where the
* nfet and pfet gate voltages (0.68 V and 0.89 V at 1 uA/um) take nearly all
* of 1.62 V. At 320 um and 600 um the stack still carries about 0.9 mA there.
xn_p tank_p tank_n vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
xn_n tank_n tank_p vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1

* cross-coupled pfet pair
* 600 um is about four times the 165 um that gm/ID 8 gives for 1.5 mA
* (9.1 uA/um at L 0.15, pfet_tt)
xp_p tank_p tank_n tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.45 pd=634.8 ps=645.4
xp_n tank_n tank_p tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.45 pd=634.8 ps=645.4

* tail mirror, 32 copies of the bias diode
* Its gate is filtered, so it is drawn as 32 fingers of 15 um, where gate
* resistance does not matter.
* 3 mA at gm/ID 8 and L 0.25 is 6.6 uA/um (pfet_tt), so about 450 um keeps
* the saturation voltage near 0.25 V. Two copies above the nominal 30 make
* up for the tail running at 0.55 V against the diode's 1.1 V.
xtail tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=32 ad=69.6 as=73.95 pd=489.28 ps=519.86

* varactors, gates coupled through MIM
* 1 pF of coupling against 2.3 pF of gate keeps the gate swing near 0.3 of
* the tank swing, so the gate stays within 1.98 V of vtune = 0 at ff_cold.
* The 1 kohm gate resistors appear at the tank as about 10 kohm a side,
* because the gates swing at 0.3 of the tank.
xcc_p tank_p vgate_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc_n tank_n vgate_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrg_p vgate_p vbias vss sky130_fd_pr__res_high_po w=0.35 l=1
xrg_n vgate_n vbias vss sky130_fd_pr__res_high_po w=0.35 l=1
xvar_p vtune vgate_p vtune vss sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4
xvar_n vtune vgate_n vtune vss sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4

.ends vco_core
