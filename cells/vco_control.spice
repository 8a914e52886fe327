* VCO control
.subckt vco_control pbias en tail_gate vbias vdd vss

* filter the tail gate
* 150 kohm against about 1.3 pF of tail and filter pfet gate gives about 200 ns
xrfilter pbias tail_gate vss sky130_fd_pr__res_high_po w=0.35 l=150
xcfilter vdd tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* stop the tail while disabled
xgateoff tail_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay enable
* 300 kohm into 0.3 pF of nfet gate ends the precharge 41 ns after en rises at
* tt, 39 ns at ss_cold, 54 ns at ss_hot and 33 ns at ff_cold. It must outlast
* the start-up at ss_cold, code 15, where the tank reaches full swing about
* 32 ns after en. Ended earlier, the tail drain's fall pulls the tail gate
* 50 mV below pbias through Cgd and the tank's common-mode step pulls vbias
* down, and both then recover over 100 to 200 ns through the slow filter and
* divider.
xrdelay en delayed vss sky130_fd_pr__res_high_po w=0.35 l=300
xcdelay vss delayed vss vss sky130_fd_pr__nfet_01v8 w=4 l=9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdelp delayed_b delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeln delayed_b delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset the delay at once when en falls
* Discharging through the 300 kohm alone took about 50 ns, so a short disable
* left delayed high and the next enable skipped the precharge. This switch
* empties the delay node in well under 1 ns.
xdelayreset delayed en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sharpen the delay edge
* The first inverter sees the slow RC ramp and takes several ns to switch.
xsharp1p delayed_sharp delayed_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharp1n delayed_sharp delayed_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsharp2p delayed_b_sharp delayed_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharp2n delayed_b_sharp delayed_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* make the pulse, active low
xpulsep1 pulse_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulsep2 pulse_b delayed_b_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulsen1 pulse_b en stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulsen2 stack delayed_b_sharp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive the switch gates
* The fast divider's nfet must let go together with its pfet, or the one
* still on pulls vbias away for the skew time. With the pulse's own weak
* NAND and inverter driving both, the pfet let go up to 1 ns first and vbias
* dipped 260 mV (ss_cold), which the varactor gates then carried for about
* 50 ns. Two inverters sized to their loads now switch the nfets and then the
* pfets about 40 ps apart.
xprep precharge pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpren precharge pulse_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprebp precharge_b precharge vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xprebn precharge_b precharge vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bypass the filter resistor during the pulse
* pbias sits near the middle of the supply, where a lone pfet or nfet is
* barely on, so the bypass is a transmission gate
* 2 um keeps the channel charge dumped on the tail gate at turn-off under
* 1 mV, which the 150 kohm filter would take about 200 ns to remove. The
* 10 um gate first used stepped the tank amplitude by 2% at tt.
xbypassp tail_gate precharge_b pbias vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypassn tail_gate precharge pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* estimated wire loads
* The tail gate runs from this block to the drawn core.
cwire_tail_gate tail_gate vss 10f
.ends vco_control
