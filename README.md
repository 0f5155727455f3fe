# jescascadeadc

jescascadeadc is a second-order MASH 1-1 switched-capacitor delta-sigma modulator on SKY130, with its cancellation logic and a sinc3 decimator by 128. It measures on-die supply voltage and current for power-management firmware. Two first-order loops with switched-capacitor integrators run from one 1.8 V supply (1.62 V to 1.98 V, -20 C to 100 C) at an oversampling ratio of 128. The precise mode covers a 4 kHz band with a 1.024 MHz clock. The fast mode covers a 16 kHz band with a 4.096 MHz clock, and its SPEED pin raises the OTA bias fourfold.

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

The table below was printed by `scripts/results_table.py` from the `values.csv` files of the two `signoff run`s inside one `.ci/run` on a clean clone of commit 56770ae (2026-12-23). Every bench whose deck holds integrator1 simulates Magic's extraction of its drawn layout, with parallel fingers merged (`make extracted`), and every other block is simulated from its schematic. The loop deck holds the schematic OTAs. `modulator_dc` and `modulator_fast_dc` are the distance of the first complete word from the input, and `integrator_offset` lists its three mismatch samples. Rows that are not met, and rows not built yet, stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | ss_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| modulator_dc | at most 1.0 | 0.01266 | 0.1263 | 0.1771 | 0.1342 | % of full scale | extracted integrator1 |
| modulator_fast_dc | at most 1.0 | 0.1047 | | | | % of full scale | extracted integrator1 |
| power_fast | at most 2.4 | 1.188 | | | | mW | extracted integrator1 |
| ota_gain_precise | at least 60 | 67.96 | 65.55 | 68.54 | 67.12 | dB | extracted integrator1 |
| ota_gain_fast | at least 54 | 64.31 | 59.76 | 65.05 | 63.9 | dB | extracted integrator1 |
| settling | at most 122.07 | 78.28 | 98.5 | 62.63 | 100.9 | ns | extracted integrator1 |
| phase_margin_precise | at least 60 | 72.05 | 73.05 | 71.03 | 72.5 | deg | schematic |
| phase_margin_fast | at least 60 | 73.83 | 74.61 | 72.5 | 71.79 | deg | schematic |
| bias_startup | at most 20 | 9.425 | 9.626 | 9.461 | 10.99 | us | schematic |
| summing_cm (own) | at most 50 | 37.23 | 36.32 | 38.23 | 35.71 | mV | extracted integrator1 |
| clock_gap (own) | at least 2 | 3.818 | 5.671 | 2.569 | 5.405 | ns | schematic |
| integrator_offset (own) | -0.5 to 0.5 | 0.03437 / -0.3076 / 0.03113 | 0.05894 / -0.29 / 0.04528 | 0.01206 / -0.3185 / 0.02015 | 0.05542 / -0.2967 / 0.04135 | % of full scale | extracted integrator1 |
| integrator1 settling (`signoff/integrator1.toml`) | at most 122.07 | 78.28 | 98.5 | 62.63 | 100.9 | ns | extracted integrator1 |

Every row above is met. The signed DC errors are -0.013 %, +0.126 %, -0.177 % and +0.134 % of full scale (tt, ss, ff, ss_cold) in precise mode and +0.105 % in fast mode, with the DAC units sized for their extracted plate strays. Two findings stay open in `signoff/pending`. The offset row holds on its three fixed seeds, but ten seeds at tt give a sigma of 0.35 % of full scale with two of ten outside +-0.5 %, mostly from the low-threshold input pair (`doc/failures.md` has the breakdown). The bootstrapped switch sees 2.12 V across one device at ff.

### Crossing corners

`make crossings` runs the block benches at four corners that the specification's corners leave out (slow and cold, fast and hot, both at 1.62 V, and slow or fast transistors against low or high resistors and capacitors). On this revision's netlists every row is met there. The thinnest margins are the fast-mode gain at ss transistors with low resistors and capacitors (54.69 dB against 54 dB), the settling at ff, 1.62 V and 100 C (111.5 ns against 122.07 ns) and the clock gap at ff transistors with high resistors (2.64 ns against 2 ns). The bootstrapped switch sees 2.10 V at that last corner. Every figure is in `doc/crossings.md`.

### Drawn core

integrator1 is drawn by `layout/integrator1.py` (`make gds`) and signed off by `signoff/integrator1.toml` (`make core`, also run by `make test`): zero DRC errors in KLayout and Magic, an LVS match, a capacitance-only extraction of 5206 fF of wiring, the settling row above, and the planted fault `tests/faults/quad_gates_swapped.patch` (the input quad's cross-connection swapped), which lvs catches. Its area is 83,113 um^2 (247.7 um x 335.6 um), about 2.8 times the plan's budget of 200 um x 150 um. Magic's extraction couples dac1p to suma and sumb with 2.39 fF and 2.23 fF and dac2n with 1.79 fF and 2.01 fF. The picture `doc/integrator1_layout.png` is made from the GDS by `layout/plot.py`.

### Run time

The whole `.ci/run` of commit 56770ae took 22 min 26 s of wall time and 136 CPU-minutes (8128 s user) on 8 cores (AMD EPYC), with no other simulation on the machine. A second run on commit 9c9da22, whose changes after 56770ae touch only documents and the pending list's wording, gave identical figures in 20 min 42 s and 116 CPU-minutes (precise runs 807 s to 1153 s). A third, on commit cb09f84 (two reporting scripts that CI does not run), gave identical figures in 25 min 37 s and 155 CPU-minutes, with every run 15 % to 30 % slower than in the first: precise 1107 s to 1432 s, fast 1136 s, gain 265 s, loop 188 s, offset 163 s a sample and settling 74 s at ff. Single runs in that CI run, in seconds of one core each: modulator_precise 974 s to 1255 s a corner (its own CPU count), modulator_fast 1003 s, gain 151 s to 207 s, loop 104 s to 145 s, offset 72 s to 131 s a sample, settling 43 s to 57 s, clockgen_timing about 20 s and startup a few seconds. The block runs are timed from their run folders. Each bench's `minutes` is at least four times its longest measured run (modulator_precise 120, modulator_fast 100, gain 18, loop 13, settling 7, offset 12, the rest 5; gain and loop were raised from 16 and 12 after the third run). A fourth run, on commit b88a055 with those limits, gave identical figures in 25 min 47 s and 152 CPU-minutes, precise runs 1106 s to 1443 s. The five whole-modulator runs take two thirds of the CPU, and each of their cycles costs about 300 time points in its clock edges. On a 2-core machine two or three times slower the run would exceed CI's 120 minutes, which stays open in `signoff/pending`.

## Getting started

You need the tools of this machine: ngspice 45, Icarus Verilog, Python 3 with numpy and pytest, a Python with the klayout module (`$PYTHON_EXE`, for the layout script), Magic and netgen (which `signoff` runs for DRC, LVS and extraction), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Two commands do everything:

| Command | What it does |
|---|---|
| `make sim MODE=precise CORNER=tt` | Draws and extracts integrator1, then runs the whole modulator on transistors for 420 cycles at +0.3 of full scale, passes c1 and c2 through the decimator RTL in Icarus and prints the input, the decimated value and the error in % of full scale. `MODE=fast` runs 4.096 MHz with SPEED high at -0.3 of full scale and also prints the supply power. `CORNER` is tt, ss, ff or ss_cold. |
| `make test` | Runs the unit tests of the measuring scripts, draws integrator1 and extracts it, then runs `signoff run` on `signoff/jescascadeadc.toml` and on `signoff/integrator1.toml`, and prints `signoff/pending`. |

`signoff` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of rows, cells and faults not met or not built yet, with the measured figure and the reason for each. `.ci/run` installs the Python packages, runs `make test` and fails on `SIGNOFF FAIL`.


## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | in | 0.9 V common mode, +-0.45 V differential at full scale | differential input, common mode set by the source |
| vrefp, vrefn | in | 1.35 V and 0.45 V | DAC references, full scale 0.9 V differential |
| clk | in | CMOS | high is phase 1 (sampling), low is phase 2 (integration) |
| speed | in | CMOS | high selects the fast mode (four times the OTA current) |
| rst | in | CMOS | high resets both loops and the comparators; hold it for 32 cycles after power-up |
| c1, c2 | out | CMOS | bitstreams of loop 1 and loop 2, valid at the falling edge of clk |
| vdd, vss | supply | 1.62 V to 1.98 V | one supply for the whole macro |

The decimator (`rtl/decimator.sv`) takes clk, rst_n, c1 and c2 and gives a signed 25-bit word with a valid strobe once every 128 cycles. It samples the bitstreams on the falling edge of clk and forms y[n] = C1[n-2] + 2 (C2[n] - C2[n-1]) with C = +1 for a 1 and -1 for a 0. A word equals the input in units of full scale times 2^21. valid rises only for words whose 382-sample window holds no sample from before the release of rst_n, so the first valid word comes 385 samples after the release.

## How it works

Each loop samples its input on Cs in phase 1 with bootstrapped switches, while the top plates sit at vcmi (about 0.4 V). In phase 2 the bottom plates of the pair are shorted, the top plates go to the summing nodes, and the DAC pair, precharged across vrefp and vrefn, is connected straight or crossed by the comparator's last decision. The OTA is a folded cascode with a low-threshold PMOS input pair at vcmi and a switched-capacitor CMFB to vocm = vdd/2. A small switched capacitor on each summing node returns its common mode to vcmi every cycle. The comparators are StrongARM latches clocked by p1, which rises only after p2d has opened the DAC switches, so a new decision never reverses a connected DAC pair. Loop 2 samples u1 directly in phase 1, so the cancellation needs no analog subtractor.

A constant-gm bias on res_high_po, with a start-up leg, makes the OTA bias voltages, vocm and vcmi. During reset the integrators short their outputs and tie the CMFB node to them, which defines the operating point, and the switched-capacitor CMFB takes over after the release.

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

The design review of the plan, with the test that covers each finding, is in `doc/design_review.rst`. Every design failure met so far, with its cause and fix, is in `doc/failures.md`.
