* VCO core
.subckt vco_core tank_p tank_n vtune pbias en vdd vss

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
* 3 mA at gm/ID 8 and L 0.25 is 6.6 uA/um (pfet_tt), so about 450 um keeps
* the saturation voltage near 0.25 V. Two copies above the nominal 30 make
* up for the tail running at 0.55 V against the diode's 1.1 V.
xtail tail gate vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4

* filter the tail gate
* 150 kohm against the tail gate and 0.3 pF of pfet gate gives about 200 ns
xrfilter pbias gate vss sky130_fd_pr__res_high_po w=0.35 l=150
xcfilter vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* stop the tail while disabled
xgateoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay enable
* 300 kohm into 0.15 pF of nfet gate trips the inverter about 30 ns after en
* rises, long enough for the 100 uA reference to settle the tail gate
xrdelay en delayed vss sky130_fd_pr__res_high_po w=0.35 l=300
xcdelay vss delayed vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdelp delayed_b delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeln delayed_b delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* make the precharge pulse, active low
xpulsep1 precharge_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulsep2 precharge_b delayed_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulsen1 precharge_b en stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulsen2 stack delayed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* invert the pulse
xprep precharge precharge_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren precharge precharge_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bypass the filter resistor during the pulse
* pbias sits near the middle of the supply, where a lone pfet or nfet is
* barely on, so the bypass is a transmission gate
xbypassp gate precharge_b pbias vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbypassn gate precharge pbias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* varactor gate bias divider
* 0.8 VDD on the gates puts the midpoint of the running C-V near vtune = VDD/2.
* The divider is kept near 2 kohm of source resistance because the tank common mode steps at
* enable and reaches the gates through the coupling MIM, and vbias must
* recover within the start-up time.
xrbias_top divider_top vbias vss sky130_fd_pr__res_high_po w=0.35 l=2
xrbias_bot vbias vss vss sky130_fd_pr__res_high_po w=0.35 l=11

* open the divider while disabled
xenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdividersw divider_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* charge vbias through a divider four times stronger during the pulse
* Without it vbias rises from 0 V with a 20 ns time constant and the
* frequency is still moving when the benches measure it.
xfastsw_top fast_top precharge_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrfast_top fast_top vbias vss sky130_fd_pr__res_high_po w=1.41 l=1.83
xrfast_bot vbias fast_bot vss sky130_fd_pr__res_high_po w=1.41 l=10.93
xfastsw_bot fast_bot precharge vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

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

* estimated wire loads
cwire_tank_p tank_p vss 10f
cwire_tank_n tank_n vss 10f
cwire_tail tail vss 20f
cwire_gate gate vss 10f
.ends vco_core
