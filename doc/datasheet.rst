Clock source, 4.4 GHz, SKY130
=============================

The clock source makes the 4.4 GHz fabric clock of an inference accelerator
from a 2.2 GHz LC VCO in SKY130. The VCO drives an NMOS push-push doubler
whose common drain node (dbl) carries the second harmonic into a parallel LC
load tuned near 4.5 GHz. A clock buffer squares dbl for the clock tree
(clk2x), and a CML stage returns the fundamental to the PLL divider (clk1x_p,
clk1x_n). A 4-bit capacitor bank selects one of 16 bands and MOS varactors
tune within a band. The band is chosen at start-up by band_cal, a
synthesisable search in sky130_fd_sc_hd that counts a divide-by-32 of clk1x
against a 50 MHz reference.

.. contents::
   :local:

Block diagram
-------------

::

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
          |        | push-push pair   |     +------------------+       |
          |        +--------+---------+              ^              divide-by-32
          |                 | dbl (load coil 3.0 nH, Q 8, to vdd)     (PLL)
          |        +--------v---------+              |                |
          |        | clock_buffer     |---> clk2x    |      clk_ref   v
          |        +------------------+              |   --->+----------+
          +------------------------------------------+       | band_cal |---> band[3:0]
                                                             +----------+

The coils are not part of the drawn IP. They are lumped models of coils
placed outside the core (``cells/coils.spice``), and your floorplan must
provide a tank coil of 2.65 nH differential with Q 10 at 2.2 GHz and a load
coil of 3.0 nH from vdd to dbl with Q 8 at 4.4 GHz.

Ports
-----

Clock source
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - en
     - input
     - enable, 1.8 V CMOS. Low stops every current but the reference's.
       clk2x stops some nanoseconds after en falls, and it can stop high
       (see Using the clock source), so a clock tree must not take en
       falling for clk2x low.
   * - iref
     - input
     - 100 uA reference current, sunk from this pin, with at most 0.5 pF
       on the pin
   * - vtune
     - input
     - fine tuning voltage, 0 V to VDD, from the PLL loop filter. VDD is the
       high-frequency end.
   * - band0 to band3
     - input
     - band code, 1.8 V CMOS, band0 the LSB. Code 0 is the highest band.
   * - clk2x
     - output
     - doubled clock to the clock tree, rail to rail into 50 fF
   * - clk1x_p, clk1x_n
     - output
     - fundamental to the PLL divider, into 20 fF each. At least 0.4 V
       peak-to-peak differential, common mode from 0.8 V to VDD - 0.1 V.
   * - tank_p, tank_n
     - test
     - tank nodes, for probing only. Keep them unloaded.

band_cal
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk_ref
     - input
     - 50 MHz reference
   * - rst_n
     - input
     - asynchronous reset, active low, released in step with clk_ref
   * - start
     - input
     - starts a search, sampled on clk_ref
   * - clk_div
     - input
     - the divide-by-32 of clk1x
   * - band[3:0]
     - output
     - band code to the clock source
   * - done
     - output
     - the search has finished
   * - error
     - output
     - no valid count was seen (a stopped VCO or a timeout). band is not
       valid when error is high.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - -20
     - 27
     - 105
   * - Reference current into iref (uA)
     - 
     - 100
     - 
   * - Capacitance on iref (pF)
     - 
     - 
     - 0.5
   * - vtune (V)
     - 0
     - VDD/2
     - VDD
   * - clk2x load (fF)
     - 
     - 50
     - 
   * - clk1x_p and clk1x_n loads (fF each)
     - 
     - 20
     - 

The process corners are the kit's tt, ss and ff, with high resistance and
capacitance at ss and low at ff. Every figure below that names no capacitor
on iref was simulated through
0.5 nH and 0.2 ohm of supply lead, with en and the band pins driven through
200 ohm, vtune through 1 kohm, and iref sunk by an ideal 100 uA source with
no capacitance on the pin.

Using the clock source
----------------------

Raise en with iref applied and a band code set. The tail filter of the VCO is
precharged for about 30 ns after en rises, the oscillation builds up from the
tank's own noise, and clk2x stays low until a rectifier on the clock buffer's
gain stage sees dbl swing. The first clk2x cycle of full swing follows en
within the start-up time given below. At ss and tt the first pulse after
release can be short (see the runt row below), so your clock tree must not
act on clk2x until the start-up time has passed.

When en rises, only the iref current pulls the tail bias down from VDD, so
capacitance on iref delays the moment when the core has gain, and more than
0.5 pF can delay start-up past its limit. The start-up bench at ss_cold
(``signoff sim signoff/clock_source.toml startup --corner ss_cold`` with a
capacitor added from iref to vss, extracted core, code 15 the worse) read
31.2 ns to 90% of the amplitude and 41.1 ns to the first clk2x cycle with
0.5 pF, and 40.6 ns and 50.2 ns with 1 pF, where the first cycle misses its
50 ns limit and one clk2x runt appears.

When en falls, clk2x stops some nanoseconds later, where its last cycle
leaves it, high or low. In the restart bench at ss_cold and code 0 (``signoff sim signoff/clock_source.toml restart
--corner ss_cold --at code=0``, extracted core) clk2x made its last edge up
to 11.2 ns after en fell. After one fall it stopped high 1.4 ns later, was
still high when en rose 5 ns after the fall, and stayed high for 14.6 ns
into that enable. Gate the clock tree on a signal of your own, not on en.

Hold vtune at VDD/2 and run band_cal once after enable. It tries each code
from the MSB down, waits for the VCO to settle, counts clk_div over 256
cycles of clk_ref, and keeps the bit when the VCO is still above 4.4 GHz.
The codes c and c + 1 found this way are counted again and the nearer one is
kept. Then close the PLL on vtune. At the four corners of the Results
table the chosen band lies within 0.66 of a band step of 4.4 GHz at vtune
VDD/2 (ss_hot; model), and each band's vtune range spans more than two band
steps, so the PLL reaches 4.4 GHz within the chosen band at the temperature
at which band_cal ran.

A band does not stay valid while the die temperature moves: its vtune range
does not cover its drift from -20 C to 105 C together with the search's
error. In the model's tables at ss and 1.62 V (``tests/cases/model/``, from
the model bench's ``signoff sim`` at ss_cold and ss_hot), band 5, which
band_cal chooses at -20 C, reaches only 4.371 GHz at vtune VDD at 105 C, and
band 3, which it chooses at 105 C, still gives 4.424 GHz at vtune 0 at
-20 C, so the PLL cannot reach 4.4 GHz in either case. Run band_cal again
once the die temperature has moved.

If error rises, the VCO has stopped or the divider is not running. Check en
and iref before you start band_cal again.

Results
-------

Every figure below comes from one sign-off run, ``.ci/run`` in a clean clone
of commit 6d38a66, which runs ``signoff run`` on each configuration in
``signoff/``, unless the row names another run. "Extracted core" means the
whole circuit with vco_core, cap_bank, doubler_core, doubler_bias and
cml_buffer simulated from their extracted layouts (merged fingers, Magic's
capacitance and the tank wiring resistance computed from the drawing) and
the other blocks, the clock buffer among them, from their schematics. The
clock buffer's schematic carries no wire loads, so every clk2x figure is a
schematic figure for the clock buffer. "Model" rows come from the model
bench, whose parameters come from block simulations of the same netlists at
the same corner. The worst figure is the worst over tt, ss_cold, ss_hot and
ff_cold unless the row names fewer corners, and over the ten mismatch
samples where the row has samples.

.. list-table::
   :header-rows: 1
   :widths: 38 14 12 12 24

   * - Row
     - Limit
     - Worst
     - Corner
     - From
   * - clk2x at code 0, vtune VDD (GHz)
     - at least 4.7
     - 4.782
     - ss_hot
     - extracted core
   * - clk2x at code 15, vtune 0 (GHz)
     - at most 4.1
     - 3.881
     - ff_cold
     - extracted core
   * - Fundamental rejection at clk2x, code nearest 4.4 GHz, untrimmed (dB)
     - at least 30 (stretch 40)
     - 51.1
     - ss_hot, sample 6
     - extracted core, 10 mismatch samples
   * - clk2x swing into 50 fF at 4.70 GHz (V peak-to-peak)
     - at least 1.0
     - 1.78
     - ss_hot
     - extracted core
   * - Enable to 90% of the final amplitude, worse of codes 0 and 15 (ns)
     - at most 50
     - 27.7
     - ss_cold
     - extracted core
   * - Enable to the first clk2x cycle of 1.0 V, worse of codes 0 and 15 (ns)
     - at most 50
     - 37.5
     - ss_cold
     - extracted core
   * - Supply current, code 7, vtune VDD/2 (mA)
     - at most 12, tt
     - 10.15
     - tt
     - extracted core
   * - Bands with a valid clk2x and clk1x
     - at least 16
     - 16
     - every corner
     - extracted core
   * - Clock buffer phase margin, worse loop (deg)
     - at least 45
     - 71.0
     - ss_hot
     - clock buffer schematic
   * - Band overlap over the vtune range (% of the band step)
     - at least 0
     - 138.4
     - ss_cold
     - model
   * - Calibration error, band_cal in Icarus against the model's table
       (band steps)
     - at most 1
     - 0.66
     - ss_hot
     - model
   * - Model against transistors, frequency at codes 0, 5, 7 and 15 (%)
     - at most 2
     - 0.44
     - ff_cold
     - model and extracted core
   * - Phase noise of clk2x at 1 MHz (dBc/Hz)
     - at most -105 (stretch)
     - -121.6
     - ss_hot
     - model, estimate from .noise
   * - band_cal bench failures
     - 0
     - 0
     - 
     - Icarus
   * - band_cal outputs unknown after reset
     - 0
     - 0
     - 
     - Icarus
   * - band_cal setup slack, slow and fast corners, 5% derate (ns)
     - at least 0
     - 6.12
     - slow
     - routed on sky130hd
   * - band_cal hold slack (ns)
     - at least 0
     - 0.112
     - fast
     - routed on sky130hd
   * - band_cal routing and antenna violations
     - 0
     - 0
     - 
     - routed on sky130hd
   * - Bank DNL in capacitance (LSB)
     - at most 0.5
     - 0.14
     - ss_hot
     - extracted core
   * - Supply current with en low, less iref (uA)
     - at most 10
     - 0.17
     - ss_hot
     - extracted core
   * - clk2x transitions with en high and the tank still
     - 0
     - 0
     - every corner
     - extracted core
   * - Highest clk2x level with the tank still (mV)
     - at most 180
     - 4.3
     - ff_cold, sample 1
     - extracted core, 5 mismatch samples
   * - clk2x runts from enable (partial pulses, and pulses shorter than 40%
       of the period), worse of codes 0 and 15
     - 0
     - 1 (missed)
     - ss_hot
     - extracted core
   * - Re-enable to 90% of the final amplitude after a disable of 5, 30 or
       100 ns, worse of codes 0 and 15 (ns)
     - at most 50
     - 26.4
     - ss_cold
     - extracted core
   * - clk2x runts after each re-enable, worse of codes 0 and 15
     - 0
     - 1 (missed)
     - ss_cold and ss_hot
     - extracted core
   * - Largest terminal voltage of any transistor, tuning and swing runs (V)
     - at most 1.98
     - 2.26 (missed)
     - ff_cold
     - extracted core

The tuning rows are also held at tt and ff with a 1.98 V supply at 105 C,
where the top of the range is lowest. In the same run code 0 at vtune VDD
reads 4.740 GHz at tt and 4.734 GHz at ff there, extracted core. With ff
transistors and the passives at their high corner, 1.98 V and 105 C, it
reads 4.693 GHz (``signoff sim``, tuning bench alone), under the 4.7 GHz
limit, and that case stands open.

The first nine rows and the model and band_cal rows are the
specification's. The last eight are the design's own. Three of them are missed
and stand open after their recorded attempts. At ff_cold the clock buffer's
divide-by-2 and gating latch have dynamic nodes that their clock lifts past
the rail, and its driver stages overshoot the rails through their gate-drain
capacitance, so a device sees up to 2.26 V for a short time. At ss the
retimed release can still cut the first clk2x pulse after enable or after a
re-enable, and the
release and stop sweeps of the clock buffer alone find a cut pulse at some
phases. Wait for the start-up time before your clock tree acts on clk2x.

Five of the six drawn cells meet their own rows, each on its extraction
alone. The clock buffer's drawing passes DRC and LVS, but on its extraction
the clock is never released, so the whole circuit simulates it from its
schematic.

.. list-table::
   :header-rows: 1
   :widths: 50 16 12 22

   * - Cell and row
     - Limit
     - Worst
     - Corner
   * - vco_core, tank swing with its coil (V peak-to-peak)
     - at least 1.5
     - 2.37
     - ss_hot
   * - doubler_core, second harmonic at dbl (V peak)
     - at least 0.4
     - 0.62
     - ff_cold
   * - cap_bank, capacitance step per LSB (fF)
     - at least 50
     - 60.1
     - ff_cold
   * - cml_buffer, differential output swing (V peak-to-peak)
     - at least 0.4
     - 1.21
     - ff_cold
   * - doubler_bias, tail current at 0.3 V (mA)
     - 1.5 to 3
     - 1.68
     - ss_cold
   * - clock_buffer, clk2x swing alone into 50 fF (V peak-to-peak)
     - at least 1.0
     - 0.00004 (missed)
     - ss_cold

Each drawn cell has a LEF abstract, which ``make layout`` writes with Magic
into ``build/lef/``: its pins on the metal that they are labelled on, and
every other shape as obstruction. The sizes and pins below are read from
the abstracts of commit ec003ea, whose lef checks passed in its clean-clone
run, and the areas are the sign-off's figures of the same run.

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 54

   * - Cell
     - Size (um)
     - Area (um2)
     - Pins (metal)
   * - vco_core
     - 63.46 by 149.93
     - 9512
     - tank_p, tank_n (met5); vtune, vss (met3); tail_gate, vbias, vdd
       (met2)
   * - cap_bank
     - 349.51 by 104.06
     - 36365
     - tank_p, tank_n (met4, met5); band0 to band3, en (met2); vdd, vss
       (met1)
   * - doubler_core
     - 37.46 by 37.77
     - 1414
     - inp, inn (met4); dbl, vbias, tail (met2); vdd (met1, met2); vss
       (met1)
   * - doubler_bias
     - 45.06 by 47.09
     - 2121
     - dbl (met4); tail, vss (met2, met3); nbias (met1, met2); vdd (met2)
   * - cml_buffer
     - 38.26 by 35.44
     - 1355
     - inp, inn (met4); outp, outn, vbias, vdd (met2); nbias (met1, met2);
       vss (met2, met3)
   * - clock_buffer
     - 130.34 by 109.46
     - 14266
     - in (met2, met3); out, en, release (met3); vdd, vss (met3, met4)

The model's frequency per code agrees with the transistors within 0.40% at
tt and 0.44% at ff_cold. Its doubled output at the ends of the range is
4.632 to 4.852 GHz at code 0 and 3.767 to 3.883 GHz at code 15 (tt, vtune 0
to VDD). The model takes its load capacitance at vtune 0, VDD/2 and VDD and
is linear between them, so the curves in the tuning plot are straight
between those points. band_cal chose codes 5, 5, 3 and 6 at tt, ss_cold,
ss_hot and ff_cold.

The model's doubler imbalance, a 3-sigma estimate from the kit's threshold
mismatch of the pair (9.4 mV between the two devices) through the load's
selectivity, gives 46.9 dB of rejection at ff_cold and 48.5 to 48.6 dB at the
other corners. The ten mismatch samples of the extracted core in the same run
give 51.1 dB at worst (ss_hot), so the estimate is the more pessimistic of
the two by 2.5 to 10.9 dB.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate
from .noise, not a measurement. The model bench runs .noise of the VCO core
with the tank nodes and the core's tail held at their average voltages in
the running transistor run. The device noise current across the tank at
1 GHz, over the 4kT/R of the tank's own loss, gives the noise factor F, and
the offset where the density doubles gives the flicker corner. Leeson's
formula with the coil's Q and the running tank power, plus 20 log10(2) for
the doubling, then gives the clk2x phase noise.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Q
     - Power (mW)
     - F
     - Flicker corner (kHz)
     - At 1 MHz (dBc/Hz)
   * - tt
     - 10.0
     - 1.83
     - 1.30
     - 271
     - -124.4
   * - ss_cold
     - 10.1
     - 1.75
     - 1.09
     - 10
     - -126.7
   * - ss_hot
     - 9.8
     - 1.58
     - 1.55
     - 383
     - -121.6
   * - ff_cold
     - 10.2
     - 2.05
     - 1.40
     - 604
     - -124.3

Treat these figures as optimistic. At the average bias the pfet pair is
nearly off (a source-gate voltage near 0.61 V at tt), while in the running
circuit both pairs conduct for part of each cycle, so the noise factor of 1.1
to 1.6 is low for a complementary core. The tail's noise is taken up by the
source that holds the tail node and does not reach the estimate.

Plots
-----

``scripts/plot_datasheet.py`` makes the tuning, rejection and start-up plots
from the output folder of the sign-off run named above
(``build/signoff/clock_source``) and from the model's parameters in
``tests/cases/model``, which the model bench fitted at each corner. The
pictures of the drawn cells come from ``make pictures``.

.. figure:: tuning.png

   Doubled output frequency against vtune for codes 0 to 15 at the four
   corners, from the model with the parameters fitted by the model bench's
   runs.

.. figure:: rejection.png

   Fundamental rejection at clk2x over the mismatch samples of the sign-off
   run, at the code nearest 4.4 GHz, extracted core.

.. figure:: startup.png

   Start-up from enable at tt for codes 0 and 15, extracted core, from the
   startup bench of the sign-off run.

.. figure:: vco_core.png

   Drawn VCO core.

.. figure:: doubler_core.png

   Drawn doubler core.

.. figure:: cap_bank.png

   Drawn capacitor bank.

Changes from the SiGe design
----------------------------

The clock source ports the VCO and push-push doubler of "64 to 86 GHz VCO
Utilizing Push-Push Frequency Doubling in a 80 GHz f_T SiGe HBT Technology"
(Liu, Ulusoy, Trasser and Schumacher) from a SiGe HBT process to SKY130. The
table lists what changed and why.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - SiGe design
     - This design
     - Reason
   * - Negative-resistance core of HBTs with varactor diodes at the emitter
       (section III-A)
     - Complementary cross-coupled nfet_01v8 and pfet_01v8 LC core with a
       PMOS tail mirror fed from iref
     - SKY130 has no HBT fast enough for a negative-resistance core at
       2.2 GHz. The complementary pair gives the same negative resistance
       with twice the swing per unit of current, within a 1.8 V supply.
   * - Varactor diodes
     - Inversion-mode nfet_01v8 varactors, coupled from the tank through MIM
       and biased from a res_high_po divider, plus a 4-bit binary bank of
       cap_mim_m3_1 switched by nfet_01v8
     - The bank gives the 3.7 to 5.0 GHz range over process and
       temperature, and the varactors tune within a band for the PLL. The
       coupling MIM and the divider put the varactors' C-V midpoint near
       vtune = VDD/2.
   * - Thin-film microstrip inductors and matching (section III-A)
     - Lumped coils outside the drawn core, tank Q 10 at 2.2 GHz and load
       Q 8 at 4.4 GHz
     - Lines of this inductance at 2.2 GHz would not fit the core. Magic
       extracts no inductance, so the coils stay lumped models.
   * - Common-base output buffers, one output to the doubler and one to a
       divider (section III-A)
     - The doubler's gates and the CML stage's inputs sit on the tank
       through MIM, with identical loads on both tank nodes
     - The second output drives the PLL's divider as in the SiGe design.
       Equal loads keep the tank symmetric, which sets the rejection.
   * - HBT push-push pair with the output at the emitter node, biased by a
       current mirror and a resistive divider (section III-B)
     - NMOS push-push pair with the output at the common drain node (dbl),
       a cascode to vdd, a current mirror tail and a res_high_po gate divider
     - The drain node gives voltage gain into the load coil. The cascode
       keeps the pair within its 1.98 V rating while dbl swings around vdd.
   * - Fundamental suppression of about 14 dB, limited by asymmetric
       routing to the two outputs (section IV)
     - At least 30 dB at every corner under mismatch, untrimmed
     - The pair, the core and the bank are drawn common-centroid with the
       tank nets as mirror images, and dbl's LC load shorts the
       fundamental. The rest comes from device mismatch.
   * - Output to a 50 ohm mixer
     - A clock buffer to a 50 fF clock tree
     - The clock tree needs rail-to-rail edges. The buffer holds clk2x low
       until dbl swings, so a stopped VCO leaves no noise-driven edges.

The survey "Using the N-push Principle to Build Low-Noise Transistor
Microwave Oscillators" (Kotserzhynskyi, translated title) notes in its
opening paragraphs that the common output node is a virtual ground for the
fundamental, and that taking the M-th harmonic raises the noise. The phase
noise estimate above adds 20 log10(2) for the doubling.
