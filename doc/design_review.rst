Design review
=============

The plan was reviewed before any circuit work, by reviewers who had no part in it
and read only the requirements and the plan. They worked concrete cases through
it and reported the faults they could show. A second reading of the plan and the
requirements found four more cases (S1 to S4). Nothing was simulated in either
reading; each case below was then checked against the plan, and the plan and the
circuits carry its fix. No limit was eased.

The last column names the row, bench or test case that covers the fix. A row
name (``dr2_misaligned``) is judged by ``signoff run``, and the bench that prints
its figure follows in parentheses. A test whose part is still open stands on
``signoff/pending`` with its row until the part is built.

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
     - ``dr1_errors_40mv``, ``dr1_errors_full`` and their bit counts at tt
       (``dr1_demux_samplers``, real samplers); ``lane_long`` at every corner.
   * - DR2
     - serious
     - An identical edge demux either shares the data demux's retiming phases or,
       rotated by a phase, releases its dividers on ``ph1``; one reset release in
       eight then frames edge words 4 bits off the data words.
     - Edge instance rotated by one phase, its dividers reset from the data
       instance's synchronised reset (see S1 for the form this now takes).
     - ``dr2_misaligned`` and ``dr2_releases`` at tt (``dr2_demux_pair``,
       release at each of the eight phase positions); the logic bench's
       ``align_fail`` case.
   * - DR3
     - serious
     - Only the odd phases pass a 50/50 blender, about one FO4 later than the even
       ones, so the data samplers fire 0.13 to 0.29 UI early once the CDR centres
       the edges.
     - Eight identical blenders, the even ones with both inputs tied, equal loads.
     - ``dr34_spacing`` at tt (``dr34_pi_phases``).
   * - DR4
     - serious
     - Demux clocks hung on the sampler phase buffers add about 50 fF to 30 fF and
       delay those samplers by 40 to 90 ps.
     - A separate buffer branch ``dk0..dk7`` for the demuxes.
     - ``dr34_spacing`` at tt (``dr34_pi_phases``, with real sampler and demux
       loads).
   * - DR5
     - serious
     - A binary code registered on ``clk100`` reaches the interpolators near an
       edge; several bits skew at a quadrant carry and ``ph0`` gets a runt that the
       dividers miscount.
     - Gray code, weights re-registered on a quiet phase, thermometer unit weights,
       quadrant switch only at zero weight.
     - ``dr5_runts`` at tt (``dr5_pi_steps``, every transition and the wrap in
       both directions, with the demux dividers attached).
   * - DR6
     - serious
     - Holding the CDR's proportional path during a threshold scan leaves a double
       integrator, whose swing grows to 0.16 to 0.6 UI within one scan.
     - The whole loop runs at tracking gains during scans.
     - Logic bench case at +100 ppm during a scan.
   * - DR7
     - serious
     - A 128-bit scan step is no longer than the pipeline from a trim write to the
       error counter, so each step is judged on the previous step's bits.
     - Every probe discards 6 words before it counts.
     - Logic bench case with an asymmetric eye of known centre.
   * - DR8
     - serious
     - With on-chip AC coupling the sampled pulse response sums to zero, so a
       peak-distortion eye over the whole response is never positive; a lane that
       starts with the far end at one level cannot settle in 300 bits.
     - Peak distortion on the response without the coupling pole, plus a wander
       term; the agreement row compares eyes built from the same bits; the far end
       idles at 0 V differential for the operating point.
     - The idle start is built into ``lane_long`` and ``lane_short``;
       ``model_agreement``.
   * - DR9
     - serious
     - Lock defined as 64 clean words never happens at low boost codes on the long
       channel, so training times out.
     - CDR lock from the loop itself, separate from data lock; first lock at a start
       code; a relock time-out scores the code as zero.
     - Logic bench case starting at code 0; ``train_long`` (``model``).
   * - DR10
     - moderate
     - An all-zero word passes a self-synchronising check, and inverted PRBS7 looks
       like silence.
     - Words with fewer than 8 or more than 24 ones are errors; inversion is
       reported.
     - Logic bench cases with all-zero and inverted words.
   * - DR11
     - moderate
     - A scan side that runs out of DAC range is taken as an eye edge.
     - Open sides at the DAC end; DAC widened to sign + 6 bits.
     - ``trim_range`` (``sampler_trim``) for the DAC; logic bench case for the
       open side.
   * - DR12
     - moderate
     - The AFE's own offset is not seen by calibration, giving the edge samplers a
       dead zone of 28 to 50 ps.
     - The data samplers' mean centring shift is added to the edge trims.
     - Logic bench case with an AFE offset.
   * - DR13
     - moderate
     - The held code in the lane ignored the sampler's aperture delay.
     - Aperture delay measured on the sampler bench and used by the model; the lane
       prints its edge samplers' early and late votes at the held code.
     - ``lane_long`` prints ``early_votes`` and ``late_votes`` at the held code.
   * - DR14
     - moderate
     - Jitter tolerance was computed as W - e - d; it is W - 2e - d.
     - Budget restated: W at least 0.31 UI with e at most 15 ps.
     - ``jtol_hf`` (``model``).
   * - DR15
     - moderate
     - Common centring of four samplers leaves each one's own residual, up to 16 mV.
     - The checker names each error's sampler, and each data sampler is centred in
       its own window.
     - Logic bench asymmetric-eye case.
   * - DR16
     - moderate
     - 128 bits per step show each sampler only 32 of the 127 PRBS7 positions.
     - 512 bits per probe, binary search per side.
     - ``train_long`` and ``train_short`` (``model``).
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
     - ``dr2_misaligned`` at tt (``dr2_demux_pair``, both instances on one
       bench); slow and fast in ``make review-corners``.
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
       ``dr5_runts`` at tt (``dr5_pi_steps`` steps every code both ways with the
       arrival sliding over the register clock's period).

Review of the first lane
------------------------

Once the first transistor lane had closed on the long channel at tt, slow and fast,
its netlists, decks and waveforms were read again with the same rule: a finding
needs a failing case. Eight came out of it, and L1 to L5 are serious. Each fix
below is in the design now, and the last column names what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - On the short channel the held interpolator code came from the AFE's
       small-signal response and ignored the StrongARM's decision delay of about
       100 ps. With the AFE compressed at 1.4 Vppd, 28% of the decisions landed on
       the next bit.
     - The held code is the one that the logic's CDR finds on the model, whose
       edge samples use the sampler's measured sampling instant and a transient
       front-end response.
     - ``prbs_short`` at tt.
   * - L2
     - serious
     - Calibration shorted the sampler behind its input pass gates, so their
       kickback mismatch was outside the loop (24.7 mV residual at slow, 5 of 60
       samples over 12 mV). The AFE's own offset was outside it as well (DR12).
     - Calibration cuts the first stage's gm inverters from its outputs, and the
       sampler's pass gates stay on, so calibration sees the same input path and
       source impedance as operation, and the offset of every stage behind those
       inverters, while the far end sends.
     - ``residual_offset`` (20 samples at tt, slow and fast); ``cal_shift_long``
       and ``cal_shift_short`` (``cal_mute_long``, ``cal_mute_short``).
   * - L3
     - serious
     - Short transients were read before they settled. At slow the lane's trim
       search ended at -20 (about 59 mV) because q stayed 0 for three or four
       cycles while the DAC reference charged, and the interpolator search read
       ``ph0`` while its period still moved between 1216 and 1222 ps.
     - Every short transient starts from a settled state (an operating point or a
       discarded pre-roll), checks that it settled and fails if not. A sampler
       without mismatch must calibrate to 0 ± 1 at every corner.
     - A test at tt, slow and fast; the model's characterisation. ``dr5_pi_steps``
       fails unless every ``ph0`` period of its held pre-roll is within 1 ps of
       1250 ps.
   * - L4
     - serious
     - The review benches only printed their figures and no row judged them, so a
       misaligned edge demux or an interpolator runt left CI green. The 250 ps runt
       threshold of ``dr5_pi_steps`` could not tell a one-cycle hop of 137 ps from a
       19.5 ps step.
     - Rows in ``signoff/lane.toml`` at tt for every review bench. ``dr5_pi_steps``
       holds every rising-to-rising interval of ``ph0`` to ``ph7`` and ``dk0`` to
       ``dk7`` within the largest code step of 1250 ps, with that step measured on
       the same run.
     - ``dr1_errors_40mv``, ``dr1_errors_full``, ``dr2_misaligned``,
       ``dr34_spacing`` and ``dr5_runts`` in ``signoff run``. ``dr5_runts``
       fails at tt on a one-cycle hop at every quadrant switch
       (``doc/notes/review.md``).
   * - L5
     - serious
     - One lane run cost about 45 CPU minutes (11 CPU seconds a bit) and a sampler
       mismatch sample about one, so CI cost about five CPU hours.
     - Larger maximum steps were checked against the 8 ps run and none held (16 ps
       moved the sampler input by up to 41 mV and the eye by 6.4%), so the lane
       keeps 8 ps and runs the KLU solver, which gives the same waveforms for 18%
       less CPU. The aim of about 200 CPU minutes for CI is not reached yet.
     - CI's printed CPU total; ``doc/notes/lane.md``.
   * - L6
     - moderate
     - ``eye_mv`` was read at the data clock's mid-rail crossing, not at the
       sampler's sampling instant.
     - The eye is read at the sampling instant: the clock's mid-rail crossing plus
       the aperture that the same run's characterisation measures on the sampler.
     - ``eye_long_slow``.
   * - L7
     - moderate
     - ``afe_ac`` loaded the AFE with 40 fF a side, while the eight samplers present
       88 to 97 fF. The lane's own sweep with real samplers gave 13.57 dB at code 7
       at slow against 14.22 dB from ``afe_ac``.
     - ``afe_ac`` loads the AFE with the eight real samplers (clocks low, trims
       at 0, next-stage loads on q and qb) and the 30 fF route a side of the lane.
     - ``boost_min`` and ``boost_max`` at slow.
   * - L8
     - moderate
     - The review benches ran at tt only.
     - ``make review-corners`` runs DR1 to DR5 at slow and fast.
     - Results in the README.

Review of the trained lane
--------------------------

After the lane first trained itself, with the AFE drawn and the logic routed, its
cells, benches and waveforms were read again, one reader each on the front end and
sampler, the interpolator, the logic and its flow, the lane at the fast corner, and
the model against closed forms. Each finding was shown on a run or on the netlist.
T1, T2, T7 and T8 are built. For the others the fix is the plan's, and the rows that
will cover it stand on ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - The model's map from interpolator code to sampling instant is 57 ps off the
       transistors at fast. The deck starts its clocks 42.5 ps (modulo one UI) from
       the model's time origin, ``pi`` was characterised with 40 fF on each output
       where the lane hangs a sampler clock pin (14.4 ps), and the lane holds the
       last code of the CDR's dither rather than its mean (9.8 ps). The aperture is
       read from the integrating nodes at a fixed 109 ps, and the odd phases are
       never measured. At fast the lane's edge samplers balance at code 57 while the
       model locks at 59.5, and ``prbs_long`` makes 2 errors in 163 bits at code 60.
     - One time origin for the model and the deck (``gustrel/timebase.py``);
       ``pi`` characterised with the lane's loads on all eight outputs from settled
       holds at codes 0 and 8, each output labelled by the code its mixers hold, and
       the odd phases carried into the front end and the timing budget; the
       aperture bisected on ``q`` with a clock copied from ``ph0``; the dither's mean
       held, with one more settled hold at that code and training again until the
       code repeats. Built.
     - ``prbs_long`` at tt, slow and fast; ``phase_error_long`` and
       ``edge_balance_long`` at tt, slow and fast, ``phase_error_short`` and
       ``edge_balance_short`` at tt (``lane_long`` and ``lane_short`` print
       ``phase_error_ps`` and ``edge_balance_ps``).
   * - T2
     - serious
     - The threshold scan ties at the trim DAC's ends (157 mV at tt, 115 mV at
       fast, INL 12 steps, not monotonic at the ±31/32 carry), so the lowest of
       the tied codes wins. On the long channel at tt and fast the kept code's
       estimated 1e-12 eye is a few mV where a higher code gives about 340 mV.
     - An offset pair of the input pair's size beside it, sharing its tail, behind
       its own pass gates, set by a signed current-steering DAC (a fixed 63-unit
       half, six steered bits, a sign swap, 126 units at every code) into matched
       rppd, with a common mode that follows the AFE's (56 instances against 59).
       sampler_trim: 342, 433 and 279 mV, INL 0.54, 0.58 and 0.51 steps, monotonic.
       Ties broken by a phase window: the two lowest tied codes, votes held, the
       integrator at its learnt mean, an offset stepped a probe at a time up to 16
       steps a side. Built.
     - ``trim_reach``, ``trim_inl`` and ``trim_monotonic`` at tt, slow and fast
       (sampler_trim); ``open_sides_long`` and ``trained_eye_ratio_long`` at tt,
       slow and fast (model); ``logic_asymmetric_eye`` (DR7), ``logic_tie_break``,
       ``logic_tie_break_88ppm``, ``logic_tie_break_plus``,
       ``logic_tie_break_minus`` and ``logic_tie_all_codes`` (logic bench),
       all met on the present recorded characterisation (CI on a85eafe); which
       case misses has moved with the characterisation before
       (``doc/notes/logic.md``).
   * - T3
     - serious
     - A self-biased inverter's current spreads twelve times over supply and
       temperature. At ss, 1.14 V, -40 °C code 7 gives 4.3 dB of boost, and the
       boost transmission gate measures 1,189 Ω; at ff, -40 °C with wcs passives
       code 0 gives 2.63 dB.
     - Built: the stages on a rail ``vafe`` that a loop holds so that a replica
       inverter carries the current of a constant-gm reference on rppd; the pass
       device takes drive away where the stages are strong, and a follower
       forward-biases the stages' pmos n-wells where the supply alone gives too
       little (0.53 V at ss, 1.14 V, -40 °C). Boost segments switched at their
       sources, on the rails (``doc/notes/afe.md``).
     - ``boost_min`` and ``boost_max`` at slow (``afe_ac``, extracted);
       ``afe_boost_code7`` at tt, slow and fast (``signoff/afe.toml``);
       ``afe_loop_headroom``, ``afe_loop_phase_margin``, ``afe_loop_startup`` and
       ``afe_loop_startup_error`` at tt, slow and fast, with the replica's gm
       printed; ``boost_min``, ``boost_max`` and the loop's rows at the four
       crossed corners in ``make crossed`` (``doc/notes/crossed.md``);
       ``lane_long`` and ``lane_short`` print the rail's drift once bits are
       compared.
   * - T4
     - serious
     - The binary code bus puts code 3 above code 4 on the extracted AFE at slow
       (7.21 against 5.10 dB), and the order of the two flips between corners.
     - Built: seven equal segments, each a slice pair steered by one thermometer
       line ``eq1..eq7`` that the logic decodes from the code (``eq_o``), going
       round the stages so each takes its first slice before any takes a second.
     - ``boost_step`` (every code adds at least 1 dB) at tt, slow and fast
       (``afe_ac``, extracted) and at the crossed corners;
       ``<case>_eq_mismatch_cycles`` in every logic bench case.
   * - T5
     - serious
     - At 0.57 V of input common mode the StrongARM's input pair carries 13 µA at
       ss, 1.14 V, -40 °C against 52 µA at tt, and does not resolve 5 mV before its
       clock falls.
     - Partly built: on the held rail the AFE's output common mode rises to
       0.628 V at ss, 1.14 V, -40 °C (0.566 V before), which is not enough; a
       scratch study put the need at about 0.74 V there and 0.63 V at slow. Skewing
       the last stage's load raised it by 20 to 40 mV at a cost of 1.5 dB of boost
       and was not kept; half-width nmos in every stage lifted it by 55 mV. The rest is
       the sampler's regeneration.
     - ``sampler_clkq_5mv`` at the crossed corners (``make crossed``) and printed
       at tt, slow and fast with ``sampler_clkq_40mv`` (``sampler_trim``);
       ``crossed_sampler_slow_cold`` (pending).
   * - T6
     - serious
     - ``dr34_pi_phases`` read its window before ``pi`` settled at slow (207.6 ps
       against 10.2 to 10.9 ps settled); the odd phases are 34 ps early at fast; at
       slow the I' register takes the decoder's output before it settles; ``pi``
       holds 1,432 devices.
     - Built: a settle check before every read (``dr34_pi_phases`` holds each code
       until every phase's period stays within 1 ps for two periods, and fails a
       code that never settles); the I' register loading from the Q' register
       three quarters of a period later, so the decoder has a whole period; quadrant
       selects on their own loads, changing only while their line carries no
       weight; binary slices of unit devices in parallel; register clocks taken
       from the input pins and muxed by the quadrant's parity, so each weight
       change lands while both of a mixer's lines stand on the same side of
       mid-rail; blenders at 4:1 with a heavier mixer output load, so the odd
       phases stay within 11 ps at every corner run; 802 devices against 1,432.
       Tried and not built: blender ramps set by a current from ``bias`` (four
       variants in ``doc/notes/pi.md``; the starved stage loses its swing at slow,
       where the supply-over-rppd reference also falls by 23%); register clocks
       taken from the outputs, weight bits switched together, slowed line
       pre-drivers and turned-over slice stacks (``doc/notes/pi.md``).
     - ``dr34_spacing`` at tt, slow and fast (met at all three); ``dr5_runts`` at
       tt and ``dr5_carries_runts`` at slow and fast (``dr5_pi_carries``, both
       pending: the worst interval 8.4, 16.1 and 0.5 ps beyond the limit);
       ``pi_carry_monotonic`` (20 mismatch samples at tt); ``phase_error_long``
       and ``edge_balance_long`` at every lane corner.
   * - T7
     - moderate
     - The peak-distortion eye is not converged in its cursor span, the coupling τ
       divided out is assumed rather than measured, and the detector's dead zone
       is not in the static sampling error.
     - Post-cursors summed over one PRBS7 period on a 4096-UI grid, the rest of
       the response through a settled PRBS7 pattern into the wander term; τ from
       an AC sweep down to 100 kHz (262.8 ns at tt, 284.3 ns at slow, 209.0 ns at
       fast on the schematic) and printed as ``coupling_tau_ns``; the dead zone's
       middle taken as the lock point and half its width added to e. Built.
     - ``tests/test_model_pda.py`` (the eye moves by less than 2 mV between a
       256-UI and a 4096-UI window), ``tests/test_model_cdr.py`` (two clusters a
       gap apart lower the tolerance by that gap, an odd count reaches across the
       whole gap), ``tests/test_afe_char.py`` (the one-pole fit); ``jtol_hf``
       with ``jtol_dead_zone_ps`` printed beside it.
   * - T8
     - serious
     - The routed logic missed setup at slow by 2.08 ns on a 66-cell one-cycle path
       from the checker's state through the votes, both counts, the clamp and the
       phase mux to the Gray register. Detailed routing needed five iterations with
       Metal4 and Metal5 nearly empty, and the logic's power came from a stated
       toggle rate (14.1 mW) where its own activity gives about 7 mW.
     - The vote and the counts are registered ahead of the filter, so the loop holds
       four cycles, tracking Kp resets to a shift of 5, lock and alignment are
       judged on the registered counts, and the model's loop latency is read from
       the RTL. The sequencer's score, its calibration counts and the loop's
       controls are registered too. The global router's layers are set one by
       one, which routes in five passes (the aim of three is not met), and the
       power comes from a VCD of the routed netlist driven by the logic bench's
       training case.
     - ``setup_slack_slow``, ``hold_slack_slow``, ``setup_slack_fast``,
       ``hold_slack_fast``, ``route_violations`` and ``logic_power`` (``flow``),
       all met in the clean-clone CI run on 6464a08; ``flow_cpu`` (pending);
       ``tests/test_loop_latency.py``; every ``logic_*`` row and ``train_long``
       and ``train_short`` at tt, slow and fast.
   * - T9
     - serious
     - CI took 6,551 s of its 7,200 s on 8 cores and about 380 CPU minutes, so on
       a 2-core machine nothing can land.
     - A flow that routes in few iterations, then a leaner ``pi`` and sampler; CI
       within 200 CPU minutes and 45 minutes on 8 cores, both printed by
       ``.ci/run``.
     - ``ci_cpu`` (pending, with the figures of the last clean-clone run).
