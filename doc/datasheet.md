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
 clk, speed, rst -> clockgen, bias -> both loops       (RTL)
```

## Operating modes

| Mode | speed | clk | Signal band | Output rate | SNDR at -6 dBFS (limit) |
|---|---|---|---|---|---|
| precise | low | 1.024 MHz | 4 kHz | 8 kS/s | 76 dB or more |
| fast | high | 4.096 MHz | 16 kHz | 32 kS/s | 72 dB or more |

Both modes run at an oversampling ratio of 128. The fast mode raises the OTA bias fourfold, so it settles within the shorter phase. Change speed and the clock only while rst is held, because a change while the loops run has not been simulated.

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

The comparators decide as phase 1 begins, shortly after the rising edge of clk, and hold their decision until the next phase 1. The decimator samples c1 and c2 on the falling edge of clk. The comparators resolve within 50 ns at the slow cold corner, so the decisions are stable long before that edge in either mode.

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

RESULTS_TABLE

The noise figures are estimates from ngspice's .noise analysis folded into the band, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model takes each loop's input-referred noise per sample from these estimates and applies it as a seeded random sequence.

NOISE_TABLE

## Power and area

POWER_AREA

## Curves

Each plot is written by a committed script, named in its caption, and `make plots` makes them all again.

![Output spectrum, precise mode](spectrum_precise.png)

Output spectrum of the model in precise mode, -6 dBFS sine, 65536 samples, 4-term Blackman-Harris window, parameters from block runs at tt (`make spectrum MODE=precise`, `scripts/model.py`).

![Output spectrum, fast mode](spectrum_fast.png)

The same in fast mode (`make spectrum MODE=fast`).

![SNDR against input amplitude](sndr_amplitude.png)

SNDR against input amplitude on the model at tt, both modes (`scripts/sndr_sweep.py`). The dotted lines are the specification's limits at -6 dBFS.

![OTA gain over the output swing](ota_gain.png)

Incremental DC gain of OTA1 against the differential output, from the gain bench on the extracted integrator1 at tt (`scripts/plot_curves.py gain`). The shaded band is the +-0.7 V over which the gain rows are judged.

![Settling step](settling.png)

Full-scale DAC step of integrator1 in fast mode, extracted, tt, and its error against the final value (`scripts/plot_curves.py settling`). The dotted line is the 0.02 % settling time.

![Layout of integrator1](integrator1_layout.png)

Layout of the drawn first integrator, 247.7 um x 335.6 um (`layout/plot.py`).

## Verification

Every figure above comes from `signoff`, the project's sign-off command, run by `make test` on the configurations in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows that are not met yet are listed with their best figure in `signoff/pending`. The design review of the plan, with the test that covers each finding, is in `doc/design_review.rst`.
