Design review
=============

The plan of the clock source was reviewed before any design work, and again
later by reading the plan and the specification. Each finding below names the
case that fails, the fix that was taken into the design, and the bench or
test that covers it. Findings R1 to R15 come from the first review, S1 to S3
from the second, T1 to T9 from the review of the first circuit and of the
plan for the drawn core, U1 to U10 from the review of the drawn core, the
model and band_cal, V1 to V5 from the review of the revised plan, and W1
from a run at the crossings of the supply and temperature ranges, and X1
from a reading of the datasheet. A
finding marked open has no fix in the design yet, and nothing covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the varactor gates on the tank (common mode 0.5 to 0.7 V) and
       source and drain on vtune, the channel inverts only below about
       0.5 V, so at vtune = VDD/2 the PLL sees no gain.
     - serious
     - The varactor gates are coupled from the tank through MIM and biased
       from a res_high_po divider, so the C-V midpoint lies near VDD/2.
     - tuning bench: frequency at vtune 0, VDD/2 and VDD for codes 0 and 15,
       at every corner
   * - R2
     - A balanced circuit never starts in a noiseless transient, and a bench
       that measures before the tail has settled reads a growing amplitude.
     - serious
     - Every transient bench enables the circuit, kicks the tank by 1 mV
       when the tail current first reaches half its final value, measures
       only after settling, and prints a failing value when the envelope
       drifts more than 1 % across its window.
     - envelope drift check in every post script; tests/test_posts.py
   * - R3
     - A kick at enable decays before the core has gain, a failed meas keeps
       an old value, and 90 % of a near-zero final amplitude is reached at
       once, so a dead oscillator can pass the start-up rows.
     - serious
     - The kick is timed from the tail current, t90 is the last upward
       crossing of 0.9 of the final envelope, and a final amplitude under
       0.1 V prints 999. Every meas in the decks is checked.
     - tests/test_startup_dead.py (startup bench with iref removed prints 999
       for both figures)
   * - R4
     - Start-up was budgeted on tail settling alone, while growth at ss_cold
       runs with a time constant of 0.9 to 3.3 ns from the stack-limited DC
       current.
     - serious
     - The tail filter is precharged for a few ns after enable.
     - startup bench at ss_cold, codes 0 and 15
   * - R5
     - A typical range of 3.90 to 4.95 GHz leaves code 15 near 4.14 GHz at
       ff_cold once MIM, gate and junction capacitance move with the corner.
     - serious
     - The typical range is 3.80 to 5.02 GHz (tank 1.34 to 2.34 pF
       differential, LSB about 61 fF).
     - tuning bench at every corner
   * - R6
     - With cap-high MIM the load resonates near 4.19 GHz, the top band is 9
       dB down on it, and the inverters at ss_hot are too slow for a 103 ps
       half period. The swing was also taken above 4.7 GHz.
     - serious
     - The swing is taken at 4.70 GHz found by a search in its bench, the
       clock_buffer tapers by 2 or less with balanced devices, and the load
       resonates near 4.5 GHz.
     - swing bench and bands bench at ss_hot
   * - R7
     - At ss_cold and 1.62 V the DC stack carries only 1.1 to 1.3 mA, so a
       headroom budget taken at DC is wrong.
     - serious
     - Headroom is judged at the oscillating point and the tail stays
       saturated while running. Start-up is shown from the DC point.
     - tuning bench prints the tail drain-source voltage; startup bench at
       ss_cold
   * - R8
     - Off bank switch nodes pulled to vdd ride the tank swing to about
       2.6 V at ff_cold with the gate at 0 V.
     - serious
     - Off switch nodes are biased to about 1.1 V from a res_high_po
       divider, on switch nodes to vss.
     - tuning bench prints the largest gate voltage across any bank switch
       or varactor, at every corner
   * - R9
     - band_cal can sample a count that is still changing and misses a
       stopped VCO.
     - serious
     - The count is captured in the divided domain and handed back by a
       toggle through two reference flops. A timeout and a minimum count
       raise an error flag.
     - calbench cases with a VCO stopped from the start, one that stops
       in the search, one that stops in the final count, and one too slow
       (row calibration_bench)
   * - R10
     - Keep-if-above with count quantization can miss by 1.19 band steps.
     - serious
     - Codes c and c+1 are counted again after the search and the nearer
       one is kept.
     - calbench cases with forced final counts of 353 and 350, 353 and 352,
       354 and 351, and 353 and 351 (row calibration_bench)
   * - R11
     - The pair's fundamental over second harmonic is about 2 dVt/A, and at
       the ss_cold drive a small pair leaves only 2.5 dB of margin.
     - moderate
     - The doubler pair is sized for the smallest drive.
     - suppression row, 10 mismatch samples at every corner, beside the
       model bench's 3-sigma estimate from the kit's mismatch parameters
       (doubler_rejection_db)
   * - R12
     - About 100 BSIM4 instances cost 1.2 to 3 s of CPU per simulated ns,
       and the suppression row dominates the sign-off time.
     - moderate
     - The cost is measured and recorded, the suppression bench stays under
       45 ns, decap and unit switches use m, and no planted fault aims at
       the suppression row.
     - run times in the README
   * - R13
     - ngspice prints a delivering source's current as negative.
     - moderate
     - The current bench prints minus the average of I(vdd), in mA.
     - tests/test_posts.py (1 kohm across the supply reads 1.8 mA)
   * - R14
     - The doubler and CML stage had no enable, so their dividers drew
       current while disabled.
     - moderate
     - Both take en, and the disabled current is measured.
     - current bench prints idd_disabled_ua
   * - R15
     - .ac and .noise at the DC point describe a 1.1 to 1.3 mA core, not the
       running one.
     - moderate
     - The model biases .ac and .noise at average node voltages from a
       transient and averages the varactor capacitance over the swing.
     - model bench: .ac of the bank and .noise of the core at the running
       average node voltages of its transistor run (rows model_agreement
       and phase_noise)
   * - S1
     - Nothing looks at the divider output, so a clk1x that stalls at
       ss_cold passes every row.
     - serious
     - The port table gives the clk1x swing (at least 0.4 V peak-to-peak
       differential) and common mode (0.8 V to VDD - 0.1 V), and the bands
       bench counts a code only when clk1x meets both.
     - bands bench, every corner
   * - S2
     - With a slow tail filter a start-up run can take a still-rising
       amplitude as final and report a short t90.
     - serious
     - vco_core takes en for its precharge. t90 was first judged against
       reference runs that start with en high, but those start oscillating
       from the DC point, where the tail's drain step pulls its gate 35 mV
       down through Cgd, and read a final amplitude 11% high at ss_cold. The
       final amplitude now comes from the end of a 90 ns start-up run, and
       the run fails when its amplitude 30 ns earlier lies more than 1%
       below it.
     - startup bench; tests/test_posts.py with a run still rising
   * - S3
     - dbl swings around vdd, so at ff_cold the doubler pair can see more
       than 1.98 V from drain to source.
     - serious
     - An nfet cascode with its gate on vdd takes the dbl swing off the
       pair. The 1.98 V limit is applied to every terminal pair of every
       transistor as two rows of the project's own configuration. The last
       clock_buffer inverters still overshoot the rails at ff_cold, so those
       rows stay open.
     - rows device_stress_tuning and device_stress_swing, on the tuning and
       swing benches at every corner
   * - T1
     - Magic extracts every gate finger as a device, so a drawn vco_core of
       about 650 fingers would multiply the cost per simulated ns by 4 to 9
       and put CI past 30 minutes.
     - serious
     - Each drawn cell is simulated from its own netlist, in which
       scripts/merge_fingers.py merges parallel fingers into one device and
       keeps Magic's capacitors (624 fingers of vco_core become 10
       transistors).
     - suppression at tt on the extraction against the schematic, and the
       CI wall time, both in the README
   * - T2
     - A small-signal capacitance at the average bias misses the core's
       large-signal capacitance by about 14%, which leaves the model about 4%
       off in frequency.
     - serious
     - The model drives the nonlinear loads with the running tank waveform,
       harmonics 1 to 5 of each node as recorded in the transistor run, and
       takes their capacitance from the quadrature part of the fundamental
       current. The transistor reference runs codes 0, 5, 7 and 15, in which
       bank cells only turn on.
     - model bench, row model_agreement at every corner (0.13% at tt)
   * - T3
     - With dbl still, the clock buffer's gain of about 3e4 turns its input
       noise into random clk2x edges.
     - serious
     - A rectifier on the gain stage's output holds clk2x low until dbl
       swings, and for about 4 ns after enable. Its trip margin is 95 to
       125 mV against 35 mV of need (six times the .noise estimate at its
       gate plus three sigma of mismatch, buffer_noise bench).
     - idle bench, rows clock_buffer_idle (every corner) and
       clock_buffer_idle_level (five mismatch samples at every corner) of
       the project's own
   * - T4
     - The suppression bench interpolated the code linearly in frequency and
       moved once, so it took code 7 at tt where code 6 is nearer.
     - serious
     - The search steps from code 4 until the error changes sign and keeps
       the nearer of the last two codes. The bench prints the chosen code
       and the distance of both neighbours.
     - tests/test_decks.py, an ideal source with equal capacitance steps
       whose nearest code lies at the start, two codes above it and four
       codes above it
   * - T5
     - The 0.5 nH supply lead and the 200 pF decap resonate near 500 MHz,
       and the clock buffer's AC-coupled stages close a loop through vdd.
     - serious
     - The decap adds a second 200 pF through 1.55 ohm, near sqrt(L/C),
       which drops the supply's peak impedance from about 10 to 2.6 ohm.
     - idle bench on the fixture's supply network
   * - T6
     - The bank's higher bits are light (steps of 54 and 25 MHz from code 3
       to 4 and from 7 to 8 at tt against about 80 MHz elsewhere).
     - moderate
     - The steps were light because a cell that turns off conducted for
       about 15 ns while its bias resistors charged its inner nodes. Each
       unit cell now has its own divider and two clamps that charge those
       nodes within a few cycles, and every bit driver scales with its cell
       count. The bank is drawn as 15 unit cells in the order 3 2 3 1 3 2 3 0
       3 2 3 1 3 2 3.
     - bands bench prints dnl_max_lsb, row bank_steps of the project's own
       at every corner
   * - T7
     - The bank's dividers draw current while disabled (169 uA with iref
       applied).
     - moderate
     - en gates every bank divider through a NOR of the bit and the inverted
       enable.
     - current bench at every corner, row disabled_current of the project's
       own
   * - T8
     - The start-up kick was timed from the tail device's current, a name
       that extraction replaces.
     - moderate
     - The kick is timed from the tail node's voltage (90% of its final
       value in a balanced pre-run), a net labelled in the drawn core.
     - every bench on the extracted core; tests/test_decks.py with an ideal
       tail node
   * - T9
     - The doubler's tail ran in triode at ss (about 1.4 mA against 2.0 mA).
     - moderate
     - The cause was the gate bias, which charged the coupling MIMs through
       40 kohm and was still rising in the measured windows. The isolation
       resistors are now 10 kohm, the gate divider is four times stronger
       and sits at 75% of vdd, and the tail mirror runs at 12.5 uA/um.
     - tuning bench prints doubler_tail_vds_min_v and the doubler's current
       at every corner
   * - U1
     - The extraction was capacitance only, so the tank's wiring resistance
       went unsimulated (about 1.6 ohm a side at the core's ports and 10 ohm
       along the bank's buses), and the core's ports carried 24.5 mA/um of
       met4 against the kit's 14.9 mA/um.
     - serious
     - The tank runs on stacked met4 and met5 with via arrays at every change
       of layer, the bank's buses are fed from their centre, and every wire
       over 1 mA is drawn for its design current at 105 C. The wiring
       resistance computed from the drawn geometry is added to the merged
       netlists and is under 0.3 ohm a side in every drawn cell.
     - tests/test_current_density.py on the drawn GDS; tuning, startup,
       swing and suppression on the extracted core with wiring resistance;
       rows coil_current_rms, vco_tail_current and doubler_tail_current of
       the project's own at every corner
   * - U2
     - A disable shorter than about 40 ns skipped the tail precharge, and the
       VCO did not restart.
     - serious
     - vco_control empties its enable-delay node within a nanosecond of en
       falling, so every enable gets the whole delay and precharge.
     - restart bench (disables of 5, 30 and 100 ns at codes 0 and 15), row
       restart_startup of the project's own at every corner
   * - U3
     - The runt count saw only crossings of VDD/2, and the release of clk2x
       could clip its first pulse.
     - serious
     - A runt is any clk2x excursion above 10% of VDD that does not reach
       90%, or any pulse shorter than 40% of the doubled period
       (count_runts). The release is retimed (V1, V2), but its first pulse
       is still cut at some phases at ss, so the runt rows stay open in
       signoff/pending with their figures.
     - tests/test_runts.py on known waveforms; rows clock_buffer_runts,
       release_runts, stop_runts and restart_runts of the project's own
   * - U4
     - The phase-noise estimate uses .noise at the cycle's average bias and
       the coil's Q, at least 5 dB optimistic.
     - serious
     - open
     - none yet; the datasheet states the Leeson figure as an estimate
   * - U5
     - model_agreement compares the model mostly with its own fitting run.
     - serious
     - open
     - none yet
   * - U6
     - Tuning and bands were measured while the varactor gates and the tail
       gate still drifted after the precharge.
     - moderate
     - The precharge ends near the tail gate's final value, each vtune level
       is held until the varactor gates settle, every window is checked for
       frequency as well as amplitude drift, and a band counts only when
       clk2x is within 0.2% of twice the tank frequency.
     - tuning and bands benches with their drift checks (tests/test_settling.py);
       the model bench's holds through rows model_hold_envelope_drift,
       model_first_hold_drift and model_step_hold_drift
       (tests/test_model_bench.py)
   * - U7
     - The datasheet lacks Kvco per band and corner, the band step, the
       calibration time and the drawn cells' size and pins.
     - moderate
     - Each drawn cell has a LEF abstract that Magic writes from its layout,
       named in the cell's configuration, and the datasheet gives each
       cell's size and pins from it. The Kvco and band-step tables, the
       calibration time and the current of each block are still open.
     - lef check of each drawn cell's configuration
   * - U8
     - The common-centroid tests built their own order, so a cell drawn
       A A B B passed.
     - moderate
     - The finger order of every matched pair and the bank's cell order are
       read back from the drawn GDS by a netlist extraction in KLayout.
     - tests/test_finger_order.py, which fails on copies drawn A A B B and
       on a bank drawn in bit order
   * - U9
     - The band_cal bench accepts a wrong final code within 2 counts. At
       ff_cold a band_cal that keeps the farther of c and c + 1 ends on
       code 6 and passes.
     - moderate
     - The bench's VCO plays a whole number of divided edges per window at
       every code, so each count is known exactly. The bench compares band,
       done and error with its own search over the sixteen counts, with no
       tolerance, and checks each window's edge count and that band reads 0
       while error is high.
     - calbench (row calibration_bench), with cases at counts 175 and 176;
       tests/test_calbench.py, which applies the farther-code fault to a
       copy of band_cal and requires all four corner cases and four table
       cases to fail
   * - U10
     - Two driver stages overshoot the rails at ff_cold, and on bank switches
       see 2.02 V gate-source.
     - moderate
     - open after the recorded attempts (design notes): the divide-by-2's
       stack nodes are held, while the clock buffer's dynamic nodes, keeper
       and driver overshoot remain, and lowering the bank's switch gates
       broke the band settling at ss_cold
     - rows device_stress_tuning and device_stress_swing, open in
       signoff/pending with their best figures
   * - V1
     - One latch in front of the driver's footer cannot release a 5 GHz
       clock glitch-free at ss.
     - serious
     - The release passes a Schmitt stage and a swing qualification delay,
       then two flops clocked from a divide-by-2 of the ungated chain, a
       full-rate latch and a gating latch clocked from s1 and s2, which
       gates the driver's fourth stage. At ss the latches need 100 to
       170 ps against a 100 ps phase, so the first pulse is still cut at
       some phases. Open.
     - release bench, the release's arrival swept across one period in 10 ps
       steps at ss_cold and ss_hot, row release_runts, open in
       signoff/pending
   * - V2
     - If en falling cuts the stages at once, the pulse in flight is
       truncated.
     - serious
     - en falling enters the same retiming as a release and closes the gate
       at a clock low, and a delay of a few ns then cuts the stage
       currents. The stop sweep at ss_cold still finds a partial pulse at
       the release that follows an enable, and at ss_hot the release comes
       as en falls. Open.
     - stop bench, en's fall swept across one period at ss_cold and ss_hot,
       row stop_runts, open in signoff/pending
   * - V3
     - After calibration at vtune VDD/2 the loop may not reach the target
       within its vtune range.
     - moderate
     - open; belongs to the phase-locked loop
     - none yet
   * - V4
     - clk_ready is never cleared, and a count cannot see phase.
     - moderate
     - open; belongs to the phase-locked loop
     - none yet
   * - V5
     - A MOS loop-filter capacitor loses two thirds of its value at ss_cold.
     - moderate
     - open; belongs to the phase-locked loop
     - none yet
   * - W1
     - At tt and ff, 1.98 V and 105 C, code 0 at vtune VDD reached 4.688 GHz.
     - moderate
     - tank coil 2.65 nH instead of 2.7 nH
     - tuning rows of signoff/clock_source_hot.toml at tt_hot_high and
       ff_hot_high
   * - X1
     - The datasheet bounded no capacitance on iref, kept a band across
       temperature, took en falling for clk2x low, and gave 0.4 band steps.
     - minor
     - datasheet and README narrowed
     - start-up runs with 0.5 and 1 pF on iref, restart run, model tables
