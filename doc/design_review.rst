Design review
=============

The plan was reviewed before any circuit existed, and again later by reading the plan
against the specification. Each finding is a concrete case that breaks the plan. The
table gives its severity, the fix taken and the test or run that covers it. Where that
test does not exist yet, the table says so, and the case stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - At ss_cold and 1.62 V a transmission gate at 0.9 V sees about 0.72 V of gate drive
       against a threshold near 0.93 V, so input, bottom-plate, common-mode and loop 2
       sampling switches stay in weak inversion and settling and the DC row fail.
     - Blocks binding rows
     - Summing nodes at vcmi (about 0.4 V) with a PMOS-input OTA and NMOS switches there.
       PMOS and NMOS switches at vrefp and vrefn. Bootstrapped switches for the input, u1
       and the bottom-plate shorts. A floating-pair DAC with no mid-supply switch.
     - ``settling`` and ``modulator_dc`` rows at ss_cold. The settling bench prints the
       on-resistance of each switch kind. The crossing sweep outside CI has not been run.
   * - R2
     - ``.op`` and ``.ac`` leave the switched-capacitor CMFB node and the summing nodes on
       leakage alone, so the outputs sit at a rail and gain and phase margin are void.
     - Blocks binding rows
     - Gain from a clocked transient. Phase margin after a clocked transient has settled
       the CMFB node in the same deck. No figure from an operating point that ngspice
       chose. Every bench prints nothing when an OTA output is within 0.3 V of a rail.
     - ``gain`` and ``loop`` rows at every corner. Unit test of the rail guard
       (``tests/test_modulator_post.py``).
   * - R3
     - Fast-mode settling at a 60 degree margin takes 11.2 tau to 0.02 %, so the budget
       lands at 129 to 132 ns against the 122.07 ns limit, worse at ss.
     - Blocks a binding row
     - Two-pole budget at a 70 degree target, gm1 of 0.85 mS at tt, slew current taken
       at ss_cold, clock gap budgeted at ss_cold.
     - ``settling`` row at every corner.
   * - R4
     - Phase margin checked only in the integrating phase of OTA1. In the holding phase
       beta is near 1 and the load small, which leaves 25 to 50 degrees.
     - Blocks the phase-margin requirement
     - The least margin over both OTAs, both phases and both modes is the figure.
     - ``loop`` rows at every corner.
   * - R5
     - The 450-cycle run leaves 66 cycles of slack. CMFB recovery and a free-running
       decimation counter put junk samples into the window or the output past the run.
     - Blocks the DC and agreement rows
     - Start from the operating point with the supply on, check OTA currents at t = 0,
       hold rst for 32 cycles, release the decimator with rst (first complete word at
       sample 385 after the release, cycle 417), refuse a window that holds an earlier
       sample.
     - The modulator post script. Unit test that a window with an early sample fails
       (``tests/test_modulator_post.py``).
   * - R6
     - Nine long transistor runs and 28 model runs push CI past an hour on 8 cores.
     - Blocks CI
     - The DC and agreement rows share one command bench. Long rows run first. Three
       mismatch samples. Long decks save only what they read.
     - CPU time of one run and of the whole CI recorded in the README.
   * - R7
     - DAC plate parasitics make the DAC gain about 1 % higher than the input gain, which
       a model with a single gain misses.
     - Blocks the agreement row
     - The model takes separate input and DAC gains of both loops, for each sign of the
       decision, from block runs at the corner (``scripts/model_blocks.py``).
     - ``agreement`` row at every corner (the model on the ``modulator_precise`` run's own
       stimulus and start).
   * - R8
     - A pessimistic noise budget would let a planted 60 dB gain fault pass unnoticed.
     - Risk to the fault check
     - Budget from behavioural runs. Gain targets 63 dB precise and 58 dB fast. The
       model-figure fault cuts OTA1 gain below about 48 dB and is aimed at ``sndr_fast``.
     - Fault ``vbnc_short_shift`` (two of the six shift resistors of the vbnc replica,
       46.0 dB of fast-mode gain at tt), which fails ``sndr_fast`` at every corner.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - Nothing sets the common mode of the summing nodes. In phase 2 the shorted Cs bottom
       plates and the DAC plates float, so plate strays (about 12.5 fC a cycle) lift the
       summing nodes towards a stray-defined level. At power-up an empty Ci leaves them
       near the output level, where their NMOS switches barely conduct.
     - Blocks binding rows at ss_cold
     - A switched capacitor on each summing node, large against the plate strays, returns
       its common mode to vcmi every cycle in both integrators. Reset connects both
       summing nodes to vcmi.
     - Row ``summing_cm`` (the modulator_precise runs, every corner), and the offset bench's
       ``sum_cm_mv``. The steady level holds within 30 mV to 35 mV of vcmi, but a step of
       72 mV to 177 mV after the release of reset misses the 50 mV row, which stands in
       ``signoff/pending``.
   * - S2
     - A decision taken as p2 falls can reverse the DAC pair while p2d still holds it on
       the summing nodes. A full swap injects 2 Vos whenever the decision changes, a
       second harmonic near -54 dB at -6 dBFS.
     - Blocks the SNDR rows
     - The comparators are clocked by p1, which rises only after p2d has fallen, and the
       steering gates are enabled by p2d. A decision can only change with the DAC
       switches open.
     - Row ``clock_gap`` (least non-overlap gap of clockgen at every corner, at least
       2 ns).
   * - S3
     - The untrimmed DC error is never checked with transistor mismatch. A part with
       -4 mV of OTA1 offset lands near -1.2 % of full scale at +0.3 FS.
     - Blocks the DC row on real parts
     - A short integrator1 bench with fixed-seed transistor mismatch at every corner. Its
       row holds the input-referred offset within +-0.5 % of full scale, the share of the
       1 % budget left beside the DAC gain term of about -0.6 %.
     - Row ``integrator_offset`` (bench ``offset``, three samples at every corner). One
       sample gives +0.53 %, so the row stands in ``signoff/pending`` and the input pair and
       sinks must grow.

Review of the first cut
-----------------------

The first cut's circuits, benches and scripts were read for faults that the benches would
not catch, and its ``.ci/run`` was repeated on a clean clone of another 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - Each 450-cycle precise run took more than 36 CPU-minutes on the second machine (15.5
       on the first), so the runs hit their limit and CI failed there. Block benches took 3
       to 10 CPU-minutes.
     - Blocks landing
     - Parallel units of both OTAs and the bias merged into multi-finger devices. Looser
       solver tolerances were measured and rejected, because trtol=20 moved the decimated
       word by 0.32 % of full scale. The benches limit their time step only where a figure
       needs it, the loop bench uses Gear and KLU, the gain bench takes steps of about 48 mV,
       and the whole-modulator runs stop three cycles after the first complete word, each
       figure moving by less than its stated bound. The benches simulate Magic's
       extraction of integrator1 with its parallel fingers merged, which halves their run
       against Magic's finger-by-finger netlist at equal figures. Device bypass made a run
       three times slower and was rejected. Still open: a precise run takes 16 to 21
       CPU-minutes on the extracted core against the 6-minute goal, because each cycle
       costs about 300 time points in four bursts of gate transitions at its clock edges,
       the gain and loop runs exceed 2 CPU-minutes at some corners, and the whole run took
       136 CPU-minutes.
     - CPU of each bench and of the whole CI, with the CPU model, in the README.
   * - B2
     - The settling script took its final value 1 ns before p2 fell, so no figure could
       exceed about 115 ns and a response still moving passed.
     - A check that cannot fail
     - The step cycle's phase 2 is stretched to 1 us, the final value is the mean of its last
       50 ns, and a response still moving in the last quarter is refused. The corrected
       figure missed at ss and ss_cold, and OTA1's tail was raised from 8 to 12 units.
     - ``settling`` row at every corner. Unit tests with responses that settle after the
       normal phase end (``tests/test_settling_post.py``).
   * - B3
     - DAC plate strays made the DAC gain 2.1 % of reading larger than the input gain, and
       the sinks dominated the mismatch offset.
     - Blocks modulator_dc on real parts
     - Smaller precharge and steering switches and a DAC unit sized for its plate strays,
       resized from Magic's extraction (W=L=17.14). modulator_dc is 0.013 % to 0.177 % of
       full scale at the four corners and modulator_fast_dc 0.105 % at tt, on the extracted
       core. Units at three times the W/L and six times the area, and OTA1's tail at 16
       units. The row's twelve offset samples give -0.32 % to +0.06 %. Still open: ten
       seeds at tt give a sigma of 0.35 %, two of them outside +-0.5 %, and gate-by-gate
       injection shows that the low-threshold input pair gives most of it.
     - ``modulator_dc`` and ``integrator_offset`` at every corner. The spread stands in
       ``signoff/pending`` as ``offset_spread``.
   * - B4
     - OTA gain 44.0 / 36.7 dB at ss, and worse at ss MOS with low resistors, hot, at 1.62 V.
     - Blocks two binding rows
     - Units at three times the W/L, wider cascodes, cascode-bias resistors at 0.55 of their
       length, carried into the bias replicas and the start-up bench's loads.
     - ``ota_gain_precise`` and ``ota_gain_fast`` at every corner, and the gain bench at the
       crossings (``doc/crossings.md``).
   * - B5
     - The summing-node common mode stepped 72 mV to 177 mV at the release of reset.
     - Own row missed
     - The switched-capacitor CMFB runs through reset, so the outputs sit at vocm and the
       summing nodes at vcmi. A weak bleed defines the CMFB node at the operating point.
     - ``summing_cm`` at every corner.
   * - B6
     - integrator2 sampled u1 through the full-size switch, the small one was unused, and
       the sampling device conducted from u1 for about 0.5 ns at each p1d fall.
     - Eats settling margin
     - One parameterised bootstrapped switch, small in integrator2. Its ground device is
       driven a gate delay after the gate discharge, which cut the u1 dip at ss_cold from
       139 mV to 7 mV. The shield device then saw 2.11 V at ss_cold, and a cascode gated
       by the top plate now shares that drop. The widest device voltage is 1.96 V or less at
       tt, ss and ss_cold, and 2.12 V at ff from sub-nanosecond edge kicks beyond the
       rails, which stays open in ``signoff/pending``.
     - Scratch settling run at ss_cold with u1 and the device current saved (recorded in
       ``doc/failures.md``). ``bootswitch_check`` prints the stress.
   * - B7
     - Unequal coupling from the swinging DAC plates to suma and sumb adds a decision-free
       charge, 0.13 % of full scale for 3 fF, seen only after extraction.
     - Risk to modulator_dc after layout
     - suma and sumb run symmetrically about the DAC units in the capacitor array, and no
       summing-node track crosses a DAC unit.
     - Magic's extraction gives dac1p 2.39 / 2.23 fF and dac2n 1.79 / 2.01 fF to suma /
       sumb. ``integrator_offset`` runs on the extracted integrator1 at every corner.
   * - B8
     - The whole-modulator benches printed the signed DC error, and the row has only an
       upper bound, so a first complete word far below its input passed. Found while the
       crossings were closed.
     - A check that cannot fail
     - The figure is the distance of the word from the input, and the signed error is
       printed beside it.
     - ``modulator_dc`` and ``modulator_fast_dc``. Unit tests with words 3 % of full scale
       above and below their inputs (``tests/test_modulator_post.py``).

Review of the drawn core
------------------------

The landing with integrator1 drawn and extracted was reviewed by repeating its ``.ci/run``
on a clean clone, by runs of its own benches at further corners and seeds, and by reading
the as-built circuits, benches and layout script. The status column says whether a case
is fixed, was already handled, is still open (and listed in ``signoff/pending``) or was
wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 27 19 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - D1
     - Settling on the extracted integrator1 took 124.56 ns with ff transistors, high
       resistors and capacitors, 100 C and 1.62 V, against 122.07 ns, with a slack of
       -8.19 ns against p2. The constant-gm current falls as 1/(mu R^2) and the
       low-threshold pair's gm follows it near weak inversion.
     - Blocks the settling row on real parts
     - The bias core runs in weak inversion (PMOS copies W=60 L=2, 22 kOhm), so its
       current follows UT/R. Fast-mode current rises 13 % at that corner and is unchanged
       at ss transistors with low resistors and capacitors, where more current costs
       fast-mode gain (0.9 dB for every 4 %). Power in fast mode is 1.47 mW at tt, with OTA2 doubled.
     - The fifth crossing ``fast_hot_high_rc`` in ``make crossings``: 116.64 ns, so the row
       is met, but the slack is -0.27 ns (settling bench of the crossing configuration on the
       extracted integrator1). ``settling`` and ``settling_slack`` at every corner.
     - Row fixed. The slack at the fifth crossing was +0.10 ns in a single run on
       commit 796d155, with comparator 1 as the settling bench's load
   * - D2
     - The settling row compared against half a period, but charge transfer ends when p2
       opens, which is 115 ns to 119 ns wide.
     - A check weaker than the circuit needs
     - The settling bench reads the width of the normal p2 phases of the same run and
       prints ``slack_ns``, that width less the settling time.
     - Own row ``settling_slack`` (at least 0 ns, every corner) and the crossing sweep.
       Unit tests with known widths and a skipped or stretched p2.
     - Fixed
   * - D3
     - Loop 2's DAC gain was 4.3 % to 5.6 % above its input gain (Cd2 had no allowance
       for its plate strays), and loop 1's moved by 1.0 % between ff and ss, because the
       fixed wiring strays do not follow the kit's MIM corner (+-13 %).
     - Eats the SNDR rows' margin and the DC accuracy near full scale
     - Every capacitor of integrator2 and OTA2 doubled, which halves the strays' share,
       and Cd2 drawn 2.5 % small. In integrator1 the plates precharged to vrefp (the only
       ones that swing far) share the top channel tracks, the return capacitors' bottoms
       tie straight to the dummies, the DAC pads and drains are trimmed and the unit is
       redrawn at W=L=17.265 um. The model takes both loops' gains from the same
       precise-mode integrator run as the bench.
     - Own rows ``dac_ratio_loop1`` and ``dac_ratio_loop2`` (bench ``dac_ratio``, within
       +-0.5 % at every corner): loop 1 -0.37 % to +0.34 %, loop 2 -0.33 % to +0.29 % in the CI run of commit ae41372.
     - Fixed
   * - D4
     - The sinks, steered sinks and PMOS sources of OTA1 were one block a side, with
       centres 65 um, 31 um and 39 um apart, so a threshold gradient of 1 to 5 mV/mm gave
       0.03 % to 0.17 % of full scale from the sinks alone.
     - Risk to modulator_dc on real parts
     - Each matched pair split into halves placed mirror-image in its row (ABBA), the
       steered sinks and sources on fingers of half width, the tail's halves at both ends
       of the PMOS row. A grounded met4 trunk separates each return capacitor's trunk
       from the DAC plates, whose couplings (4.7 fF and 7.9 fF) added rather than
       cancelled, because dac1p and dac2p swing in opposite directions.
       Each folding node's halves are then clustered and the short devices hang from their
       row tops, which shortened the straps that the interleaving had lengthened.
     - The layout script prints each group's centroid offset (0.55 um for the quad, zero
       for the others). ``tests/test_layout.py`` fails above 1 um and on an unshielded
       return trunk.
     - Fixed
   * - D5
     - A SPEED change while running and an input beyond full scale were never simulated.
     - Risk in normal use
     - The bench ``recovery`` runs the whole modulator for 93 cycles: precise mode, SPEED
       raised while running with the clock following one precise cycle later, then 16
       cycles at 1.2 of full scale and back to +0.3 of full scale.
     - Own rows ``mode_change_recovery`` (at most 20 cycles) and ``overload_recovery``
       (at most 10 cycles after the input returns), at ss and ss_cold: 7 and 6 cycles from the mode change and 8 and 6 cycles from the overload at ss and ss_cold in the CI run of commit ae41372.
     - Fixed
   * - D6
     - Sixteen seeds at tt on the extracted core gave a sigma of 0.30 % of full scale,
       two of them outside +-0.5 %, so a real part's 3-sigma DC error could reach about
       1.1 %.
     - Risk to modulator_dc on real parts
     - One attempt was recorded: an input pair of four times the area (W=240 L=2), on the
       schematic integrator1 with 16 seeds at tt, cut the sigma from 0.349 % to 0.220 %
       but cost 6.9 ns of settling at the fifth crossing, where the slack is under 1 ns,
       so it was not taken. The rest of the spread (sinks, sources, charge injection) is
       about as large as the larger pair's share, so the 0.17 % goal needs offset
       cancellation in the first integrator.
     - ``integrator_offset``'s three seeds at every corner, and a 16-seed run at tt on the
       extracted core of the interleaved layout: mean -0.015 %, sigma 0.421 %, four seeds
       outside +-0.5 %. On the final extraction the row's third seed gives +0.52 % to
       +0.53 % at every corner.
     - Still open, listed as ``offset_spread`` and as the row ``integrator_offset``

Review of the specification built
---------------------------------

The landing with every binding row met was reviewed by repeating its ``.ci/run`` on a
clean clone, by DC inputs outside the benches' own, by a separate SNDR measure of the
model's bitstreams and by reading the circuits, benches, model, logic and open items.
Its cases E1 to E7 were taken on together with the chopped first integrator.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 27 19 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - E1
     - Sixteen seeds at tt on the extracted core gave an offset sigma of 0.421 % of full
       scale, four outside +-0.5 %, so the 1 % DC row held at 2.4 sigma and passed only
       because it is judged without mismatch.
     - Risk to modulator_dc on real parts
     - OTA1 is chopped once a cycle: NMOS switches between the summing nodes and the
       pair's gates, between the folding nodes and the NMOS cascodes, and PMOS switches
       between the sources and the PMOS cascodes, so the pair, sinks, steered sinks and
       sources all sit inside. The chop phase is a divider in the clock generator,
       held low by rst and toggled as p1d falls, inside the non-overlap gap. The model
       carries the offset as a residual and a part that alternates with the chopper.
       The choppers are drawn in the core, each pair mirror-image about the OTA's axis.
     - ``integrator_offset`` (three seeds at tt) and ``integrator_offset_corners``;
       ``chop_after_p1`` and ``chop_before_p2``; ``signoff/integrator1.toml``; the
       offset run at tt in the README (12 of 16 seeds finished: sigma 0.012 %)
     - Fixed
   * - E2
     - The model's noise deck was a hand copy of the integrators with stale sizes, never
       the extracted integrator1. The OTA-noise factor left out the return capacitor,
       and the kT/C window of 0.5x to 2x could not catch a capacitor half its size.
     - Makes a figure untrue
     - The noise deck instantiates integrator1 and integrator2 from the netlist that
       signoff supplies, with the phase nodes held static in each phase. The return
       capacitor is counted. Each sampling network is held within +-20 % of a lone kit
       switch on a kit capacitor in the same deck. The chopped OTA is taken at its
       density around fs/2 and marked as an estimate.
     - The model bench at every corner; ``tests/test_model_blocks.py``
     - Fixed; ``noise_budget`` still open
   * - E3
     - Settling slack -0.27 ns at the fifth crossing, with a slow tail of unknown cause
       at ff and 100 C, and the choppers add resistance and capacitance in the loop.
     - Risk to settling on real parts
     - The tail is a straight drift of 31 V/s to 34 V/s (off-switch leakage, 3.9 uV over
       a phase 2), not a decaying response. The settling script judges the step against
       a line fitted through the last half of the stretched phase and refuses a drift
       that slows or exceeds a quarter of the tolerance. The source chopper was widened
       for the fast-mode gain at slow transistors with low resistors.
     - ``settling`` and ``settling_slack`` at every corner; the crossing settling run
     - Met at the fifth crossing in a single run on commit 796d155 (116.17 ns, slack
       +0.10 ns)
   * - E4
     - The datasheet told the firmware to discard three words after an event, but a
       disturbance of 2 or more cycles touches up to four.
     - Breaks the product's use
     - The decimator bench flips 1, 2 and 8 cycles of c1 and c2 at each of the 128
       alignments and fails unless the most words changed equals ceil((L + 383) / 128).
       The datasheet now says to discard through the third word completed after the
       last disturbed cycle, four words at most.
     - ``decimator`` bench and its row ``decimator_events``: 3, 4 and 4 words for L = 1,
       2 and 8
     - Fixed
   * - E5
     - The datasheet's plot captions came from earlier runs than its table.
     - Makes figures untrue
     - The plots were made again from the chopped core, and each caption names the run
       that made it.
     - ``make plots`` on commit 742bba9
     - Fixed
   * - E6
     - The clean-clone ``.ci/run`` took 238.6 CPU-minutes on a loaded review machine.
     - Blocks landing on a 2-core machine
     - Mismatch-sample model runs skip the fast-mode block runs and records, long model
       records run in Verilator, the precise bench's model part runs precise mode only,
       the offset spread is judged at tt with the other corners run without mismatch,
       and the whole-modulator runs hold reset for 20 cycles with a check that the
       common modes have settled. integrator1's own settling run is kept at tt. trtol=20
       on the precise deck was tried and rejected (0.07 % of full scale at ss).
     - The README's run-time table
     - Not met: the clean-clone ``.ci/run`` of commit 038dc63 took 511.7 CPU-minutes on
       this machine, whose CPU varied from run to run; see ``run_time``
   * - E7
     - Each SNDR figure carried about 0.8 dB of scatter from its single 65536-sample
       record and noise seed.
     - A figure less certain than its margin
     - Every SNDR, THD and dynamic-range figure is taken on a 262144-sample record with
       fixed seeds, and the figure of each 65536-sample quarter and their range are
       printed beside it. Eight seeds at tt then spread by 0.21 dB (standard deviation).
     - The model bench
     - Fixed
   * - E8
     - The README and datasheet called sndr_precise, sndr_fast and THD met from a model
       that leaves out two circuit terms, and gave the overload recovery as 6 cycles.
     - Makes figures untrue
     - Both claims withdrawn, and the recovery stated as run: 7 cycles at ss_cold.
     - The README and datasheet
     - Fixed
   * - E9
     - Loop 1 gained 0.2 % a cycle: comparator 1's reset kick was on the summing nodes
       at the chop edge, and the model's deck had no comparators.
     - Blocks the SNDR rows
     - Comparator 1 resets on a strobe into phase 2, and the model fits the gain.
     - ``cycle_gain_loop1``, ``strobe_after_chop``
     - Fixed
   * - E10
     - bottoma and bottomb coupled 5.19 fF apart to the two decisions' DAC plates, so
       loop 1's DAC charge followed the input.
     - Blocks the SNDR rows
     - Bottom-plate tracks moved between the a and b groups, grounded trunks in the gaps.
     - ``input_decision_loop1``, ``tests/test_dac_couplings.py``
     - Fixed
