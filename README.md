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

Every figure below comes from the `signoff run` inside one `.ci/run` on a clean clone, made on 2026-12-23 with the circuits, benches and scripts of this revision, on the schematic netlists (no block is drawn yet). The rows marked own are the project's own, from the second review of the plan. Rows that are not met stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | ss_cold | Unit | Status |
|---|---|---|---|---|---|---|---|
| modulator_dc: precise mode, +0.3 FS, first complete word | error within 1 | -0.628 | -0.576 | -0.699 | -0.559 | % of FS | met |
| modulator_fast_dc: fast mode, -0.3 FS, first complete word | error within 1 | 0.640 | | | | % of FS | met |
| power_fast: analog supply, fast mode | at most 2.4 | 0.761 | | | | mW | met |
| ota_gain_precise: least gain over +-0.7 V | at least 60 | 66.8 | 44.0 | 69.3 | 66.6 | dB | missed at ss |
| ota_gain_fast: least gain over +-0.7 V | at least 54 | 59.8 | 36.7 | 64.9 | 60.7 | dB | missed at ss |
| settling: 0.02 % after a full-scale DAC step, fast mode | at most 122.07 | 100.8 | 110.7 | 82.1 | 112.7 | ns | met |
| phase_margin_precise: both OTAs, both phases | at least 60 | 83.4 | 83.9 | 82.9 | 85.7 | deg | met |
| phase_margin_fast: both OTAs, both phases | at least 60 | 82.5 | 83.7 | 81.4 | 84.1 | deg | met |
| bias_startup: after a 10 us supply ramp | at most 20 | 9.45 | 9.39 | 9.50 | 10.3 | us | met |
| summing_cm (own): summing-node common mode from vcmi | at most 50 | 134 | 95 | 177 | 72 | mV | missed |
| clock_gap (own): least non-overlap gap | at least 2 | 3.82 | 5.67 | 2.57 | 5.40 | ns | met |
| integrator_offset (own): integrator1 offset, 3 mismatch samples | within 0.5 | -0.16 to 0.52 | -0.16 to 0.53 | -0.16 to 0.51 | -0.17 to 0.53 | % of FS | missed by one sample |

In precise mode at tt the first complete word (sample 385 after the release of reset, cycle 417 of 450) decimates to 0.2937 of full scale for an input of 0.3000, an error of -0.63 % of full scale. The error is mostly a gain error of about 2 % of reading, from the parasitics of the DAC plates. The SNDR, dynamic-range and THD rows and the agreement row need the model, and the logic rows need the decimator bench and the flow, none of which is built yet.

## Getting started

You need the tools of this machine: ngspice 45, Icarus Verilog, Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Two commands do everything:

| Command | What it does |
|---|---|
| `make sim MODE=precise CORNER=tt` | Runs the whole modulator on transistors for 450 cycles at +0.3 of full scale, passes c1 and c2 through the decimator RTL in Icarus and prints the input, the decimated value and the error in % of full scale. `MODE=fast` runs 4.096 MHz with SPEED high at -0.3 of full scale and also prints the supply power. `CORNER` is tt, ss, ff or ss_cold. |
| `make test` | Runs the unit tests of the measuring scripts, then `signoff run` on `signoff/jescascadeadc.toml`, then prints `signoff/pending`. |

`signoff` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of rows, cells and faults not met or not built yet, with the measured figure and the reason for each. `.ci/run` installs the Python packages, runs `make test` and fails on `SIGNOFF FAIL`.

One 450-cycle precise-mode transistor run at tt took 940 s of CPU at one thread (ngspice with KLU, measured inside `.ci/run` while seven other runs shared the eight cores). The whole `.ci/run` took about 24 minutes of wall time on 8 cores, of which the spec check took 1378 s. On a 2-core machine expect about four times the wall time.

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
