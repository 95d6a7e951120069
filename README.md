# PUNDEL

PUNDEL is a 5-bit, 100 MS/s current-sense converter on IHP SG13G2 for the valley-current loop of a buck converter. It reads the voltage across a ground-referenced low-side sense resistor on one of two ranges, ±50 mV or ±200 mV, and runs from one 1.2 V supply.

It does not compare voltages. A PMOS degenerated pair and a folded output stage turn the input into two varactor biases, VC for PMOS varactors and VCN for NMOS varactors, which load an inverter delay line. Each clock edge runs down this signal line and, at the same time, down a matched reference line whose varactors sit on VCREF and VCNREF, the front end's own zero-input levels. The signal edge arrives later as the input rises. Thirty-one taps of the reference line, one unit apart, clock 31 StrongARM latches that record whether their tap came before the signal edge, and the encoder turns that thermometer code into D[4:0]. Whatever slows both lines alike cancels to first order, which is what keeps the converter working at 1.08 V where a voltage flash runs out of headroom.

```
 INP ──┐                   ──VC, VCN────────> signal line ──SEND──┐
 INN ──┤ pundel_frontend                                          pundel_sighold ──SIG──> 31 x pundel_latch ──> T1..T31
 RNG ──┘        │          ──VCREF, VCNREF──> reference line ─CLR─┘                        ^   (StrongARM + SR)    │
          pundel_bias                              │  └── TAP1..TAP31 ─────────────────────┘                       v
 CLK ──> pundel_clock ──LAUNCH──> both lines       └── DONE ──> pundel_clock ──CAPCLK──> pundel_encoder ──> D[4:0], DCLK
                                                                                      VREF ──> latches
```

This README gives the sign-off results and how to run them. The design notes (`doc/design.md`), the design review (`doc/design_review.rst`) and the design failures (`doc/failures.rst`) are in `doc/`. The datasheet is not written yet (`signoff/pending`).

## Results

The figures are from `signoff run signoff/pundel.toml` in a clean-clone run of `.ci/run` at commit c50b21c on 2026-12-22 (`CI=true`, a new temporary folder and an empty HOME; every bench at typ, slow_cold and fast_hot, offset with 30 fixed-seed mismatch samples), except the slow_hot DNL figure, whose run the row names. The line array is simulated from its extracted layout and the other blocks from their schematics; the model rows come from the real-number model, whose parameters came from block runs in the same sign-off run. The worst corner is given.

| Figure | Value | Limit | Met | Run |
|---|---|---|---|---|
| Wrong output codes, 100 MS/s, both ranges, typical and every corner | 0 | 0 | yes | func, extracted array |
| DNL, ±50 mV | −0.08 (fast_hot) to +0.48 LSB (slow_cold); at slow_hot code 1 is at least 2.4 LSB wide, about +1 LSB | ±0.9 LSB | yes at typ, slow_cold and fast_hot; **no** at slow_hot (`signoff/pending`) | dnl50, extracted array; slow_hot from `signoff sim signoff/crossed/pundel.toml dnl50 --corner slow_hot` at commit c50b21c, extracted array |
| DNL, ±200 mV | −0.06 (fast_hot) to +0.34 LSB (slow_cold) | ±0.9 LSB | yes | dnl200, extracted array |
| Missing codes, both ranges | 0 | 0 | yes | dnl50, dnl200, extracted array |
| Gain error, ±50 mV | −9.5 % (slow_cold) | ±15 % | yes | dnl50, extracted array |
| Gain error, ±200 mV | −4.3 % (slow_cold) | ±15 % | yes | dnl200, extracted array |
| Error 20 ns after a full-scale step, ±50 mV | 1.06 LSB (slow_cold), graded on the first conversion whose signal edge is mid-line 20 ns or more after the step, which at typical and fast_hot is mid-line 4 to 6 ns later, so not the worst clock phase | 1 LSB | **no** | settle50, extracted array |
| Error 20 ns after a full-scale step, ±200 mV | 0.56 LSB (slow_cold), graded on the first conversion whose signal edge is mid-line 20 ns or more after the step, which at typical and fast_hot is mid-line 4 to 6 ns later, so not the worst clock phase | 1 LSB | yes | settle200, extracted array |
| Input offset sigma, ±50 mV, typical | 2.20 mV (mean 0.31 mV) | 3.1 mV | yes | offset, 30 samples, extracted array |
| Supply power, typical, 1.2 V, 100 MS/s | 2.71 mW | 3 mW | yes | power, extracted array |
| Bias start-up after 10 us and 1 ms ramps | 0 us | 2 us | yes | startup, schematic |
| Bias core current after start-up | 21.8 uA (slow_cold) | at least 5 uA | yes | startup, schematic |
| Largest bias loop gain | −4.4 dB (slow_cold) | −1 dB | yes | loop, schematic |
| Model SNDR, 9.1 MHz, −1 dBFS, ±50 mV | 26.15 dB (slow_cold), 28.28 dB at typ, 27.79 dB at fast_hot | at least 27 dB | **no** | model |
| Model SNR against −20 log10(2 pi f tau) | 0.32 dB (slow_cold) | 1 dB | yes | model |
| Model static transfer against the transistors, typical | 0.86 LSB | 1 LSB | yes | agree, model and extracted array |
| Encoder bench failures, unknown outputs after reset | 0, 0 | 0 | yes | logic, Icarus |
| Routed encoder: period, setup slack, hold slack, violations | 10 ns, 0.691 ns, 0.123 ns, 0 | 10 ns, ≥ 0, ≥ 0, 0 | yes | flow, OpenROAD |
| 200 MS/s on ±50 mV (stretch) | 12 wrong codes (slow_cold), 3 at typ, 0 at fast_hot | 0 | no (stretch) | func200, extracted array |

Rows of the project's own, from the design reviews:

| Figure | Value | Limit | Met | Run |
|---|---|---|---|---|
| Model against the transistors' 9.1 MHz sine, 22 conversions, typical | 1 LSB (SINAD 28.4 dB model, 27.0 dB transistors) | 1 LSB | yes | agree |
| Second harmonic of the bow, −1 dBFS, ±50 mV | 0.29 LSB (slow_cold) | 0.3 LSB | yes | dnl50, extracted array |
| Missing codes 0 to 5 and 26 to 31 on a ramp, ±50 mV | 0 | 0 | yes | ramp50low, ramp50high, extracted array |
| Ringing at INN | 129 mV (fast_hot) | at least 80 mV | yes | recover, extracted array |
| Codes after a ringing burst on a held input | 1.21 LSB (typ) | 1 LSB | **no** | recover, extracted array |
| Last latch change to CAPCLK | 672 ps (fast_hot) | at least 200 ps | yes | func, extracted array |
| Latch bits against arrival times | 0 | 0 | yes | func, extracted array |
| D setup to, and hold after, the rising DCLK edge | 3580 ps (fast_hot), 4233 ps (slow_cold) | at least 404 ps, 95 ps | yes | func, extracted array |

The rows that are not met stand in `signoff/pending` with their best figures and reasons, together with the open cases of the reviews. That run ended in SIGNOFF PASS for the line array (`signoff/pundel_lines.toml`) and in SIGNOFF OPEN for the converter: every failing row stands in `signoff/pending`, and all three planted faults were caught.

## Commands

Set up and run the main job, the whole converter at typical through func's steps over both ranges, printing each conversion's code:

    make main

Run the tests (pytest on the measurement code, the model, the encoder and the line generator, then `signoff run` on every configuration in `signoff/`):

    make test

`make test` needs the sign-off tool, `signoff`, on the PATH. Its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints. It also needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME`, Icarus Verilog 13, Yosys, OpenROAD, KLayout, and Python 3 with NumPy, SciPy, cocotb and pytest. `.ci/run` installs the Python packages in `build/venv` and runs `make test` from a clean build.

Other targets: `make flow` (the encoder through the stock OpenROAD flow), `make model-params` (the logic bench's copy of the model parameters), `make unitdelay`, `make vddsweep`, `make duty`, `make crossed`, `make stepcheck BENCH=... STEP=...`, `make lines`, `make layout` and `make layout-png`. The design notes say what each one runs. `scripts/datasheet_plots.py RUN` redraws the datasheet's plots from a sign-off run's spec folder (it needs matplotlib).

## Deviations from the plan

These are the places where the design differs from the plan in `architecture.md`, and why.

| Plan | Design | Reason |
|---|---|---|
| PMOS varactors on VC load the line, and only the falling edge is modulated | A PMOS varactor on M (VC) and an NMOS varactor on Y (VCN), with VCN moving against VC | Modulating both edges gives more delay change per unit, and the two varactors fade at opposite ends of the range, which cancels most of the bow that cost the model its SNDR (R14) |
| VC on the INP device's drain, with R_L and an NMOS sink | The INP drain current is folded onto VC, which hangs below a PMOS diode of the varactor's length, and onto VCN, above an NMOS diode of the NMOS varactor's length | Each window then follows its varactor's threshold over the corners, which keeps the gain within a few percent at the three corners. On this kit the INP device leaves saturation near VC = \|Vth_p\|, so VC could not sit on its drain |
| Replica of the INP half at zero input gives VCREF | Quarter-scale replica of the pair and fold, half-scale output stages, for VCREF and VCNREF | The INN device runs at another Vsd than the INP device, which an INP-half replica does not see; the quarter scale saves 0.3 mW, and the output stages stay at half scale so that the longer reference line sees a comparable source |
| Front-end curvature left to the model | Triode devices across the bias resistors (xcp, xcn) bend VC and VCN against the line's remaining bow | The line alone bows by about 1 LSB over the range, an hd2 of 0.45 LSB |
| t0 of 60 ps to 90 ps at typical, 110 ps at slow_cold; a 64-unit line in the second cut | t0 of 133 ps at typical and 196 ps at slow_cold, with N_S = 82 | Three attempts at a shorter line failed (doc/design_review.rst); the tap window and SIG timing still fit a 10 ns period at slow_cold, and the 200 MS/s stretch does not |
| Reference line of N_S + 24 units, tap 16 at the signal end | N_S + 27 units, taps two units late | The SIG path has four more gates than a tap path (pulse, set-reset latch, buffer); placing the taps two units late centres transition 16. One more unit loads DONE's unit like the others |
| A dummy tap inverter on every unit | Tap loads only on the units that face a tap in the other line | Both lines stay matched unit for unit, and the lighter units are 7 % faster and 3 % more sensitive |
| A latch at the signal end holds SIG where needed | pundel_sighold, set by a pulse on the signal edge and cleared by a pulse from reference unit N_S − 24 | Holds SIG for any input and duty, and follows the second review's case 4. The clear unit is placed between the latest overrange edge of one conversion and the earliest edge of the next at slow_cold, and after the previous conversion's tap 31 |
| StrongARM with matched inputs | The VREF input device and the tail are four times the SIG device | With VREF at 0.6 V, close to Vth at slow_cold, a matched latch sampled SIG up to 290 ps after its clock |
| VREF fed through 2 kohm into 2 pF | 3.7 pF of MIM capacitor on chip | R18: the 31 comparators kick VREF every conversion |
| Ringing through 50 fF from the switching node | The burst is injected as a damped 150 MHz current sized for about 80 mV at INN | 50 fF gives only 0.25 mV at INN (second review, case 2); recover prints the amplitude and a project row holds it at 80 mV or more |
| Five to nine DC levels | A staircase of 15 levels to ±20 LSB, at most 4 LSB apart and 2 LSB apart within 4 LSB of each end, read in steady state | R17; ±20 LSB brackets transitions 1 and 31 for gain errors beyond the specification's 15 % |
| Every analog bench runs the whole circuit | The arrival-time benches run the converter core with the latches' and encoder's input loads; func, the ramps and power run the whole circuit | Those benches read no output code, and the 31 comparators and the co-simulated encoder would add to the cost of every step |
| The encoder runs in every analog bench through d_cosim | func co-simulates the RTL; power runs the synthesized kit-cell netlist | d_cosim breaks on a second analysis in one ngspice run |
| One input vector for d_cosim | Two input vectors (CONTROL, T) | ngspice's Icarus bridge carries each port in one 32-bit word, so a 33-bit vector lost CAPCLK |
| Extraction by the sign-off tool as given | Magic's netlist with the varactors' junctions as drawn (`scripts/correct_extraction.py`) | Magic gives a varactor its net's whole diffusion and channel as a junction, which made the line 13 % slower; this stands in `signoff/pending` as a tool item |
| PB defined by a 4u/2u PMOS unit at 20 uA | Unchanged unit, 34 uA at typical; the front end takes its tail and fold currents through local diodes | PB is only about 0.19 V, so the front end does not mirror PB directly |
| ngspice's solver settings as given | Gear, reltol 1e-3, KLU, 1 pS from every node to ground | Gear keeps the kit's MOS models out of 'timestep too small', and the shunt ends KLU's singular matrices, after which two runs had stopped |
| Every bias taken from a block run, a model with static parameters | The model's front end has a dead time as well as a lag for each bias, both against its level | VC passes through the fold's two mirrors first and starts to move about 2 ns after the input; a lag alone put the model's codes up to 2 LSB ahead of the transistors' (`doc/failures.rst`) |
| Jitter as a time error on each conversion | The error moves each conversion's aperture, and its SIG edge is moved back by the same amount | The formula needs jitter of 2 ns to 4 ns rms to dominate 5-bit quantization at 9.1 MHz, which would break the circuit's SIG hold and capture timing between neighbouring conversions if the whole conversion moved |
| Model bench compared with the transistors on one main figure | agree compares the static staircase and a short 9.1 MHz sine on the same input | The second cut's review (R32) showed that the static figures miss the dynamic distortion |

## CPU time

CPU time and iterations of one run of each bench, from ngspice's own counts (Total analysis time, Total iterations), in the clean-clone run of `.ci/run` at commit ff81d8b on 2026-12-22 on this machine (eight cores, empty HOME). For model and agree the figures add up the ngspice block runs and, for agree, the transistor run; their Icarus runs are not counted. power prints no iteration count and tapspacing neither count.

| Bench | typ | slow_cold | fast_hot |
|---|---|---|---|
| func | 17.9 min, 73,762 | 12.6 min, 49,751 | 25.3 min, 105,176 |
| func200 | 8.1 min, 39,215 | 5.3 min, 24,848 | 10.4 min, 51,458 |
| dnl50 | 24.0 min, 136,639 | 24.3 min, 142,336 | 23.4 min, 137,219 |
| dnl200 | 23.5 min, 137,039 | 24.7 min, 143,120 | 21.0 min, 138,459 |
| settle50 | 2.6 min, 16,175 | 2.6 min, 16,353 | 2.7 min, 18,107 |
| settle200 | 2.5 min, 16,220 | 2.5 min, 16,483 | 2.6 min, 17,934 |
| recover | 6.2 min, 44,442 | 6.1 min, 42,497 | 7.1 min, 49,961 |
| offset (30 samples) | 65.0 min, 442,231 | | |
| power | 6.4 min | | |
| ramp50low, ramp50high | | 9.0 min, 45,409; 8.7 min, 43,883 | |
| startup | 0.4 min, 41,143 | 0.4 min, 41,340 | 0.4 min, 41,009 |
| loop | 0.0 min, 129 | 0.0 min, 93 | 0.0 min, 84 |
| model (block runs) | 3.8 min, 83,839 | 4.8 min, 93,479 | 3.3 min, 79,752 |
| agree (block runs and transistor run) | 13.1 min, 149,773 | | |

The converter's benches took 371 CPU-minutes and 2.48 million iterations in all, and the planted faults' runs 11 CPU-minutes and 0.38 million more, about 2.86 million iterations over every run that prints a count. The whole `.ci/run` took 64 minutes (404 CPU-minutes of user time), with the converter's spec check taking 3,059 s of it. The run of c50b21c behind the results above gave the same iteration counts, 373 CPU-minutes for the converter's benches and 64 minutes in all. This misses the plan's budgets: 45 minutes and 300 CPU-minutes for the second cut (R16), and 1.4 million iterations for the third. It stands in `signoff/pending` (ci-budget).
