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

Every figure below comes from the `signoff run` inside one `.ci/run` on a clean clone, made on 2026-12-23 with the circuits, benches and scripts of this revision, on the schematic netlists (integrator1 is drawn, but its extracted netlist does not replace the schematic yet). Rows marked own are the project's own. Rows that are not met stand in `signoff/pending`.

| Row | Limit | Worst | Where | Unit | Status |
|---|---|---|---|---|---|
| modulator_dc: precise mode, +0.3 FS, first complete word | within 1 | 0.082 (least -0.057) | ss_cold | % of FS | met |
| modulator_fast_dc: fast mode, -0.3 FS | within 1 | 0.005 | tt | % of FS | met |
| power_fast: analog supply, fast mode | at most 2.4 | 0.896 | tt | mW | met |
| ota_gain_precise: least gain over +-0.7 V | at least 60 | 66.2 | ss | dB | met |
| ota_gain_fast: least gain over +-0.7 V | at least 54 | 61.2 | ss | dB | met |
| settling: 0.02 % after a full-scale DAC step, fast mode | at most 122.07 | 119.9 | ss_cold | ns | met |
| phase_margin_precise | at least 60 | 72.5 | ff | deg | met |
| phase_margin_fast | at least 60 | 73.4 | ff | deg | met |
| bias_startup | at most 20 | 10.65 | ss_cold | us | met |
| summing_cm (own) | at most 50 | 34.8 | ff | mV | met |
| clock_gap (own) | at least 2 | 2.57 | ff | ns | met |
| integrator_offset (own), 3 mismatch samples | within 0.5 | -0.514 | ss sample 1 | % of FS | missed |

The whole `.ci/run` took 16 min 11 s of wall time and 121 CPU-minutes on 8 cores (AMD EPYC). Single runs on the same machine: one 450-cycle precise run about 640 CPU-s, fast run about 605 CPU-s, gain about 180 s, loop up to 287 s, settling about 122 s, offset about 80 s a sample, startup, clockgen, comparator and bootswitch benches under 20 s each. Each bench's `minutes` is at least four times its measured run. On a 2-core machine two or three times slower the run would exceed CI's 120 minutes, which stays open.

The integrator1 layout (`make core`, `layout/integrator1.py`, picture `doc/integrator1_layout.png` made by `layout/plot.py`) has zero DRC errors in KLayout and Magic and matches its schematic with the estimated wire loads left out, but its extracted settling is 133.0 ns at ss and 143.1 ns at ss_cold against 122.07 ns.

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
