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
     - Levels at +-1 LSB around mid-scale within a staircase of 14 levels
       (R17), transitions interpolated piecewise between them.
     - dnl50 and dnl200. The shield between the lines is a layout item and
       is pending.
   * - 2
     - S
     - 50 fF from the switching node gives only about 0.25 mV at INN, so the
       ringing burst tested nothing.
     - The burst is injected as the damped 150 MHz current that gives about
       80 mV at INN.
     - func prints ring_mv, held to at least 80 mV by a row of the project's
       own configuration.
   * - 3
     - M
     - Even-order curvature allowed by the DNL budget would cost the model's
       SNDR.
     - The dnl benches print the second harmonic of a -1 dBFS tone from the
       quadratic part of the INL (hd2_lsb).
     - dnl50 and dnl200 print hd2_lsb at every corner: 0.71 LSB at typ and
       up to 1.09 LSB at slow_cold, so the case holds for this design. The
       bound and the fix are pending with the model.
   * - 4
     - S
     - Overrange moves the signal edge by more than the 4 LSB the plan allows,
       and a late edge can hold SIG high into the next conversion.
     - SIG is set by the signal edge and cleared from the reference line
       before the earliest signal edge. The edge window is bounded by the
       front end's own limits on VC.
     - func with +-200 mV (+-64 LSB) on +-50 mV and +24 LSB on +-200 mV.
       func45 and func55 run the same deck at 45 % and 55 % duty at the three
       corners (``make duty``); no row uses them, to keep them out of CI.

Review of the first circuit
---------------------------

The first circuit was reviewed from its netlists and waveforms. R14 and R15
ask for a second cut of the line and front end, which is pending; the others
are about the benches and are covered as below.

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
     - Pending with the second cut of the line.
     - dnl50 and dnl200 print hd2_lsb at every corner.
   * - R15
     - S
     - 229 units and 22 ns from LAUNCH to DONE at slow_cold: two conversions
       in flight and no 200 MS/s.
     - Pending with the second cut (64-unit line).
     - The benches no longer assume that a conversion ends before the next
       one starts.
   * - R16
     - S
     - CI took about 545 CPU-minutes, with every arrival-time deck at 10 ps.
     - Each deck's largest step comes from the parameter tmax and is chosen
       against a 5 ps run of the same deck at typical.
     - ``make stepcheck``; the comparison and the CPU time of each bench are
       in the README.
   * - R17
     - S
     - Levels 8 to 10 LSB apart hide a slope that changes within 2 LSB, and
       missing codes were only counted from reversed taps.
     - 14 levels at most 4 LSB apart and 2 LSB apart near both ends; a ramp
       of 0.5 LSB a conversion through the latches at both ends.
     - dnl50 and dnl200; ramp50 at slow_cold, held to no missing code by a
       row of the project's own configuration.
   * - R18
     - S
     - Static figures came from the first conversion after an operating
       point.
     - Each level is read by a conversion preceded by two at the same level,
       and changes only after its signal edge has left the line. VREF is
       printed at the tap edges of the reading conversions.
     - dnl50, dnl200 and offset; settle reads its settled codes the same way.
   * - R19
     - S
     - The ringing burst came with an input step, so no recovery was tested.
     - Bursts on a held input at 0 and +8 LSB, each after at least 40 ns of
       held input.
     - func prints ring_error_lsb, held to 1 LSB by a row of the project's
       own configuration.
   * - R20
     - S
     - D changed a clock-to-Q after DCLK rose, since DCLK copied CAPCLK.
     - DCLK is CAPCLK inverted, so it rises in the middle of D's eye.
     - func prints d_setup_ps and d_hold_ps, held to the slow Liberty's setup
       and hold of sg13g2_dfrbpq_1 by rows of the project's own.
   * - R21
     - M
     - RNG drives about 3 pF directly and VCREF moves for about 30 ns after a
       range change.
     - RNG buffered inside the front end, pending with the second cut.
     - func prints rng_recovery_ns for both RNG edges on a held input.
   * - R22
     - M
     - The loop bench loaded PB and NB with mirrors that the front end no
       longer has.
     - loop and startup load the bias with the real front end.
     - loop at every corner.
