# jescascadeadc

jescascadeadc is a second-order MASH 1-1 switched-capacitor delta-sigma modulator on SKY130, with its cancellation logic and a sinc3 decimator by 128. It measures on-die supply voltage and current for power-management firmware. Two first-order loops with switched-capacitor integrators run from one 1.8 V supply (1.62 V to 1.98 V, -20 C to 100 C) at an oversampling ratio of 128. The precise mode covers a 4 kHz band with a 1.024 MHz clock. The fast mode covers a 16 kHz band with a 4.096 MHz clock, and its SPEED pin raises the OTA bias fourfold. The pins, modes, timing, every figure and the main curves are in the datasheet, `doc/datasheet.md`.

```
 vinp,vinn   +---------------+  u1   +---------------+  u2
 ----------->| loop 1, a=0.5 |------>| loop 2, a=0.4 |
             | Cs1 Ci1 Cd1   |       | Cs2 Ci2 Cd2   |
             +-------+-------+       +-------+-------+
      comparator 1   | c1     comparator 2   | c2
                     v                       v
             +-------------------------------+  y   +-----------+  word, valid
             | y = z^-2 C1 + 2 (1 - z^-1) C2 |----->| sinc3/128 |------------->
             +-------------------------------+      +-----------+
 clk, speed, rst -> clockgen (phases, chop), bias     (RTL)
 loop 1: OTA chopped once a cycle
```

## Results

The table below was printed by `scripts/results_table.py` from the `values.csv` files of the two `signoff run`s inside one `.ci/run` on a clean clone of commit 796d155 (2026-12-25), with an empty HOME. integrator1 ended in SIGNOFF PASS, and jescascadeadc in SIGNOFF OPEN, because its one missed row stands in `signoff/pending`. The netlist column gives each figure's source. "extracted integrator1" means that the bench simulates Magic's extraction of the drawn, chopped first integrator (parallel fingers merged, `make extracted`) with every other block from its schematic. The model rows come from the real-number model, whose parameters the model bench measures in block runs on that same netlist at each corner and mismatch sample, and the agreement row compares the model with the transistor run. The loop deck holds the schematic OTAs. `modulator_dc` and `modulator_fast_dc` are the distance of the first complete word from the input, `agreement` is the distance of the model's word from the transistors' word, and rows with samples list each of their three mismatch samples.

| Row | Limit | tt | ss | ff | ss_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| modulator_dc | at most 1.0 | 0.02067 | 0.07422 | 0.1328 | 0.07717 | % of full scale | extracted integrator1 |
| agreement | at most 0.3 | 0.06781 | 0.0474 | 0.04883 | 0.06695 | % of full scale | model against extracted integrator1 |
| modulator_fast_dc | at most 1.0 | 0.1262 |  |  |  | % of full scale | extracted integrator1 |
| power_fast | at most 2.4 | 1.481 |  |  |  | mW | extracted integrator1 |
| sndr_precise | at least 76 | 80.71 / 80.53 / 80.95 | 79.82 / 79.93 / 80.64 | 80.44 / 80.64 / 81.08 | 80.57 / 80.52 / 80.77 | dB | model, block runs on extracted integrator1 |
| sndr_fast | at least 72 | 78.39 | 77.63 | 79.01 | 79.05 | dB | model, block runs on extracted integrator1 |
| dynamic_range | at least 84 | 78.06 | 75.85 | 79.73 | 75.85 | dB | model, block runs on extracted integrator1 |
| thd | at most -90 | -92.56 | -96.56 | -89.72 | -95.11 | dB | model, block runs on extracted integrator1 |
| ota_gain_precise | at least 60 | 67.84 | 63.38 | 68.71 | 67.34 | dB | extracted integrator1 |
| ota_gain_fast | at least 54 | 64.57 | 57.45 | 65.57 | 64.66 | dB | extracted integrator1 |
| settling | at most 122.07 | 70.07 | 89.94 | 56.66 | 86.17 | ns | extracted integrator1 |
| phase_margin_precise | at least 60 | 74.83 | 75.08 | 74.3 | 75.64 | deg | schematic |
| phase_margin_fast | at least 60 | 74.32 | 74.19 | 74.15 | 73.43 | deg | schematic |
| bias_startup | at most 20 | 10.07 | 9.438 | 10.09 | 10.33 | us | schematic |
| decimator_bench | at most 0 | 0 |  |  |  |  | RTL |
| decimator_compared | at least 200 | 278 |  |  |  |  | RTL |
| reset_unknowns | at most 0 | 0 |  |  |  |  | RTL |
| reset_checked | at least 100 | 600 |  |  |  |  | RTL |
| flow_setup | at least 0 | 42.28 |  |  |  | ns | routed netlist |
| flow_hold | at least 0 | 0.1208 |  |  |  | ns | routed netlist |
| flow_route | at most 0 | 0 |  |  |  |  | routed netlist |
| decimator_events | at most 0 | 0 |  |  |  |  | RTL |
| summing_cm | at most 50 | 29.77 | 23.87 | 36.83 | 24.52 | mV | extracted integrator1 |
| clock_gap | at least 2 | 3.533 | 5.25 | 2.4 | 5.063 | ns | schematic |
| chop_edges | at most 0 | 0 | 0 | 0 | 0 |  | schematic |
| chop_after_p1 | at least 0.5 | 1.608 | 2.349 | 1.142 | 2.413 | ns | schematic |
| chop_before_p2 | at least 0.5 | 3.901 | 5.765 | 2.644 | 5.586 | ns | schematic |
| strobe_after_chop | at least 2 | 7.34 | 10.97 | 4.983 | 10.59 | ns | schematic |
| settling_slack | at least 0 | 47 | 24.86 | 61.9 | 28.71 | ns | extracted integrator1 |
| cycle_gain_loop1 | -1000 to 1000 | -311.2 / -284.7 / -296.8 | -446.6 / -391.7 / -412.8 | -246.5 / -211.6 / -224.3 | -413.3 / -391.4 / -397.8 | ppm | model, block runs on extracted integrator1 |
| cycle_gain_loop1_fast | -2000 to 2000 | -645 | -771.5 | -595.2 | -633.1 | ppm | model, block runs on extracted integrator1 |
| input_decision_loop1 | -100 to 100 | 53.59 / 57.57 / 48.33 | 32.13 / 43.68 / 33 | 74.66 / 78.94 / 63.91 | 42.71 / 45.84 / 34.31 | ppm | model, block runs on extracted integrator1 |
| input_decision_loop2 | -500 to 500 | 1.829 / 7.56 / -6.047 | 1.516 / 6.963 / -4.124 | 3.092 / 7.898 / -10.03 | 0.6736 / 6.763 / -3.769 | ppm | model, block runs on extracted integrator1 |
| integrator_offset | -0.5 to 0.5 | 0.03642 / 0.02649 / 0.0317 |  |  |  | % of full scale | extracted integrator1 |
| integrator_offset_corners | -0.5 to 0.5 |  | 0.03642 | 0.01635 | 0.04621 | % of full scale | extracted integrator1 |
| dac_ratio_loop1 | -0.5 to 0.5 | -0.1151 | -0.3164 | 0.3551 | -0.3388 | % | block runs on extracted integrator1 |
| dac_ratio_loop2 | -0.5 to 0.5 | -0.01805 | -0.2435 | 0.2893 | -0.3134 | % | block runs on extracted integrator1 |
| bootswitch_stress | at most 1.98 | 1.963 | 1.888 | 2.121 | 1.832 | V | schematic |
| mode_change_recovery | at most 20 |  | 7 |  | 6 | cycles | extracted integrator1 |
| overload_recovery | at most 10 |  | 5 |  | 7 | cycles | extracted integrator1 |
| integrator1 settling | at most 122.07 | 70.07 | not run | not run | not run | ns | extracted integrator1 |

One row is missed and listed in `signoff/pending`: `bootswitch_stress` at ff (2.121 V against 1.98 V). Every other binding and own row is met. The model that gives sndr_precise (79.8 dB to 81.1 dB on the twelve mismatch samples) and sndr_fast (77.6 dB to 79.1 dB) carries loop 1's per-cycle gain on its own output (`cycle_gain_loop1`) and the charge that follows input times decision (`input_decision_loop1`), both fitted on the block runs. The stretch rows gate nothing. dynamic_range is missed (75.8 dB to 79.7 dB against 84 dB), and THD is met at tt, ss and ss_cold (-92.6 dB to -96.6 dB) and missed at ff (-89.7 dB). The rows with least margin are clock_gap at ff (2.40 ns against 2 ns, set by comparator 1's strobe) and input_decision_loop1 at ff (+78.9 ppm against +-100 ppm). The chop divider's edges match p1's falls at every corner (`chop_edges`). In the model bench's block runs the precise integrator deck at tt skipped one chopper toggle, and the fits took that cycle's chopper state as it was read. The decimator's event case is judged by its own row, `decimator_events`. The planted faults `bias_no_startup` (caught by bias_startup), `vbnc_short_shift` (by sndr_fast), `cancel_c2_late` (by decimator_bench) and `quad_gates_swapped` (by lvs of the drawn core) are each caught. integrator1's own settling run is kept at tt ("not run" at the other corners), because the modulator's configuration runs the same deck on the same extraction at all four corners (the settling row above).

The integrator offset with OTA1 chopped is +0.026 % to +0.036 % of full scale on the three seeds at tt and +0.016 % to +0.046 % without mismatch at the other corners (same CI run, extracted core). An earlier 16-seed offset run at tt on the extracted core of commit 742bba9 (`signoff sim signoff/jescascadeadc.toml offset --corner tt --samples 16`) finished 12 of its 16 seeds before its 40-minute limit stopped it under load. Those 12 seeds give a mean of +0.042 % and a sigma of 0.012 % of full scale (+0.019 % to +0.065 %), against 0.421 % before chopping and the 0.10 % goal. Three seeds at each of the four corners on the schematic gave -0.016 % to +0.028 %, with no corner trend, so `integrator_offset` judges three seeds at tt and `integrator_offset_corners` the other corners without mismatch.

### Crossing corners

`make crossings` runs the block benches at five corners that the specification's corners leave out (slow and cold, fast and hot, both at 1.62 V, slow or fast transistors against low or high resistors and capacitors, and fast transistors with high resistors and capacitors, hot, at 1.62 V). `doc/crossings.md` was written from the sweep on the netlists of commit 2ec52da, several layout changes before this revision. There every row is met except settling at the fifth crossing (125.4 ns, slack -9.0 ns) and the switch stress at fast_high_rc (2.103 V). Single runs of the crossing configuration on commit 796d155, whose settling bench loads u1 with comparator 1 on its strobe, give 116.17 ns of settling with a slack of +0.10 ns at the fifth crossing, so both rows are met there with little to spare, and a fast-mode gain of 54.68 dB (precise 63.07 dB) at slow transistors with low resistors and capacitors against 54 dB. The other benches have not been run at the crossings on this revision.

### Drawn core

integrator1 is drawn by `layout/integrator1.py` (`make gds`) and signed off by `signoff/integrator1.toml` (`make core`, also run by `make test`): zero DRC errors in KLayout and Magic, an LVS match, a capacitance-only extraction, the settling row above, and the planted fault `tests/faults/quad_gates_swapped.patch` (the input quad's cross-connection swapped), which lvs catches. Its area is 90,494 um^2 (252.8 um x 358.0 um), from the CI run of commit 796d155. The choppers of OTA1 are drawn on the axes of the groups they serve: the folding-node chopper in the middle of the NMOS row, the source chopper in the middle of the PMOS row, and the input chopper in the switch row over the quad's axis. Each chopper's right pair is the mirror image of its left pair, and the script prints each pair's offset from its mirror image (zero), which `tests/test_layout.py` holds under 1 um. OTA1's matched groups (sinks, steered sinks, NMOS and PMOS cascodes and PMOS sources) are split into halves placed mirror-image about a common centroid, and the input pair is a cross-coupled quad. The layout script prints each group's centroid offset (0.55 um for the quad, zero for the others), and `tests/test_layout.py` fails above 1 um. The shorted bottom plates of Cs move with the input in phase 2 while each DAC plate sits on the summing node that the decision picks, so each bottom plate must couple alike to both decisions' DAC plates. Under the array the bottom plates run between the a and b groups, far from the DAC tracks, and a grounded met3 trunk closes each array gap side whose bottom plates face DAC plate trunks. `scripts/dac_couplings.py` reads the difference between the two bottom plates from Magic's extraction, and `tests/test_dac_couplings.py` holds it under 0.5 fF. The picture `doc/integrator1_layout.png` is made from the GDS by `layout/plot.py`.

### Decimator

The stock OpenROAD flow (`flow/`, `scripts/flow_run.py`) places and routes the decimator on sky130_fd_sc_hd at 4.096 MHz with a 5 % derate at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners: 1912 cells in 15,059 um^2, 42.28 ns of setup slack at the slow corner, 0.121 ns of hold slack at the fast corner and no routing violation. The kit has no Liberty at 1.62 V or 1.98 V, so the nearest corners are used. The self-checking bench compares 278 words from the model's bitstreams with a reference written from the equations, and the reset test checks every output bit in 600 cycles after the release.

## Getting started

You need the tools of this machine: ngspice 45, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`), Magic and netgen, Python 3 with numpy and pytest, a Python with the klayout module (`$PYTHON_EXE`, for the layout script), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. One unit test compares the SNDR measure with pydsm (which builds against Debian's libopenblas-dev), and the plots need matplotlib. `.ci/run` installs the Debian and Python packages that the tests use. Two commands do everything:

| Command | What it does |
|---|---|
| `make sim MODE=precise CORNER=tt` | Draws and extracts integrator1, then runs the whole modulator on transistors for 408 cycles at +0.3 of full scale, passes c1 and c2 through the decimator RTL in Icarus and prints the input, the decimated value and the error in % of full scale. It then makes the model's block runs at that corner, runs the model on the same stimulus and start, and prints its word and the difference. `MODE=fast` runs 4.096 MHz with SPEED high at -0.3 of full scale and also prints the supply power. `CORNER` is tt, ss, ff or ss_cold. |
| `make test` | Runs the unit tests of the product's scripts, draws integrator1 and extracts it, then runs `signoff run` on `signoff/jescascadeadc.toml` and on `signoff/integrator1.toml`, and prints `signoff/pending`. |

`signoff` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of rows, cells, faults and findings not met or not built yet, with the measured figure and the reason for each. `.ci/run` installs the packages, checks the tools, runs `make test` and fails on `SIGNOFF FAIL`.

| Other target | What it does |
|---|---|
| `make spectrum MODE=precise` | Makes the model's block runs at tt once, then runs the model on a 262144-sample -6 dBFS sine record and a zero-input record, prints SNDR, THD and dynamic range, and writes `build/spectrum_precise.png`. `PARAMS=file` takes other parameters, for example `model/ideal.json`. |
| `make decim` | Runs the decimator bench, the reset test and the OpenROAD flow. |
| `make core` | Draws, checks and extracts integrator1 (`signoff run signoff/integrator1.toml`). |
| `make crossings` | Runs each block's shortest benches at the five crossing corners (`doc/crossings.md`). |
| `make plots` | Makes the datasheet's plots in `doc/`. |

## Run time

The clean-clone `.ci/run` of commit 796d155 took 1 h 16 min 54 s of wall time and 486.7 CPU-minutes (29048 s user and 155 s system, `/usr/bin/time`) on this machine (CPU model AMD EPYC, 8 cores), with no other work running. The table gives each bench's runs in that CI run (`scripts/run_times.py`). Command benches print their CPU. For deck benches the figure is the wall time of the one-thread ngspice run from its folder, which bounds its CPU, and the flow runs on 2 cores, so its CPU is up to twice its wall time. Each bench's `minutes` is at least four times its longest run.

| Bench | Runs | CPU seconds a run | Taken from | Minutes allowed | Longest run in minutes allowed |
|---|---|---|---|---|---|
| bootswitch_check | 4 | 37 to 41 | wall time of the run | 5 | 14 % |
| clockgen_timing | 4 | 32 to 43 | wall time of the run | 5 | 14 % |
| dac_ratio | 4 | 186 to 267 | printed CPU | 22 | 20 % |
| decimator | 1 | 7 to 7 | wall time of the run | 5 | 2 % |
| flow | 1 | 278 to 278 | wall time of the run | 31 | 15 % |
| gain | 4 | 304 to 447 | wall time of the run | 51 | 15 % |
| loop | 4 | 179 to 268 | wall time of the run | 25 | 18 % |
| model | 16 | 292 to 631 | printed CPU | 42 | 25 % |
| modulator_fast | 1 | 2824 to 2824 | wall time of the run | 230 | 20 % |
| modulator_precise | 4 | 2827 to 3742 | printed CPU | 280 | 22 % |
| offset | 6 | 178 to 295 | wall time of the run | 26 | 19 % |
| recovery | 2 | 418 to 470 | wall time of the run | 41 | 19 % |
| reset | 1 | under 1 | wall time of the run | 5 | 0 % |
| settling | 4 | 85 to 145 | wall time of the run | 16 | 15 % |
| startup | 4 | 2 to 2 | wall time of the run | 5 | 1 % |

integrator1's own settling run took 66 s (minutes allowed 10).

On 2 cores of this speed the whole run would need about 244 minutes of wall time (half its CPU), over CI's 120 minutes, so `run_time` stays open in `signoff/pending`. The four precise runs (2827 to 3742 CPU-s each) and the fast run (2824 s) are 52 % of the total. The model's precise integrator deck runs 35 cycles, with the comparators as loads, walks up and down and the cross cycles, and each of the 16 model runs took 292 to 631 CPU-s. trtol=20 was tried on the precise deck to cut the long runs and rejected, because it moved the first word at ss by 0.07 % of full scale (failure notes, section Run time).

## How it works

Each loop samples its input on Cs in phase 1 with bootstrapped switches, while the top plates sit at vcmi (about 0.4 V). In phase 2 the bottom plates of the pair are shorted, the top plates go to the summing nodes, and the DAC pair, precharged across vrefp and vrefn, is connected straight or crossed by the comparator's last decision. The OTA is a folded cascode with a low-threshold PMOS input pair at vcmi and a switched-capacitor CMFB to vocm = vdd/2. OTA1 is chopped once a clock cycle. NMOS switches between the summing nodes and the pair's gates, NMOS switches between the folding nodes and the NMOS cascodes, and PMOS switches between the PMOS sources and their cascodes swap the two sides together, so the offset and flicker of the pair, the sinks, the steered sinks and the sources alternate sign every cycle. Loop 1 sees the offset as an input at fs/2, which the sinc3 zeros null, and only the choppers' own mismatch and the devices outside them leave a DC residual. The chop phase comes from a divide-by-two in the clock generator, held low by rst. Its master latch is open only while phase 1's enable and its delayed copy are both high, and its slave only while p1d's enable is low, so the two never open together, and the chop edge lies in the gap after loop 2 has sampled u1 and before phase 2 transfers charge. A small switched capacitor on each summing node returns its common mode to vcmi every cycle. The comparators are StrongARM latches that decide as p1 rises, which comes only after p2d has opened the DAC switches, so a new decision never reverses a connected DAC pair. A StrongARM gives back its input pair's channel charge, about 40 fF times its input, when it resets. Comparator 2 resets as p1 falls, but comparator 1 resets a long delay into phase 2, on a strobe from the clock generator, because its kick must not be on the summing nodes when the chop edge swaps OTA1's gates between them. Loop 2 samples u1 directly in phase 1, so the cancellation needs no analog subtractor.

A beta-multiplier bias on res_high_po, whose core runs in weak inversion so that its current follows UT/R and holds the input pair's gm at fast, hot, high-resistance corners, makes the OTA bias voltages, vocm and vcmi with a start-up leg. During reset the integrators short their outputs and tie the CMFB node to them, which defines the operating point, and the switched-capacitor CMFB takes over after the release.

The model (`model/modulator.sv`) steps both loops once a clock cycle with the charge equation of each integrator: the input and DAC charge gains, the integrator's offset, the OTA's summing-node error as a function of its output (which gives the leak and the gain compression), a charge in proportion to the output beyond that leak (loop 1's per-cycle gain at the chop edge), a charge in proportion to input times decision, incomplete settling with slewing, the comparators' offset and hysteresis, and each loop's input-referred noise as a seeded random sequence. Every parameter comes from short block runs at the run's corner and mismatch sample (`scripts/model_blocks.py`): one clocked deck of both integrators per mode, with their comparators clocked as in the modulator as loads, which steps each input and each DAC, runs the input at both signs under each decision, walks each output up and back down over +-0.75 V and idles at zero input, one comparator ramp and one .noise deck. The kit's MIM capacitors carry mismatch and every unit is a separate instance, so each mismatch sample's block runs see that sample's capacitor ratios. The model's bitstreams go through the same RTL as the transistor runs' bitstreams, and SNDR, THD and dynamic range are measured on y over the band of a coherent 262144-sample record with a 4-term Blackman-Harris window, with the figure of each coherent 65536-sample quarter and their range printed beside it. The model carries OTA1's offset as a residual and a part whose sign follows the chopper, both fitted on the integrator deck's idle cycles, and its noise comes from .noise on the integrators' own cells held in each phase, with loop 1's OTA taken at its density around fs/2 (an estimate). Long records run in Verilator and short ones in Icarus, and a test checks that both give the same record. A unit test compares that SNDR measure with the delta-sigma toolbox's SNR formula (Hann window, three signal bins, pydsm's `dbv`) on the ideal model's record and on a record of pydsm's own second-order modulator (`simulateDSM`), and requires agreement within 0.5 dB (84.91 against 84.84 dB, and 80.91 against 80.96 dB). The ideal parameters give 84.9 dB at -6 dBFS in precise mode, inside the plan's 83 dB to 85 dB, and a leak of 1/A at A = 60 dB gives 79.2 dB.

The blocks are hand-written SPICE, one block a file, in `circuits/`. The benches are plain ngspice decks in `benches/`, and the scripts that turn their waveforms into figures are in `scripts/`, each with tests in `tests/`.

| File | Contents |
|---|---|
| `circuits/modulator.spice` | top level, included by the decks |
| `circuits/integrator1.spice`, `integrator2.spice` | switched-capacitor integrators with their switches, MIM capacitor units, common-mode return and reset |
| `circuits/ota.spice`, `ota2.spice` | folded-cascode OTA of loop 1 and its quarter-size copy for loop 2 |
| `circuits/bootswitch.spice` | bootstrapped input switch |
| `circuits/comparator.spice` | StrongARM latch, SR latch, DAC steering and bitstream buffer |
| `circuits/clockgen.spice` | non-overlapping phases p1, p1d, p2, p2d and their complements |
| `circuits/bias.spice` | constant-gm bias, start-up, SPEED switching, vocm and vcmi |
| `rtl/` | cancellation, sinc3 and decimator |
| `model/` | real-number SystemVerilog model of both loops, its testbench and two parameter sets (ideal, and ideal with the plan's noise budget) |
| `scripts/model_blocks.py`, `benches/model_*.sp` | the model's block runs and their deck templates |
| `scripts/dac_ratio.py` | DAC gain against input gain of both integrators, from the block runs' own integrator deck |
| `scripts/dac_couplings.py` | coupling of the bottom plates of Cs to the DAC plates that follows the decision, from integrator1's extraction |
| `benches/recovery.sp`, `scripts/recovery_post.py` | whole modulator through a mode change and a 1.2 full-scale overload |
| `scripts/model.py`, `scripts/spectrum.py`, `scripts/model_bench.py` | model runs in Icarus, SNDR, THD and dynamic range, and the model bench |
| `scripts/decimator_bench.py`, `scripts/decimator_reference.py`, `benches/decimator_tb.sv` | self-checking decimator bench and its reference |
| `scripts/reset_test.py`, `benches/reset_tb.sv` | reset test in Icarus |
| `flow/`, `scripts/flow_run.py` | stock OpenROAD flow of the decimator on sky130hd |
| `layout/` | layout script of integrator1 and its picture |

The design review of the plan, with the test that covers each finding, is in `doc/design_review.rst`. Every design failure met so far, with its cause and fix, is in `doc/failures.md`.
