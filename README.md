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
 clk, speed, rst -> clockgen, bias -> both loops       (RTL)
```

## Results

The table below was printed by `scripts/results_table.py` from the `values.csv` files of the two `signoff run`s inside one `.ci/run` on a clean clone of commit f639094 (2026-12-24), with an empty HOME. Both configurations ended in SIGNOFF PASS. The netlist column gives each figure's source. "extracted integrator1" means that the bench simulates Magic's extraction of the drawn first integrator (parallel fingers merged, `make extracted`) with every other block from its schematic. The model rows come from the real-number model, whose parameters the model bench measures in block runs on that same netlist at each corner and mismatch sample, and the agreement row compares the model with the transistor run. The loop deck holds the schematic OTAs. `modulator_dc` and `modulator_fast_dc` are the distance of the first complete word from the input, `agreement` is the distance of the model's word from the transistors' word, and rows with samples list each of their three mismatch samples.

| Row | Limit | tt | ss | ff | ss_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| modulator_dc | at most 1.0 | 0.01266 | 0.1263 | 0.1771 | 0.1342 | % of full scale | extracted integrator1 |
| agreement | at most 0.3 | 0.1264 | 0.09899 | 0.1433 | 0.1018 | % of full scale | model against extracted integrator1 |
| modulator_fast_dc | at most 1.0 | 0.1047 |  |  |  | % of full scale | extracted integrator1 |
| power_fast | at most 2.4 | 1.188 |  |  |  | mW | extracted integrator1 |
| sndr_precise | at least 76 | 77.82 / 77.94 / 76.62 | 77.48 / 76.73 / 77.67 | 76.56 / 77.57 / 77.5 | 77.82 / 77.76 / 77.53 | dB | model, block runs on extracted integrator1 |
| sndr_fast | at least 72 | 76.69 | 76.03 | 76.39 | 76.28 | dB | model, block runs on extracted integrator1 |
| dynamic_range | at least 84 | 73.08 | 72.87 | 73.41 | 72.99 | dB | model, block runs on extracted integrator1 |
| thd | at most -90 | -89.23 | -87.41 | -87.18 | -86.47 | dB | model, block runs on extracted integrator1 |
| ota_gain_precise | at least 60 | 67.96 | 65.55 | 68.54 | 67.12 | dB | extracted integrator1 |
| ota_gain_fast | at least 54 | 64.31 | 59.76 | 65.05 | 63.9 | dB | extracted integrator1 |
| settling | at most 122.07 | 78.28 | 98.5 | 62.63 | 100.9 | ns | extracted integrator1 |
| phase_margin_precise | at least 60 | 72.05 | 73.05 | 71.03 | 72.5 | deg | schematic |
| phase_margin_fast | at least 60 | 73.83 | 74.61 | 72.5 | 71.79 | deg | schematic |
| bias_startup | at most 20 | 9.425 | 9.626 | 9.461 | 10.99 | us | schematic |
| decimator_bench | at most 0 | 0 |  |  |  |  | RTL |
| decimator_compared | at least 200 | 278 |  |  |  |  | RTL |
| reset_unknowns | at most 0 | 0 |  |  |  |  | RTL |
| reset_checked | at least 100 | 600 |  |  |  |  | RTL |
| flow_setup | at least 0 | 42.28 |  |  |  | ns | routed netlist |
| flow_hold | at least 0 | 0.1208 |  |  |  | ns | routed netlist |
| flow_route | at most 0 | 0 |  |  |  |  | routed netlist |
| summing_cm | at most 50 | 37.23 | 36.32 | 38.23 | 35.71 | mV | extracted integrator1 |
| clock_gap | at least 2 | 3.818 | 5.671 | 2.569 | 5.405 | ns | schematic |
| integrator_offset | -0.5 to 0.5 | 0.03437 / -0.3076 / 0.03113 | 0.05894 / -0.29 / 0.04528 | 0.01206 / -0.3185 / 0.02015 | 0.05542 / -0.2967 / 0.04135 | % of full scale | extracted integrator1 |
| integrator1 settling | at most 122.07 | 78.28 | 98.5 | 62.63 | 100.9 | ns | extracted integrator1 |

Every binding row and every own row is met. The two stretch rows are missed and gate nothing: the dynamic range is 72.9 dB to 73.4 dB against 84 dB and THD -86.5 dB to -89.2 dB against -90 dB, both on the model. The dynamic range is taken as full scale against the in-band noise of a zero-input record, where tones of loop 1's quantization error leak into the output because loop 2's DAC gain is 4.3 % to 5.6 % above its input gain (the block runs' `loop2_dac_ratio_pct`). sndr_precise is met with 0.56 dB to spare at its worst sample (ff, sample 1), and the .noise estimate of loop 1's noise (-86.3 dBFS to -87.4 dBFS in band) is its largest term. The signed DC errors are -0.013 %, +0.126 %, -0.177 % and +0.134 % of full scale (tt, ss, ff, ss_cold) in precise mode and +0.105 % in fast mode, and the model reads 0.099 % to 0.143 % of full scale above the transistors at every corner. The planted faults `bias_no_startup` (caught by bias_startup), `vbnc_short_shift` (by sndr_fast), `cancel_c2_late` (by decimator_bench) and `quad_gates_swapped` (by lvs of the drawn core) are each caught. These findings, the offset spread and the bootstrapped switch's stress at ff stay open in `signoff/pending`.

### Crossing corners

`make crossings` runs the block benches at four corners that the specification's corners leave out (slow and cold, fast and hot, both at 1.62 V, and slow or fast transistors against low or high resistors and capacitors). On the netlists of commit e31828c, whose circuits are those of this revision, every row is met there. The thinnest margins are the fast-mode gain at ss transistors with low resistors and capacitors (54.69 dB against 54 dB), the settling at ff, 1.62 V and 100 C (111.5 ns against 122.07 ns) and the clock gap at ff transistors with high resistors (2.64 ns against 2 ns). Every figure is in `doc/crossings.md`. The model and the logic have not been run at the crossings.

### Drawn core

integrator1 is drawn by `layout/integrator1.py` (`make gds`) and signed off by `signoff/integrator1.toml` (`make core`, also run by `make test`): zero DRC errors in KLayout and Magic, an LVS match, a capacitance-only extraction, the settling row above, and the planted fault `tests/faults/quad_gates_swapped.patch` (the input quad's cross-connection swapped), which lvs catches. Its area is 83,113 um^2 (247.7 um x 335.6 um). The picture `doc/integrator1_layout.png` is made from the GDS by `layout/plot.py`.

### Decimator

The stock OpenROAD flow (`flow/`, `scripts/flow_run.py`) places and routes the decimator on sky130_fd_sc_hd at 4.096 MHz with a 5 % derate at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners: 1912 cells in 15,059 um^2, 42.28 ns of setup slack at the slow corner, 0.121 ns of hold slack at the fast corner and no routing violation. The kit has no Liberty at 1.62 V or 1.98 V, so the nearest corners are used. The self-checking bench compares 278 words from the model's bitstreams with a reference written from the equations, and the reset test checks every output bit in 600 cycles after the release.

## Getting started

You need the tools of this machine: ngspice 45, Icarus Verilog, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`), Magic and netgen, Python 3 with numpy and pytest, a Python with the klayout module (`$PYTHON_EXE`, for the layout script), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. One unit test compares the SNDR measure with pydsm (which builds against Debian's libopenblas-dev), and the plots need matplotlib. `.ci/run` installs the Debian and Python packages that the tests use. Two commands do everything:

| Command | What it does |
|---|---|
| `make sim MODE=precise CORNER=tt` | Draws and extracts integrator1, then runs the whole modulator on transistors for 420 cycles at +0.3 of full scale, passes c1 and c2 through the decimator RTL in Icarus and prints the input, the decimated value and the error in % of full scale. It then makes the model's block runs at that corner, runs the model on the same stimulus and start, and prints its word and the difference. `MODE=fast` runs 4.096 MHz with SPEED high at -0.3 of full scale and also prints the supply power. `CORNER` is tt, ss, ff or ss_cold. |
| `make test` | Runs the unit tests of the product's scripts, draws integrator1 and extracts it, then runs `signoff run` on `signoff/jescascadeadc.toml` and on `signoff/integrator1.toml`, and prints `signoff/pending`. |

`signoff` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of rows, cells, faults and findings not met or not built yet, with the measured figure and the reason for each. `.ci/run` installs the packages, checks the tools, runs `make test` and fails on `SIGNOFF FAIL`.

| Other target | What it does |
|---|---|
| `make spectrum MODE=precise` | Makes the model's block runs at tt once, then runs the model on a 262144-sample -6 dBFS sine record and a zero-input record, prints SNDR, THD and dynamic range, and writes `build/spectrum_precise.png`. `PARAMS=file` takes other parameters, for example `model/ideal.json`. |
| `make decim` | Runs the decimator bench, the reset test and the OpenROAD flow. |
| `make core` | Draws, checks and extracts integrator1 (`signoff run signoff/integrator1.toml`). |
| `make crossings` | Runs each block's shortest benches at the four crossing corners (`doc/crossings.md`). |
| `make plots` | Makes the datasheet's plots in `doc/`. |

## Run time

The clean-clone `.ci/run` of commit f639094 took 28 min of wall time and 173.6 CPU-minutes (10337 s user and 82 s system) on this machine (AMD EPYC, 8 cores, one thread a core), with no other work running. The five whole-modulator runs took 85 of those CPU-minutes in ngspice, and the model block runs of the four precise runs about 5 more. The 16 model runs took 27 CPU-minutes, and the flow, which runs on 2 cores, took 4.9 CPU-minutes in a run of its own. The table gives each bench's runs in that CI run, as wall time from each run's folder and, for the model bench, the CPU that it printed (its two integrator decks run side by side). Each bench's `minutes` is at least four times its longest run.

| Bench | Runs | Wall seconds a run | CPU seconds a run | Minutes allowed | Longest run in minutes allowed |
|---|---|---|---|---|---|
| clockgen_timing | 4 | 18 to 20 |  | 5 | 7 % |
| decimator | 1 | 3 to 3 |  | 5 | 1 % |
| flow | 1 | 227 to 227 |  | 16 | 24 % |
| gain | 4 | 126 to 201 |  | 18 | 19 % |
| loop | 4 | 92 to 125 |  | 13 | 16 % |
| model | 16 | 63 to 115 | 85 to 136 | 10 | 23 % |
| modulator_fast | 1 | 1032 to 1032 |  | 100 | 17 % |
| modulator_precise | 4 | 1016 to 1389 |  | 120 | 19 % |
| offset | 12 | 83 to 135 |  | 12 | 19 % |
| reset | 1 | under 1 |  | 5 | 0 % |
| settling | 4 | 37 to 49 |  | 7 | 12 % |
| startup | 4 | 2 to 2 |  | 5 | 1 % |
| settling (`signoff/integrator1.toml`) | 4 | 43 to 56 |  | 10 | 9 % |

A second clean-clone `.ci/run`, of commit ebdd226 (the same circuits, benches and RTL, with the decimator bench and reset test sharing one Icarus function), ended in SIGNOFF PASS for both configurations with every figure identical, in 26 min 50 s of wall time and 169.4 CPU-minutes (10088 s user and 77 s system). Its precise runs printed 961 to 1267 CPU-seconds each, model block runs included, and its model runs 86 to 139. Under the CI's load the model runs took 85 to 139 CPU-seconds. On the idle machine a model run at ff took 96 CPU-seconds (`signoff sim ... model --corner ff`), so the 2 CPU-minute goal of a model run holds on an idle machine and is missed by up to 16 % under load. On 2 cores of this speed the whole run would need about 87 minutes of wall time (half its CPU), inside CI's 120 minutes, but a machine whose ngspice is twice as slow, as one earlier review machine was, would exceed it. The run time stays open in `signoff/pending`.

## How it works

Each loop samples its input on Cs in phase 1 with bootstrapped switches, while the top plates sit at vcmi (about 0.4 V). In phase 2 the bottom plates of the pair are shorted, the top plates go to the summing nodes, and the DAC pair, precharged across vrefp and vrefn, is connected straight or crossed by the comparator's last decision. The OTA is a folded cascode with a low-threshold PMOS input pair at vcmi and a switched-capacitor CMFB to vocm = vdd/2. A small switched capacitor on each summing node returns its common mode to vcmi every cycle. The comparators are StrongARM latches clocked by p1, which rises only after p2d has opened the DAC switches, so a new decision never reverses a connected DAC pair. Loop 2 samples u1 directly in phase 1, so the cancellation needs no analog subtractor.

A constant-gm bias on res_high_po, with a start-up leg, makes the OTA bias voltages, vocm and vcmi. During reset the integrators short their outputs and tie the CMFB node to them, which defines the operating point, and the switched-capacitor CMFB takes over after the release.

The model (`model/modulator.sv`) steps both loops once a clock cycle with the charge equation of each integrator: the input and DAC charge gains, the integrator's offset, the OTA's summing-node error as a function of its output (which gives the leak and the gain compression), incomplete settling with slewing, the comparators' offset and hysteresis, and each loop's input-referred noise as a seeded random sequence. Every parameter comes from short block runs at the run's corner and mismatch sample (`scripts/model_blocks.py`): one clocked deck of both integrators per mode, which steps each input and each DAC, walks each output over +-0.75 V and idles at zero input, one comparator ramp and one .noise deck. The kit's MIM capacitors carry mismatch and every unit is a separate instance, so each mismatch sample's block runs see that sample's capacitor ratios. The model's bitstreams go through the same RTL as the transistor runs' bitstreams, and SNDR, THD and dynamic range are measured on y over the band of a coherent 65536-sample record with a 4-term Blackman-Harris window. A unit test compares that SNDR measure with the delta-sigma toolbox's SNR formula (Hann window, three signal bins, pydsm's `dbv`) on the ideal model's record and on a record of pydsm's own second-order modulator (`simulateDSM`), and requires agreement within 0.5 dB (84.91 against 84.84 dB, and 80.91 against 80.96 dB). The ideal parameters give 84.9 dB at -6 dBFS in precise mode, inside the plan's 83 dB to 85 dB, and a leak of 1/A at A = 60 dB gives 79.2 dB.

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
| `scripts/model.py`, `scripts/spectrum.py`, `scripts/model_bench.py` | model runs in Icarus, SNDR, THD and dynamic range, and the model bench |
| `scripts/decimator_bench.py`, `scripts/decimator_reference.py`, `benches/decimator_tb.sv` | self-checking decimator bench and its reference |
| `scripts/reset_test.py`, `benches/reset_tb.sv` | reset test in Icarus |
| `flow/`, `scripts/flow_run.py` | stock OpenROAD flow of the decimator on sky130hd |
| `layout/` | layout script of integrator1 and its picture |

The design review of the plan, with the test that covers each finding, is in `doc/design_review.rst`. Every design failure met so far, with its cause and fix, is in `doc/failures.md`.
