# Clock source, 4.4 GHz, SKY130

This IP makes the 4.4 GHz fabric clock of an inference accelerator on SKY130.
A 2.2 GHz complementary LC VCO drives an NMOS push-push frequency doubler,
whose common drain node carries the second harmonic. A clock buffer of two
resistor-loaded gain stages and a self-biased inverter chain squares the
doubled signal for the clock tree, and a CML stage returns
the fundamental to the PLL divider. A 4-bit capacitor bank selects the band
and MOS varactors tune within it. The design ports a published SiGe
push-push VCO (Liu, Ulusoy, Trasser and Schumacher, "64 to 86 GHz VCO
Utilizing Push-Push Frequency Doubling in a 80 GHz f_T SiGe HBT Technology")
to a CMOS process that has no fast bipolar device.

The doubler's output node is a parallel LC load tuned near the doubled
frequency, which shorts the fundamental. Both tank nodes see identical loads,
and a tail mirror fixes the doubler's mean current, so the fundamental that
reaches the clock tree comes mainly from device mismatch.

```
        iref   en                        vtune    band[3:0]
          |     |                          |          |
     +----v-----v--+  pbias   +------------v--+  +----v-----+
     |    bias     |--------->|   vco_core    |  | cap_bank |
     +-------------+          | varactor pair |  +----+-----+
          | nbias             +-------+-------+       |
          |          tank_p ==========+===============+=== tank_n
          |                    tank coil 2.7 nH, Q 10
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
| en | input | enable, 1.8 V CMOS; low stops every current but the reference's (at most 10 uA more at every corner) and holds clk2x low |
| iref | input | 100 uA reference current, sunk from this pin |
| vtune | input | fine tuning voltage, 0 V to VDD, from the PLL loop filter; VDD is the high-frequency end |
| band0 to band3 | input | band code, 1.8 V CMOS, band0 the LSB; code 0 is the highest band |
| clk2x | output | doubled clock to the clock tree, rail to rail into 50 fF |
| clk1x_p, clk1x_n | output | fundamental to the PLL divider, into 20 fF each; at least 0.4 V peak-to-peak differential, common mode 0.8 V to VDD - 0.1 V |
| tank_p, tank_n | test | tank nodes, for probing and the start-up kick only |

## Results

The figures below come from the schematic (transistors with estimated wire
loads; no layout is drawn yet), from the sign-off run of the whole circuit
(`signoff run signoff/clock_source.toml`). Where a row fails, the open item
in `signoff/pending` gives the reason.

All values come from the run of `signoff run signoff/clock_source.toml` in
a clean clone under `.ci/run`, on the schematic, each at the corner of its
column. The rejection columns
give the smallest of the ten mismatch samples.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| bands with a valid clk2x and clk1x (bands_ok) | at least 16 | 16 | 16 | 16 | 16 |
| doubled output, code 0, vtune VDD (GHz) | at least 4.7 | 5.085 | 5.222 | 5.011 | 5.122 |
| doubled output, code 15, vtune 0 (GHz) | at most 4.1 | 3.760 | 3.654 | 3.634 | 3.874 |
| doubled output, code 0, vtune 0 / VDD/2 (GHz) | | 4.778 / 4.956 | 4.867 / 5.124 | 4.703 / 4.880 | 4.827 / 4.987 |
| doubled output, code 15, vtune VDD/2 / VDD (GHz) | | 3.850 / 3.902 | 3.764 / 3.797 | 3.722 / 3.772 | 3.957 / 4.016 |
| fundamental rejection at clk2x (dB) | at least 30 (stretch 40) | 63.8 | 61.2 | 59.1 | 60.5 |
| clk2x swing at 4.70 GHz (V peak-to-peak) | at least 1.0 | 1.97 | 1.80 | 1.74 | 2.15 |
| start-up to 90 % amplitude, worse code (ns) | at most 50 | 12.6 | 22.2 | 13.9 | 11.8 |
| first valid clk2x cycle after enable, worse code (ns) | at most 50 | 11.8 | 21.7 | 13.6 | 11.0 |
| clock buffer phase margin, worse loop (deg) | at least 45 | 73.0 | 83.6 | 71.5 | 78.6 |
| supply current, code 7 (mA) | at most 12 | 8.96 | | | |
| supply current, disabled, iref applied (uA) | | 169 | | | |
| largest transistor terminal voltage, tuning runs (V) | at most 1.98 | 1.92 | 1.75 | 1.72 | 2.10 |
| largest bank switch or varactor gate voltage (V) | | 1.85 | 1.68 | 1.67 | 2.03 |
| VCO tail drain-source voltage, running (V) | | 0.55 | 0.33 | 0.42 | 0.71 |
| clk1x differential swing, smallest band (V peak-to-peak) | at least 0.4 | 1.12 | 1.12 | 1.14 | 1.00 |
| clk1x common mode (V) | 0.8 to VDD - 0.1 | 1.54 | 1.36 | 1.35 | 1.74 |

![Doubled output per band at the four corners](doc/bands.png)

The plot is made by `scripts/plot_bands.py` from the same run. The step
from code 7 to code 8 is about 30 MHz against about 80 MHz elsewhere, so the
bank's MSB is a little light against the seven cells below it. In the tuning
bench of the same run the varactor spans 1.9 band steps at code 15 and 4.2 at
code 0 (tt, average step 74 MHz), so adjacent bands overlap there, but the
band_overlap row waits for the model bench.

The transistor terminal voltage at ff_cold is the one figure that misses: the
last clock buffer inverters overshoot the rails by about 0.1 V through their
gate-drain capacitance. The rows that the specification judges on the
extracted core are met on the schematic only, because no layout is drawn yet.

## Tools

You need these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS means signed off |
| ngspice 45 | every bench, the sizing tables and the tests |
| sky130A under `$PDK_ROOT` | the kit's continuous models |
| Python 3.11 with numpy, scipy, pygmid, pytest, matplotlib and gdstk | measurements, tables, layout and tests (`requirements.txt`) |
| Magic, netgen and KLayout | DRC, LVS and extraction of the drawn cells, run through `signoff` |

pygmid 1.2.12, the version served, sweeps only with Spectre. `scripts/tables.py`
therefore runs the gm/ID sweeps in ngspice itself and writes them in pygmid's
format, and pygmid's `Lookup` reads them.

## Running

Draw the three drawn cells into `build/gds`, extract them and merge their
fingers into the netlists that the benches simulate:

    make layout

Run the whole circuit at typical, which runs its benches together and prints
the frequency of every band, the tuning range at codes 0 and 15, the swing at
4.70 GHz and the supply current:

    make main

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

On this machine (8 cores) the whole circuit costs about 0.45 s of CPU per
simulated ns at a 2 ps maximum step: the bands bench at tt, 94 ns of
oscillation after a balanced 16 ns run that finds the kick time, took 42 s of
CPU with `signoff sim`. One whole `.ci/run` in a clean clone (tables, tests,
and the sign-off with its 40 suppression runs and the planted fault) took
7 minutes 19 s of wall time and 42 minutes of CPU. On a 2-core machine expect
about 25 minutes.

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
| suppression | codes 0 and 15, then the code nearest 4.4 GHz (interpolated in 1/f^2, stepped until the error changes sign), its two neighbours, and a DFT over whole fundamental periods of clk2x and dbl |
| startup | codes 0 and 15 from enable for 90 ns, with the final amplitude from the end of the run; also short clk2x pulses |
| current | disabled, then running at code 7 with vtune at VDD/2 |
| stability | loop gain of the clock buffer's self-biased stages, broken at their feedback resistors |
| idle | en high with iref removed, so the tank stays still, and seeded noise at the clock buffer's input sized from buffer_noise |
| buffer_noise | .noise of the clock buffer at its idle point, which sizes the idle bench's noise |
| alone (per drawn cell) | vco_core with its coil, doubler_core with its load, and cap_bank driven from a source, each in its own configuration |

The project adds rows of its own to the specification's. Every transistor
keeps each terminal pair within 1.98 V in the tuning and swing runs. The
bank's largest DNL is at most 0.5 LSB. The disabled current less the
reference is at most 10 uA. With the tank still, clk2x makes no transition
and stays under 0.18 V, in five mismatch samples at every corner. No clk2x
pulse after enable is shorter than 40% of the doubled period. Planted faults
under `tests/faults/` are applied by the sign-off to a copy of the project: a
reference diode written at a tenth of its width must fail the supply current
row, and a doubler pair unit whose drains are drawn onto the tail must fail
the doubler core's LVS.

The design review and its coverage are in `doc/design_review.rst`, and the
failures met during the design in `doc/design_notes.rst`.
