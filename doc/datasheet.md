# jescascadeadc datasheet

jescascadeadc is a second-order MASH 1-1 switched-capacitor delta-sigma modulator with its cancellation logic and a sinc3 decimator by 128, on SKY130. It converts a differential on-die voltage or current-sense signal for power-management firmware. The analog macro delivers two bitstreams, c1 and c2, and the decimator (synthesised on sky130_fd_sc_hd) turns them into a signed 25-bit word at the output rate.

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

## Operating modes

| Mode | speed | clk | Signal band | Output rate | SNDR at -6 dBFS (limit) |
|---|---|---|---|---|---|
| precise | low | 1.024 MHz | 4 kHz | 8 kS/s | 76 dB or more |
| fast | high | 4.096 MHz | 16 kHz | 32 kS/s | 72 dB or more |

Both modes run at an oversampling ratio of 128. The fast mode raises the OTA bias fourfold, so it settles within the shorter phase. You can change the mode while the loops run. Raise speed first and switch the clock to 4.096 MHz at the start of the next precise cycle, so that the bias has one precise cycle to settle before the first short phase. The recovery bench runs this sequence on transistors, and the common modes and outputs are back within their bands in 6 to 7 cycles at ss and ss_cold (limit 20). The change from fast to precise mode has not been simulated. An input beyond full scale drives both loops toward the rails. After 1.2 of full scale for 16 fast cycles they recover within 7 cycles of its return at ss and ss_cold (limit 10). A disturbance of the bitstreams changes every word whose window holds a disturbed cycle, which is the words completed during the disturbance and the three words completed on or after its last disturbed cycle. The decimator bench inverted 1, 2 and 8 consecutive cycles of c1 and c2 at each of the 128 alignments to the decimation phase, and at most 3, 4 and 4 words changed (RTL), which is the bound ceil((L + 383) / 128). After a mode change or an overload, discard every word completed since the event began, up to and including the third word completed after its last disturbed cycle. For any disturbance of 2 to 129 cycles this is at most four words.

## Pins

### Analog macro

| Pin | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | in | 0.9 V common mode, +-0.45 V differential at full scale | differential input; the source sets the common mode |
| vrefp, vrefn | in | 1.35 V and 0.45 V | DAC references, full scale FS = vrefp - vrefn = 0.9 V differential |
| clk | in | CMOS | high is phase 1 (sampling), low is phase 2 (integration) |
| speed | in | CMOS | high selects the fast mode |
| rst | in | CMOS | high resets both loops and both comparators |
| c1, c2 | out | CMOS | bitstreams of loop 1 and loop 2 |
| vdd, vss | supply | 1.62 V to 1.98 V | one supply for the whole macro |

The input and both references are sampled on capacitors, so drive them from low-impedance sources. The benches drive the input through 100 ohm per side and the references through 20 ohm.

### Decimator

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | the modulator clock; the logic acts on its falling edge |
| rst_n | in | 1 | asynchronous reset, low active; release it with the macro's rst |
| c1, c2 | in | 1 each | bitstreams from the macro |
| word | out | 25, signed | decimated value, input / FS times 2^21 |
| valid | out | 1 | high for one clock cycle when word holds a new complete value |

## Timing

The comparators decide as phase 1 begins, shortly after the rising edge of clk, and hold their decision until the next phase 1. Comparator 1 resets a few nanoseconds into phase 2 and comparator 2 as phase 1 ends. The decimator samples c1 and c2 on the falling edge of clk. The comparators resolve within 50 ns at the slow cold corner, so the decisions are stable long before that edge in either mode.

After power-up, hold rst high for at least 32 clock cycles while the common-mode feedback settles, and release the decimator's rst_n together with it. The decimator counts its decimation phase from the release, so the first complete word arrives 385 samples after it, and every 128 samples after that. valid stays low for the two words whose window still holds samples from before the release.

| Quantity | precise | fast |
|---|---|---|
| clk period | 976.6 ns | 244.1 ns |
| Reset hold after power-up | 32 cycles (31.3 us) | 32 cycles (7.8 us) |
| First valid word after release | 385 cycles (376 us) | 385 cycles (94 us) |
| Word period | 128 cycles (125 us) | 128 cycles (31.25 us) |
| Group delay of cancellation and sinc3 | 192.5 cycles (188 us) | 192.5 cycles (47 us) |

## Transfer function

The cancellation forms y[n] = C1[n-2] + 2 (C2[n] - C2[n-1]) with C = +1 for a 1 and -1 for a 0, which leaves y = z^-2 x / FS + 2 (1 - z^-1)^2 e2, where e2 is loop 2's quantization error. The sinc3 filter has a DC gain of 128^3 = 2^21, so

    word = 2^21 x / FS,  x = v(vinp) - v(vinn)

A word of 629146 is +0.3 of full scale (+270 mV). Inputs beyond +-FS overload the first loop. The offsets are untrimmed.

## Performance

The table below lists every row of the specification and the project's own rows at each corner. Each figure names its source: the whole modulator on transistors, a block bench on the extracted integrator1 or on a schematic, or the real-number model whose parameters come from block runs at the same corner and mismatch sample. The corners are tt (1.8 V, 27 C), ss (1.62 V, 100 C, high R and C), ff (1.98 V, -20 C, low R and C) and ss_cold (1.62 V, -20 C, high R and C).

The figures come from one `.ci/run` on a clean clone of commit 796d155 (2026-12-25), printed by `scripts/results_table.py`, with OTA1 chopped. Rows with mismatch samples list their three samples. The model that gives the SNDR, THD and dynamic-range rows carries loop 1's per-cycle gain on its own output and the charge that follows input times decision, both fitted on the block runs. The switch stress at ff is missed and stands in `signoff/pending`. Every other row of the specification is met. Of the stretch rows, which gate nothing, the dynamic range is missed at every corner and THD at ff (-89.7 dB). integrator1's own settling run is made at tt only, because the settling row runs the same deck on the same extraction at all four corners.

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

The noise figures are estimates from ngspice's .noise analysis folded into the band, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model takes each loop's input-referred noise per sample from these estimates and applies it as a seeded random sequence.

| Quantity | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| loop 1 input-referred noise in band, precise mode (dBFS) | -90.2 | -89.8 | -90.6 | -91.6 |
| loop 1 input-referred noise in band, fast mode (dBFS) | -89.0 | -88.4 | -89.4 | -90.4 |
| loop 2 input-referred noise in band, precise mode (dBFS) | -78.3 | -78.3 | -78.4 | -78.9 |
| loop 1 integrator offset that does not alternate with the chopper, block runs without mismatch (% of FS) | 0.037 | 0.055 | 0.032 | 0.067 |
| comparator offset and hysteresis, without mismatch (mV) | 0, 0 | 0, 0 | 3, -15.5 | 0, 0 |

These figures are the block runs' own, printed by the model bench without mismatch in the same CI run (block runs on the extracted integrator1, other blocks schematic). At ff the comparator ramp gives erratic decisions between -6 mV and +10 mV, read as an offset of 3 mV and a negative hysteresis (a decision that tends to flip) of 15.5 mV. Its cause has not been found, and the model carries it as measured. Loop 2's noise is shaped by the cancellation before it reaches the output, so it adds little to the output noise. The DAC gains against the input gains are the dac_ratio rows above. The noise rows are .noise estimates on the integrators' own cells, with loop 1's chopped OTA taken at its density around fs/2. The block runs' offset is read in the integrator deck, whose chopper states alternate; the whole modulator's DC rows above are the figures that count.

## Power and area

| Quantity | Value | Source |
|---|---|---|
| Supply power, fast mode, tt | 1.48 mW | modulator_fast, whole modulator on transistors, extracted integrator1 |
| Supply power, precise mode | 0.41 mW (tt), 0.36 mW (ss), 0.46 mW (ff), 0.28 mW (ss_cold) | modulator_precise, same netlists |
| Area of integrator1 | 90,494 um^2 (252.8 um x 358.0 um) | drawn layout, choppers included |
| Area of the other analog blocks | about 56,000 um^2 | estimate, below |
| Area of the decimator | 15,059 um^2, 1912 cells | stock OpenROAD flow on sky130_fd_sc_hd |

Both power figures are averaged over the whole 408-cycle run, reset included, from the same CI run. The analog blocks other than integrator1 are not drawn yet. Their area is estimated from the capacitor and gate areas of their schematics, scaled by the ratio between the drawn integrator1 and the same estimate of it (1.66): integrator2 with its OTA about 30,000 um^2 (its capacitors and OTA2 were doubled), the bias about 31,000 um^2, both comparators about 5,300 um^2 and the clock generator about 2,200 um^2.

## Curves

Each plot is written by a committed script, named in its caption, and `make plots` makes them all again.

![Output spectrum, precise mode](spectrum_precise.png)

Output spectrum of the model in precise mode, -6 dBFS sine, 65536 samples, 4-term Blackman-Harris window, with the parameters that the model bench measured at tt on the extracted, chopped integrator1 (`make plots` on commit 796d155, which runs `make spectrum MODE=precise RECORD=65536`). SNDR 81.1 dB, THD -90.4 dB on this plot's record.

![Output spectrum, fast mode](spectrum_fast.png)

The same in fast mode from the same `make plots` run (`make spectrum MODE=fast RECORD=65536`). SNDR 79.3 dB.

![SNDR against input amplitude](sndr_amplitude.png)

SNDR against input amplitude on the model with the same parameters, both modes, 65536 samples a point (`scripts/sndr_sweep.py`). The dotted lines are the specification's limits at -6 dBFS. A straight line through the points at -30 dBFS and below reaches 0 dB SNDR at -78.5 dBFS in precise mode and -90.0 dBFS in fast mode (same `make plots` run).

![OTA gain over the output swing](ota_gain.png)

Incremental DC gain of OTA1 against the differential output, from the `signoff sim` run of the gain bench on the extracted, chopped integrator1 at tt that `make plots` made on commit 796d155 (`scripts/plot_curves.py gain`). Its least gains are 67.84 dB (precise) and 64.57 dB (fast). The shaded band is the +-0.7 V over which the gain rows are judged.

![Settling step](settling.png)

Full-scale DAC step of integrator1 in fast mode from the `signoff sim` run of the settling bench on the extracted, chopped integrator1 at tt that `make plots` made on commit 796d155, and its error against the settled line (`scripts/plot_curves.py settling`). The dotted line is the 0.02 % settling time, 70.1 ns.

![Layout of integrator1](integrator1_layout.png)

Layout of the drawn first integrator with OTA1's choppers, 252.8 um x 358.0 um, drawn from the GDS of commit 796d155 (`layout/plot.py`).

## Verification

Every figure above comes from `signoff`, the project's sign-off command, run by `make test` on the configurations in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows that are not met yet are listed with their best figure in `signoff/pending`. The design review of the plan, with the test that covers each finding, is in `doc/design_review.rst`.
