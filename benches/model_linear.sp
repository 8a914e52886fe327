Model bench, linear parts, core noise and doubler load
.include @header@
.include @netlist@
.include @root@/cells/coils.spice
.include @top@

* ideal supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* bank alone, driven differentially at the running common mode
vbank_p bank_p 0 dc 0.5 ac 0.5
vbank_n bank_n 0 dc 0.5 ac 0.5 180
vbank0 bank0 0 0
vbank1 bank1 0 0
vbank2 bank2 0 0
vbank3 bank3 0 0
xbank bank_p bank_n bank0 bank1 bank2 bank3 en vdd 0 cap_bank

* VCO core blocks, tank and tail held at their running averages
iref iref 0 100u
vtune vtune 0 {vdd/2}
xbias iref en pbias nbias vdd 0 bias
xcontrol pbias en tail_gate vbias vdd 0 vco_control
xcore core_p core_n vtune tail_gate vbias vdd 0 vco_core
vhold_p core_p 0 @noise_cm@
vhold_n core_n 0 @noise_cm@
vhold_tail xcore.tail 0 @noise_tail@

* sense (i_p - i_n) / 2 of the holding sources as a voltage
hsense_p sense_half 0 vhold_p 0.5
hsense_n sense sense_half vhold_n -0.5
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

* whole top without its tank coil, tank held at the running common mode
iref_top iref_top 0 100u
vtune_top vtune_top 0 {vdd/2}
vtop_p top_p 0 @doubler_cm@
vtop_n top_n 0 @doubler_cm@
xtop vdd 0 en iref_top vtune_top 0 0 0 0 clk2x clk1x_p clk1x_n top_p top_n clock_source
cclk2x clk2x 0 50f
cclk1x_p clk1x_p 0 20f
cclk1x_n clk1x_n 0 20f
idbl 0 xtop.dbl dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* measure the bank's differential capacitance per code
@bank_runs@

* impedance at dbl at f0 and 2 f0
ac lin 1 @dbl_f0@ @dbl_f0@
let z = mag(v(xtop.dbl))
echo "dbl_z 0 $&z"
ac lin 1 @dbl_f2@ @dbl_f2@
let z = mag(v(xtop.dbl))
echo "dbl_z 1 $&z"

* noise current of the core
* The spectrum is the plot before the integrated noise that ends up current.
* ngspice runs no noise analysis on the KLU solver, so this one returns to
* Sparse 1.3.
option sparse
noise v(sense) vnoise_in dec 10 1k 1g
setplot previous
wrdata model_noise.txt onoise_spectrum
.endc
.end
