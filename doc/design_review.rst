Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the
plan followed the first one. This table keeps every fault that was shown with a
failing case, how serious it is (S serious, M moderate), what was changed, and
the bench or run that covers it. "Pending" names the part of the project that
will bring the test, and the same item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 4 35 30 26

   * - Case
     - Sev.
     - Failing case
     - Fix
     - Test or run
   * - R1
     - S
     - VC settled too slowly. A swing of 0.4 V from 30 % of a 50 uA tail needs
       R_L near 14 kohm, which with 0.8 pF of varactor gates gives tau = 11 ns
       and leaves over 5 LSB of a full-scale step at 20 ns.
     - Front end sized from tau_VC of 4 ns at slow_cold: R_L about 3.7 kohm,
       tails of 300 uA, a wide pair.
     - settle50 and settle200 at every corner print error_lsb and tau_vc_ns.
   * - R2
     - S
     - Gain error did not close over supply, and the RNG switch resistance
       moves with the corner.
     - PMOS-core beta multiplier, RNG switch under 2 % of the +-50 mV
       degeneration. The supply term is shown by a recorded sweep.
     - gain_error rows at every corner; ``make vddsweep`` at typical
       (1.08, 1.2, 1.32 V), recorded in the README.
   * - R3
     - S
     - +-50 mV could not reach full scale with a narrow pair at 50 uA.
     - Wide pair (400u/0.5u) at 300 uA, 2/gm carrying most of the
       degeneration, R50 of 290 ohm.
     - gain_error_50mv at every corner.
   * - R4
     - S
     - The falling edge reached SIG before the top taps had fired, so a
       reverse current could read as a forward one.
     - SIG is held by pundel_sighold: set by the signal edge, cleared from the
       reference line 28 units before the signal end.
     - func at every corner, with levels beyond both ends of the range.
       Duty cycles of 45 % and 55 % are pending with the corner work.
   * - R5
     - S
     - CAPCLK two units after tap 31 left too little time for the latches and
       the register setup.
     - DONE eight units after tap 31.
     - func prints capture_margin_ps at every corner and steps from code 0 to
       31.
   * - R6
     - S
     - The INN device left saturation at +FS on +-200 mV.
     - Low load on the INN drain (tied to VSS).
     - dnl200 at every corner with levels at +-20 LSB (+-250 mV); the dnl
       benches print the Vsd of both pair devices and of the tails there.
   * - R7
     - M
     - At slow_cold the varactors might never invert at -FS.
     - The VC window and N_S were chosen from a block run of unit delay
       against VC at three corners.
     - ``make unitdelay``, recorded in the README; dnl rows at slow_cold.
   * - R8
     - M
     - The worst tail headroom is at 1.08 V and 105 C, which no locked corner
       covers.
     - Tail margins reported by the front-end runs at 1.08 V and 105 C.
     - Crossed-corner runs are pending with the corner work.
   * - R9
     - M
     - func flagged correct conversions: latches sample 10 to 25 ps after
       their clock, and a 3 LSB band around the ideal code fails a good design
       with 10 % gain error.
     - Prediction from arrival times corrected by the latch's measured
       sampling offset, ties within a quarter unit accepted either way, the
       2 LSB band only within +-8 LSB, the side of mid-scale and clipping
       beyond.
     - func at typical on the clean design. The planted encoder slip is
       pending with the logic bench.
   * - R10
     - M
     - A latch on the wrong tap or sampling late would pass every row.
     - Arrival times are read at each latch's own clock and input nets, and
       the dnl benches compare every latch output with its arrival bit.
     - dnl50 and dnl200 print latch_mismatches; func ends with a ramp across
       transition 16. The planted tap swap is pending with the layout.
   * - R11
     - M
     - The CI cost of the plan was understated.
     - CPU time of each bench is measured and kept in the README.
     - README table of CPU time a run.
   * - R12
     - M
     - Matching areas were inconsistent with the offset budget.
     - Pair, tails and sinks sized for area; own instances for matched
       devices.
     - offset_sigma_50mv, 30 fixed-seed samples at typical.
   * - R13
     - M
     - Edge polarity and the SIG driver were unstated; a slow SIG driver
       shifts transition 16 by about 1 LSB.
     - LAUNCH follows CLK, units do not invert, taps pass two inversions. The
       extra gates of the SIG path are taken up by placing the taps two units
       later.
     - func; offset prints the offset of transition 16.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 4 35 30 26

   * - Case
     - Sev.
     - Failing case
     - Fix
     - Test or run
   * - 1
     - M
     - Levels 8 LSB apart cannot see the two lines pulling on each other near
       mid-scale, where the edges travel side by side.
     - Levels at most 4 LSB apart over the range (R17), transitions
       interpolated piecewise between them. In the drawn array a supply rail
       over a full-length tie lies between the signal and reference rows.
     - dnl50 and dnl200 on the extracted array at every corner.
   * - 2
     - S
     - 50 fF from the switching node gives only about 0.25 mV at INN, so the
       ringing burst tested nothing.
     - The burst is injected as the damped 150 MHz current that gives about
       80 mV at INN.
     - recover prints ring_mv, held to at least 80 mV by a row of the
       project's own configuration.
   * - 3
     - M
     - Even-order curvature allowed by the DNL budget would cost the model's
       SNDR.
     - Both edges of the line are modulated (R14), and two triode devices in
       the front end bend VC and VCN against the bow the varactors leave.
     - dnl50 prints hd2_lsb, held to 0.3 LSB at every corner by a row of the
       project's own; dnl200 prints it too.
   * - 4
     - S
     - Overrange moves the signal edge by more than the 4 LSB the plan allows,
       and a late edge can hold SIG high into the next conversion.
     - SIG is set by the signal edge and cleared from reference unit
       N_S - 24, placed at slow_cold between the latest overrange edge of one
       conversion and the earliest of the next. The independent review (I1)
       showed that at typical the -200 mV edge still comes before CLR, so the
       case is open and stands in ``signoff/pending``.
     - func with +-200 mV (+-64 LSB) on +-50 mV and +24 LSB on +-200 mV.
       ``make duty`` runs the same deck at 45 % and 55 % clock duty, outside
       CI.

Review of the first circuit
---------------------------

The first circuit was reviewed from its netlists and waveforms. Every row
below is covered on the second cut, with the line array simulated from its
extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 4 35 30 26

   * - Case
     - Sev.
     - Failing case
     - Fix
     - Test or run
   * - R14
     - S
     - The INL bow (hd2_lsb 0.71 LSB at typ, 0.96 LSB at slow_cold) caps the
       model's SNDR below 27 dB.
     - An NMOS varactor on the rising node, on a bias VCN that moves against
       VC, so the two varactors fade at opposite ends of the range. The
       remaining bow is bent back by triode devices across the bias
       resistors.
     - hd2_50mv row (dnl50, at most 0.3 LSB) at every corner: 0.12, 0.29
       and 0.22 LSB at typ, slow_cold and fast_hot; dnl200 prints 0.07 to
       0.28 LSB.
   * - R15
     - S
     - 229 units and 22 ns from LAUNCH to DONE at slow_cold: two conversions
       in flight and no 200 MS/s.
     - Both edges modulated, 80 signal units and 107 reference units. The aim
       of 64 units and 32 t0 of 4 ns at slow_cold was not reached in three
       attempts (see below) and stands in ``signoff/pending``.
     - tapspacing (signoff/pundel_lines.toml) gives t0 at each corner.
   * - R16
     - S
     - CI took about 545 CPU-minutes, with every arrival-time deck at 10 ps.
     - Each deck's largest step comes from the parameter tmax, chosen against
       a 5 ps run of the same deck at typical (19.7 ps for the static
       staircases, 39.7 ps elsewhere), the arrival-time benches run on the
       converter core without comparators and encoder, offset reads one
       level, and each staircase level lasts only until its reading
       conversion has left the line. After these three attempts the benches
       still take about 627 CPU-minutes and CI 92 minutes on eight cores,
       so the budget of 45 minutes and 300 CPU-minutes is not met and
       stands in ``signoff/pending``.
     - ``make stepcheck``; the CPU time of each bench is in the README.
   * - R17
     - S
     - Levels 8 to 10 LSB apart hide a slope that changes within 2 LSB, and
       missing codes were only counted from reversed taps.
     - 15 levels at most 4 LSB apart, 2 LSB apart within 4 LSB of both ends
       of the range, out to +-20 LSB; a ramp of 0.5 LSB a conversion through
       the latches at both ends.
     - dnl50 and dnl200; ramp50low and ramp50high at slow_cold, each held
       to no missing code by a row of the project's own configuration.
   * - R18
     - S
     - Static figures came from the first conversion after an operating
       point.
     - Each level is read by a conversion preceded by two at the same level,
       and changes only after its signal edge has left the line. Conversions
       launched in the first 50 ns after the operating point never read a
       level and are never counted as settled. VREF has 3.7 pF on chip.
     - dnl50, dnl200 and offset; settle reads its settled codes the same way;
       func prints VREF at the tap edges (0.569 V to 0.618 V at fast_hot).
   * - R19
     - S
     - The ringing burst came with an input step, so no recovery was tested.
     - Bursts on a held input at 0 and +8 LSB, each after at least 40 ns of
       held input.
     - recover prints ring_error_lsb, held to 1 LSB by a row of the project's
       own configuration: 0.70 and 0.80 LSB at slow_cold and fast_hot, but
       1.21 LSB at typical, which stands in ``signoff/pending``. Three
       attempts with an input filter are in doc/failures.rst ("Ringing
       burst's own area").
   * - R20
     - S
     - D changed a clock-to-Q after DCLK rose, since DCLK copied CAPCLK.
     - DCLK is CAPCLK inverted, so it rises in the middle of D's eye.
     - func prints d_setup_ps and d_hold_ps, held to the slow Liberty's setup
       and hold of sg13g2_dfrbpq_1 by rows of the project's own (at least
       3,580 ps and 4,233 ps).
   * - R21
     - M
     - RNG drives about 3 pF directly and VCREF moves for about 30 ns after a
       range change.
     - RNG is buffered inside the front end (two inverters for 2,400 um of
       switch gate), and the pin sees about 5 fF.
     - recover prints rng_recovery_ns for both RNG edges on a held input:
       at most 10.5 ns at the three corners.
   * - R22
     - M
     - The loop bench loaded PB and NB with mirrors that the front end no
       longer has.
     - loop and startup load the bias with the real front end.
     - loop at every corner.

Attempts at a short line (R15)
------------------------------

The unit delay is set by two inverters and the varactor load that gives
32 LSB over the front end's swing. These three cuts were simulated.

#. 64 signal units with both inverters skewed for the launched edge. The
   unit was 30 % faster, but the reset edge then took up to 166 ps a unit
   longer than the launched one at slow_cold, which over the line eats the
   4.5 ns low time at 55 % duty. The skew was limited.
#. 74 units with the limited skew. dnl50 gave a gain error of -7.5 % at
   typical, and at fast_hot the transfer bent at both ends (0.6 code per LSB
   beyond 14 LSB) with 1.2 LSB of offset, so transition 1 lay beyond
   -18 LSB.
#. 80 units, then 82 after the front end's settling fix took 3 % of its
   swing; 82 units is the present design. t0 is 133 ps at typical and
   196 ps at slow_cold on the extracted array, so 32 t0 is 6.3 ns there,
   against the 4 ns aimed at. The 200 MS/s stretch bench is not built.

A shorter line needs more delay change per unit, which on this kit means a
larger varactor share of the node capacitance or a wider bias window. The
window is already bounded by the varactors' thresholds and the front end's
headroom at 1.08 V.

Independent review of the second cut
------------------------------------

The architecture change of the second cut (the NMOS varactor on a second
bias, threshold-referenced windows, the quarter-scale replica and the clear
tap N_S - CB) was reviewed by a reviewer who had no part in it, from the
sources and with its own decks of the converter core (front end, lines, SIG
hold and clock, with the comparators' input loads, no latches or encoder).
Those runs were made on the 80-unit line with CLR 25 units before the
signal end, the step before the present one.

.. list-table::
   :header-rows: 1
   :widths: 5 4 35 30 26

   * - Case
     - Sev.
     - Failing case
     - Fix
     - Test or run
   * - I1
     - S
     - At typical, -200 mV on the +-50 mV range reads as code 31. The
       overrange drives VC to 1.09 V and VCN to 0.08 V, far past their
       in-range windows, and the signal edge reaches SEND before the same
       conversion's CLR (by 418, 506, 147, 84 and 64 ps on the first five
       conversions with a 10 ps largest step, 455 and 542 ps on the first two
       with 5 ps), so SIG is cleared after it is set and every tap reads 0.
       At fast_hot the first two conversions fail the same way. At slow_cold
       the +200 mV edge comes 230 ps before the next conversion's CLR (19.7 ps
       step), and 55 ps at slow process, 1.08 V and 105 C.
     - Not fixed. With the step corrections of the review's own step check,
       no clear unit serves both typical at -200 mV and slow_cold at +200 mV
       on 82 units, and an 80-unit line with CLR 26 units before its end
       leaves about 70 ps at typical, the size of the spread between two runs
       of the same deck. The fix is a clamp on VC and VCN in overrange, so
       that the earliest and latest edges stay near those of full scale. An
       overrange limit on the fold copies was built and run (doc/failures.rst,
       "Overrange read as code 31 at typical"), but is not in the design yet.
       The case stands in ``signoff/pending``.
     - The review's decks. func's -200 mV level does not resolve it, because
       its 39.7 ps step moves CLR by about 0.3 ns against SEND (19.7 ps with
       trtol 20 already does).
   * - I2
     - M
     - After the clock stops for 60 ns, VCREF and VCNREF move by about 100 mV
       and the first conversions after the restart are wrong (code 31 at
       -200 mV; 3 LSB off at zero and 4 LSB off at -50 mV at fast_hot), for
       about 30 ns.
     - Not fixed. The converter is specified for a running clock, and the
       first 50 ns after the operating point are already a warm-up in the
       benches. The datasheet must give it. The case stands in
       ``signoff/pending``.
     - The review's restart decks.
   * - I3
     - M
     - The tap spacing at slow_cold (193 ps to 196 ps) is far over the plan's
       125 ps, and overrange reaches 7 to 11 LSB past the tap window against
       the plan's 4 LSB.
     - The tap spacing is R15's short-line item. The overrange excursion is
       I1.
     - tapspacing; the review's decks.

The review also saw two runs of the same circuit at typical settle into
operating points 13 mV apart on VCREF, which persisted in steady state; its
cause was not found.

Review of the second cut
------------------------

The second cut was reviewed from its netlists and waveforms, with a sine of
the whole circuit that is kept outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 4 35 30 26

   * - Case
     - Sev.
     - Failing case
     - Fix
     - Test or run
   * - R32
     - S
     - The static benches miss the converter's dynamic distortion. A 9.1 MHz
       sine at -1 dBFS on +-50 mV through the whole circuit (latch bits,
       majority filter, three-parameter fit) read 27.95 dB SINAD at typical
       with a second harmonic of 0.37 LSB, against dnl50's 0.12 LSB, and
       25.8 dB at slow_cold with 0.51 LSB and the amplitude 14 % low. A model
       built from static block runs alone would overstate the SNDR.
     - The model carries the front end's dynamics: each bias follows its
       static transfer through a dead time and a lag, both taken from step
       responses at seven levels with the drawn array's varactors as the load,
       and the signal edge integrates the unit delay over its flight. The
       reference biases sit at their zero-input levels. The model is held to
       a short transistor sine driven by the same input.
     - agree at typical: 22 conversions of the same 9.1 MHz sine on the
       converter core with the extracted array against the model, worst code
       difference held to 1 LSB by a row of the project's own (model_sine),
       with both SINADs printed. model prints the model's SNDR at every
       corner.
   * - R33
     - S
     - Documents called slow_hot's DNL unmeasured, though dnl50's levels give
       code 1 2.4 LSB wide or more, and settling graded at 20 ns, though typ
       and fast_hot grade 24 to 26 ns after the step.
     - Corrected.
     - dnl50, settle50, settle200
