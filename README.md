# PUNDEL

PUNDEL is a 5-bit, 100 MS/s current-sense converter on IHP SG13G2 for the valley-current loop of a buck converter. It reads the voltage across a ground-referenced low-side sense resistor on one of two ranges, ±50 mV or ±200 mV, and runs from one 1.2 V supply.

It does not compare voltages. A PMOS degenerated pair turns the input into VC, the gate voltage of PMOS varactors that load an inverter delay line. Each clock edge runs down this signal line and, at the same time, down a matched reference line whose varactors sit on VCREF, the front end's own zero-input level. The signal edge arrives later as the input rises. Thirty-one taps of the reference line, one unit apart, clock 31 StrongARM latches that record whether their tap came before the signal edge, and the encoder turns that thermometer code into D[4:0]. Whatever slows both lines alike cancels to first order, which is what keeps the converter working at 1.08 V where a voltage flash runs out of headroom.

```
 INP ──┐                                   ┌── TAP1..TAP31 ──> 31 x pundel_latch ──> T1..T31
 INN ──┤ pundel_frontend ──VC────> signal  │                        ^   (StrongARM + SR)   │
 RNG ──┘        │        ──VCREF─> reference line                  SIG                      v
          pundel_bias                │  └── SEND, CLR ──> pundel_sighold            pundel_encoder ──> D[4:0]
 CLK ──> pundel_clock ──LAUNCH───────┘                 DONE ──> pundel_clock ──CAPCLK──┘      DCLK
                                                                                    VREF ──> latches
```

## Results

All figures are from one whole `signoff run signoff/pundel.toml` of this circuit (every bench at typ, slow_cold and fast_hot, offset with 30 fixed-seed mismatch samples), simulated from the schematic with the estimated wire loads. Only the line array is drawn so far, and it is signed off on its own (see Line array layout). The worst corner is given.

| Figure | Value | Limit | Met | Run |
|---|---|---|---|---|
| Wrong output codes, 100 MS/s, both ranges, typical | 0 | 0 | yes | func, schematic |
| Wrong output codes, every corner | 0 | 0 | yes | func, schematic |
| DNL, ±50 mV | −0.18 to +0.37 LSB (slow_cold) | ±0.9 LSB | yes | dnl50, schematic |
| Missing codes, ±50 mV | 0 | 0 | yes | dnl50, schematic |
| DNL, ±200 mV | −0.22 to +0.47 LSB (slow_cold) | ±0.9 LSB | yes | dnl200, schematic |
| Missing codes, ±200 mV | 0 | 0 | yes | dnl200, schematic |
| Gain error, ±50 mV | −12.0 % (fast_hot), −4.2 % at typ | ±15 % | yes | dnl50, schematic |
| Gain error, ±200 mV | −8.5 % (fast_hot), −4.0 % at typ | ±15 % | yes | dnl200, schematic |
| Error 20 ns after a full-scale step, ±50 mV | 0.38 LSB (fast_hot) | 1 LSB | yes | settle50, schematic |
| Error 20 ns after a full-scale step, ±200 mV | 0.26 LSB (slow_cold) | 1 LSB | yes | settle200, schematic |
| Input offset sigma, ±50 mV, typical | 1.63 mV | 3.1 mV | yes | offset, 30 samples, schematic |
| Supply power, typical, 1.2 V, 100 MS/s | 2.50 mW | 3 mW | yes | power, schematic |
| Bias start-up time after 10 us and 1 ms ramps | 0 us | 2 us | yes | startup, schematic |
| Bias core current after start-up | 21.8 uA (slow_cold) | at least 5 uA | yes | startup, schematic |
| Largest bias loop gain | −4.4 dB (slow_cold) | −1 dB | yes | loop, schematic |
| Ringing at INN in the func run | 130 mV (fast_hot) | at least 80 mV | yes | func, schematic (project row) |
| Last latch change to CAPCLK | 644 ps (fast_hot) | at least 200 ps | yes | func, schematic (project row) |
| Latch bits against arrival times, both ranges | 0 | 0 | yes | dnl50, dnl200, schematic (project rows) |
| Model SNDR, jitter and agreement | not built | | no | pending |
| Encoder logic bench, reset test and flow | not built | | no | pending |
| 200 MS/s on ±50 mV (stretch) | not built | | no | pending |

Other figures of the same run, held to no row: the second harmonic that the INL bow gives a −1 dBFS tone (hd2_lsb) is 0.71 LSB at typ and 0.96 LSB at slow_cold on ±50 mV (1.09 LSB on ±200 mV), which is more than the model's SNDR row can afford and stays open. tau of VC alone after a full-scale step is 4.4 ns to 4.9 ns, most of it a slow tail of the bias nodes that VCREF shares; VC against VCREF settles faster, and the 20 ns errors above include everything. The latches sample SIG 20 ps to 155 ps after their clock, which func takes from each run. The INP device keeps at least 0.17 V of Vsd, and the tails 0.32 V, at ±20 LSB on both ranges at every corner.

## Commands

Set up and run the main job, the whole converter at typical for 18 conversions over both ranges, printing each conversion's code:

    make main

Run the tests (pytest on the measurement code, the encoder and the line generator, then `signoff run` on every configuration in `signoff/`):

    make test

`make test` needs the project's sign-off tool, `signoff`, on the PATH, as well as ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog 13, Yosys, KLayout and Python 3 with NumPy and pytest. `.ci/run` installs what is missing and runs `make test` from a clean build. The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints.

Other targets: `make unitdelay` (the line unit's delay against VC at three corners), `make vddsweep` (gain error at 1.08, 1.2 and 1.32 V at typical), `make duty` (func at 45 % and 55 % clock duty at the three corners), `make stepcheck BENCH=... STEP=...` (a deck's largest step against a 5 ps run), `make lines` (rewrites `ip/pundel_lines.spice` from `scripts/gen_lines.py`), `make layout` (the line array's GDS and extracted netlist) and `make layout-png` (its picture in `doc/`).

## Design

### Operation

The input is Vin = V(INP) − V(INN). INP goes to the Kelvin (ground) end of the sense resistor and INN to its hot end, so a positive valley current gives a positive Vin. RNG high selects ±50 mV (LSB 3.125 mV), RNG low ±200 mV (LSB 12.5 mV).

Every rising CLK edge launches one rising edge into both lines from LAUNCH. A unit is two inverters with a PMOS varactor on each output, so every unit output rises with LAUNCH. The signal line has N_S = 100 units on VC. The reference line has the same unit on VCREF and taps at units 87 to 117, so tap 16 sits two units past the signal end (see the deviations below). Latch k is clocked by tap k and compares SIG with VREF. Its bit is 1 when tap k fired before the signal edge, so the code is the number of ones and transition k sits where the signal delay equals the delay to tap k, nominally at Vin = (k − 16) LSB. A higher Vin lowers VC, the varactors stay inverted over more of each falling half-swing, and the signal edge comes later.

SIG is held by pundel_sighold. A short pulse on the rising edge at the signal end (SEND) sets it, and a pulse from reference unit 72 (CLR), 28 units before the signal end, clears it ahead of the next conversion's earliest signal edge. SIG therefore stays high from the signal edge past tap 31 for any input and any clock duty, and a late edge from overrange cannot hold it into the next conversion as long as VC stays inside its natural limits.

DONE comes from reference unit 125, eight units after tap 31. pundel_clock buffers it into CAPCLK for the encoder and into DCLK, CAPCLK inverted, for the pin. The encoder registers the 31 latch bits on CAPCLK, removes single bubbles with a majority of three, counts the ones and registers D[4:0] on the next CAPCLK, so D is one conversion late. D changes just after CAPCLK rises, which is just after DCLK falls, and a receiver clocks D on DCLK's rising edge half a period later, in the middle of D's eye.

A conversion takes longer than a clock period. From LAUNCH to DONE it takes 14 ns at typical and 22 ns at slow_cold, and the signal edge spends 12 ns to 21 ns in the signal line, so two or three conversions are in flight at once. Each rising edge of LAUNCH, of a tap and of CAPCLK belongs to one conversion, counted from the start, and the measurement code pairs them that way.

### Blocks

| Block | Ports | Contents |
|---|---|---|
| pundel_bias | VDD VSS PB NB | PMOS-core beta multiplier (K = 4, rppd 9.1 kohm) with a start-up branch that carries only leakage once the core runs |
| pundel_frontend | VDD VSS INP INN RNG PB NB VC VCREF | PMOS pair with split tails, R200 between the sources and R50 switched in by a transmission gate on RNG, folded output with R_L, and a half-scale replica of the whole pair for VCREF |
| pundel_lines | VDD VSS LAUNCH VC VCREF SEND CLR TAP1..TAP31 DONE | 102 signal units and 127 reference units; tap loads only where a tap faces the other line; generated by `scripts/gen_lines.py` |
| pundel_sighold | VDD VSS SEND CLR SIG | Set and clear pulse generators, a NAND set-reset latch and the SIG buffer for 31 comparator inputs |
| pundel_clock | VDD VSS CLK DONE LAUNCH CAPCLK DCLK | CLK receiver and LAUNCH driver, CAPCLK driver, and DCLK as CAPCLK inverted |
| pundel_latch | VDD VSS CK IN REF Q | StrongARM comparator (SIG against VREF) and NAND set-reset latch |
| pundel_encoder | CAPCLK RST_N T[30:0] D[4:0] | `rtl/pundel_encoder.sv`: reset synchronizer, input register, majority filter, ones count, output register |

| Pin | Direction | Level | Bench source or load |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Ideal source behind 0.5 ohm and 1 nH, 100 pF at the pins |
| INP, INN | analog in | −0.3 to +0.3 V | 10 mohm sense resistor, 1 nH and 0.5 ohm in the hot lead, 0.3 nH in the Kelvin lead, ringing burst of about 80 mV at 150 MHz |
| VREF | analog in | 0.60 V | 0.6 V through 2 kohm, decoupled on chip by a 2 pF MIM capacitor |
| CLK | digital in | CMOS | 100 MHz from sg13g2_buf_4 |
| RNG, RST_N | digital in | CMOS | From sg13g2_buf_1 |
| D[4:0], DCLK | digital out | CMOS | 10 fF each |

### Benches

Each bench is an ngspice deck in `bench/` that instantiates the top level `pundel` inside `bench/lib/testbench.spice`. The decks write their waveforms and the measurement code in `pundel/` turns them into figures, which `signoff` judges. Arrival times are read at each latch's own clock and SIG nets, and every deck saves only the nets that its figures need.

| Bench | What runs | Figures |
|---|---|---|
| func | Whole circuit at 100 MS/s with the encoder RTL co-simulated in Icarus, 54 conversions (see below) | code_errors, capture_margin_ps, latch_sampling_ps, ring_mv, ring_error_lsb, d_setup_ps, d_hold_ps, rng_recovery_ns |
| func45, func55 | func's deck at 45 % and 55 % clock duty (`make duty`); no row uses them | as func |
| dnl50, dnl200 | Staircase of 14 levels (−18, −16, −14, −12, −8, −4, −1, +1, +4, +8, +12, +14, +16, +18 LSB) in one transient; transitions interpolated from the arrival times of each level's reading conversion | dnl_min_lsb, dnl_max_lsb, missing_codes, gain_error_pct, hd2_lsb, latch_mismatches, Vsd of both pair devices and of the tails at ±16 and ±18 LSB, vref_min_v and vref_max_v at the tap edges |
| ramp50 | Ramp of 0.5 LSB a conversion from −18.5 to −8 LSB and from +8 to +18.5 LSB on ±50 mV, slow_cold only | missing_codes from the latch bits |
| settle50, settle200 | Full-scale step up and back down in one transient; the conversion whose signal edge is mid-line 20 ns after each step against the steady-state code of the level it stepped to | error_lsb, tau_vc_ns |
| offset | Staircase of 0 and +4 LSB on ±50 mV, 30 fixed-seed mismatch samples | offset_mv (input at transition 16, from arrival times) |
| power | Whole circuit with the encoder as its synthesized kit-cell netlist, supply current over two periods | power_mw |
| startup | Bias loaded by the real front end (`bench/lib/bias_loads.spice`), supply ramps of 10 us and 1 ms | time_us, ibias_ua |
| loop | Bias loop gain by Tian's method, loaded by the same front end | gain_db |

**Steady state.** A static figure is never read on the first conversions after an operating point, because the lines, VREF and the front end's outputs carry the previous conversions' disturbances only in steady state. Each level is read by the first conversion launched at that level after two others, and the level changes only after that conversion's signal edge has left the line (SIG has risen). The decks hold each level for four clock periods, and five from +8 LSB up, because at slow_cold those signal edges leave the line up to 21 ns after launch. The measurement code finds the held levels in the input waveform and refuses a level that breaks the rule, so a deck can be retimed without touching the code.

**func.** The input and RNG go through these steps, each change ending 0.5 ns before a clock edge:

| From | Input | Range | What it checks |
|---|---|---|---|
| 0 ns | 0 | ±50 mV | ringing burst at 45 ns, after 45 ns of held input |
| 93.5 ns | 0 | RNG to ±200 mV | range change on a held input |
| 184 ns | +0.3 V (+24 LSB) | ±200 mV | overrange |
| 234 ns | +25 mV | ±200 mV, then RNG to ±50 mV at 253.5 ns | range change; ringing burst at +8 LSB at 345 ns |
| 394 ns | −200 mV, then +200 mV at 434 ns | ±50 mV | far overrange, a step from code 0 to 31 |
| 484 ns | ramp from −1 to +1 LSB | ±50 mV | 0.5 LSB a conversion across transition 16 |

A code error in func is a conversion whose D differs from the code predicted by its own arrival times (corrected by the latch sampling offset measured in the same run, with a tap within a quarter unit of the SIG edge accepted either way), or, once the input has moved less than 1 LSB and RNG not at all in the 20 ns before the conversion, lies more than 2 LSB from the ideal code within ±8 LSB, on the wrong side of mid-scale beyond it, or unclipped in overrange. D is read at each rising DCLK edge, as a receiver reads it. Gain error is positive when transitions 1 to 31 span less input than the ideal 30 LSB.

The recovery figures use each conversion's fractional code, the SIG edge against tap 16 in tap spacings. ring_error_lsb is the largest distance, over both bursts, of any conversion whose signal edge comes after the burst starts from the mean of the last two settled conversions before it. rng_recovery_ns is the time from the RNG edge at the pin to the launch of the first conversion from which every code up to the next event is within 1 LSB of the mean of the last two, worst of both edges; a hold too short to show that the code settled is an error, not a figure. d_setup_ps and d_hold_ps run from the last change of any D bit to a rising DCLK edge and from that edge to the next change, least over the edges that read checked conversions.

**Largest step.** Every arrival-time deck takes its largest step from the parameter `tmax`, so a reference run is `signoff sim signoff/pundel.toml BENCH --corner typ --at tmax=5p`. `make stepcheck BENCH=dnl50 STEP=20p` runs the deck at both steps and prints, through `python3 -m pundel.stepcheck`, the largest differences of tap spacing, of SIG against tap 16 and (dnl50, dnl200) of the transitions, with ngspice's iterations and CPU seconds for each run.

### Line unit against VC

The unit's delay against VC, from `make unitdelay` (schematic, one chain of the line's unit with tap loads on half of it, ideal VC). N_S and the VC window were chosen from it. The unit with a tap load is the one that sets the LSB in time.

| VC (V) | typ, plain (ps) | typ, tap load (ps) | slow_cold, tap load (ps) | fast_hot, tap load (ps) |
|---|---|---|---|---|
| 0.00 | 135.5 | 143.2 | 222.6 | 106.7 |
| 0.12 | 126.4 | 134.0 | 205.8 | 100.9 |
| 0.24 | 117.1 | 124.6 | 189.4 | 95.0 |
| 0.40 | 105.1 | 112.4 | 168.9 | 86.9 |
| 0.52 | 96.7 | 103.9 | 155.7 | 80.9 |
| 0.60 | 91.6 | 98.7 | 148.9 | 77.1 |
| 0.80 | 81.8 | 89.1 | 143.5 | 68.7 |

Each 0.1 V of VC moves the unit by about 6 % of its delay up to 0.6 V, and the slope fades above that at slow_cold. With the front end's window of 0.12 V to 0.62 V at typical, 32 LSB take N_S = 100 units, and a unit is t0 = 115 ps at typical.

### Gain error against supply

`make vddsweep` runs dnl50 and dnl200 at typical process and 27 C with the supply at 1.08, 1.2 and 1.32 V (schematic). The figures below are the measurement code's output on that run's waveforms; the run itself printed the same gain errors except dnl200 at 1.2 V, which read −4.83 % before the latch-offset estimate was made robust (the waveforms are unchanged).

| Range | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| ±50 mV | −6.2 % | −4.2 % | −5.2 % |
| ±200 mV | +0.3 % | −4.0 % | −8.6 % |

The supply term stays within ±4.6 % of the gain at 1.2 V, inside the 8 % that the gain budget allows for it. On ±50 mV it is small because the front end's gain rises with the supply while the lines' sensitivity falls.

### Line array layout

The two lines are drawn as one array by `layout/pundel_lines.py`, a KLayout script that places the kit's own nmos, pmos, ntap1 and ptap1 PCells and wires them with straight stubs and buses. It reads the array plan and every device size from `scripts/gen_lines.py` each time it runs, so the drawing follows the generator. `make layout` writes `build/layout/pundel_lines.gds` and the extracted netlist that the bench simulates (Magic's, with the varactors' drawn junctions), and `make layout-png` redraws the picture below.

![Both rows of the line array around TAP1](doc/pundel_lines_layout.png)

Column k holds signal unit k in the lower row and reference unit k in the upper row, in the same orientation. Each unit has three device columns: n1 and p1 on one gate, the NMOS varactor under the PMOS varactor, then n2 and p2. The delay is set by the charge on M and Y, and they swing in opposite directions, so any wire capacitance between them counts twice. The drawing therefore keeps the two nodes apart. M runs from p1 to the PMOS varactor along the bottom of the PMOS, then on the upper channel track to n2's gate. Y leaves n2 and p2 on the lower channel track towards the next unit's input, and reaches the NMOS varactor on Metal2 across the top of the NMOS. The gate contacts of n1 and n2 sit back from their poly, away from the drain strap on the other side of the gate. Magic finds this wiring on one unit:

| Node | Wiring | To the other node | To VDD and the n-well | To VSS and the substrate | To its bias |
|---|---|---|---|---|---|
| M | 1.08 fF | 0.14 fF | 0.42 fF | 0.26 fF | 0.13 fF (VC) |
| Y, no tap | 1.19 fF | 0.14 fF | 0.31 fF | 0.50 fF | 0.13 fF (VCN) |
| Y with a reference tap | 1.97 fF | 0.14 fF | 0.73 fF | 0.61 fF | 0.13 fF (VCN) |

The signal row's VDD rail and the reference row's VSS rail, each over a full-length well or substrate tie, lie between the two rows as a shield. VC and VCN run on Metal3 over the signal row, VCREF and VCNREF over the reference row, all four entering from the left with the same width. LAUNCH comes in on a Metal2 trunk left of the columns, with one Metal3 branch into unit 1 of each row. The dummies in column 0 and at the end of each row have their input and VN on VSS and their VP on VDD.

The taps hang on the outer side of each row, and each tap row is mirrored onto the rail it shares with its unit row. The signal taps sit on the signal row's VSS rail with their NMOS towards it, and the reference taps sit on the reference row's VDD rail with their PMOS towards it. A tap's NMOS and PMOS bands are equally tall, so the Metal2 from Y to a tap input is about as long in both rows (4.1 um and 4.4 um) and the two lines stay matched where they are tapped. Y is taken from its pad nearest the tap, over the NMOS varactor in the signal row and at the top of p2 in the reference row. Each tap output leaves on Metal2 to the outer edge, where TAP1 to TAP31, CLR and DONE are labelled at the top and SEND at the bottom. Metal2 straps at both ends join the six supply rails.

`signoff run signoff/pundel_lines.toml` checks the array alone, with its own bench (`bench/tapspacing.sp`). The bench launches one edge into both rows, biased alike at VC = VCREF = 0.35 V and VCN = VCNREF = 0.55 V, with 8 fF on every tap output, and measures the spacing of TAP1 to TAP31 on the extracted array.

| Figure | Value |
|---|---|
| Size | 470.8 um × 23.6 um (11,125 um²), 103 columns at a pitch of 4.50 um |
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | 1,286 devices and 41 ports match, varactors included |
| Wiring capacitance extracted by Magic | 772 fF |
| Mean tap spacing, typ, slow_cold, fast_hot | 132.6 ps, 196.0 ps, 104.8 ps |
| Tap spacing spread (largest less smallest, of the mean), typ, slow_cold, fast_hot | 0.78 %, 0.27 %, 1.52 % (limit 5 %) |

A planted fault swaps the labels of TAP7 and TAP8, which LVS must catch.

## Deviations from the plan

These are the places where the design differs from the plan in `architecture.md`, and why.

| Plan | Design | Reason |
|---|---|---|
| VC on the INP device's drain, with R_L and an NMOS sink | The INP drain current is folded twice (NMOS diode and mirror, then a PMOS mirror with a series limiter) into VC, with R_L (half rsil, half rppd) to VSS | On this kit the INP device leaves saturation near VC = \|Vth_p\| (0.33 V to 0.37 V at fast_hot), however high its gate voltage, so VC could not swing more than about 0.28 V and the lines would have needed 190 units. The fold swings 0.12 V to 0.62 V. Folding the INN drain instead put the INN device in triode at INN = −0.2 V |
| Replica of the INP half at zero input gives VCREF | Half-scale replica of the whole pair and its fold | The INN device runs at another Vsd than the INP device, which an INP-half replica does not see (3 mV to 5 mV of offset) |
| t0 of 60 ps to 90 ps at typical, 110 ps at slow_cold | t0 of 115 ps at typical and about 175 ps at slow_cold, with N_S = 100 | Two inverters with the lightest useful load already take 60 ps to 70 ps at typical, and the varactor load needed for 32 LSB over a 0.5 V swing adds the rest (`make unitdelay`). The tap window and SIG timing still fit a 10 ns period at slow_cold; the 200 MS/s stretch does not |
| Reference line of N_S + 24 units, tap 16 at the signal end | N_S + 27 units, taps two units late | The SIG path has four more gates than a tap path (pulse, set-reset latch, buffer); placing the taps two units late centres transition 16. One more unit loads DONE's unit like the others |
| A dummy tap inverter on every unit | Tap loads only on the units that face a tap in the other line | Both lines stay matched unit for unit, and the lighter units are 7 % faster and 3 % more sensitive |
| A latch at the signal end holds SIG where needed | pundel_sighold, set by a pulse on the signal edge and cleared by a pulse from reference unit 72 | Holds SIG for any input and duty, and follows the second review's case 4: an overrange edge cannot hold SIG into the next conversion |
| StrongARM with matched inputs | The VREF input device and the tail are four times the SIG device | With VREF at 0.6 V, close to Vth at slow_cold, a matched latch sampled SIG up to 290 ps after its clock |
| Ringing through 50 fF from the switching node | The burst is injected as a damped 150 MHz current sized for about 80 mV at INN | 50 fF gives only 0.25 mV at INN (second review, case 2); the func bench prints the amplitude and a project row holds it at 80 mV or more |
| Five to nine DC levels | A staircase of 14 levels, at most 4 LSB apart, 2 LSB apart within 4 LSB of each end, ±1 LSB at mid-scale, read in steady state | Fine levels near mid-scale (second review, case 1) and near the ends (R17); ±18 LSB brackets transitions 1 and 31 for gain errors down to −15 % |
| The encoder runs in every analog bench through d_cosim | func co-simulates the RTL; power runs the synthesized kit-cell netlist; the other benches load the latch outputs with the encoder's pin capacitance | Those benches read no output code, and d_cosim breaks on a second analysis in one ngspice run |
| One input vector for d_cosim | Two input vectors (CONTROL, T) | ngspice's Icarus bridge carries each port in one 32-bit word, so a 33-bit vector lost CAPCLK |
| PB defined by a 4u/2u PMOS unit at 20 uA | Unchanged unit, 34 uA at typical; the front end takes its tail and fold currents through local diodes | PB is only about 0.19 V, so the front end does not mirror PB directly |

## CPU time

CPU time of one run of each bench, from ngspice's own count in the whole sign-off run above, where eight runs shared the machine's eight cores. Runs alone are somewhat faster.

| Bench | typ | slow_cold | fast_hot |
|---|---|---|---|
| func | 29 min | 29 min | 29 min |
| dnl50 | 28 min | 33 min | 21 min |
| dnl200 | 29 min | 33 min | 19 min |
| settle50 | 17 min | 17 min | 18 min |
| settle200 | 18 min | 17 min | 19 min |
| offset (one sample) | 5 to 6 min | | |
| power | 14 min | | |
| startup | 39 s | 39 s | 36 s |
| loop | 0.4 s | 0.4 s | 0.4 s |

The whole `signoff run` took 77 minutes on eight cores, over the 30 minutes that CI aims at. Most of it is the PSP model's evaluation: one iteration of the whole circuit (about 2,600 devices) takes about 25 ms, and the arrival-time benches are step-limited at 10 ps. The settings behind this are gear integration with ngspice's default reltol and the XSPICE truncation tolerance put back to 7 (`[spice]` in `signoff/pundel.toml`).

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
