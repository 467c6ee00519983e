Design review
=============

The plan was reviewed before any circuit work, by reviewers who had no part in it
and read only the requirements and the plan. They worked concrete cases through
it and reported the faults they could show. A second reading of the plan and the
requirements found four more cases (S1 to S4). Nothing was simulated in either
reading; each case below was then checked against the plan, and the plan and the
circuits carry its fix. No limit was eased.

The last column names the bench or run that exercises the fix today. "Not yet
built" means the part that would carry the fix does not exist yet, and the case
stands on ``signoff/pending`` until it does.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Retiming all four SR-latch outputs on one phase leaves a common window of
       one UI that moves with the sampler's clock-to-Q (0.29 to 0.58 ns from fast
       to slow), so at one corner one bit of each nibble comes from the wrong cycle.
     - Two-step retiming. Each bit is first taken about 7/8 of a period after its
       own sampler clock, then the four are gathered onto one phase.
     - ``dr1_demux_samplers`` at tt (real samplers, 40 mV and full swing);
       ``lane_long`` at every corner in ``signoff run``.
   * - DR2
     - serious
     - An identical edge demux either shares the data demux's retiming phases or,
       rotated by a phase, releases its dividers on ``ph1``; one reset release in
       eight then frames edge words 4 bits off the data words.
     - Edge instance rotated by one phase, its dividers reset from the data
       instance's synchronised reset (see S1 for the form this now takes).
     - ``dr2_demux_pair`` at tt, release at each of the eight phase positions.
       The logic's ``align_fail`` case is not yet built.
   * - DR3
     - serious
     - Only the odd phases pass a 50/50 blender, about one FO4 later than the even
       ones, so the data samplers fire 0.13 to 0.29 UI early once the CDR centres
       the edges.
     - Eight identical blenders, the even ones with both inputs tied, equal loads.
     - ``dr34_pi_phases`` at tt.
   * - DR4
     - serious
     - Demux clocks hung on the sampler phase buffers add about 50 fF to 30 fF and
       delay those samplers by 40 to 90 ps.
     - A separate buffer branch ``dk0..dk7`` for the demuxes.
     - ``dr34_pi_phases`` at tt, with sampler and demux loads.
   * - DR5
     - serious
     - A binary code registered on ``clk100`` reaches the interpolators near an
       edge; several bits skew at a quadrant carry and ``ph0`` gets a runt that the
       dividers miscount.
     - Gray code, weights re-registered on a quiet phase, thermometer unit weights,
       quadrant switch only at zero weight.
     - ``dr5_pi_steps`` at tt, every transition and the wrap in both directions,
       with the demux dividers attached.
   * - DR6
     - serious
     - Holding the CDR's proportional path during a threshold scan leaves a double
       integrator, whose swing grows to 0.16 to 0.6 UI within one scan.
     - The whole loop runs at tracking gains during scans.
     - Not yet built (model case at +100 ppm during a scan).
   * - DR7
     - serious
     - A 128-bit scan step is no longer than the pipeline from a trim write to the
       error counter, so each step is judged on the previous step's bits.
     - Every probe discards 6 words before it counts.
     - Not yet built (logic-bench case with an asymmetric eye of known centre).
   * - DR8
     - serious
     - With on-chip AC coupling the sampled pulse response sums to zero, so a
       peak-distortion eye over the whole response is never positive; a lane that
       starts with the far end at one level cannot settle in 300 bits.
     - Peak distortion on the response without the coupling pole, plus a wander
       term; the agreement row compares eyes built from the same bits; the far end
       idles at 0 V differential for the operating point.
     - The idle start is built into ``lane_long`` and ``lane_short``. The model and
       ``model_agreement`` are not yet built.
   * - DR9
     - serious
     - Lock defined as 64 clean words never happens at low boost codes on the long
       channel, so training times out.
     - CDR lock from the loop itself, separate from data lock; first lock at a start
       code; a relock time-out scores the code as zero.
     - Not yet built (``train_long``, logic-bench case starting at code 0).
   * - DR10
     - moderate
     - An all-zero word passes a self-synchronising check, and inverted PRBS7 looks
       like silence.
     - Words with fewer than 8 or more than 24 ones are errors; inversion is
       reported.
     - Not yet built (logic-bench cases).
   * - DR11
     - moderate
     - A scan side that runs out of DAC range is taken as an eye edge.
     - Open sides at the DAC end; DAC widened to sign + 6 bits.
     - The sign + 6 bit DAC is built (``sampler_trim`` prints its range); the
       logic's open-side rule is not yet built.
   * - DR12
     - moderate
     - The AFE's own offset is not seen by calibration, giving the edge samplers a
       dead zone of 28 to 50 ps.
     - The data samplers' mean centring shift is added to the edge trims.
     - Not yet built (model case with AFE offset).
   * - DR13
     - moderate
     - The held code in the lane ignored the sampler's aperture delay.
     - Aperture delay measured on the sampler bench and used by the model; the lane
       prints its edge samplers' early and late votes at the held code.
     - ``lane_long`` prints ``early_votes`` and ``late_votes``. The model is not yet
       built.
   * - DR14
     - moderate
     - Jitter tolerance was computed as W - e - d; it is W - 2e - d.
     - Budget restated: W at least 0.31 UI with e at most 15 ps.
     - Not yet built (``jtol_hf``).
   * - DR15
     - moderate
     - Common centring of four samplers leaves each one's own residual, up to 16 mV.
     - The checker names each error's sampler, and each data sampler is centred in
       its own window.
     - Not yet built (logic-bench asymmetric-eye case).
   * - DR16
     - moderate
     - 128 bits per step show each sampler only 32 of the 127 PRBS7 positions.
     - 512 bits per probe, binary search per side.
     - Not yet built (``train_long``, ``train_short``).
   * - DR17
     - moderate
     - The CPU plan undercounted block characterisation and fault runs.
     - AFE response per code from one AC sweep, interpolator phases from short
       transients, faults aimed at block rows.
     - CI wall time is recorded in the README.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The edge demux took the data demux's ``rsync`` through its own two-flop
       synchroniser, so its dividers started about two periods late and framed edge
       words 8 bits off the data words.
     - A divider reset input ``drstb`` bypasses the synchroniser. The data
       instance relaunches its synchronised reset on ``dk4`` as ``rsync``, which
       drives ``drstb`` of both instances.
     - ``dr2_demux_pair`` at tt, both instances on one bench: 0 of 8 releases
       misaligned. The slow and fast corners are not part of CI yet.
   * - S2
     - serious
     - A loop tracking a 100 ppm offset moves its code 3.3 steps in 64 cycles, so
       a test of two steps never declares lock.
     - Subtract the ramp that the integral term predicts before the two-step test;
       run training and the logic bench at +100 and -100 ppm.
     - Not yet built; the rule is in ``doc/logic.rst``.
   * - S3
     - serious
     - During the threshold search the scanned decisions feed the phase detector
       false votes that pull the running loop off phase.
     - The phase detector takes the checker's free-running bits during the search
       and keeps the real edge samples.
     - Not yet built; the rule is in ``doc/logic.rst``.
   * - S4
     - serious
     - Registering decoded weights lets the register catch a decoder's ripple (code
       7 to 8 passing through weight 15), a 0.44 UI phase error for a cycle.
     - Register the Gray bits first, decode, then register the settled weights on a
       quiet phase; sweep the code's arrival time in the ``pi`` bench.
     - The ``pi`` cell registers the Gray bits, decodes them, and registers the
       weights a quarter period after each interpolator's output edge.
       ``dr5_pi_steps`` at tt steps every code both ways with the arrival sliding
       over the register clock's period: no runt, narrowest pulse 470 ps.
