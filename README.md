# Clock source, 4.4 GHz, SKY130

This IP makes the 4.4 GHz fabric clock of an inference accelerator on SKY130.
A 2.2 GHz complementary LC VCO drives an NMOS push-push frequency doubler,
whose common drain node carries the second harmonic. A clock buffer of two
resistor-loaded gain stages and a self-biased inverter chain squares the
doubled signal for the clock tree, and a CML stage returns
the fundamental to the PLL divider. A 4-bit capacitor bank selects the band
and MOS varactors tune within it. band_cal, a synthesisable search in
sky130_fd_sc_hd, picks the band by counting a divide-by-32 of the
fundamental against a 50 MHz reference. The design ports a published SiGe
push-push VCO (Liu, Ulusoy, Trasser and Schumacher, "64 to 86 GHz VCO
Utilizing Push-Push Frequency Doubling in a 80 GHz f_T SiGe HBT Technology")
to a CMOS process that has no fast bipolar device.

The datasheet for integrators is `doc/datasheet.rst`. It gives the ports,
operating conditions, every result with the run that made it, and what
changed from the SiGe design and why.

The doubler's output node is a parallel LC load tuned near the doubled
frequency, which shorts the fundamental. Both tank nodes see identical loads,
and a tail mirror fixes the doubler's mean current, so the fundamental that
reaches the clock tree comes mainly from device mismatch.
The clock buffer holds clk2x low until a rectifier on its gain stage sees dbl
swing, so a stopped VCO or a quiet start leaves no noise-driven edges on the
clock tree.

```
        iref   en                        vtune    band[3:0]
          |     |                          |          |
     +----v-----v--+  pbias   +------------v--+  +----v-----+
     |    bias     |--------->|   vco_core    |  | cap_bank |
     +-------------+          | varactor pair |  +----+-----+
          | nbias             +-------+-------+       |
          |          tank_p ==========+===============+=== tank_n
          |                    tank coil 2.65 nH, Q 10
          |        +------------------+     +------------------+
          +------->| doubler          |     | cml_buffer       |---> clk1x_p/n
          |        | push-push pair   |     +------------------+
          |        +--------+---------+              ^
          |                 | dbl (load coil 3.0 nH, Q 8, to vdd)
          |        +--------v---------+              |
          |        | clock_buffer     |---> clk2x    |
          |        +------------------+              |
          +------------------------------------------+
     decap: 200 pF of supply decoupling and 200 pF damped through 1.55 ohm
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| en | input | enable, 1.8 V CMOS; low stops every current but the reference's (at most 10 uA more at every corner); clk2x stops some nanoseconds after en falls and can stop high, so a clock tree must not take en falling for clk2x low |
| iref | input | 100 uA reference current, sunk from this pin |
| vtune | input | fine tuning voltage, 0 V to VDD, from the PLL loop filter; VDD is the high-frequency end |
| band0 to band3 | input | band code, 1.8 V CMOS, band0 the LSB; code 0 is the highest band |
| clk2x | output | doubled clock to the clock tree, rail to rail into 50 fF |
| clk1x_p, clk1x_n | output | fundamental to the PLL divider, into 20 fF each; at least 0.4 V peak-to-peak differential, common mode 0.8 V to VDD - 0.1 V |
| tank_p, tank_n | test | tank nodes, for probing and the start-up kick only |

## Results

Every figure below comes from the sign-off run of `.ci/run` in a clean clone
of commit 6d38a66 with an empty HOME (`signoff run` on each configuration in
`signoff/`), each at the corner of its column, with the 2.65 nH tank coil.
In the whole-circuit rows five drawn cells (vco_core, cap_bank,
doubler_core, doubler_bias and cml_buffer) are simulated from their extracted layouts, with merged fingers, Magic's
capacitance and the tank wiring resistance computed from the drawing. That
is the extracted core that the specification names for the tuning and
rejection rows. The clock buffer and the other blocks are simulated from
their schematics. The clock buffer's schematic carries no wire loads, and
its drawn wiring stops the clock (see Drawn core), so every clk2x figure
below is a schematic figure for the clock buffer. The stability row is the
clock buffer's stages alone, on their schematic. The rejection columns give
the smallest of the ten mismatch samples. The model rows come from the model
bench, whose parameters come from block runs of the same netlists at the
same corner. Where a row fails, its open item in `signoff/pending` gives the
reason and the best figure.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| bands with a valid clk2x and clk1x (bands_ok) | at least 16 | 16 | 16 | 16 | 16 |
| doubled output, code 0, vtune VDD (GHz) | at least 4.7 | 4.846 | 4.926 | 4.782 | 4.861 |
| doubled output, code 15, vtune 0 (GHz) | at most 4.1 | 3.775 | 3.688 | 3.647 | 3.881 |
| doubled output, code 0, vtune 0 / VDD/2 (GHz) |  | 4.633 / 4.761 | 4.682 / 4.865 | 4.559 / 4.686 | 4.665 / 4.780 |
| doubled output, code 15, vtune VDD/2 / VDD (GHz) |  | 3.849 / 3.889 | 3.786 / 3.806 | 3.717 / 3.761 | 3.949 / 3.990 |
| fundamental rejection at clk2x, code nearest 4.4 GHz (dB) | at least 30 (stretch 40) | 56.9 | 52.3 | 51.1 | 57.8 |
| code nearest 4.4 GHz over the samples |  | 5 | 5 to 6 | 4 | 6 |
| clk2x swing at 4.70 GHz (V peak-to-peak) | at least 1.0 | 1.98 | 1.83 | 1.78 | 2.15 |
| start-up to 90% amplitude, worse code (ns) | at most 50 | 16.3 | 27.7 | 22.1 | 13.5 |
| first valid clk2x cycle after enable, worse code (ns) | at most 50 | 21.9 | 37.5 | 33.8 | 16.9 |
| clk2x runts from enable, worse code | at most 0 | 0 | 0 | 1 | 0 |
| start-up after a re-enable, worst of 5, 30 and 100 ns disables (ns) | at most 50 | 15.9 | 26.4 | 21.3 | 13.4 |
| clk2x runts after the re-enables | at most 0 | 0 | 1 | 1 | 0 |
| clk2x runts over 21 release arrivals, clock buffer alone | at most 0 | - | 999 | 1 | - |
| clk2x runts over 21 falls of en, clock buffer alone | at most 0 | - | 0 | 999 | - |
| clock buffer phase margin, worse loop (deg) | at least 45 | 72.1 | 85.3 | 71.0 | 77.5 |
| clk2x transitions with the tank still | at most 0 | 0 | 0 | 0 | 0 |
| highest clk2x level with the tank still, six runs (mV) | at most 180 | 4.2 | 3.1 | 4.2 | 4.3 |
| supply current, code 7 (mA) | at most 12 | 10.15 | 8.82 | 9.08 | 11.38 |
| supply current, disabled, less iref (uA) | at most 10 | 0.0267 | 0.0003 | 0.1724 | 0.0354 |
| largest DNL of the bank's capacitance (LSB) | at most 0.5 | 0.13 | 0.12 | 0.14 | 0.13 |
| largest transistor terminal voltage, tuning / swing runs (V) | at most 1.98 | 2.05 / 2.04 | 1.89 / 1.81 | 1.83 / 1.82 | 2.26 / 2.26 |
| largest bank switch or varactor gate voltage (V) |  | 1.83 | 1.65 | 1.66 | 2.01 |
| coil rms current at the top band (mA) | at most 30 | 23.1 | 23.1 | 22.1 | 24.1 |
| VCO tail average current (mA) | at most 4 | 2.81 | 2.56 | 2.76 | 2.98 |
| doubler tail average current, largest window (mA) | at most 3 | 1.99 | 1.74 | 1.87 | 2.09 |
| VCO tail drain-source voltage, running (V) |  | 0.65 | 0.40 | 0.52 | 0.80 |
| doubler tail drain-source voltage, running (V) |  | 0.52 | 0.34 | 0.34 | 0.72 |
| doubler current, running (mA) |  | 1.68 to 1.99 | 1.62 to 1.74 | 1.69 to 1.87 | 1.82 to 2.09 |
| band overlap over the vtune range, model (% of the band step) | at least 0 | 151.9 | 138.4 | 144.7 | 158.2 |
| calibration error, band_cal in Icarus on the model's table (band steps) | at most 1 | 0.15 | 0.33 | 0.66 | 0.12 |
| band chosen by band_cal | | 5 | 5 | 3 | 6 |
| model against transistors, codes 0, 5, 7 and 15 (%) | at most 2 | 0.40 | 0.38 | 0.19 | 0.44 |
| largest drift across a hold of the model's transistor run, envelope / first hold / later holds (%) | at most 1 / 0.01 / 0.05 | 0.020 / 0.0057 / 0.0091 | 0.134 / 0.0066 / 0.0070 | 0.037 / 0.0066 / 0.0030 | 0.036 / 0.0033 / 0.0036 |
| clk2x phase noise at 1 MHz, Leeson estimate from .noise (dBc/Hz) | at most -105 (stretch) | -124.4 | -126.7 | -121.6 | -124.3 |
| doubler rejection, model's 3-sigma estimate (dB) | | 48.5 | 48.6 | 48.6 | 46.9 |

band_cal's own rows are judged once. Its self-checking bench (21 cases, each
compared exactly with a reference of the search) reported 0 failures and its
reset test 0 unknown outputs, both in Icarus, in the same run. Routed by the
stock flow on sky130hd (651 cells, 5024 um2 of cells on a die about 131 um
square), it has 6.12 ns of setup slack at the slow corner,
0.112 ns of hold slack at the fast corner, and no routing or antenna
violation.

The supply current row is judged at tt alone. The rows that miss are the
project's own and stand open in `signoff/pending`. At ff_cold the clock
buffer's divide-by-2 and gating latch have dynamic nodes that the clock lifts
past the rail, and its driver stages overshoot the rails through their
gate-drain capacitance, so the largest terminal voltage reaches 2.26 V. At ss
the retimed release can still cut the first clk2x pulse after an enable, a
re-enable or a release, because its latches need 100 to 170 ps against a
100 ps phase. The release and stop sweeps run on the clock buffer alone at
ss_cold and ss_hot only.

A value of 999 is a failing value, printed where a sweep finds nothing to
measure. The restart rows take the worse of codes 0 and 15, each a run of its
own.

![Doubled output per band at the four corners](doc/bands.png)

The plot is made by `scripts/plot_bands.py` from the same run, whose bands
bench steps at 10 ps and reads every band about 0.1% lower than at 5 ps.

## Crossings

The sign-off corners reach 105 C only at 1.62 V, and the top of the range
is lowest at 1.98 V and 105 C. `signoff/clock_source_hot.toml` therefore
holds the two tuning rows at tt and ff, 1.98 V and 105 C, on the same
extracted core, in every sign-off. In the run named under Results code 0 at
vtune VDD reads 4.740 GHz at tt and 4.734 GHz at ff there, and code 15 at
vtune 0 reads 3.724 and 3.814 GHz.

`make crossings` runs the short benches once, outside CI, at every other
crossing of tt, ss and ff with the supply and temperature ranges, and at
crossings where the passives go against the transistors. In its run with
the 2.65 nH coil code 0 at vtune VDD read 4.734 GHz at worst (ff, 1.98 V,
105 C) and code 15 at vtune 0 read 3.939 GHz at worst (ss with low
passives, 1.62 V, -20 C). With ff transistors and high passives at 1.98 V
and 105 C the top reads 4.693 GHz (`signoff sim`, tuning bench alone), which
misses the specification's 4.7 GHz. That miss and a disabled current of
17.2 uA at ff, 1.98 V and 105 C stand open in `signoff/pending`. The design
notes ("Crossings") give the figures of every crossing.

## Drawn core

The VCO core, the capacitor bank, the doubler's core and bias, the CML
buffer and the clock buffer are drawn by short gdstk scripts under `layout/`, one file a cell,
with the primitives that they share in `layout/draw.py`. `make layout` draws
them into `build/gds/` and extracts them, and `make pictures` writes the PNGs
below. Each has a configuration of its own in `signoff/`, with DRC in KLayout
and Magic, LVS in netgen and one row on the cell alone, all passed in the
same run. The benches simulate each drawn cell from a netlist that
`scripts/merge_fingers.py` makes from Magic's extraction: parallel fingers
become one device, series resistor bars one resistor, and capacitors under
0.1 fF are dropped (95.8% of the bank's extracted capacitance is kept).
`make layout` also writes each cell's LEF abstract into `build/lef/` with
Magic (`scripts/write_lef.tcl`): the pins in the schematic's order on their
labelled metal, and all other metal as obstruction. Each cell's
configuration names its LEF, so the sign-off's lef check judges it against
the layout.

| Cell | Area (um2) | Matching | Row on the cell alone | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| vco_core | 9512 | pairs A B B A with end dummies, mirror image about the tank axis | tank swing with its coil, at least 1.5 V | 2.49 | 2.53 | 2.37 | 2.59 |
| doubler_core | 1414 | pair A B B A in mirrored halves with end dummies, cascode on the axis | second harmonic at dbl, at least 0.4 V peak | 0.72 | 0.87 | 0.74 | 0.62 |
| cap_bank | 36365 | unit cells 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 with end dummies, tank buses mirrored | step per LSB, at least 50 fF | 69.1 | 79.1 | 78.5 | 60.1 |
| cml_buffer | 1355 | pair A A B B B B A A with end dummies, loads and isolation mirrored | differential output swing peak-to-peak, at least 0.4 V | 1.39 | 1.47 | 1.56 | 1.21 |
| doubler_bias | 2121 | tail mirror of 40 fingers between dummies | tail current at 0.3 V, 1.5 to 3 mA | 1.79 | 1.68 | 1.76 | 1.83 |
| clock_buffer | 14266 | none; signal path, release logic and passives in four pairs of rows around routing channels | clk2x swing alone into 50 fF, at least 1.0 V | 0.006 | 0.00004 | 0.001 | 0.010 |

The cell rows come from `signoff run` on each cell's configuration in the
clean-clone CI run of commit 6d38a66, on the extracted layout with its
wiring resistance. The CML buffer's row comes from `signoff run` of its
configuration at commit 0ebf608, which drives it through 183 ohm a side, the
tank's parallel resistance with the 2.65 nH coil, and gave the same figures
to three digits. The clock buffer's row is open.
Its drawing passes DRC and LVS, but the drawn wiring adds 8 to 34 fF to each
node of the signal path against the 2 to 5 fF that the schematic was sized
for, the front no longer switches at ss_cold, and the clock is never
released (1.99 V at tt and 1.83 V at ss_cold on the schematic). The
whole-circuit benches therefore simulate the clock buffer from its schematic,
and the five other drawn cells from their extraction. A drawing with half of
today's wiring, with abutted stages two to three times larger, is the
nearest design that the sizing study in the design notes found within the
current row.

![VCO core](doc/vco_core.png) ![Doubler core](doc/doubler_core.png)

![Capacitor bank](doc/cap_bank.png)

![CML buffer](doc/cml_buffer.png) ![Doubler bias](doc/doubler_bias.png)

![Clock buffer](doc/clock_buffer.png)

### Tank wiring

The tank runs on stacked met4 and met5 from each cell's tank port to its
devices, with a via array wherever it changes layer. In vco_core the tank
ports are labelled on the axis at the lower met5 crossings, between the nfet
and pfet rows, where the coil's terminals land. From there two straps a net,
5.0 um and 5.2 um wide, run through the pair rows, and a short bar links the
tank_p strap to the plate over the varactor MIM. Under each strap a row's
drain track widens to the spacing of its neighbours and is tapped by 64 to
96 via2 and via3 cuts. The bank's tank buses are 16 um of met5 over 2.9 um of
met4, fed from the row's centre, where the ports are labelled.

Each cell's drawing declares the design current of every wire that carries
more than 1 mA, and `tests/test_current_density.py` measures those wires and
via arrays in the GDS against the kit's limits at 105 C (`layout/density.py`).
The design currents are 30 mA rms on the tank, 4 mA average on the VCO's
tail, supply and ground, 3 mA average on the doubler's tail, mid strap and
bias mirror, and 1.5 mA average on the CML buffer's tail. The doubler bias's
bypass straps are declared for the whole 3 mA each, because the bypass
current need not share evenly between them. The CML buffer's mirror and pair
source tracks carry met3 over their met2, since met2 alone carries only 1.3
mA at 105 C.

| Cell | Tank wiring a side (ohm) | Computed to | Smallest current-density margin |
|---|---|---|---|
| vco_core | 0.198 | the varactor MIM | 2% (each tail strap, 1.33 mA average on 0.6 um of met3) |
| vco_core | 0.285 | the farthest pair row's drain tap | |
| cap_bank | 0.273 | the end cell's MIM (0.263 of it in the bus) | 16% (each cell's inner via1 array) |
| doubler_core | 0.030 | the coupling MIM | 3% (each half of the pair's tail and mid tracks) |
| cml_buffer | 0.207 | the coupling MIM | 103% (the pair's source track) |
| doubler_bias | | | 33% (each bypass strap's via2 array) |

Magic's resistance extraction runs on vco_core but gives it about 27,000
resistors, so the merged netlists carry the tank wiring resistance computed
from the drawn geometry instead (`layout/wiring.py`). Each netlist's header
says so and gives the values. The bank's cells hang on a ladder of bus
segments, the core's pair rows sit behind their farthest drain tap's path,
and the coupling MIMs of the doubler and the CML buffer behind half their
input bar. Every figure in the table is under the 0.3 ohm a side that the
Tank wiring section of Clock source architecture allows.

Extraction adds about 121 fF between the tank nodes and 98 fF from each to
the tail in the core, and about 207 fF to each tank node in the bank. The
tank coil is therefore 2.65 nH, not the 3.0 nH of the first circuit. The
top of the range is lowest at 1.98 V and 105 C, where 2.65 nH keeps code 0
at vtune VDD above 4.7 GHz with the passives at their process's corner, but
not with ff transistors and high passives (see Crossings).

## Tools

You need these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS means signed off |
| ngspice 45 | every bench, the sizing tables and the tests |
| sky130A under `$PDK_ROOT` | the kit's continuous models |
| Python 3.11 with numpy, scipy, pygmid, pytest, pytest-xdist, matplotlib and gdstk | measurements, tables, layout and tests on every core (`requirements.txt`) |
| Magic, netgen and KLayout | DRC, LVS and extraction of the drawn cells, run through `signoff`; Magic also writes their LEF abstracts |
| GNU patch | the calibration bench's test of the planted farther-code fault, on a copy |
| Icarus Verilog 13 | band_cal's self-checking bench, reset test and the model's calibration run |
| Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` | band_cal through the stock sky130hd flow |

pygmid 1.2.12, the version served, sweeps only with Spectre. `scripts/tables.py`
therefore runs the gm/ID sweeps in ngspice itself and writes them in pygmid's
format, and pygmid's `Lookup` reads them.

## Running

Draw the cells into `build/gds`, extract them and merge their fingers into
the netlists that the benches simulate, with the tank wiring resistance that
`layout/wiring.py` computes from the drawing:

    make layout

Run the whole circuit at typical, which runs its benches together and prints
the frequency of every band, the tuning range at codes 0 and 15, the swing at
4.70 GHz and the supply current:

    make main

Run the model bench at typical, which prints the model's doubled frequency
for every code at vtune 0, VDD/2 and VDD beside the transistor figures:

    make model

Run band_cal's self-checking bench and reset test, and band_cal through the
stock OpenROAD flow:

    make calbench
    make flow

Run each block's short benches once at the crossings of the specification's
ranges (`crossings/`, outside CI):

    make crossings

Run what CI runs, the tests and then the sign-off of every configuration:

    bash .ci/run

`make tables` writes the gm/ID and inverter delay tables to `build/tables`,
and `python3 scripts/lookup.py nfet tt GM_ID ID_W=20e-6 L=0.15 VDS=0.9`
reads one value from them. `make stress` rewrites the transistor list that
the stress figures use, which you must do after any change to a cell.

## Simulation cost

Every configuration runs on the KLU solver (`options = "klu"`), which
took 1.6 times less CPU than Sparse 1.3 for the same figures. The noise decks
switch back to Sparse 1.3, because ngspice runs no .noise on KLU. The
startup, bands and restart benches run at a 10 ps step limit; the tuning,
swing, current and suppression benches and the model's transistor run at
5 ps; the model's load runs at 2 ps. `make signoff` starts every
configuration at once, and `make ci` runs the tests beside it. The restart
rows run each code as a run of its own, and the model bench runs its load
and linear decks side by side.

One `.ci/run` in a clean clone of commit d01e6cb, with an empty HOME, on 8
cores of an AMD EPYC, took 24.3 minutes of wall time (1457 s) and 174
CPU-minutes (10297 s user and 121 s system). The clock source's spec check
took 1216 s of it and its three planted faults 195 s, and the 423 tests
(147 s on 8 workers) ran beside the sign-off. The same command on commit 6d38a66,
on 8 cores of a 2.0 GHz Xeon took 74.8 minutes and 551 CPU-minutes (32858 s
user and 205 s system), so the cost depends on the machine: on the Xeon it
is within the 120 minutes that CI allows but not within the aim of 30
minutes and 180 CPU-minutes, and on the EPYC it is within both. The
suppression bench's forty mismatch runs are the largest share, about 40% of
the clock source's simulation time on the Xeon (design notes, "Sign-off cost, bench by bench").

## Model

`model/clock_model.py` gives the tank frequency per code and vtune as
f = sqrt(1 / (L C) - (R / L)^2) / 2 pi, with L and the coil's series loss R
read from `cells/coils.spice`. C is the sum of the nonlinear loads at code 0
and the bank's capacitance over code 0. The nonlinear loads (the core with
its varactors, the bank's off cells, the doubler and the CML stage's inputs,
and the wiring) are driven by the tank waveform that the whole circuit runs
with, harmonics 1 to 5 of each node, at vtune 0, VDD/2 and VDD and at the
amplitudes of codes 0 and 15. Their capacitance is the quadrature part of
the fundamental current over omega times the fundamental voltage. The bank's
on cells are linear and come from .ac. Phase noise is Leeson's estimate
with the noise factor and flicker corner from .noise of the core at its
running average bias, plus 20 log10(2) for the doubling. It is an estimate
from .noise, not a measurement. The doubler imbalance is a 3-sigma estimate
from the kit's threshold mismatch of the pair, through the load's
selectivity. `benches/model.py` runs all of this at each corner and compares
the model with the transistors at codes 0, 5, 7 and 15.

## Band calibration

`rtl/band_cal.sv` searches from the MSB down with vtune held at VDD/2. For
each trial code it waits 32 reference cycles, counts clk_div over 256 cycles
of the 50 MHz reference (352 counts at 4.4 GHz), and keeps the bit while the
count is above 352. The counter runs on clk_div and captures its count when
the synchronised window stop arrives, and a toggle returns through two
reference flops before the count is read. Codes c and c + 1 are then
counted again and the one nearer 352 is kept. A count under 176, or no
capture within 64 reference cycles, sets error with done. The flow
(`flow/band_cal/`, `scripts/flow.sh`) runs the stock OpenROAD flow on
sky130hd with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), clk_ref at
20 ns and clk_div at 12.5 ns as asynchronous groups, and a 5% derate.

The self-checking bench (`benches/band_cal_tb.sv`) drives band_cal from a
behavioural VCO (`benches/band_cal_vco.sv`) that plays each code's count per
window rounded to a whole number of divided periods, with no divided edge on
a reference edge. Every count that band_cal reads is then known exactly, so
the bench runs the same search over the sixteen counts and compares band,
done and error with it, with no tolerance. It also fails a case when a
window's divided edges differ from the played count, when band is not 0
while error is high, or when an output changes in the 50 reference cycles
after done.

| Cases | Counts played | Outcome |
| --- | --- | --- |
| corner_tt, corner_ss_cold, corner_ss_hot, corner_ff_cold | the model's band table at vtune VDD/2 at each corner | bands 5, 5, 4 and 6 |
| even_steps, uneven_steps, reversed_step, all_above, all_below | band steps of other shapes from `tests/cases/band_cal/` | bands 6, 5, 9, 15 and 0 |
| final_353_350, final_353_352, final_354_351, final_353_351 | even_steps with codes 5 and 6 (c and c + 1) at the two counts named | bands 5, 6, 6 and 5 |
| level_175, level_176 | every code at 175 or at 176 | error, then band 0 without error |
| first_read_175, first_read_176 | even_steps with code 8, the first code read, at 175 or at 176 | error, then band 6 without error |
| stopped, stops_in_search, stops_in_final | even_steps, stopped at once, after 700 and after 1350 reference cycles | error |
| too_slow | 140 to 170 counts | error |

An error always leaves band at 0 with done high.

![band_cal routed on sky130hd](doc/band_cal.png)

## Verification

Each bench in `benches/` is a plain ngspice deck that includes
`benches/fixture.spice`. The fixture feeds vdd through 0.5 nH and 0.2 ohm,
drives en and the band pins through 200 ohm with 50 ps edges and vtune through
1 kohm, sinks 100 uA from iref, and loads clk2x with 50 fF and each clk1x pin
with 20 fF. A balanced oscillator never starts in a noiseless transient, so
every deck first runs the circuit without a kick, finds when the VCO's tail
node (a net labelled in the drawn core) first reaches 90% of its final
voltage, and puts a 1 mV differential kick on the tank at that time. Python
post scripts in `benches/` read the waveforms that the decks write and print
the figures. They print a failing value (999 for a time, 0 for a frequency or
swing) when the circuit does not oscillate, a window is missing, or the tank
envelope drifts more than 1% over its window.

| Bench | What it runs |
|---|---|
| bands | codes 0 to 15 in one transient, 4 ns each, vtune at VDD/2; also the largest DNL of the tank capacitance |
| tuning | codes 0 and 15, vtune at VDD/2, 0 and VDD; also device stress, the VCO tail's and the doubler tail's headroom, and the doubler's current |
| swing | a search in the deck for the band and then the vtune that give 4.70 GHz within 20 MHz, then ten cycles of clk2x |
| suppression | code 4 from enable, then steps towards 4.4 GHz until the error changes sign, the nearer of the last two codes, its two neighbours, and a DFT over whole fundamental periods of clk2x and dbl |
| startup | codes 0 and 15 from enable for 90 ns, with the final amplitude from the end of the run; also short clk2x pulses |
| current | disabled, then running at code 7 with vtune at VDD/2 |
| stability | loop gain of the clock buffer's self-biased stages, broken at their feedback resistors |
| idle | en high with iref removed, so the tank stays still, and seeded noise at the clock buffer's input sized from buffer_noise |
| buffer_noise | .noise of the clock buffer at its idle point, which sizes the idle bench's noise |
| restart | code 0 or 15 (one run each, set by the rows), en falling after the oscillation has settled and rising again after 5, 30 and 100 ns; start-up after each re-enable and clk2x runts |
| release | the clock buffer alone, driven as dbl drives it at code 0, with the release arriving 21 times in 10 ps steps across one doubled period; clk2x runts |
| stop | the clock buffer alone, driven the same way, with en falling 21 times in 10 ps steps across one doubled period; clk2x runts |
| alone (per drawn cell) | vco_core with its coil, doubler_core with its load, cap_bank driven from a source, the CML buffer into its loads, the doubler's tail mirror at 0.3 V and the clock buffer driven as dbl drives it, each in its own configuration |
| model | command bench, once a corner: the whole circuit at codes 0, 5, 7 and 15 (vtune VDD/2) with each hold's envelope and frequency drift, then side by side the nonlinear loads driven with the recorded tank waveform and .ac of the bank and .noise of the core at the running bias, then band_cal in Icarus against the model's table |
| calbench | command bench, no corners: band_cal's self-checking bench (21 cases) and its reset test in Icarus |
| calflow | command bench, no corners: band_cal through the stock sky130hd flow at the slow and fast corners with a 5% derate, then its slack and violations |

A second configuration of kind models, `signoff/clock_source_hot.toml`,
runs the tuning bench at tt and ff with a 1.98 V supply at 105 C and holds
the specification's two tuning rows there. Both configurations take the
clock source's netlists from `signoff/include/clock_source_netlists.toml`.

The project adds rows of its own to the specification's. Every transistor
keeps each terminal pair within 1.98 V in the tuning and swing runs. The
bank's largest DNL is at most 0.5 LSB. The disabled current less the
reference is at most 10 uA. With the tank still, clk2x makes no transition
and stays under 0.18 V, in five mismatch samples at every corner. clk2x
carries no runt from enable to the end of the start-up run, and none in the
release and stop sweeps at ss_cold and ss_hot. A runt is any clk2x
excursion above 10% of VDD that does not reach 90% of VDD, or any pulse
shorter than 40% of the doubled period (`count_runts` in
`clockmeas/waveform.py`). After each re-enable of the restart bench the tank
reaches 90% of its amplitude within 50 ns. The coil's rms current at the top
band, the VCO tail's and the doubler tail's average currents stay at most
the 30, 4 and 3 mA that the drawn wiring is sized for. Each hold of the
model's transistor run settles across its window within 1% in envelope,
0.01% in frequency after the precharge and 0.05% after a code step, each a
row, so an unsettled hold fails its row while the model is still fitted and
printed. Planted faults
under `tests/faults/` are applied by the sign-off to a copy of the project: a
reference diode written at a tenth of its width must fail the supply current
row, a doubler pair unit whose drains are drawn onto the tail must fail
the doubler core's LVS, a varactor bias divider returned to vss must fail
the model's band overlap row, and a band_cal that keeps the farther of its
last two codes must fail the calibration bench.

The design review and its coverage are in `doc/design_review.rst`, and the
failures met during the design in `doc/design_notes.rst`.
