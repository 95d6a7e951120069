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

## Results

The figures are from the `signoff run signoff/pundel.toml` of a clean-clone CI run of commit 8f7c624 on 2026-12-21 (every bench at typ, slow_cold and fast_hot, offset with 30 fixed-seed mismatch samples), with the line array simulated from its extracted layout (Magic's netlist with the varactors' drawn junctions) and the other blocks from their schematics. The worst corner is given.

| Figure | Value | Limit | Met | Run |
|---|---|---|---|---|
| Wrong output codes, 100 MS/s, both ranges, typical | 0 | 0 | yes | func (29.7 ps at typical), extracted array |
| Wrong output codes, every corner | 0 | 0 | yes | func, extracted array |
| DNL, ±50 mV | −0.08 (fast_hot) to +0.48 LSB (slow_cold) | ±0.9 LSB | yes | dnl50, extracted array |
| Missing codes, ±50 mV | 0 | 0 | yes | dnl50, extracted array |
| DNL, ±200 mV | −0.06 (fast_hot) to +0.34 LSB (slow_cold) | ±0.9 LSB | yes | dnl200, extracted array |
| Missing codes, ±200 mV | 0 | 0 | yes | dnl200, extracted array |
| Gain error, ±50 mV | −9.5 % (slow_cold), +1.5 % at typ, −2.7 % at fast_hot | ±15 % | yes | dnl50, extracted array |
| Gain error, ±200 mV | −4.3 % (slow_cold), +0.7 % at typ, −0.2 % at fast_hot | ±15 % | yes | dnl200, extracted array |
| Error 20 ns after a full-scale step, ±50 mV | 1.06 LSB (slow_cold), 0.27 LSB at typ, 0.55 LSB at fast_hot | 1 LSB | no | settle50, extracted array |
| Error 20 ns after a full-scale step, ±200 mV | 0.56 LSB (slow_cold) | 1 LSB | yes | settle200, extracted array |
| Input offset sigma, ±50 mV, typical | 2.20 mV (mean 0.31 mV) | 3.1 mV | yes | offset, 30 samples read after the warm-up, extracted array |
| Supply power, typical, 1.2 V, 100 MS/s | 2.71 mW | 3 mW | yes | power, averaged from 60 ns to 80 ns, extracted array |
| Bias start-up time after 10 us and 1 ms ramps | 0 us | 2 us | yes | startup, schematic |
| Bias core current after start-up | 21.8 uA (slow_cold) | at least 5 uA | yes | startup, schematic |
| Largest bias loop gain | −4.4 dB (slow_cold) | −1 dB | yes | loop, schematic |
| Second harmonic of the bow, −1 dBFS, ±50 mV | 0.29 LSB (slow_cold), 0.12 LSB at typ | 0.3 LSB | yes | dnl50, extracted array (project row) |
| Missing codes 0 to 5 and 26 to 31 on a ramp, ±50 mV | 0 (slow_cold; latch 1 flips at −16.06 LSB, latch 31 at +17.44 LSB) | 0 | yes | ramp50low and ramp50high, extracted array (project rows) |
| Ringing at INN | 129 mV (fast_hot) | at least 80 mV | yes | recover, extracted array (project row) |
| Codes after a ringing burst on a held input | 1.21 LSB (typ), 0.70 LSB at slow_cold, 0.80 LSB at fast_hot | 1 LSB | no | recover, extracted array (project row) |
| Last latch change to CAPCLK | 672 ps (fast_hot) | at least 200 ps | yes | func, extracted array (project row) |
| Latch bits against arrival times, both ranges | 0 | 0 | yes | func, extracted array (project row) |
| D setup to the rising DCLK edge | 3580 ps (fast_hot) | at least 404 ps | yes | func, extracted array (project row) |
| D hold after the rising DCLK edge | 4233 ps (slow_cold) | at least 95 ps | yes | func, extracted array (project row) |
| Model SNDR, jitter and agreement | not built | | no | pending |
| Encoder logic bench, reset test and flow | not built | | no | pending |
| 200 MS/s on ±50 mV (stretch) | not built | | no | pending |

Other figures of the same run, held to no row: hd2_lsb on ±200 mV is 0.07 LSB at typ and 0.28 LSB at slow_cold. tau of VC alone after a full-scale step is 3.4 ns at typ, 6.1 ns at slow_cold and 8.0 ns at fast_hot (the fit includes VC's ripple from the line); the 20 ns errors above include everything. VREF stays within 0.569 V to 0.618 V at the tap edges (fast_hot). The latches sample SIG 26 ps to 125 ps after their clock, which func takes from each run. The INP device keeps at least 0.14 V of Vsd at ±20 LSB on both ranges at every corner. After an RNG edge, every code is within 1 LSB of its settled value from the conversion launched 10.5 ns after the edge (rng_recovery_ns, worst of both edges and the three corners).

The rows that are not met stand in `signoff/pending` with their best figures, together with the open cases of the independent review (doc/design_review.rst): at typical, −200 mV on the ±50 mV range can read as code 31, which func's step does not resolve. A front end with an input filter, cancellation of its output stages' kicks and an overrange limit met the settling row at every corner and read −200 mV as code 0, but raised hd2 at slow_cold to 0.327 LSB, and the kick cancellation alone to 0.320 LSB, so none of it is in the design (doc/failures.rst).

### Crossed corners

`make crossed` runs each block's shortest bench at the crossings that the specification's ranges allow, outside CI: slow process hot (slow_hot, 1.08 V, 105 C), typical and fast process hot at 1.08 V, fast process cold at 1.08 V, slow transistors with fast passives and fast transistors with slow passives, and the two skewed processes (sf, fs). These figures are from that target's block runs (schematic blocks, extracted array for tapspacing):

| Corner | Start-up (1 ms ramp) | Loop gain | INP margin at −FS | Latch sampling, resolve | Tap spacing, spread |
|---|---|---|---|---|---|
| slow_hot | 2.05 us | −11.2 dB | −13 mV | 70 ps, 323 ps | 209.1 ps, 0.35 % |
| typ_hot_low | 1.65 us | −12.0 dB | −10 mV | 50 ps, 212 ps | 169.8 ps, 0.26 % |
| fast_hot_low | 1.15 us | −12.9 dB | −10 mV | 30 ps, 159 ps | 139.3 ps, 0.30 % |
| fast_cold_low | 0 us | −4.9 dB | +22 mV | 50 ps, 189 ps | 128.9 ps, 1.44 % |
| slow_cold_rbcs | 1.30 us | −6.8 dB | +12 mV | 150 ps, 510 ps | 196.0 ps, 0.28 % |
| fast_hot_rwcs | 0 us | −4.6 dB | +17 mV | 30 ps, 128 ps | 104.7 ps, 1.54 % |
| sf | 0 us | −4.4 dB | −22 mV | 90 ps, 243 ps | 134.0 ps, 0.66 % |
| fs | 0 us | −5.2 dB | +66 mV | 50 ps, 192 ps | 132.9 ps, 0.47 % |

What failed: start-up takes 2.05 us at slow_hot against 2 us, and the INP device leaves saturation at −FS on ±50 mV at the hot corners at 1.08 V and at sf. A dnl50 run at slow_hot shows what that costs: the lower half of the transfer compresses (−16 LSB reads −13.3 and −20 LSB reads −15.0 tap spacings, while the upper half stays within 0.25 LSB), so transition 1 lies beyond the staircase and the run gives no DNL or gain figure. Each stands in `signoff/pending`.

The start-up figure is not a slow start. On the 1 ms ramp the core is running well before the end (17.4 uA at 0.97 V at slow_hot), and its current simply follows the supply up to the last step. At 1.08 V the NMOS under PB has only 0.126 V of Vds and leaves saturation, so the core current moves 2.5 % for 1 % of supply at slow_hot (2.2 to 2.4 at typ_hot_low, fast_hot_low and slow_cold_rbcs, below 2 elsewhere). Any corner above 2 misses the 2 % band when the supply enters its 1 % band, and the start-up branch, which carries less than 10 nA once the core runs, cannot change that. The fix belongs to the core (see "Core current followed the supply" in `doc/failures.rst`).

The comparator has no passives, so slow_cold_rbcs gives exactly the slow_cold figures (and fast_hot_rwcs the fast_hot ones). Its testbench starts Q low in every run, because the operating point had left the set-reset latch set at slow_cold_rbcs and sf, where a 1 then needed no decision and the resolve time had no edge to measure. The converter core's offset bench ran at the eight crossed corners without mismatch (`signoff sim signoff/crossed/pundel.toml offset --samples 0`, extracted array, 4.4 to 5.5 CPU-minutes each). It read +0.51 mV at slow_hot, −1.32 mV at typ_hot_low, +0.31 mV at fast_hot_low, +0.35 mV at fast_cold_low, +0.82 mV at slow_cold_rbcs, −1.51 mV at fast_hot_rwcs, +0.38 mV at sf and +0.31 mV at fs, against +0.31 mV as the mean of the 30 samples at typical. The specification limits only the sigma at typical, so these figures are recorded and judged by no row.

### Clock duty

`make duty` runs func with the clock at 45 % and 55 % duty (func45, func55) at the three corners, outside CI. The figures below are from those runs on this circuit (extracted array), the slow_cold pair on 2026-12-21 at 13:06 and the other four later the same day. Every run reads 0 wrong codes and 0 latch bits against arrival times.

| Duty | Corner | Last latch change to CAPCLK | D setup to DCLK | D hold after DCLK |
|---|---|---|---|---|
| 45 % | typ | 939 ps | 3595 ps | 6221 ps |
| 45 % | slow_cold | 1281 ps | 5153 ps | 4692 ps |
| 45 % | fast_hot | 669 ps | 3070 ps | 6707 ps |
| 55 % | typ | 941 ps | 4600 ps | 5220 ps |
| 55 % | slow_cold | 1264 ps | 6105 ps | 3734 ps |
| 55 % | fast_hot | 674 ps | 4063 ps | 5714 ps |

func's input includes −200 mV and +200 mV on the ±50 mV range, so these runs are the second review's case 4 at both duties. Its 39.7 ps step (29.7 ps at typical) does not resolve the race that the independent review found at −200 mV with a 10 ps step, which stands in `signoff/pending` (overrange-sig-hold).

## Commands

Set up and run the main job, the whole converter at typical through func's steps over both ranges, printing each conversion's code:

    make main

Run the tests (pytest on the measurement code, the encoder and the line generator, then `signoff run` on every configuration in `signoff/`):

    make test

`make test` needs the project's sign-off tool, `signoff`, on the PATH, as well as ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog 13, Yosys, KLayout and Python 3 with NumPy and pytest. `.ci/run` installs what is missing and runs `make test` from a clean build. The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints.

Other targets: `make unitdelay` (the line unit's delay against its biases at three corners), `make vddsweep` (gain error at 1.08, 1.2 and 1.32 V at typical), `make duty` (func at 45 % and 55 % clock duty at the three corners), `make crossed` (each block's shortest bench at the crossed corners), `make stepcheck BENCH=... STEP=...` (a deck's largest step against a 5 ps run), `make lines` (rewrites `ip/pundel_lines.spice` from `scripts/gen_lines.py`), `make layout` (the line array's GDS and extracted netlist) and `make layout-png` (its picture in `doc/`).

## Design

### Operation

The input is Vin = V(INP) − V(INN). INP goes to the Kelvin (ground) end of the sense resistor and INN to its hot end, so a positive valley current gives a positive Vin. RNG high selects ±50 mV (LSB 3.125 mV), RNG low ±200 mV (LSB 12.5 mV).

Every rising CLK edge launches one rising edge into both lines from LAUNCH. A unit is two inverters A → M → Y. A PMOS varactor on M, with its gate on VC, slows the falling edge of M, and an NMOS varactor on Y, with its gate on VCN, slows the rising edge of Y. The front end moves VC down and VCN up as Vin rises, so both varactors invert over more of their half-swing and the signal edge comes later. The PMOS varactor fades near the top of the VC window and the NMOS varactor near the bottom of the VCN window, at opposite ends of the input range, so their bows largely cancel. Two triode devices in the front end bend VC and VCN against what is left.

The signal line has N_S = 82 units on VC and VCN. The reference line has the same unit on VCREF and VCNREF, the front end's own zero-input levels, and 109 units. Its taps sit at units 69 to 99, so tap 16 is two units past the signal end; the SIG path has four more gates than a tap path, and the two extra units centre transition 16. Latch k is clocked by tap k and compares SIG with VREF. Its bit is 1 when tap k fired before the signal edge, so the code is the number of ones, and transition k sits where the signal delay equals the delay to tap k, nominally at Vin = (k − 16) LSB.

SIG is held by pundel_sighold. A short pulse on the rising edge at the signal end (SEND) sets it, and a pulse from reference unit 58 (CLR), 24 units before the signal end, clears it. In func at slow_cold (39.7 ps step) CLR comes 0.50 ns after the latest signal edge of the conversion before (+200 mV on the ±50 mV range, 21.3 ns after its launch), 1.1 ns before the earliest edge of its own conversion (−200 mV) and 2.2 ns after the previous conversion's tap 31. SIG therefore stays high from the signal edge past tap 31, and an overrange edge is not held into the next conversion there. At typical, runs at a 10 ps step in the independent review showed the −200 mV edge reaching SEND before CLR, which reads code 31; that case is open (doc/design_review.rst, I1).

DONE comes from reference unit 107, eight units after tap 31. pundel_clock buffers it into CAPCLK for the encoder and into DCLK, CAPCLK inverted, for the pin. The encoder registers the 31 latch bits on CAPCLK, removes single bubbles with a majority of three, counts the ones and registers D[4:0] on the next CAPCLK, so D is one conversion late. D changes just after CAPCLK rises, which is just after DCLK falls, and a receiver clocks D on DCLK's rising edge half a period later, in the middle of D's eye.

A conversion takes longer than a clock period. The unit delay (tap spacing, extracted array) is 133 ps at typical, 196 ps at slow_cold and 105 ps at fast_hot, so from LAUNCH to DONE a conversion takes about 14 ns at typical and 21 ns at slow_cold, and two conversions are in flight at once. A conversion's aperture is the flight of its edge, and an input change while the edge is still in the signal line moves its code. Each rising edge of LAUNCH, of a tap and of CAPCLK belongs to one conversion, counted from the start, and the measurement code pairs them that way.

### Blocks

| Block | Ports | Contents |
|---|---|---|
| pundel_bias | VDD VSS PB NB | PMOS-core beta multiplier (K = 4, rppd 9.1 kohm) with a start-up branch that carries only leakage once the core runs |
| pundel_frontend | VDD VSS INP INN RNG PB NB VC VCN VCREF VCNREF | PMOS pair with split tails, R200 between the sources and R50 switched in by a transmission gate on RNG (buffered inside), the INP drain current folded onto VC (below a PMOS diode) and VCN (above an NMOS diode), a steal line that holds the fold current over the corners, and a quarter-scale replica of the pair and fold with half-scale output stages for VCREF and VCNREF |
| pundel_lines | VDD VSS LAUNCH VC VCN VCREF VCNREF SEND CLR TAP1..TAP31 DONE | 84 signal units (two load the signal end) and 109 reference units with dummies at both ends; tap loads only where a tap faces the other line; generated by `scripts/gen_lines.py` and drawn by `layout/pundel_lines.py` |
| pundel_sighold | VDD VSS SEND CLR SIG | Set and clear pulse generators, a NAND set-reset latch and the SIG buffer for 31 comparator inputs |
| pundel_clock | VDD VSS CLK DONE LAUNCH CAPCLK DCLK | CLK receiver and LAUNCH driver, CAPCLK driver, and DCLK as CAPCLK inverted |
| pundel_latch | VDD VSS CK IN REF Q | StrongARM comparator (SIG against VREF) and NAND set-reset latch |
| pundel_encoder | CAPCLK RST_N T[30:0] D[4:0] | `rtl/pundel_encoder.sv`: reset synchronizer, input register, majority filter, ones count, output register |

VREF is decoupled on chip by a 3.7 pF MIM capacitor against the kicks of the 31 comparators.

| Pin | Direction | Level | Bench source or load |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Ideal source behind 0.5 ohm and 1 nH, 100 pF at the pins |
| INP, INN | analog in | −0.3 to +0.3 V | 10 mohm sense resistor, 1 nH and 0.5 ohm in the hot lead, 0.3 nH in the Kelvin lead, ringing burst of about 80 mV at 150 MHz |
| VREF | analog in | 0.60 V | 0.6 V through 2 kohm |
| CLK | digital in | CMOS | 100 MHz from sg13g2_buf_4 |
| RNG, RST_N | digital in | CMOS | From sg13g2_buf_1 |
| D[4:0], DCLK | digital out | CMOS | 10 fF each |

### Benches

Each bench is an ngspice deck in `bench/`. The decks write their waveforms and the measurement code in `pundel/` turns them into figures, which `signoff` judges. func, the ramps and power run the top level `pundel` inside `bench/lib/testbench.spice`. The benches that read only arrival times (dnl, settle, offset, recover) run the converter core without its latches and encoder, whose input capacitance they keep as loads (`bench/lib/core_bench.spice`), and read each latch's clock and SIG. Every bench simulates the extracted line array.

| Bench | What runs | Figures |
|---|---|---|
| func | Whole circuit at 100 MS/s with the encoder RTL co-simulated in Icarus, 310 ns and about 28 conversions over both ranges (see below) | code_errors, capture_margin_ps, latch_sampling_ps, latch_mismatches, vref_min_v, vref_max_v, d_setup_ps, d_hold_ps |
| func45, func55 | func's deck at 45 % and 55 % clock duty (`make duty`); no row uses them | as func |
| recover | Converter core on held inputs: a ringing burst at zero after 90 ns, RNG to ±200 mV and back, a burst at +8 LSB | ring_mv, ring_error_lsb, rng_recovery_ns |
| dnl50, dnl200 | Staircase of 15 levels (0, ±4, ±8, ±12, ±14, ±16, ±18, ±20 LSB) in one transient; transitions interpolated from the arrival times of each level's reading conversion | dnl_min_lsb, dnl_max_lsb, missing_codes, gain_error_pct, hd2_lsb, Vsd of both pair devices and of the tails |
| ramp50low, ramp50high | Ramp of 0.5 LSB a conversion through the latches on ±50 mV, from −19.5 to −8.5 LSB (codes 0 to 5) and from +8.5 to +19.5 LSB (codes 26 to 31), each after three conversions at its first level, slow_cold only | missing_codes from the latch bits |
| settle50, settle200 | Full-scale step up and back down in one transient; the conversion whose signal edge is mid-line 20 ns after each step against the steady-state code of the level it stepped to | error_lsb, tau_vc_ns |
| offset | Zero input on ±50 mV, read by the sixth conversion (the first launched 50 ns after the operating point), 30 fixed-seed mismatch samples | offset_mv (input at transition 16, from arrival times) |
| power | Whole circuit with the encoder as its synthesized kit-cell netlist, supply current over two periods from 60 ns | power_mw |
| startup | Bias loaded by the real front end (`bench/lib/bias_loads.spice`), supply ramps of 10 us and 1 ms | time_us, ibias_ua |
| loop | Bias loop gain by Tian's method, loaded by the same front end | gain_db |
| tapspacing | The extracted line array alone, both rows biased alike (signoff/pundel_lines.toml) | tap spacing and its spread, SEND against tap 16 |
| latch, frontend, unitdelay | Block characterization, run by hand and at the crossed corners; no row uses them | sampling offset, VC and VCN windows, unit delay |

**Steady state.** A static figure is never read on the first conversions after an operating point, because the lines, VREF and the front end's outputs carry the previous conversions' disturbances only in steady state. Each level is read by the first conversion launched at that level after two others, and never by one launched in the first 50 ns after the operating point, and the level changes only after that conversion's signal edge has left the line. The measurement code finds the held levels in the input waveform and refuses a level that breaks the rule, so a deck can be retimed without touching the code. Two conversions are enough at slow_cold, where the front end settles slowest: with every level of dnl50 held one period longer and read by its fourth conversion (a separate run on this circuit, extracted array), hd2 read 0.290 LSB against 0.291, DNL −0.070 to +0.481 LSB against −0.07 to +0.48, and the gain error −9.50 % against −9.5 %. The warm-up matters: with offset's deck run on to its seventh conversion at slow_cold (no mismatch), SIG sat 2.03 tap spacings before tap 16 on the third conversion and 0.28 to 0.23 on the fifth to seventh. power averages the supply current from 60 ns to 80 ns, and a run at typical read 2.293 mA from 35 ns to 55 ns against 2.298 mA from 75 ns to 95 ns, so its figure barely depends on the window. In func, a conversion counts as settled only if the input has held for 20 ns before its mid-line time and until its signal edge has left the line, and never within 50 ns of the operating point.

**func.** The input and RNG go through these steps, each change 0.5 ns before a clock edge. Each level lasts 40 ns.

| From | Input | Range | What it checks |
|---|---|---|---|
| 0 ns | 0 | ±50 mV | mid-scale after the warm-up |
| 65 ns | −200 mV | ±50 mV | far overrange low (code 0) |
| 105 ns | +200 mV | ±50 mV | far overrange high, a step from code 0 to 31 |
| 145 ns | +25 mV | RNG to ±200 mV | range change |
| 185 ns | +0.3 V (+24 LSB) | ±200 mV | overrange |
| 225 ns | 0 | RNG to ±50 mV | range change |
| 265 ns | −0.5, 0, +0.5 LSB | ±50 mV | 0.5 LSB a conversion across transition 16 |

A code error in func is a conversion whose D differs from the code predicted by its own arrival times (corrected by the latch sampling offset measured in the same run, with a tap within a quarter unit of the SIG edge accepted either way), or, when settled, lies more than 2 LSB from the ideal code within ±8 LSB, on the wrong side of mid-scale beyond it, or unclipped in overrange. D is read at each rising DCLK edge, as a receiver reads it. Gain error is positive when transitions 1 to 31 span less input than the ideal 30 LSB.

The recovery figures use each conversion's fractional code, the SIG edge against tap 16 in tap spacings. ring_error_lsb is the largest distance, over both bursts, of any conversion whose signal edge comes after the burst starts from the mean of the last two settled conversions before it. rng_recovery_ns is the time from the RNG edge at the pin to the launch of the first conversion from which every code up to the next event is within 1 LSB of the mean of the last two, worst of both edges. d_setup_ps and d_hold_ps run from the last change of any D bit to a rising DCLK edge and from that edge to the next change, least over the edges that read checked conversions.

**Largest step.** Every arrival-time deck takes its largest step from the parameter `tmax`, so a reference run is `signoff sim signoff/pundel.toml BENCH --corner typ --at tmax=5p`. `make stepcheck BENCH=dnl50 STEP=19.7p` runs the deck at both steps and prints, through `python3 -m pundel.stepcheck`, the largest differences of tap spacing, of SIG against tap 16 and (dnl50, dnl200) of the transitions, with ngspice's iterations and CPU seconds for each run. The static staircases and offset run at 19.7 ps, where the tap spacing moved by at most 0.031 LSB and SIG against tap 16 by 0.02 LSB against 5 ps; func, recover, settle and power run at 39.7 ps. The ramps run at 29.7 ps, because at 39.7 ps the ramp run stopped on 'timestep too small' at the supply lead at slow_cold. For offset as it now runs (to the sixth conversion, typical, no mismatch), SIG against tap 16 read −0.209, −0.132 and −0.106 tap spacings at 5, 19.7 and 39.7 ps, and the 39.7 ps run took no less CPU time (286 s against 284 s), so offset stays at 19.7 ps. Both steps sit off the 10 ps grid of the clock and input edges, because a step that ends within a rounding error of an edge leaves a last step that ngspice stops on.

### Front end

The front end's block bench (`frontend`, schematic, `signoff sim signoff/pundel.toml frontend` on this circuit) gives these levels at zero input and at ±full scale on ±50 mV:

| Corner | VC at −FS, 0, +FS | VCN at −FS, 0, +FS | VC − VCREF, VCN − VCNREF at zero | INP device's margin at −FS | Front-end current |
|---|---|---|---|---|---|
| typ | 0.802, 0.543, 0.320 V | 0.386, 0.649, 0.893 V | −0.02 mV, −0.00 mV | 23 mV | 1.44 mA |
| slow_cold | 0.623, 0.401, 0.213 V | 0.392, 0.634, 0.852 V | −0.02 mV, +0.00 mV | 22 mV | 1.02 mA |
| fast_hot | 1.036, 0.749, 0.486 V | 0.311, 0.582, 0.839 V | −0.01 mV, +0.01 mV | 12 mV | 1.73 mA |

The margin is the INP device's Vsd less its saturation voltage as the bench computes it (pair_margin_low). The VCN window sits at about the same place at every corner because it hangs above an NMOS diode of the varactor's length, and the VC window moves with VDD − |Vth_p| for the same reason.

### Gain error against supply

`make vddsweep` runs dnl50 and dnl200 at typical process and 27 C with the supply at 1.08, 1.2 and 1.32 V. It was run on the first circuit (schematic), where the supply term stayed within ±4.6 % of the gain at 1.2 V, inside the 8 % that the gain budget allows for it. It has not been run on the second cut, whose windows follow the varactor thresholds rather than the supply.

### Line array layout

The two lines are drawn as one array by `layout/pundel_lines.py`, a KLayout script that places the kit's own nmos, pmos, ntap1 and ptap1 PCells and wires them with straight stubs and buses. It reads the array plan and every device size from `scripts/gen_lines.py` each time it runs, so the drawing follows the generator. `make layout` writes `build/layout/pundel_lines.gds` and the extracted netlist that every bench simulates (Magic's, with the varactors' drawn junctions), and `make layout-png` redraws the picture below.

![Both rows of the line array around TAP1](doc/pundel_lines_layout.png)

Column k holds signal unit k in the lower row and reference unit k in the upper row, in the same orientation. Each unit has three device columns: n1 and p1 on one gate, the NMOS varactor under the PMOS varactor, then n2 and p2. The delay is set by the charge on M and Y, and they swing in opposite directions, so any wire capacitance between them counts twice. The drawing therefore keeps the two nodes apart. M runs from p1 to the PMOS varactor along the bottom of the PMOS, then on the upper channel track to n2's gate. Y leaves n2 and p2 on the lower channel track towards the next unit's input, and reaches the NMOS varactor on Metal2 across the top of the NMOS. The gate contacts of n1 and n2 sit back from their poly, away from the drain strap on the other side of the gate. Magic finds this wiring on one unit:

| Node | Wiring | To the other node | To VDD and the n-well | To VSS and the substrate | To its bias |
|---|---|---|---|---|---|
| M | 1.08 fF | 0.14 fF | 0.42 fF | 0.26 fF | 0.13 fF (VC) |
| Y, no tap | 1.19 fF | 0.14 fF | 0.31 fF | 0.50 fF | 0.13 fF (VCN) |
| Y with a reference tap | 1.97 fF | 0.14 fF | 0.73 fF | 0.61 fF | 0.13 fF (VCN) |

The signal row's VDD rail and the reference row's VSS rail, each over a full-length well or substrate tie, lie between the two rows as a shield. VC and VCN run on Metal3 over the signal row, VCREF and VCNREF over the reference row, all four entering from the left with the same width. LAUNCH comes in on a Metal2 trunk left of the columns, with one Metal3 branch into unit 1 of each row. The dummies in column 0 and at the end of each row have their input and VN on VSS and their VP on VDD.

The taps hang on the outer side of each row, and each tap row is mirrored onto the rail it shares with its unit row. The signal taps sit on the signal row's VSS rail with their NMOS towards it, and the reference taps sit on the reference row's VDD rail with their PMOS towards it. A tap's NMOS and PMOS bands are equally tall, so the Metal2 from Y to a tap input is about as long in both rows (4.1 um and 4.4 um) and the two lines stay matched where they are tapped. Each tap output leaves on Metal2 to the outer edge, where TAP1 to TAP31, CLR and DONE are labelled at the top and SEND at the bottom. Metal2 straps at both ends join the six supply rails.

`signoff run signoff/pundel_lines.toml` checks the array alone, with its own bench (`bench/tapspacing.sp`). The bench launches one edge into both rows, biased alike at VC = VCREF = 0.35 V and VCN = VCNREF = 0.55 V, with 8 fF on every tap output, and measures the spacing of TAP1 to TAP31 on the extracted array. Figures from `signoff run signoff/pundel_lines.toml` on the 82-unit array:

| Figure | Value |
|---|---|
| Size | 506.8 um × 23.6 um (11,976 um²), 111 columns at a pitch of 4.50 um |
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | match, varactors included |
| Wiring capacitance extracted by Magic | 831 fF |
| Mean tap spacing, typ, slow_cold, fast_hot | 132.6 ps, 196.0 ps, 104.7 ps |
| Tap spacing spread (largest less smallest, of the mean), typ, slow_cold, fast_hot | 0.28 % to 1.54 % (fast_hot) (limit 5 %) |

A planted fault swaps the labels of TAP7 and TAP8, which LVS must catch.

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

## CPU time

CPU time of one run of each bench, from ngspice's own count (Total analysis time), in the clean-clone CI run of commit 8f7c624 on 2026-12-21. For its first 10 minutes two other simulations shared the eight cores.

| Bench | Largest step | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| func | 39.7 ps (29.7 ps at typ) | 32 min | 21 min | 43 min |
| dnl50 | 19.7 ps | 46 min | 48 min | 47 min |
| dnl200 | 19.7 ps | 45 min | 48 min | 45 min |
| settle50 | 39.7 ps | 5 min | 5 min | 6 min |
| settle200 | 39.7 ps | 5 min | 5 min | 5 min |
| offset (30 samples) | 19.7 ps | 4.1 to 4.8 min each, 135 min in all | | |
| recover | 39.7 ps | 13 min | 13 min | 15 min |
| ramp50low, ramp50high | 29.7 ps | | 17 min, 16 min | |
| power | 39.7 ps | 11 min | | |
| startup | | 0.8 min | 0.8 min | 0.8 min |
| loop | | 0.1 s | 0.1 s | 0.1 s |

In all, the converter's benches take about 627 CPU-minutes, against the 300 CPU-minutes and 45 minutes on eight cores that R16 asks of the whole of CI. The six staircases alone take 278. Most of the cost is the PSP model's evaluation (about 28 ms for one iteration of the converter core), and the staircases are step-limited: each of their 15 levels must be read by a third conversion in steady state, at a step where SIG against tap 16 moves by at most 0.02 LSB against a 5 ps run. The budget stands in `signoff/pending`. That clean-clone run of `.ci/run` (empty HOME) took 92 minutes on the eight cores (about 5,530 s; the converter's `signoff run` spec check 5,228 s of it), ending in SIGNOFF OPEN for pundel and SIGNOFF PASS for pundel_lines. Sign-off starts the ramps and recover last, about 70 minutes in, once the staircases, offset and power have started.

## Files

| Folder | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block; `pundel_lines.spice` is generated by `scripts/gen_lines.py`; `pundel.spice` is the top level, included by the benches |
| `rtl/` | `pundel_encoder.sv` |
| `layout/` | The KLayout script that draws the line array |
| `bench/` | ngspice decks, one per bench; `bench/lib/` holds the shared test environment, the sense-resistor model and the encoder views |
| `pundel/` | Measurement code that turns the benches' waveforms into figures |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, test cases and the planted faults |
| `doc/` | Design review and design failures |
