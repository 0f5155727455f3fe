# Design failures

Each entry gives what failed, its cause and the fix. Entries that are still open say so. Every figure here comes from a schematic netlist: single-bench `signoff sim` runs at the corner named, scratch ngspice decks with the kit's models where an entry says so, or the `.ci/run` whose results the README lists.

## Whole modulator

- The first fast-mode run of the whole modulator printed no figure, because the rail guard saw u1p at 0.18 V just after the release of reset. Reset held the CMFB node at vbn, so the output common mode was left to the current mismatch of the OTA and sat at 0.39 V, and the reset ties to vocm pulled the bias ladder's vocm down to 0.39 V and vcmi to 0.17 V. Fixed by tying the CMFB node to the shorted outputs during reset, which closes a continuous common-mode loop and keeps the outputs in range.
- Letting the switched-capacitor CMFB run through reset, with the CMFB node set by an initial condition and the outputs tied weakly to vocm, was tried as an alternative. The operating point put the outputs at 1.63 V and pulled vocm up with them, and the common mode had only come back to 1.16 V when reset ended. Rejected.
- The decimated value is about 2.1 % of reading smaller than the input in both modes (-0.63 % of full scale at +0.3 of full scale in precise mode at tt). The plates of the DAC capacitors swing between a reference and a summing node, so the junctions of their switches and their wiring (about 26 fF a plate) deliver charge on top of Cd, which makes the DAC gain larger than the input gain. The row is met at tt. Open: smaller DAC switches and plate wiring, or a DAC unit sized for the parasitic.
- The DC figure of both whole-modulator benches was the signed error, and the row has only an upper bound, so a first complete word 3 % of full scale below its input would have passed. The figure is now the distance from the input, and the signed error is printed beside it (`signed_error_pct_fs`). A unit test with words 3 % above and below their inputs covers it.
- The planted start-up fault was first not counted as caught. The start-up post script refused a run whose bias core never started, and signoff takes a refused run as an error rather than a miss. The script now reports such a run as the record length (40 us), a lower bound that fails the 20 us row.
- A 450-cycle fast-mode run took 20 minutes of CPU with ngspice's default sparse solver. KLU cut a 40-cycle run from 110 s to 78 s with the same supply current to 0.1 %, so the modulator decks use it.

## Run time

- The whole-modulator decks checked OTA1's headroom at t = 0 by the extracted net names (xamp_tail), so a `--schematic` run ended in ngspice's "RHS invalid" and signoff voided it. The decks now write the operating point to a file, and the post script finds either naming and refuses a missing, doubly named or garbled file. The recovery deck still names the extracted nets, so it runs on the extraction only.
- Reset held for 32 of 420 cycles. 20 cycles leave the common modes moving by at most 1.74 mV a cycle in fast mode at tt (schematic) against 5 mV to 75 mV a cycle over the first eight cycles, so the runs now hold 20 of 408 cycles, and the post script refuses a run whose output or summing-node common mode moves by more than 3 mV in a cycle over the last three cycles of reset. A fast run at tt on the same circuits took 2382 CPU-s against 2632 CPU-s with the longer hold, under load, and its word moved by 0.0006 % of full scale.

- A 450-cycle precise-mode run at tt took 714 s of analysis time at one thread (133,018 accepted and 55,263 rejected time points, about 4.5 iterations each, 72 % of the time in device evaluation). About 92 % of the points fall in the first 8 ns after each clock edge, where the clock phases, the comparators and the switches move, so the step limit (tstep 61 ns) sets few of them. These solver changes were tried on scratch copies of the deck at tt and rejected:
  1. trtol=20 halved the run (390 s) but moved the first complete word from 0.29372 to 0.29056 of full scale (-0.32 % of full scale), far beyond the 0.02 % allowed for a solver change. The loop-1 part of the word moved, so the looser truncation control leaks charge in the integrators.
  2. reltol=2e-3 with trtol=20, trtol=40 and chgtol=1e-13 each changed c1 decisions within the first 27 cycles after the release of reset.
  3. itl4=30, newtrunc and a step limit of 244 ns left the point count and the run time unchanged (the rejected points fail the truncation test, not convergence).
- A run with trtol=3.5 (about half the default) gave 0.29369 of full scale, 0.003 % of full scale from the default, so the default tolerances are converged and stay. The run time can only come down with fewer devices.
- Device bypass (`.options bypass=1`) was tried on a 60-cycle precise run at tt with the extracted integrator1. It had used 399 s of CPU without finishing when it was stopped, against 114 s for the same run without bypass, so it was rejected.
- The same 60-cycle run, read point by point over cycles 40 to 59, takes 294 accepted time points a cycle, and the whole run rejected 0.41 points for each one accepted. 198 of them fall in four bursts of 1 ns to 3 ns: clk rising (p2 and p2d falling), p1 rising with both comparators deciding, clk falling (p1 and p1d falling), and p2 rising with the DAC steering. Each burst is a chain of about ten gate transitions that follow one another through the clock generator's delays, NOR gates and drivers. Removing a few gates cannot cut the run by the factor of three to four that the 6-minute goal needs, so the goal stays open in `signoff/pending`.

- The bench runs were cut without changing the circuits, each change kept only where every figure moved by less than 0.3 dB, 0.5 degree, 1 ns or 0.02 % of full scale (single `signoff sim` runs at tt and at the slowest corner, schematic):
  1. The gain bench rests 8 cycles instead of 24 and climbs in 36 steps of about 48 mV instead of 68 of 25 mV, with the step limit only during the readings. Steps of 50 mV left only three points in some 0.1 V windows, because the integrator gain is slightly above 0.5. Letting accuracy alone set the step in the climb moved the fast gain by 0.28 dB and was rejected. 172 s to 196 s a run, down from 299 s to 494 s.
  2. The loop bench's transient took ten Newton iterations a point with trapezoidal integration. With Gear and KLU, and 12 CMFB cycles instead of 24, it takes 128 s to 172 s (617 s at ff before), and the margins moved by under 0.08 degree.
  3. The settling bench limits its step to 0.1 ns only across the step's window, and the final level is a time average, because a mean over unevenly spaced points is biased. A 0.5 ns limit everywhere moved the figure by 2.8 ns and was rejected. 43 s to 52 s, down from 201 s to 230 s.
  4. The offset bench lets accuracy alone set its step and uses KLU: 73 s to 173 s a sample under load. Skipping 8 cycles instead of 16 raised sum_cm from 23.5 mV to 28.0 mV and was rejected.
  5. The whole-modulator runs stop three cycles after the first complete word (420 cycles). A smooth clock in place of the pulse source took more iterations, so the source's breakpoints are not the cost. The precise word stayed bit-identical, and the run is only about 8 % shorter, because each cycle costs about 300 time points in its clock edges.
- Magic extracts every finger of a multi-finger transistor as a device of its own (236 transistors for integrator1 against 97 in the schematic), which doubled the gain bench's run (484 s against 237 s at tt). The benches simulate Magic's extraction with the parallel fingers merged back into multi-finger devices (`scripts/merge_parallel.py`, every capacitor kept). At tt the gain bench gave 67.4491 / 63.6599 dB on Magic's netlist and 67.4494 / 63.6601 dB on the merged one.

- trtol=20 was tried again on the chopped design, with the chop divider's latches held by their wire loads. At tt on the extracted integrator1 it moved the first word by only 0.0013 % of full scale (0.0603 % against 0.0590 % from the input) and took 25.5 CPU-minutes against 45.8 (signoff sim of each, different loads). At ss it moved the word from 0.3014 to 0.300715 of full scale, -0.069 % of full scale, beyond the 0.02 % allowed for a solver change, and the agreement with the model from 0.022 % to 0.047 %. In the recovery bench at ss it changed the overload recovery from 5 to 8 cycles (limit 10), and in the model's integrator decks it moved the fitted offsets by up to 40 uV and the fast slew fit by 50 % to 90 %. The fast-mode run gained little (24.8 CPU-minutes against more than 27.8 at the same time). The default tolerances stay in every deck.
- In the clean-clone CI run of commit 742bba9, the first with OTA1 chopped, each precise run had used more than 43 CPU-minutes without finishing, against 15 to 21 before, with about ten simulations sharing 8 cores. The chopper and its divider add about 40 devices, and the chop edge adds a burst of transitions in the gap before phase 2, but neither explains a factor of two alone. Measured since, on 60-cycle precise runs at tt with one thread each (ngspice alone, the machine partly loaded): the extracted, chopped core took 397 CPU-s with the chopper switching and 415 CPU-s with it held still, so the chop edges cost nothing; the chopped schematic took 328 CPU-s against 286 CPU-s for the unchopped schematic of commit ae41372 (1.15 times), and the extraction adds about 1.2 times more. A second 60 cycles cost as much as the first, so reset and start-up are not the cost. The unchopped deck of commit ae41372, extrapolated from 120 cycles, would take about twice the CPU that its own CI run printed, and a clockgen_timing run took 39 s and 71 s a few minutes apart with the machine far from full, so CPU-seconds on this machine may not be comparable across days.

## OTA and integrators

- The untrimmed offset of integrator1 with transistor mismatch first missed the +-0.5 % share in one of three signoff mismatch samples (offset bench). The run without mismatch gives -0.0002 % of full scale at tt, so the miss is the random part. After these attempts the row holds on its three seeds, but its spread is still too wide:
  1. First cut (unit sinks W=4 L=1, sources W=10 L=1): +0.51 % to +0.53 % in one sample at every corner.
  2. Units at W=24 L=2 (NMOS) and W=60 L=2 (PMOS), three times the first cut's W/L and six times its area: -0.546 % to -0.283 % at tt, sigma 0.14 %.
  3. The same units with the tail raised to 12 units and the bias sinks to 6 units a side: -0.508 % to -0.210 % at tt, sigma 0.16 %.
  4. On the extracted integrator1 with the tail at 16 units, the row's three seeds give -0.34 % to +0.08 % at the four corners and at the crossings. Ten seeds at tt give a sigma of 0.35 % with two of ten outside +-0.5 % (-0.70 % and -0.56 %), and Magic's finger-by-finger netlist gives 0.37 % with two of ten outside, so merging the fingers does not narrow the spread. Ten seeds on the schematic gave 0.17 %, which ten samples cannot tell apart from a low draw.
  A 1 mV source in series with one gate of the extracted OTA moves the figure by 0.25 % of full scale for the input pair, 0.51 % for a sink and 0.20 % for a source (the schematic's pair gives 0.24 %). With the kit's threshold mismatch (10.9 mV um for the low-threshold PMOS, 3.4 mV um for the NMOS, 5.9 mV um for the PMOS) this predicts 0.36 % from the pair, 0.11 % from the sinks and 0.07 % from the sources, and about 0.14 % from the CMFB's steered sinks, whose share is scaled from the sink's by their transconductance and was not injected. That is 0.41 % in all. A standard-threshold pair would take the pair's share to 0.19 % (0.27 % in all; ten schematic seeds gave 0.25 %), still above the 0.17 % that +-0.5 % at three sigma needs. Open: the pair needs about four times its area, which costs settling through its gate capacitance, or the first integrator needs offset cancellation.
- The summing-node common mode of integrator1 rose to 72 mV to 177 mV above vcmi after the release of reset, because reset held the outputs at the level of the CMFB diode loop (0.67 V) and not at vocm, and the CMFB then moved them through Ci. Fixed by letting the switched-capacitor CMFB run through reset. A weak low-threshold PMOS bleed, in series with the reset gate, gives the CMFB node its DC path at the operating point. The shift is now 32 mV to 34 mV at tt and ff, the steady level that the plate strays leave.
- A first bleed of pfet_01v8 W=0.42 L=4 with its body on vdd leaked about 1 pA, no more than the junctions, and the operating point put the outputs at 0.05 V. The bleed is now a low-threshold device with its well on its source, which leaks 1 pA to 3 nA over the corners.
- The DAC gain was 2.12 % of reading above the input gain (-0.64 % of full scale at +0.3 FS, tt), from about 26 fF of switch junctions and wiring on each DAC plate. Halving the precharge and steering switches cut it to 1.66 %, and a DAC unit of W=L=17.38 (Cs/4 less half the plate stray) brought it to -0.03 % in a scratch run at tt. The whole modulator then gave -0.003 % of full scale at tt. The extracted strays have not replaced the estimate yet.
- On the extracted integrator1 the whole modulator gave -0.65 % of full scale at tt (-0.53 % to -0.78 % over the corners) in precise mode and +0.96 % in fast mode, against -0.003 % on the schematic (CI run of commit 0f77e08). Magic's extraction puts about 34 fF between the plates of each DAC unit and 67 fF to 75 fF on each DAC plate, against the 21 fF plate estimate for which the DAC unit was sized, so the DAC gain is again above the input gain. The rows are met, but the DAC unit must be resized from the extracted strays and the input capacitors' own 113 fF of plate-to-plate fringe taken into the ratio. The DAC units are now W=L=17.14, sized for the extracted plate strays (Cs/4 less 2.6 % of the DAC charge at tt). On the extracted core the whole modulator then gave -0.013 %, +0.126 %, -0.177 % and +0.134 % of full scale in precise mode at tt, ss, ff and ss_cold and +0.105 % in fast mode at tt (CI run of commit 56770ae).
- The extracted integrator1 first settled in 133.0 ns at ss and 143.1 ns at ss_cold, with 477 fF on suma and 521 fF on outp. The summing-node and output trunks were separated and the array nets collected under the array, and OTA1's tail went to 16 units with 6-unit output branches. The extracted settling was then 98.3 ns at ss and 98.2 ns at ss_cold (CI run of commit 0f77e08). With 6-unit branches the fast-mode gain at ss transistors with low resistors and capacitors, 100 C and 1.62 V fell below 54 dB, so the output branches went back to 5 units (63.95 / 53.83 dB there on a scratch copy of the layout before the DAC resize, 64.32 / 54.69 dB in the crossing sweep of commit e31828c). The extracted settling is now 98.5 ns at ss and 100.9 ns at ss_cold (CI run of commit 56770ae).
- Separating the summing-node tracks from each other left the sumb straps running longer beside the DAC straps, so dac1p and dac2n coupled 0.54 fF and 0.57 fF more to one summing node. Every summing-node strap now rises to the higher of the two summing tracks, which balances them within 0.22 fF.
- Down trunks at 1 um pitch coupled returna to sumb with 7.8 fF. Other nets now keep 3 um from the summing, output and DAC nets, and partner trunks 4 um from each other.
- The DAC charge of loop 1 followed the input on the drawn core. In phase 2 the shorted bottom plates of Cs move by -x/2 and +x/2, while each DAC plate sits on the summing node that the decision picks, so only a coupling that a bottom plate has alike to both decisions' plates cancels. Magic's extraction held 2.24 fF from bottoma to dac2n and 2.93 fF from bottomb to dac1n, against 0.15 fF to 0.74 fF for the other six pairs, a difference of 5.19 fF between the two bottom plates (`scripts/dac_couplings.py`). bottomb's track under the array lay two tracks from dac1n's, and bottoma's trunk in the array gap faced dac2n's across it. The model bench fits an input-times-decision term of +499 ppm at tt and +575 ppm at ff on that drawing, and the model gives THD -72.1 dB and -70.9 dB (single `signoff sim` runs of the model bench, extracted integrator1). The bottom plates now take the middle of the tracks between the a and b groups under the array, their former tracks stay empty, and a grounded met3 trunk closes each array gap side whose bottom plates face DAC plate trunks. The difference is 0.04 fF, and a unit test holds it under 0.5 fF on the extraction.
- Beside their own top plates the bottom plates add about 10 fF to each Cs, which raised loop 1's input gain by 0.4 % and moved dac_ratio_loop1 to -0.36 % (tt), -0.59 % (ss), +0.07 % (ff) and -0.62 % (ss_cold). The DAC unit was redrawn at W=L=17.29 um, which gives -0.12 %, -0.32 %, +0.36 % and -0.34 % (dac_ratio bench on the extracted integrator1).
- The first fits of the term took four, then eight cycles whose products of input and decision lined up with other parts of the extraction's steps: the chopper state, whose alternating offset the idle cycles right after reset mis-measure, and the product of chopper state and decision, a charge of 19 uV to 54 uV a cycle on the extraction (a fit over every cycle after the idle ones) against 1 uV on the schematic. They gave -193 ppm to +175 ppm on the mended drawing and moved with the mismatch sample. The cross cycles now run the four combinations twice, in two orders two idle cycles apart, so that their products of input and decision are orthogonal to the input, the decision, the output and its square, the chopper state and its products with the decision, the input and the output (a unit test checks the planned levels). The mended drawing then gives +29 ppm (ss) to +72 ppm (ff, a mismatch sample), and the first drawing +499 ppm (tt) and +575 ppm (ff), with sndr_precise 71.6 dB and 70.6 dB and sndr_fast 70.9 dB and 70.4 dB (single `signoff sim` runs of the model bench). The product of chopper state and decision is left out of the model and listed as `chop_decision`.
- MIM units placed inside a transistor row had their pins above the first channel track, which left met1 slivers that failed DRC. The units were moved 3 um lower.
- The bootstrapped switch grounded its boost capacitor while the gate was still high at each p1d fall, so about 26 fC flowed from u1 through the sampling device (u1p dipped 125 mV and u1n 139 mV at ss_cold, scratch settling run). An inverter from clk now drives the ground device a gate delay later, which cuts the dip to 7 mV. The shield device then saw 2.11 V at ss_cold (bootswitch_check), above the 1.98 V rating, where it saw 2.00 V before. The delayed ground lets the discharge start while the gate and top plate are still boosted (2.81 V and 2.84 V 0.1 ns after p1d's half point at ss_cold), and the pull-down's middle node was already at 0.70 V. Fixed by a cascode device gated by the top plate above the shield, which shares the drop (the stack sees at most 1.48 V), with the shield and cascode at 1 um, the discharge at 1.5 um, the ground device at 2 um and Xtop at W=0.5 L=0.4. A low-threshold shield alone gave 2.0 V to 2.09 V, and cascode and shield at 2 um cost gate drive and turn-off time, so both were rejected. bootswitch_check now prints the widest voltage across any two terminals of any switch device (device_max_v): 1.963 V at tt, 1.888 V at ss, 1.830 V at ss_cold and 2.119 V at ff, schematic, single runs. At ff the excess comes from sub-nanosecond edge kicks beyond the rails at the 1.98 V supply (late undershoots to -0.14 V when the bottom plate falls, and the clock generator's own p1db reaches 1.993 V), so it stays open.
- The check over every device also found the hold instance's main device at 2.22 V gate to output at turn-on (tt), from the 0.9 V step of the shared bottom plates through 100 ohm into 2.5 pF. The weaker Xtop (W=0.5 L=0.4) brings it to 1.96 V at tt, 1.83 V at ss_cold and 2.02 V at ff (open with the edge kicks above). The gate now reaches input + 1 V 1.78 ns after p1d rises at ss_cold (0.46 ns before), and settling moved from 119.9 ns to 120.1 ns there.
- With the final value taken from a phase 2 stretched to 1 us, settling gave 131.7 ns at ss and 140.9 ns at ss_cold against 122.07 ns. The old measure, which took its final value 1 ns before the end of a normal phase 2, could not read much above 115 ns and passed a response still moving. The linear settling time constant was 11.6 ns at ss. The tail of OTA1 went from 8 to 12 units (sinks from 4 to 6 on vbn), which gave 110.7 ns at ss and 119.9 ns at ss_cold.
- The first open-loop check gave 20 dB. The scratch deck held p1b low, so the CMFB transmission gates tied both outputs to vocm. Every complement is now driven opposite to its phase.
- A W=20 L=0.5 input pair gave 60 dB at tt and 55.7 dB at ss in fast mode. Its output conductance and the sinks load the folding node. The pair is now W=120 L=1 (0.86 mS at 80 uA).
- The gain at ss (100 C, 1.62 V) falls to 44.0 dB in precise mode and 36.7 dB in fast mode at +-0.7 V, against 68 dB and 63 dB at the centre of the range. At +-0.7 V an operating-point listing shows the NMOS cascode of the low output with 0.076 V and the PMOS cascode of the high output with 0.079 V, both in triode. At ss the bias leaves 0.39 V across the unit sinks and sources instead of 0.30 V, and in fast mode the units themselves need 0.23 V (NMOS) and 0.26 V (PMOS) of the 0.46 V left on each side. Fixed after these attempts:
  1. Cascode current densities from one to three times the unit density, and low- and high-threshold cascodes. The edge did not move.
  2. Every unit device doubled in width at the same current (NMOS W=8 L=1, PMOS W=20 L=1, cascodes likewise) in both OTAs and the bias replicas, with the vbnc and vbpc resistors cut to 0.7 of their length. In a copy of the tree the gain bench gave 67.4 / 63.1 dB at tt, 62.6 / 54.6 at ss, 68.6 / 64.8 at ff and 66.3 / 62.6 at ss_cold (precise / fast), the loop bench 79.9 degrees or more and the settling bench 112.8 ns or less at every corner. It was not adopted yet, because it redefines the unit devices on vbp and vbn, so the start-up bench's probe and loads must follow, and the whole-modulator and offset rows have not been run on it.
  3. The unit definitions kept, the vbnc and vbpc resistors halved, and the OTA making its own half-density gate voltages from the shared bias (2 Iu more in each OTA). The gain bench gave 66.9 / 61.8 dB at tt, 64.0 / 55.9 at ss, 67.7 / 62.9 at ff and 65.7 / 61.3 at ss_cold in a copy of the tree. The loop, settling and start-up benches have not been run on it, and ota2 was not changed.
  4. Adopted: every unit at three times the first cut's W/L (W=60 L=2 PMOS, W=24 L=2 NMOS), merged into multi-finger devices, cascodes W=12 and W=30 a unit at L=0.5, and the vbnc and vbpc resistors at 0.55 of their length. The gain bench gave 67.9 / 64.8 dB at tt, 65.7 / 60.5 at ss and 64.6 / 56.0 at ss MOS with low resistors and capacitors at 100 C and 1.62 V (precise / fast), the worst crossing, where the constant-gm current is 1.5 times its tt value. Doubling the widths alone with the resistors at 0.6 left an estimate of 52.7 dB fast there.
- With the CMFB node tied to vbn in reset, the output common mode ran to 0.34 V at ss and 1.59 V at tt. The gate voltage that balances the OTA differs from vbn by 2 mV to 20 mV over the corners, and nothing else restores the output common mode. Fixed by the continuous loop described above.
- The CMFB took more than 20 cycles to recover after reset with 50 fF switched capacitors against 200 fF sense capacitors. The switched capacitors are now 100 fF, and the block benches wait 24 cycles after reset before they measure.
- Trapezoidal integration put about 10 uA of false current through open bootstrapped switches. The benches use Gear integration.
- The first settling deck stepped one cycle late, because the first cycle after the release already integrates. The input is now set before phase 1 of that cycle.
- The return capacitors' trunks ran beside DAC plate trunks in the array gaps, returna beside dac1p (4.7 fF) and returnb beside dac2p (7.9 fF). Those plates swing in opposite directions, so the two couplings added rather than cancelled, about 0.5 % of full scale by a static charge estimate. A grounded met4 trunk now separates any return trunk from a DAC plate trunk (0.7 fF and 0.6 fF left at unit level, mirrored between the sides), and with the interleaved OTA1 in place the shield moved the offset without mismatch at tt from +0.135 % to -0.016 % of full scale (offset deck run by hand with mismatch off, extracted integrator1). A unit test fails on an unshielded return trunk.
- The sinks, steered sinks and PMOS sources of OTA1 were drawn as one block a side, with centres 65 um, 31 um and 39 um apart. Each matched pair is now split into halves placed mirror-image in its row (ABBA), and the steered sinks (nf=6) and sources (nf=10) take fingers of half width to allow it. The layout script prints each group's centroid offset, 0.55 um for the input quad and zero for the others, and a unit test fails above 1 um.

- Settling at ff transistors with high resistors and capacitors, 100 C and 1.62 V (the fifth crossing) took 124.56 ns against 122.07 ns. The constant-gm current falls as 1/(mu R^2) and the low-threshold pair's gm follows it near weak inversion. Raising the core current 15 % (118.97 ns) or adding a fifth fast-mode slice (114.69 ns) cut the fast-mode gain at ss transistors with low resistors and capacitors to 52.35 dB and 51.86 dB against 54 dB, because that corner already carries the most current. The bias core now runs in weak inversion (PMOS copies W=60 L=2, 22 kOhm), so its current follows UT/R: 115.59 ns and 54.63 dB there (settling bench of the crossing configuration, extracted integrator1 of that time).
- The interleaved OTA1 took the same crossing back to 125.41 ns and fast and hot at 1.62 V from 105.6 ns to 116.2 ns, while tt barely moved. Removing every extracted capacitance on the folding nodes from the netlist moved the figure by only 0.2 ns. Splicing capacitance subsets from a layout with shorter straps showed that the couplings on the CMFB node and on the clocks cost most of it, and hanging the short devices from their row tops gave 116.64 ns. p2 is 116.37 ns wide there, so the slack is -0.27 ns and stays open. The slow part of the tail (about 0.006 % to 0.009 % of the step at 200 ns, decaying over about 0.5 us) also appears on the schematic at ff and 100 C, and its cause has not been found.
- An input pair of four times the area (W=240 L=2 a side) cut the offset sigma over 16 seeds at tt from 0.349 % to 0.220 % of full scale on the schematic integrator1, but cost 6.9 ns of settling at the fifth crossing, so it was not taken. Open, listed as `offset_spread`.
- After the last layout changes the third fixed seed of the offset row gives +0.52 % to +0.53 % of full scale at every corner. Magic numbers the devices differently after each layout change, so the fixed seeds land on different devices, and the spread itself is the cause. Open, listed against the row.

## Chopped first integrator

- With the first chopper sizes (folding-node switches W=10, source switches W=20), the fast-mode gain at slow transistors with low resistors and capacitors, 100 C and 1.62 V fell to 51.96 dB against 54 dB (gain bench of the crossing configuration, schematic), from 55.35 dB before chopping (extracted). The source chopper's drop comes straight off the PMOS sources' headroom. Doubling both choppers gave 53.63 dB, four times the folding switches 53.77 dB and four times the source switches 54.19 dB. The source switches are now W=120 in four fingers and the folding switches W=24 in two, which gives 54.42 dB there.
- The first chop phase toggled on the falling clock edge, which put its edge within 60 ps of p1's fall at tt, ff and ss_cold (clockgen_timing), so OTA1's output stepped by its chopped offset while loop 2 was still sampling u1. The divider is now clocked from p1d's driver input, and its edges lie 1.1 ns to 2.3 ns after p1 falls and 2.7 ns to 5.8 ns before p2 rises at the four corners. The own rows chop_after_p1 and chop_before_p2 hold them there.
- The slow tail of the settling step at ff and 100 C was a straight drift, not a decaying response. On the schematic at the fifth crossing the output moved by 3.0 uV to 3.3 uV every 100 ns from 300 ns to 990 ns into the stretched phase, with a slope that grew slightly (30.5 V/s in the third quarter, 32.2 V/s in the last), which is off-switch leakage of about 160 pA into Ci. Over a normal phase 2 it moves the output by 3.7 uV, 4 % of the 0.02 % tolerance. The settling script took the final level as the average of the last 50 ns of the stretched phase, so the drift shifted the level that the step was judged against. It now fits a straight line through the last half of the stretched phase and judges the step against that line. It refuses a drift worth more than a quarter of the tolerance over a phase 2, and a drift that slows by more than 10 % between the third and last quarters, because that is a decaying tail. The fifth crossing's schematic figure moved from 86.13 ns to 83.34 ns.

- The chop divider toggled twice at one clock edge in the model's precise integrator deck at tt, and skipped toggles in a fast-mode deck. Two causes were found. First, its master and slave were clocked by oned and oned_b, and oned lags oned_b by an inverter that drives p1d's driver, so at each edge both transmission gates conducted for a moment. Both latches are now open only in windows apart by the short delay at both ends: the master while one and onelate are both high, the slave while oned is low. Second, the new divider still gave 123 chop edges for 122 falls of p1 in a lone clock generator at 4.096 MHz with the model decks' free time step. In the first step after a clock edge's breakpoint, which followed a 38 ns step, ngspice accepted a solution in which the master, the slave and the chop state had all flipped, 0.5 ns before p1 moved. That is a wrong Newton solution of the bistable loops, which the step's error check does not see there. A 2 fF wire load on each latch node removed it in that run, at ff and ss_cold, with trtol=20, and in the fast integrator deck that had shown it. So did a 20 ns largest step, but that step limit also limited the fine window of the integrator deck, whose settling fit then refused. The clockgen_timing bench now counts chop edges against p1's falls (own row chop_edges).
- The first drawing of the chopped integrator1 gave +0.24 % of full scale of offset without mismatch at tt against -0.003 % on the schematic (offset bench on copies of the extracted netlist). sumb's track under the array lay beside p1 and took 4 fF more of it than suma's. p1 falls just before the chop edge, and the kick still left on the pair's gates moves to the other summing node at each edge, which adds up to about 0.047 % of full scale per fF of imbalance. vcmi now lies between sumb and the clocks, which brought the offset to +0.04 %. A later chop edge would make the residual less sensitive to such coupling.

## Bias

- A start-up pull-up of W=0.42 L=20 stopped ngspice at ss with a BSIM4 fatal error (negative Pclm in that bin). Two W=0.42 L=10 devices in series replace it.
- A half-size vbp diode (W=5) gave a unit PMOS current 15 % below the unit NMOS current at tt, because the kit's bins make W=5 stronger per micron than W=10. The diode now stays in the unit's bin (W=7 fed with 0.7 Iu), which brings the units within 5 % of each other at every corner.
- Plain diode references sat at 0.7 V or more of Vds while the OTA's units sit at 0.3 V, so channel-length modulation moved the mirrored current by several percent. The vbn and vbp diodes are now cascoded by vbnc and vbpc.
- The first cascode-bias legs took their current from a quarter-size PMOS on vbp, whose bin made it 20 % to 50 % strong, so the units' drains sat 0.36 V to 0.45 V from the rail instead of 0.3 V. The legs now use copies of the core slices, steered so that the resistor current is the same in both modes.
- In a fast-mode run of the whole modulator, vbnc jumped by up to 90 mV at the clock edges through the cascode gates. 2 pF of MIM decoupling on vbnc and vbpc brought the steps under 10 mV.
- The phase-margin deck first computed its loop gains in a `foreach` loop, where the `alter` lines of the current injection had no effect and no error was printed. The control lines are now written out for each case by the deck's generator, and a single-case deck confirmed the low-frequency loop gain of about 700.
- Holding the CMFB node at its settled voltage during the AC run left the output common mode at the mercy of microvolts on that node. The deck holds the settled offset between the output common mode and the CMFB node instead, and the outputs stay within 20 mV of vocm.

## Clocks, switches and comparator

- The clock generator's scratch bench stopped with "timestep too small" at ss_cold, because the clock source drove only a small gate (a sub-picosecond time constant). The bench clock net carries a 20 fF wire load and the bench uses Gear integration.
- The first clock driver put the complement in phase with the true output. The complement path now has three inversions and the true path two.
- At ff the first decision after the operating point went the wrong way for +1 mV, because the latch's internal nodes start from a DC point that no clock has set. The comparator bench takes a first decision under rst as a warm-up and times only the later ones. In the modulator the first decisions fall inside reset.
- Driven by the real clock generator, the bootstrapped switch's shield device saw 2.03 V at turn-off at ss_cold. The bottom-plate pull-down is now 4 um wide, so the top plate drops first, and the gate pull-down is 1 um. The peak is 1.98 V or less at every corner.

- bootswitch_check gives 2.119 V across the delayed ground driver's output and the supply at ff, because the clock edge kicks that node 0.14 V below ground through its gate-drain capacitance. 20 fF of MIM from that node to ground, tried on a scratch copy, removed the kick and left 2.065 V (the small switch's cascode against the gate node) and 2.040 V (the gate node kicked below ground at turn-off). It was not taken, because the switch is drawn inside integrator1 and the row would still be missed. Open, listed against the row.
- Loop 1 gained about 0.2 % a cycle on its own output with the chopper running, so 0.2 % of its quantization error reached y unshaped. The model's integrator deck loaded the outputs with MIM capacitors in place of the comparators and read a per-cycle gain of 0.9997, the OTA's leak alone, and the model met sndr_precise at 80 dB. With the comparators as loads, clocked as in the modulator, the same deck gave 1.00218 at tt and 1.00295 at ff in precise mode, and the model gave sndr_precise 71.2 dB and 70.3 dB (single `signoff sim` runs of the model bench, extracted integrator1). A StrongARM gives back its input pair's channel charge, about 40 fF times its input, when it resets. On p1's fall that kick was still on the summing nodes when the chop edge, 1.1 ns to 2.4 ns later, swapped the pair's gates between them, and the gates carried it into Ci. Loop 1 alone with loop 2 on its own source gave 1.0022 with the real comparator and 0.99953 with MIM loads (scratch decks at tt). Comparator 1 now resets on a strobe from the clock generator that rises with p1 and falls a long delay into phase 2, 5.0 ns to 11.0 ns after the chop edge (own row strobe_after_chop). The per-cycle gain is then 0.99958 to 0.99976 in precise mode and 0.99922 to 0.99940 in fast mode at the four corners, and the model gives sndr_precise 80.1 dB to 81.3 dB and sndr_fast 77.4 dB to 79.9 dB (same runs, without mismatch). The model's integrator deck keeps the comparators as loads, walks each output up and back down, and the model carries the charge in proportion to the output that the walks show (own rows cycle_gain_loop1 and cycle_gain_loop1_fast). The strobe rises 2.40 ns after p2d falls at ff, which is now the least gap of clock_gap.

## Model and its block runs

These entries come from single `signoff sim` runs of the model bench on the extracted integrator1 (other blocks schematic) and from the unit tests of the model's scripts.

- The first parameter exchange wrote the comparator's hysteresis with the opposite sign to the model's decision rule, so a latch with real hysteresis would have been modelled as one that toggles. Both sides now take the hysteresis as the rising trip point less the falling one, and a unit test drives the ramp reader with the model's own rule.
- The first settling formula capped the unsettled share of a step at 1, which left a step still slewing when phase 2 ends not moving at all. The model moves such a step at the slew rate for the whole phase.
- A zero-input record of the ideal model without noise settles into an idle pattern whose tones all fall outside the band, so the dynamic-range measure found no in-band noise and refused. The stand-in parameters `model/budget.json` add the plan's noise budget. Real block runs always carry noise.
- Icarus 13 writes a task's output argument `array[i]` to the wrong element, so the model reads its error curves through a local variable.
- Under the planted fault the block runs refused at ss and ss_cold, because the fast-mode step was 6.5e-4 and 7.6e-4 of its size from its final value at the end of phase 2, beyond the 3e-4 that the fit accepted. Three iterations of the final-value correction had left tau 5 % low at 7e-4, and a step 2e-3 short gave a self-consistent fit with tau 20 % low. The fit now iterates to convergence, accepts up to 1e-3, and refuses a tail whose middle point lies more than 0.15 tau from the fitted exponential. Unit tests cover 7e-4 (accepted, tau within 3 %) and 2e-3 (refused). Every clean run's tau was unchanged.
- Loop 2's DAC gain was 4.3 % to 5.6 % above its input gain at every corner, because Cd2 was Cs2/4 with no allowance for its plate strays. Its estimated wiring (8 fF a plate) gave 3.2 % of that at tt and the switch junctions and charge injection the rest, measured by a dac_ratio run at tt with the wire loads removed (1.76 %). The wiring does not follow the kit's MIM corner (the unit's capacitance moves by -13 % at ff and +13 % at ss), so sizing Cd2 for the strays at tt alone would have left -0.7 % to +0.7 % at the corners. Every capacitor of integrator2 was doubled (0.25 pF units), which halves the strays' share, OTA2 was doubled with it, and the DAC unit was drawn 2.5 % smaller (W=L=10.89 um). The dac_ratio bench now gives -0.34 % to +0.29 % for loop 2 at the four corners. Doubling the capacitors alone left loop 2's fast-mode step unsettled at the end of phase 2 (tau about 17 ns at tt), which the doubled OTA2 brings back to 8.8 ns. The model gives sndr_precise 79.7 dB and THD -91.8 dB at tt (from 77.8 dB and -89.2 dB), and the whole-modulator runs at tt give 0.016 % and 0.105 % of full scale and 1.33 mW in fast mode.
- Loop 1's DAC gain moved with the corner by the same mechanism: the effective plate stray was about 3.8 % of a DAC unit, so the ratio spanned 1.04 % between ff and ss (-0.45 % to +0.59 %), more than the +-0.5 % row allows even when centred. Only the plates precharged to vrefp swing far (about 0.95 V onto a summing node, against 0.05 V for the vrefn plates), so their strays count. They now share the top channel tracks, away from the vrefn pair and the clocks, the return capacitors' grounded bottoms tie straight to the dummies, the DAC pads and the switch drains on the plates are trimmed, and the vrefp switches have wells of their own. The span fell to 0.73 %, and the unit was redrawn at W=L=17.265 um to centre it (-0.39 % to +0.34 %, dac_ratio bench on the extracted integrator1). Putting the vrefp plate of Xdac2 on the MIM's top plate would move its largest stray (18 fF to the substrate) onto a plate that hardly swings, which has not been tried.
- At ff the comparator ramp of the block runs gives erratic decisions between -6 mV and +10 mV (for example -1 at +0.25 mV to +3.75 mV and at +7.75 mV on the rising ramp), which the ramp reader takes as an offset of 3 mV and a hysteresis of -15.5 mV. tt, ss and ss_cold show a clean trip. The cause has not been found, and the whole-modulator run at ff meets its DC row. Open, listed as `comparator_memory`.
- The .noise estimate of loop 1's input-referred noise is -86.3 dBFS to -87.6 dBFS in band, 5 dB above the plan's budget for all circuit noise together: OTA flicker noise gives about -90 dBFS and the sampled thermal noise of the OTA and switches about -91 dBFS, against -96 dBFS each in the plan, while kT/C is about -97 dBFS as planned. sndr_precise is met with 0.56 dB to spare at its worst sample. Open, listed as `noise_budget`.

- The stretch rows are missed: the dynamic range is 72.9 dB to 73.4 dB against 84 dB and THD -86.5 dB to -89.2 dB against -90 dB. No design change has been tried for them yet. Model runs at tt with one parameter changed at a time (65536 samples, seed 0, parameters of the CI run's tt block runs) show what each needs:

  | Parameters | SNDR | THD | Dynamic range |
  |---|---|---|---|
  | as measured | 77.69 dB | -89.23 dB | 73.08 dB |
  | loop 1 noise at the plan's -91 dBFS | 78.73 dB | -89.43 dB | 73.35 dB |
  | loop 2 DAC gain equal to its input gain | 79.05 dB | -91.24 dB | 76.21 dB |
  | that, and loop 1 noise at -91 dBFS | 81.87 dB | -94.97 dB | 76.44 dB |
  | loop 2 DAC gain equal, both integrators' offsets zero | 79.72 dB | -89.42 dB | 76.25 dB |
  | loop 2 DAC gain equal, loop 1 OTA without gain error | 80.46 dB | -89.31 dB | 85.14 dB |

  A Cd2 sized for its plate strays would meet the THD row, and the dynamic range, taken from a zero-input record, is set by the leak of loop 1's finite OTA gain (about 68 dB) together with loop 2's DAC gain error, so it needs both.

- The first clean-clone CI run with the cross cycles refused the model bench's second mismatch sample at ss and ss_cold: loop 2's walk began at -0.679 V against the -0.68 V it must cover. Its one-cycle dive, at the full-scale input, ends 30 mV short of the walk's bottom, and that sample's offset drifts loop 2 up by about 10 mV over the cycles before it, with the comparators now loading the outputs. Both loops now dive in two cycles, as fast mode already did, and the walk begins at the bottom whatever the drift. The three samples at ss and ss_cold then give sndr_precise 79.8 dB to 80.8 dB (single `signoff sim` run of the model bench).
- The first clean-clone CI run with the cross cycles refused the model bench's second mismatch sample at ss and ss_cold: loop 2's walk began at -0.679 V against the -0.68 V it must cover. Its one-cycle dive, at the full-scale input, ends 30 mV short of the walk's bottom, and that sample's offset drifts loop 2 up by about 40 mV over the cycles before it. Both loops now dive in two cycles, as fast mode already did, and the walk begins at the bottom whatever the drift. The three samples at ss and ss_cold then give sndr_precise 79.8 dB to 80.8 dB (single `signoff sim` run of the model bench).
- At ff (-20 C) the model bench refused every run: the lone kit switch of the noise deck gave 0.79 kT/C against the 0.8 to 1.2 that the reference check accepts. Its pole lies near 0.4 GHz there, and the 10 GHz sweep left about 2.5 % of the power out. The sampled powers now add the roll-off above the sweep's end, taken from the slope of its last decade, which gives 0.806 to 0.809 at ff in the clean-clone CI run of commit 038dc63, a thin margin; a spectrum that has not begun to fall is refused.

## Planted faults

- The first model-figure fault put the NMOS cascode gates of OTA1 on vbn in the schematic and the layout script. The layout script labels each port on one of its tracks, and vbnc had none left, so the script stopped. Putting the vbnc replica's source on ground instead railed the outputs (the gain bench refused at 30 mV to 71 mV), and three of its six shift resistors left 62.8 / 54.2 dB at tt. Two of six give 56.9 / 46.0 dB at tt, and the model bench gives sndr_fast 64.1 dB to 68.1 dB at the four corners, so that slip is the planted fault (`tests/faults/vbnc_short_shift.patch`).
- The Icarus reset test shows no unknown output when the reset of the cancellation's `filled` register or the filter's `phase` counter is removed, because Icarus takes an unknown condition as false and the outputs stay at zero. The decimator bench catches both on a patched copy: with `filled` left out the model's own record holds unknowns and the bench gives no figure, and with `phase` left out 278 of 278 words fail.

- Under the planted cancellation fault (cancel_c2_late) the decimator bench exited with an error because its event case failed, so the fault run read "no value" rather than a failing row, and the fault could not be judged. The event case now gives its count of problems as a figure with its own row (decimator_events), and the bench exits cleanly whenever it has figures.

## Decimator flow

- A hold uncertainty of 0.25 ns made the flow insert 231 hold buffers. The constraints give 0.25 ns for setup and 0.05 ns for hold.
