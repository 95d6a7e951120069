Design failures
===============

Each failure met while building the first and second circuits, with its
cause and the fix. All were found in simulation, of the schematic or of the
extracted line array where an entry says so.

Delay line
----------

Too little delay change for the front end's VC swing
   With VC between 0.125 V and 0.41 V, the largest swing the first front end
   could give, each unit's delay changed by only 17 % of a unit and the lines
   would have needed 190 units. The varactors keep inverting over part of the
   falling half-swing at any VC below 0.7 V, so the useful window is set by
   the varactor threshold, not by the front end. Fixed in the front end,
   whose folded output now swings 0.5 V, and the line has 100 units.

Unit too slow with a tap inverter on every unit
   A tap inverter on every unit, as a dummy where no tap is used, made the
   unit 7 % slower and its delay 3 % less sensitive. Only the units that face
   a tap in the other line need the load, so dummies are now placed on the
   signal line's last 15 units alone, and both lines stay matched unit for
   unit.

Latch
-----

Comparator sampled 165 ps after its clock
   With equal input devices, the VREF side (0.6 V, close to Vth at slow_cold)
   discharged so slowly that a SIG edge up to 165 ps after the tap edge still
   won at typical, and over 290 ps at slow_cold. The VREF device and the tail
   are now four times wider, which brings the delay to 74 ps, 170 ps and 48 ps
   at typical, slow_cold and fast_hot. The remainder is common to all latches
   and is measured in every func run.

SIG hold latch never switched
   The set and clear pulses came from three minimum inverters, about 75 ps,
   too short to flip a NAND latch that drives the SIG buffer. The delay
   inverters now have 0.5 um channels, giving pulses of about 250 ps.

Bias
----

Front end over its power budget with the real bias
   The first front end was sized for a 20 uA bias unit, but the beta
   multiplier gives 34 uA at typical, so it drew 1.5 mW. The tails now take
   two units into a local diode with a 4.4 times mirror.

Core current followed the supply
   The first sizing left PB at 0.13 V to 0.2 V, so the NMOS under it ran near
   triode and the current rose 13 % to 18 % for 120 mV of supply. This comes
   from the unit device that defines PB (4u/2u at 20 uA or more) and is kept
   open for the front end's second round.

NB read 15 % high through an NMOS copy
   The NMOS devices lose current quickly below about 0.6 V of Vds. NB is now
   fed from a unit PMOS on PB.

Start-up needed only at slow_cold
   The core starts from leakage at typical and fast_hot, and only the 10 us
   ramp at slow_cold needs the start-up branch (135 us without it). The
   planted start-up fault therefore shows at slow_cold.

Front end
---------

VC ceiling near 0.42 V
   With VC on the INP device's drain, that device left saturation once VC
   passed about 0.42 V at typical and 0.37 V at fast_hot. A narrower pair at a
   higher gate voltage did not help: raising |Vgs| by 0.37 V moved the ceiling
   by 38 mV at most, because Vdsat grows almost as fast and the body effect
   falls as the source rises. The ceiling sits near |Vth_p| on this kit, not
   0.15 V under the source. The INP drain current is now folded twice (an NMOS
   diode and mirror, then a PMOS mirror into VC with R_L to VSS), so VC swings
   from 0.12 V to 0.62 V at typical.

Fold from the INN drain
   Mirroring the INN device's current, whose polarity would have been simpler,
   put the INN device in triode at INN = -0.2 V, because the NMOS diode needs
   0.3 V to 0.4 V on its drain. The fold takes the INP drain, whose gate never
   moves.

NMOS device pulling VC down
   Its knee and low output resistance near 0.12 V to 0.2 V cut the slope at
   +FS to 0.77 of the mean. VC is now driven by a PMOS mirror output with R_L
   alone to VSS.

VC(0) moved with the bias current
   VC(0) is a difference of bias currents times R_L, so it spread from 0.29 V
   to 0.65 V over corners. A resistor on the steal line holds it at 0.33 V to
   0.38 V.

Shared limiter made VC fold back
   With one series limiter for both PMOS mirror devices, the shared node
   collapsed in overrange and VC at -0.3 V fell below VC at -FS at fast_hot.
   Each device now has its own limiter.

Replica coupled to VC
   A limiter gate tied to the replica's mirror node let the main output's swing
   reach VCREF, and tau rose to 5 ns to 7 ns. The replica has its own limiter
   line.

Cascode gate on NB
   NB moved 17 mV on each step and disturbed the tails and the replica. The
   cascode was removed.

Slow FOLD node
   Fold devices of 72u/3u put 3 pF on FOLD, a 2.2 ns pole, and tau reached
   4.7 ns to 5.4 ns. They are now 80u/2u.

All-silicide R_L
   R_L in rsil alone made fast_hot the slowest corner. R_L is now half rsil,
   half rppd, which also makes the front end's gain rise a little at fast_hot
   and fall at slow_cold, against the lines' opposite trend.

3 mV to 5 mV systematic offset
   The INN device runs at a higher Vsd than the INP device, which a replica of
   the INP half alone does not see. VCREF now comes from a half-scale replica
   of the whole pair.

2.8 mV replica offset
   Replica resistors made by doubling a length do not double the contact
   resistance. Each replica resistor is now two equal units in series.

15 % sink ratio error
   Mirrored moderate-inversion NMOS devices had different finger widths. Each
   mirror now uses one finger width.

Slow VC tail after steps
   The INN tail's gate-drain capacitance kicked a shared tail-gate node fed by
   a 20 uA diode, which took about 20 ns to recover. The local diodes now carry
   60 uA and 40 uA.

RNG switch of 395 ohm at slow_cold
   The switch sits near 0.55 V, where its PMOS has little drive and body
   effect. The PMOS well is now tied to its own terminal and both devices are
   1600 um wide.

RNG toggle took 30 ns to settle
   Unequal PMOS and NMOS halves injected unbalanced gate charge. Equal gate
   areas bring it to 21 ns or less.

Encoder
-------

Co-simulation lost CAPCLK
   The Icarus bridge of ngspice carries each port in one 32-bit word, so the
   33rd bit of a single input vector never arrived. The wrapper now has two
   input vectors, control and thermometer.

Cosim image refused
   ngspice loads its own Icarus 13 runtime, which refuses images compiled by
   Debian's Icarus 12. The make rule names the Icarus on PATH, and the note
   in mk/encoder.mk says why.

Benches
-------

Ringing model gave 1 V at INN
   A 16 pF coupling capacitor from the switching node formed a 40 MHz tank
   with the 1 nH lead. The ringing is now injected as a damped 150 MHz current
   sized for about 80 mV at INN.

Levels read as one sum
   ``compose levels values -0.05625 -0.028125 ...`` parses the list as a
   subtraction, so the first dnl run stepped through three wrong levels. Each
   value is now in parentheses.

Co-simulation broke on a second analysis
   d_cosim reported 33/0 inputs on the second transient of a run, which voids
   the run. The benches that run one conversion per analysis load the latch
   outputs with the encoder's pin capacitance instead; func, which reads D,
   runs a single analysis.

Latch offset estimate on the wrong side
   In one dnl200 run two taps 1.5 ps apart, near the latch's sampling point,
   gave opposite bits. The estimate took the first of several equally good
   split points (9 ps instead of about 79 ps) and flagged a good latch. The
   estimate is now the median of the best split points, which puts it between
   such a pair.

Comparator bench read the latch's starting state
   At slow_cold_rbcs and sf the operating point left the comparator's
   set-reset latch with Q high, so every late SIG read 1 without a decision
   and Q never rose, which left the resolve time with nothing to measure. The
   bench now starts Q low with ``.ic``. The comparator resolves at every
   corner (150 ps sampling, 510 ps resolve at slow_cold and slow_cold_rbcs).

Measures of the control block could not read vdd
   ``meas ... when v(x)='vdd/2'`` fails inside a .control block, where the
   deck's parameters are unknown. The benches now write their waveforms and
   every figure is computed by the Python measurement code.

Second cut
----------

Gain that followed the corners
   With VC referred to VSS and VCN to VDD, the varactors' windows sat in
   different parts of their curves at each corner, and the line's change of
   delay over the swing was 0.40, 0.47 and 0.32 of its delay at typical,
   slow_cold and fast_hot (unit chains with ideal biases). Each bias now hangs
   from a diode of its varactor's type and length, which brings the three to
   within 5 % of each other.

Zero-input bias set by a difference of currents
   The first threshold-referred front end set VC and VCN at zero input with a
   fixed current less the mirrored fold current. Both move with the corner,
   and their difference moved the windows by 0.3 V. The zero-input currents
   are now copies of the replica's own fold current, which the steal line
   holds within 10 % over the corners.

PMOS diode off at -FS
   With the current through xrp crossing zero below zero input, the diode
   under VC turned off at -FS and VC jumped by 0.4 V. xls keeps a standing
   current in it.

Line bow of about 1 LSB
   Both varactors add delay faster as they invert further, so the line alone
   bows by about +1 LSB over the range at every corner, which would give an
   hd2 of 0.45 LSB. The triode devices xcp and xcn across the bias resistors
   conduct more towards +FS and bend VC and VCN the other way, which brings
   the bow to about 0.1 LSB on unit chains.

Replica mirrors with other fingers
   A half-width replica device with fingers of half the width gave VCNREF
   20 mV below VCN at zero input, because this kit's MOS model gives a
   10 um finger and a 37.5 um finger different thresholds. Every replica
   device now has the fingers of the device it copies, and no finger is wider
   than 10 um.

Quarter-scale replica on a half-scale degeneration
   Scaling the replica's pair and fold to a quarter to save 0.3 mW left its
   degeneration at half scale, and the pair's systematic imbalance put 6 mV
   between VC and VCREF. The replica's degeneration and switch are now at a
   quarter too.

Skewed inverters against the reset edge
   Skewing both inverters for the launched edge made the unit 30 % faster,
   but the reset edge then took up to 166 ps a unit longer at slow_cold, which
   over 100 units eats the 4.5 ns low time at 55 % duty. The skew is now
   limited so that the reset edge stays within 15 ps a unit of the launched
   one.

Clear pulse before tap 31 at slow_cold
   On the drawn array the unit takes about 0.2 ns at slow_cold, and CLR at 30
   units before the signal end came 0.8 ns before the previous conversion's
   tap 31, which would clear SIG while the top latches were still sampling.
   CLR was moved to 24 units before the signal end.

Overrange read as code 0 at slow_cold
   With CLR moved back to 30 units before the signal end, func at slow_cold
   read +200 mV on the +-50 mV range as code 0 in one conversion. The
   overrange edge left the line 18.96 ns after its launch, 0.3 ns after the
   next conversion's CLR, so SIG was set after that clear and held through
   the next conversion's taps. CLR now comes 25 units before the signal end.
   On 80 units this places it about 1 ns after the latest overrange edge and
   about 1 ns before the earliest one (-200 mV) at slow_cold.

Codes after the operating point
   func at slow_cold read code 13 instead of 16 at zero input on its second
   and third conversions. The lines' first edges pull VC and VCREF apart by
   a few millivolts, which the front end takes about 40 ns to recover. The
   measurement code now holds the conversions of the first 50 ns after the
   operating point only to their own arrival times, and func holds its
   first level for 65 ns. offset still read its third conversion, 20.7 ns
   after the operating point, which at slow_cold (no mismatch) sits 1.8 LSB
   away from the seventh. A static level is now read only by a conversion
   launched 50 ns or more into the run, so offset reads its sixth.

Slow settling at fast_hot
   settle50 at fast_hot read 1.25 LSB off the settled code 20 ns after a
   full-scale step (1.46 LSB in a whole sign-off run, 1.57 LSB on
   +-200 mV). Three changes were tried on settle50 at fast_hot alone: output
   stages at a third more current on three quarters of the resistance (1.55
   LSB, no better), the gates on FOLD at L=1u instead of 2u (0.98 LSB), and
   both FOLD and the PMOS mirror gates at half their length (0.45 LSB). The
   slow poles were FOLD, loaded by about 2.5 pF of L=2u gate, and MIRROR
   behind it, not VC itself. Every gate on FOLD, MIRROR and the replica's
   matching nodes now has the shorter length, at the same W/L. The steal
   devices keep L=2u, since their gates are static and a different length
   from their diode would move the steal current over the corners. On the
   82-unit line the whole sign-off run gave 0.27, 1.06 and 0.55 LSB at
   typical, slow_cold and fast_hot: the step up at slow_cold is still over
   the limit and stands in ``signoff/pending``.

Replica nodes kicked by a full-scale step
   The 1.06 LSB at slow_cold is not xsa's headroom (64 mV of margin at
   +FS). VC and VCN kick three static nodes through gate-drain overlap:
   RMIRROR through xbn (23.5 fF), RFOLD through xsa (24.7 fF) and STEAL
   through xst (157 fF, kicked by FOLD). These nodes take over 20 ns to
   recover, and the error sits mostly on VCN, whose step has a time constant
   of 5.3 ns to 5.8 ns at every corner against about 3 ns for VC. Pinning
   them in a front-end test cut the step-up error from 0.98 to 0.23 LSB.
   MIM capacitors from the output that swings the other way cancel each
   kick (VC to RMIRROR, VCN to RFOLD, VCN to STEAL, 27 fF to 35 fF), and the
   VCN step's time constant fell to 3.0 ns. Together with the input filter
   and the overrange limit below, settle50 read 0.18, 0.98 and 0.60 LSB at
   typical, slow_cold and fast_hot, but dnl50 at slow_cold then gave an
   hd2 of 0.327 LSB against 0.3 (0.29 LSB before), with DNL of -0.08 to
   +0.58 LSB and a gain error of -9.8 %. Further dnl50 runs at slow_cold
   show that the cancellation itself costs the margin: with the capacitors
   alone hd2 read 0.320 LSB, with the capacitors and the input filter
   0.314 LSB (0.071 and 0.230 LSB at typical and fast_hot), while DNL and
   gain stayed within 0.01 LSB and 0.1 % of the design's. At full size the
   capacitors add about 0.03 LSB of hd2 and take settle50 at slow_cold from
   1.06 to 0.93 LSB (with the filter), so smaller ones would trade one row
   against the other with little room on either; that was not run, and
   none of the changes is in the design.

Ringing burst's own area
   recover reads 1.21 LSB at typical. The worst conversion is the one whose
   flight the burst's first cycles cover: a damped sine that starts at zero
   has a net area at INN of about 0.041 V ns, which over one 10.5 ns flight
   is 1.24 LSB on +-50 mV. A filter of unity DC gain can only spread that
   area over more conversions, and a sweep of the launch phase in a
   front-end model kept the worst conversion at 1.15 LSB to 1.2 LSB at
   typical and 1.33 LSB to 1.49 LSB at fast_hot, so the figure depends on
   the burst's phase against the clock. Three attempts put a resistor in
   front of each gate of the pair, together with the kick cancellation
   above: 1.3 kohm (1.00 LSB at typical, settle50 0.76 LSB at slow_cold),
   1.6 kohm (0.94 LSB, 0.88 LSB) and 2 kohm (0.75 LSB, 0.93 LSB, but
   1.007 LSB at fast_hot). More resistance lowers the ringing error at
   typical and raises settle50's error at slow_cold. Behind 2 kohm the
   pair's gate no longer rings with the 1 nH lead, and the burst at INN
   peaks at about 100 mV instead of 130 mV. With the overrange limit added
   as well, recover read 0.81, 0.69 and 1.06 LSB at typical, slow_cold and
   fast_hot. None of this is in the design (hd2, above), and the row stands
   in ``signoff/pending``.

Ramp too short for the gain at slow_cold
   ramp50 runs from -17 to -8.5 LSB and from +8.5 to +17 LSB, which covers
   transitions 1 to 6 and 26 to 31 for gain errors up to about 10 %. With
   -9.5 % at slow_cold and 0.8 LSB of offset, transition 31 lies past
   +17 LSB, and a run at a 29.7 ps step read codes 30 and 31 as missing
   (latch 31 never flipped). A deck with ramps from -19.5 to -8.5 LSB and
   from +8.5 to +19.5 LSB at a 29.7 ps step, since 39.7 ps stopped on
   'timestep too small' at slow_cold, found latch 31 flipping at +17.64 LSB
   and no missing code in a separate run. It took 33 to 40 CPU-minutes, and
   sign-off starts it last, which took a clean-clone .ci/run past 120
   minutes. The two ramps are now two benches, ramp50low and ramp50high,
   which run side by side.

Overrange read as code 31 at typical
   The independent review ran the converter core at -200 mV on the
   +-50 mV range with a 10 ps step and found the signal edge at SEND 64 ps
   to 506 ps before the same conversion's CLR, so SIG was cleared after it
   was set and the code read 31. Overrange drives VC to 1.09 V and VCN to
   0.08 V, far past their windows, and the edges spread over nearly a whole
   period between -200 mV at typical and +200 mV at slow_cold, and no
   position of CLR serves both ends. The fold current can fall only to
   zero, about 1.25 FS below its zero-input value, but can rise to about
   4.6 FS above it, so only the minus side needs a limit. A series limiter
   in the fold copies was worked out and not simulated: with square-law
   devices it either leaks into the transfer inside FS or limits too
   softly. The limit that was built compares a small copy of the fold
   current with a limit taken from the replica, and a PMOS diode takes the
   excess, whose copies put it back into VCN and MIRROR, so VC and VCN stop
   at about 1.4 FS and bend back to about 1.1 FS at -200 mV while FOLD
   carries the whole fold current. It moves the levels inside FS by at most
   0.7 mV (fast_hot) and costs about 30 uA. Two earlier versions were too
   soft (a limit gated from RMIRROR left SEND 23 ps before CLR at typical
   and moved the fast_hot windows by 2.25 mV; flat copies gave 219 ps to
   299 ps after CLR). With the input filter and kick cancellation above,
   -200 mV at typical read code 0 with SEND 80 ps to 513 ps after CLR
   (10 ps step, converter core with schematic lines), and fast_hot at
   1.32 V 306 ps to 710 ps, but -100 mV, near the limit's peak, left 154 ps
   to 231 ps in steady state and the conversion launched 15 ns after the
   operating point read 31. On that front end hd2 failed at slow_cold, so
   the limit is not in the design yet and the case stands in
   ``signoff/pending`` (doc/design_review.rst, I1).

Ends compressed at fast_hot
   With 74 units the transfer at fast_hot bent at both ends (0.6 code per
   LSB beyond 14 LSB against 0.95 mid-scale) and had 1.2 LSB of offset, so
   transition 1 lay beyond the staircase's -18 LSB and the run gave no
   figure. The line now has 80 units, which raises the gain by 8 %, and the
   staircase reaches +-20 LSB so that a gain error near the specification's
   15 % is still measured.

Varactor junctions in Magic's netlist
   Magic gives a MOS whose source and drain are one net its net's whole
   diffusion, with the area under the gate, as its source junction: 1.55 um2
   and 17.5 um of edge for a 1.6 um varactor drawn with two 0.54 um2
   diffusions. The line unit came out 27 % slower than the schematic, 13 % of
   it from this alone. The kit's KLayout extraction gives the drawn values, so
   the project's extracted netlist is Magic's with these junctions as drawn
   (``scripts/correct_extraction.py``), and the item stands in
   ``signoff/pending``.

Wiring on the line nodes
   The first drawing of the unit ran M and Y on adjacent tracks with 0.67 fF
   between them, which counts twice since they swing in opposite directions.
   M and Y now lie on opposite sides of the unit and the tap wires are
   shorter, which brings the tap spacing at typical from 147 ps to 133 ps
   against 130 ps on the schematic.

Runs stopped on a 1e-23 s step
   With a largest step of 20 ps or 40 ps, a long run could reach a clock or
   input edge within a rounding error, and ngspice stopped with 'timestep too
   small' at a step of 2.5e-23 s (at 145.5 ns in a slow_cold staircase). The
   largest steps are now 19.7 ps and 39.7 ps, off the edges' 10 ps grid.
   Two runs still stopped the same way (func at fast_hot at 0.37 ns in a
   whole sign-off run, power at typical at 12.8 ns), each after KLU had
   reported a singular matrix on a node. With 1 pS from every node to
   ground (ngspice's rshunt), power at typical reported no singular matrix
   and gave 2.7513 mW, as a run without it did, in the same CPU time. Every
   run now has it. The stops come and go with small changes of the
   circuit, so one clean run does not show that they are gone. In the
   whole sign-off run of the 82-unit line, func at typical still stopped at
   26.8 ns with no singular matrix before it, and again at the same time
   with trtol 7. With a 29.7 ps step it ran through, so func takes 29.7 ps
   at typical; a step tied to the corner is a workaround, and the cause in
   ngspice is not known.

DNL past the limit at slow_hot
   dnl50 at slow process, 1.08 V and 105 C (extracted array, signoff sim
   of signoff/crossed/pundel.toml at commit c50b21c)
   compressed the lower half of the transfer: -16 LSB read -13.33 and
   -20 LSB -15.02 tap spacings, so code 1 is at least 2.4 LSB wide, a DNL
   of about +1 LSB against +0.9. The cause is the INP device, which leaves
   saturation at -FS there (13 mV short in the frontend bench). Not fixed:
   the fix is saturation margin at -FS for every device of the signal path
   at the crossed corners, and the case stands in ``signoff/pending``
   (crossed-pair-headroom).

Model and logic
---------------

Model led the transistors by about 3 ns
   The first model gave each bias a single pole with the time constant that
   the front end's step responses show between 63 % and 86 % of the step.
   Against the transistors' sine at typical its codes came up to 2 LSB early.
   VC passes through the fold's two mirrors first, so it starts to move only
   about 2 ns after the input (10 % at 2.0 ns to 2.5 ns), and its 63 % point
   lies 2 ns to 3 ns later than a single pole's. The model now delays each
   bias's target by the dead time that puts the 63 % point where the step
   response has it (0.6 ns to 3.1 ns at typical, from each level's step), and
   the worst code difference on the sine fell to 1 LSB.

Staircase shifted by the sine's starting value
   ngspice's SIN source gives its amplitude times sin(phase) before its delay,
   so a sine that starts at its peak added 14.3 LSB to every staircase level
   of the transistor run, while the model saw the levels as written. The
   shared input now follows ngspice's rule in both, and the staircase is
   written against it.

Model run took six minutes a record
   With a 10 ps step and automatic functions, Icarus spent about 90 us of CPU
   on each step of the model, six minutes for 4096 conversions. Static
   functions, a loop over the conversions in flight only, and a 0.1 ns step
   (SINAD within 0.003 dB of a 10 ps run) bring it to about 20 s.

Jittered conversions captured before their SIG edge
   An aperture moved late by the injected jitter left its signal edge in the
   line after its own capture, so those conversions read code 31 and the SNR
   at 2.2 ns rms came out 7 dB instead of 18 dB. Every launch is now delayed
   by ten sigma of the jitter and every aperture by five, so the edge always
   lands before its capture, and the SNR follows the formula within 0.3 dB.

func never read its last ramp conversion at slow_cold
   The run ended at the capture clock of the last ramp conversion, but the
   encoder loads a code into D only on the next conversion's capture clock,
   so at slow_cold the +0.5 LSB conversion's code was never read and nothing
   said so. The run now lasts until the DCLK edge that reads it (326 ns).

Planted front-end fault could catch nothing
   The first model-moving fault, one half of R50 drawn ten times too long,
   took the model's SNDR at typical from 28.3 dB to 24.9 dB. The sign-off
   tool judges a row over all its corners, and model_sndr already misses at
   slow_cold, so the fault could turn no passing row into a failing one. Its
   jitter figure moved from 0.25 dB to 0.81 dB, inside the 1 dB limit. The
   fault is now the range switch's gates swapped, which leaves the +-50 mV
   range with about a quarter of its gain and is aimed at the jitter row.
