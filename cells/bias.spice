* Bias reference
.subckt bias iref en pbias nbias vdd vss

* invert enable
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode
* the VCO tail is 32 copies of this device at L 0.25, so its current density
* sets the tail's gm/ID near 8 (6.6 uA/um at L 0.25, pfet_tt table)
xref iref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.25 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* close the diode through a resistor so that iref and pbias stay separate nodes
xrdiode iref pbias vss sky130_fd_pr__res_high_po w=0.69 l=3.1

* hold pbias at vdd while disabled
xpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy iref into the nbias diode
xcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.25 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 12.5 uA/um, so the tails that copy it keep a low saturation voltage
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* hold nbias at vss while disabled
xnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwire_pbias pbias vss 5f
cwire_nbias nbias vss 10f
.ends bias
