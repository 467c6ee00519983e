Logic
=====

The logic runs on ``clk100`` from the data demux and is the only clocked code in
the lane. It gears the 16-bit data and edge half words to 32 bits, checks PRBS7,
closes a bang-bang CDR loop onto the interpolator's Gray code, and trains the lane
after reset. The sources are in ``rtl/``, one module a file, with
``gustrel_logic`` as the top.

Modules
-------

=======================  ==========================================================
Module                   Function
=======================  ==========================================================
``gustrel_logic``        top: reset synchroniser, trims to sign and magnitude,
                         equaliser lines
``gustrel_gearbox``      2 x 16 to 32 bits for data and edges; the older half is
                         taken on the falling edge of ``clk100``
``gustrel_prbs7_check``  self-synchronising PRBS7 check that runs its generator free
                         once synchronised
``gustrel_cdr``          early/late votes, PI filter, Gray code, lock and alignment
                         windows, held loop with a phase offset
``gustrel_seq``          bring-up sequencer
``gustrel_regs``         control, gains, overrides, status, error counter and scan
                         results
=======================  ==========================================================

The reset input ``rst_ni`` is asserted asynchronously and released through two
flops on ``clk100``. Training starts by itself when reset is released.

Data path
---------

Bit 0 of every word is the earliest in time. Data sampler k gives word bits k,
k+4, ..., k+28, and edge sampler k the same bits of the edge word, so edge bit i
lies between data bits i and i+1.

The checker predicts each bit from the received bits 7 and 6 before it while it
hunts. After four clean words in a row it loads its generator from the word and
runs free from then on, so a wrong decision is charged to its own bit and
therefore to its sampler. A word with fewer than 8 or more than 24 ones is never
clean, which keeps a silent far end (all zeros passes the self-synchronising
test) from reaching lock. Four words in a row that mismatch in every bit while
hunting set ``inverted``, which is what swapped pads look like. Once
synchronised, the checker drops back to hunting after 32 words in a row with 8 or
more errors, except during a threshold search.

CDR
---

Votes are taken only on symmetric transitions, ``d(k-1) = d(k) != d(k+1) =
d(k+2)``, on edges 0 to 29 of each word. On such a transition ``e(k) = d(k)``
votes early (code up) and ``e(k) = d(k+1)`` votes late (code down). The vote of a
cycle is the number of early votes less the number of late ones.

The filter keeps a 22-bit phase whose top six bits are the code, and an integral
path, both with 16 fractional bits. With the vote ``v``, every cycle adds
``v / 2^kp`` plus the integral to the phase, and ``v / 2^ki`` to the integral.
The change of phase is clamped to one code step a cycle, so the Gray code changes
in one bit at most. The code wraps from 63 to 0.

The vote of each word, its count of votes and the two alignment counts are
registered before they are used, so the loop's one-cycle path starts at the vote
register and ends at the phase and Gray registers. The gains are selected a cycle
ahead into registers of their own, so the shifters' selects come from flops. To meet timing at the slow
corner the filter does not add and then clamp either. The proportional term is
exactly ``v * 2^(16-kp)``, so each clamp is decided by comparing the vote with a
limit shifted down from the registers, and the clamped results (phase plus or
minus one step, and the residue below) are summed from the registers in parallel.
Only the unclamped phase needs an adder after the vote.
``tests/test_cdr_equivalence.py`` runs the module against
``tests/cases/gustrel_cdr_reference.sv``, the same loop written plainly with the
same registers, for 300,000 cycles of random words, gains and controls in
Verilator, and requires every output and filter register to agree in every cycle.
A planted off-by-one in the lower clamp (``tests/cases/cdr_low_clamp_edge.patch``)
must make them differ.

======================  =====  =====  ==========================================
Gains                   kp     ki     Used in
======================  =====  =====  ==========================================
acquisition             3      10     first lock
tracking                5      12     every relock, the searches and lock
======================  =====  =====  ==========================================

The loop's latency is four ``clk100`` cycles from the cycle whose samples make a
vote to the first cycle whose code that vote moves: three half words of demux,
the gearbox, the vote register and the phase register.
``tests/test_loop_latency.py`` measures it on the RTL through the demux model (a
quiet line that turns into votes all one way at a known cycle) and holds the
model's ``gustrel.cdr.LATENCY_CYCLES`` to it. A bang-bang loop keeps moving for
its latency plus one cycle after it crosses the lock point, so at a tracking shift
of 4 (about 16 votes a word, one step a cycle) it would dither by more than a
step. A shift of 5 keeps the dither within one step. The integral path at a shift
of 12 still follows 100 ppm, which needs about 0.05 steps a cycle.

Lock and alignment are judged over windows of 64 cycles, restarted by the
sequencer whenever it changes the equaliser code.

CDR lock at a frequency offset
    At 100 ppm a loop that tracks moves its code by 64 x 32 UI x 100e-6 = 0.205 UI
    in 64 cycles, which is 3.3 steps, so a plain "code within two steps" test
    never declares lock. We therefore sum every cycle's phase change less the
    integral path's share of it, and this residue must stay within two steps
    throughout the window. Early and late must also balance (four times the net
    vote at most the total), and the window needs at least 32 votes, so a line
    without transitions never locks.

Alignment
    Wherever ``d(k) = d(k+1)`` (edges 0 to 31, the last one against the next
    word), ``e(k)`` must equal ``d(k)``. A window in which more than 3/8 of those
    checks fail is misaligned. Edge words shifted by the demux disagree about half
    of the time, and a lane that is only under-equalised stays far below 3/8.

    Other lanes disagree just as often, so the sequencer judges a window only
    when all 64 of its words passed the checker. A silent line gives noise on
    every sampler, and a closed eye gives wrong data. An over-equalised code can
    flip half of the edge samples between equal bits even while the data are
    clean, as code 7 does on the short channel at fast. A clean aligned reading
    is therefore taken at any point, but a misaligned one is believed only at the
    first clean window of the equaliser sweep. The sweep runs upwards from the least boost, so that window lies at
    the least-boosted code that opens the eye.

Phase detector during the threshold search
    While a data sampler's threshold is scanned, its decisions are wrong by design
    near the edge of the eye. Fed to the phase detector they would give false
    votes (an under-equalised ``0111`` read as ``0011`` always votes late) and pull
    the loop off phase. During a search the phase detector therefore takes the
    checker's free-running bits in place of the data decisions and keeps the real
    edge samples. The loop keeps running at tracking gains throughout.

    We apply this whenever the checker is synchronised, not only during a search.
    A loop locked on a code with a few wrong decisions otherwise sits a few steps
    away from where the true bits put it, and it moved there at the start of the
    search instead (4 steps in 12 cycles at code 7 on the short channel).

Held loop and phase offset
    For the tie-break the sequencer can hold the integrator and the votes.
    While ``learn_i`` is high the integrator is summed over 2048 cycles (the
    sum restarts whenever the loop runs at acquisition gains), and when the
    integrator hold rises it is loaded with that mean. A single reading is off by
    about 0.004 steps a cycle at tracking gains, the mean by 0.0011 at most in
    the runs of ``doc/notes/logic.md``.

    While the votes are held, the vote register is cleared, so the phase moves by
    the held integrator alone and keeps following the far end's frequency. The
    phase then walks one step a cycle towards the offset that the sequencer asks
    for. A step is added to the integer part of the phase before the integrator's
    adder, and it is taken only in a cycle in which the integrator does not also
    carry the phase into the next code in the same direction. That condition is
    predicted a cycle ahead from the fraction of the next phase and registered,
    so the code still moves by one step at most and the Gray code by one bit.
    The lock and alignment windows are cleared while the votes are held, so lock
    is never judged on an offset phase.

    ``mark_o`` is asserted in the held cycle after each integrator carry, and in
    every held cycle while the integrator moves less than 1/32 step a cycle. The
    sequencer starts the counted words of a probe at a fixed delay from a mark,
    so that at a frequency offset every probe sees the far end at the same part
    of a step.

Training
--------

The sequencer runs these steps after reset. A time-out (in cycles of 10 ns) is
given for every step that waits on the lane.

#. Calibration, with ``cal`` asserted. All eight trims are found at once by a
   successive approximation over -64 to 63, seven probes of 6 discarded and 8
   counted words. A trim goes up when more than 32 of the sampler's 64 decisions
   are ones. A sampler whose search ends at -63 or 63 with its decisions still on
   the same side is flagged in ``cal_fail``, and the sequencer halts without ever
   reporting lock.
#. First lock at the start code (register, default 7) and acquisition gains,
   time-out 512 cycles. At lock or time-out the sequencer goes on to the search,
   because the codes are relocked one by one anyway. If the last window was clean
   and aligned, the alignment is settled here.
#. For each equaliser code from 0 to 7: relock at tracking gains (time-out 320),
   wait for the checker (time-out 128), then search the upper and then the lower
   error-free trim of all four data samplers at once. A time-out scores the code
   as zero. Each search is a binary search of seven probes, and every probe
   discards 6 words after the trim change and then counts 16 words (512 bits, 128
   on every data sampler, which covers all 127 PRBS7 positions on each). A side
   whose search ends at the DAC end (-63 or 63) is open. Until the alignment is
   settled, the first clean window of these steps judges it, and a misaligned one
   sets ``align_fail`` and halts.
#. The code whose narrowest window is widest is kept, with open sides counted at
   the DAC end. The search finds each side to one trim step, so a code replaces
   the best one only where its narrowest window is wider by more than one step,
   and a code within one step of the best ties with it. If codes tie (and the
   score is above zero), the two lowest of them are measured in phase, as
   described below. Each data sampler is centred
   in its own window (rounded up to the next trim) where both sides closed, and
   otherwise keeps its calibrated trim. The data samplers' mean shift (rounded
   down) is added to the edge trims, because calibration does not see the part of
   the AFE offset made by the first stage's gm inverters, which are cut off while
   ``cal`` is asserted, and only the data samplers learn it from their windows.
#. Final lock at tracking gains (time-out 512) with the alignment check, then 64
   clean words in a row (time-out 512), and ``lock_o`` is asserted. A clean
   misaligned window sets ``align_fail`` and halts, and the final lock waits for a
   clean window while the alignment is not settled yet. A time-out in
   either goes back to the first lock with the calibrated trims and counts a
   retry.

``eq_code_o``, ``eq_o``, ``trim_o`` and ``cal_o`` change only in these steps,
never while lock is reported (unless the host overrides the code). On a PRBS7 far
end one pass takes 45 to 55 us (results below), of which the tie-break takes about
14 us, against the specification's 100 us.

Tie-break by phase window
    Codes tie where their narrowest windows lie within one step of each other,
    which includes codes whose eyes are wider than the trim DAC's reach. We then
    take the two lowest tied codes, because they open the eye with the least boost and so with the least
    noise and over-equalisation, and measure each in turn:

    #. Apply the code, put the data trims at their centres for it (the middle of
       each sampler's window where both sides closed, the calibrated trim
       otherwise), hold the integrator at its learnt mean, relock at tracking
       gains (time-out 320) and wait for the checker (time-out 128).
    #. Hold the votes and step the phase offset away from the lock point, one step
       per probe, on the upper and lower side in turn while both are open, and on
       the open side alone after that. A side closes at the first probe with an
       error or after 16 clean steps. Each probe counts 16 words in two bursts of
       8, each burst after a mark of the CDR and 6 discarded words, and a probe
       that fails in its first burst ends there. A burst counted at 100 ppm still
       sees the far end move by 0.4 steps.
    #. Walk the offset back to zero. The phase window is the number of clean
       offsets on both sides (0 to 32). A time-out, or an offset that does not
       settle within 128 cycles, gives the code a window of zero.

    The code with the wider window is kept, and the lower one on equal windows.
    The integrator is held from the first relock to the final lock, so both codes
    see the same frequency. The sides alternate because a held phase drifts
    slowly against the far end, and a drift that widens one side then narrows the
    other by about as much.

Register map
------------

Addresses are word addresses on ``reg_addr_i``. A write takes effect on the
rising edge of ``clk100`` while ``reg_write_i`` is high. ``reg_rdata_o`` is
combinational from the address.

=======  ===========  ======  ===========  ===================================================
Address  Name         Access  Reset        Fields
=======  ===========  ======  ===========  ===================================================
0x00     CONTROL      RW      0            [0] restart training (write 1, reads 0),
                                           [1] equaliser override, [2] interpolator override
0x01     GAINS        RW      0xC5A3       [3:0] kp acquisition, [7:4] ki acquisition,
                                           [11:8] kp tracking, [15:12] ki tracking
0x02     START_CODE   RW      7            [2:0] equaliser code of the first lock
0x03     EQ_CODE      RW      0            [2:0] equaliser code while overridden
0x04     PI_CODE      RW      0            [5:0] interpolator code while overridden (loop held)
0x08     STATUS       RO                   [7:0] cal_fail (d0..d3, e0..e3), [8] align_fail,
                                           [9] inverted, [10] CDR lock, [11] lock,
                                           [12] checker synchronised, [19:16] state,
                                           [23:20] retries
0x09     ERRORS       RW                   bit errors while lock is reported, saturating;
                                           any write clears it
0x0A     CODES        RO                   [2:0] equaliser code in use, [10:8] trained code,
                                           [21:16] interpolator code (binary),
                                           [30:24] width of the kept code's narrowest window
0x0B     DATA_TRIMS   RO                   d0 to d3 as signed bytes, d0 in [7:0]
0x0C     EDGE_TRIMS   RO                   e0 to e3 as signed bytes, e0 in [7:0]
0x0D     LOCK_CYCLES  RO                   cycles from reset or restart to lock
0x0E     SCAN         RO                   [6:0] threshold-search sides that reached a DAC
                                           end over the last sweep (0 to 64)
0x0F     TIE_BREAK    RO                   [0] tie-break ran, [6:4] first (lower) code,
                                           [10:8] second code, [21:16] first code's phase
                                           window, [29:24] second code's phase window
=======  ===========  ======  ===========  ===================================================

========  ==============  ========  ==============  ========  ==============
State     Step            State     Step            State     Step
========  ==============  ========  ==============  ========  ==============
0         calibration     4         wait for sync   8         data lock
1         halt            5         probe           9         locked
2         first lock      6         score           10        phase probe
3         relock          7         final lock      11        tie-break
========  ==============  ========  ==============  ========  ==============

SCAN and TIE_BREAK are cleared when a sweep starts and are valid once the final
lock begins. After a tie-break the trained code in CODES is one of the two codes
in TIE_BREAK.

Checks
------

``rtl/checks.py`` runs Verilator's lint (``-Wall`` on the top, which must be
clean), Yosys synthesis through ``read_slang`` and ``synth -top gustrel_logic``
(it prints the cell count and fails on any latch), and the reset test
``rtl/tb_reset.sv`` in Icarus. The reset test drives every input at a legal
level, asserts reset, releases it, runs 3000 cycles while it steps the register
address through the whole map, and fails on any X or Z on any output. The tests
in ``tests/test_logic_rtl.py`` run all three, and also break a copy of the sources
to show that the reset test and the lint catch it.

``make rtl-synth`` also gives a quick timing estimate at the slow corner, so a
failing path shows up in seconds rather than after the flow. The generic netlist
is mapped onto the kit's slow Liberty (1.08 V, 125 C) with Yosys and ABC, and
OpenROAD buffers its high-fanout nets (``repair_design``, no placement) and
times it against ``flow/constraint.sdc`` with an ideal clock. It prints
``synth_setup_slack_slow_ns`` for the ``clk100`` register paths and the registers
at both ends of the worst one (``synth_worst_from``, ``synth_worst_to``). There
are no wires and no sizing, and ABC's mapping moves the figure by a few hundred
ps from one netlist to the next, so it gates nothing. The synchronised reset's
recovery is left out, because it waits for the flow's buffer tree. The flow's
rows are the sign-off.

Training runner and logic bench
-------------------------------

``gustrel.training.train`` builds the logic in Icarus and runs it through cocotb
around the bit-level front end ``gustrel.frontend.FrontEnd``. Every half period of
``clk200`` the front end gives 16 data and 16 edge decisions for the logic's
present equaliser code, interpolator code (Gray decoded), trims and ``cal``. They
pass through three half words of demux latency and are driven a quarter period
away from the ``clk100`` edges. The runner returns whether and when lock was
reported (from the release of reset), the final codes and trims, the calibrated
trims, the status flags, the bit errors after lock and a per-cycle trace for
plots. At the end of the run it reads CODES, SCAN, TIE_BREAK and STATUS over the
register bus (never the hierarchy, so the routed netlist runs the same way) and
returns ``open_sides``, ``tie_ran``, ``tie_codes`` and ``tie_windows``. In every
cycle it also compares ``eq_o`` with the thermometer of ``eq_code_o`` and returns
the number of cycles where they differ as ``eq_mismatch_cycles``.

``benches/logic.py`` is the command bench ``logic``. It reads the recorded tt
characterisation ``tests/cases/characterisation_tt.json`` and fails if it is
missing, runs the cases below, and prints ``failures``, ``cases`` and, for every
case, ``<case>_pass``, ``<case>_train_us`` (-1 where lock was not reported),
``<case>_errors``, ``<case>_eq_code``, ``<case>_eq_mismatch_cycles``,
``<case>_cpu_s``, ``<case>_open_sides`` and ``<case>_tie_ran``, and where the
tie-break ran ``<case>_tie_code_first``, ``<case>_tie_window_first`` and the same
for the second code. "Trains" below means lock within 100 us, no bit error in the
300 cycles (9600 bits) after lock, and no flag set. Every case also needs
``<case>_eq_mismatch_cycles`` to be 0 to pass. The cases run in the table's order,
and a case that compares with an earlier one fails if that one did not run.

===================  =====================================================  ==========================================
Case                 Set-up                                                 Passes when
===================  =====================================================  ==========================================
train_long           long channel                                           it trains
train_short          short channel                                          it trains
cal_fail             d2 offset 1.5 times the trim DAC's reach               ``cal_fail`` is exactly d2, lock never
                                                                            reported, sequencer halted
ppm_plus             long channel, far end +100 ppm                         it trains
ppm_minus            long channel, far end -100 ppm                         it trains
scan_ppm             short channel, +100 ppm                                it trains and during every search the code
                                                                            stays within 3 steps (0.19 UI) of a straight
                                                                            line through that search
asymmetric_eye       short channel, 15 mV AFE offset that calibration       it trains and every data trim is within one
                     cannot see, 40 mV half eye                             step of its noise-free eye's centre
start_code_zero      long channel, first lock at code 0                     it trains
silent_far_end       all zeros for 101 us                                   lock never reported, ``inverted`` clear
inverted_data        inverted PRBS7 for 101 us                              lock never reported, ``inverted`` set
open_side            short channel, d0's upper side beyond the DAC,         it trains, d0 keeps its calibrated trim and
                     40 mV half eye                                         d1 to d3 are within one step of centre
afe_offset           long channel, 25 mV AFE offset that calibration        it trains, every edge trim moved by the data
                     cannot see, 60 mV half eye                             samplers' mean shift, and that shift is
                                                                            within 2 steps of the offset
misaligned_edges     edge words 4 bits late against the data words          ``align_fail`` set, lock never reported
tie_break            short channel, seed 9                                  it trains and the tie-break ran
tie_break_88ppm      as tie_break, far end +88.8 ppm (a step per 220 ns)    it trains, on the same two codes as
                                                                            tie_break, each phase window within one
                                                                            step of that code's in tie_break
tie_break_plus       as tie_break, +100 ppm                                 as tie_break_88ppm
tie_break_minus      as tie_break, -100 ppm                                 as tie_break_88ppm
tie_all_codes        short channel, every code given code 0's response,     it trains, all 64 sides open, tie-break
                     far end scaled until the noise-free eye within 1/16    on codes 0 and 1
                     UI of its best phase is 1.5 times the trim DAC's
                     reach (seed 10)
===================  =====================================================  ==========================================

A half eye given in mV is made by scaling the far end's level until the widest
noise-free eye of any code and phase has that half height. This keeps both sides
of every data window inside the DAC's reach, which the centring checks need.

Results
-------

These figures come from one run of the logic bench (``signoff sim signoff/lane.toml
logic``) on the front end built from the recorded tt characterisation of the AFE with
the calibration drain switches (schematic), with codes a step apart tied in the
scan. CPU is the Icarus and Python time of the case on one core, 301 s in all. All 18
cases pass.

===================  ======  ==========  ==========  =======  =====  ================================
Case                 Passed  Lock (us)   Errors      Code     CPU s  Other figures
===================  ======  ==========  ==========  =======  =====  ================================
train_long           yes     44.6        0           4        22     tie 4 and 5, windows 12 and 9
train_short          yes     46.2        0           1        16     tie 1 and 2, windows 13 and 12
cal_fail             yes     none        0                    9      offset 502 mV
ppm_plus             yes     37.0        0           5        17
ppm_minus            yes     48.0        0           4        22     tie 4 and 5, windows 11 and 9
scan_ppm             yes     52.0        0           1        16     tie 1 and 2, windows 13 and 12, 1.65 steps from the line
asymmetric_eye       yes     44.5        0           1        14     0.75 steps from the centre
start_code_zero      yes     40.4        0           6        17     tie 6 and 7, windows 8 and 5
silent_far_end       yes     none        0                    26
inverted_data        yes     none        0                    31
open_side            yes     45.5        0           1        14     8 sides open, d0 kept, 0.89 steps from the centre
afe_offset           yes     34.4        0           5        13     mean shift 5, offset 4.7 steps
misaligned_edges     yes     none        0                    10     halted
tie_break            yes     46.0        0           1        12     tie 1 and 2, windows 13 and 12
tie_break_88ppm      yes     52.0        0           1        15     windows 13 and 12
tie_break_plus       yes     53.7        0           1        15     windows 13 and 12
tie_break_minus      yes     50.7        0           1        16     windows 13 and 11
tie_all_codes        yes     50.6        0           0        16     64 sides open, windows 14 and 14, swing 3.68
===================  ======  ==========  ==========  =======  =====  ================================

With the trim DAC's reach at about 334 mV no data window reaches a DAC end on either
channel at tt (``open_side`` forces one), so codes tie only where their narrowest
windows lie within a step. The short channel's codes 1 and 2 do so, and the long
channel's codes 4 and 5.

A run of the same bench before the new sampler (``build/runs/logic16_final``, the
old characterisation with 120 mV of reach) had the long channel tie on codes 2 and
3 (windows 11 and 13), ``asymmetric_eye`` fail at 2.95 steps and
``tie_break_plus`` fail with windows of 13 and 14 against 15 and 15, while
``tie_break_88ppm`` passed.

The table below is from the revision before the tie-break (commit 765bbbf):

===================  ======  ==========  ==========  =======  =====  ================================
Case                 Passed  Lock (us)   Errors      Code     CPU s  Other figures
===================  ======  ==========  ==========  =======  =====  ================================
train_long           yes     35.7        0           4        14
train_short          yes     35.0        0           0        13
ppm_plus             yes     38.9        0           4        16
ppm_minus            yes     38.9        0           3        16
scan_ppm             yes     35.7        0           0        14     1.68 steps from the line
start_code_zero      yes     32.6        0           4        13
===================  ======  ==========  ==========  =======  =====  ================================

Against the revision before that (commit 9ca8f0b, the logic before the vote
register) the same cases passed and the same case failed, and lock moved by -1.8
to +3.3 us (``open_side`` the most). The model's own training at each corner moved as
follows, from the same characterisations (``signoff sim signoff/lane.toml model``
at tt, slow and fast, extracted AFE, then ``gustrel.training.train`` with seed 1
and 1000 cycles after lock on the logic before and after the vote register, both
without the tie-break):

=======  =======  ================  ================  ===============  ===============
Corner   Channel  Lock before (us)  Lock after (us)   Code before      Code after
=======  =======  ================  ================  ===============  ===============
tt       long     36.9              39.5              2                3
tt       short    34.3              34.4              0                0
slow     long     38.8              40.1              5                3
slow     short    36.9              37.6              0                0
fast     long     38.8              40.1              2                2
fast     short    34.3              37.0              0                0
=======  =======  ================  ================  ===============  ===============

After lock the code moves by one step peak to peak at every corner on both
channels with the registered vote (0.40 to 0.50 steps rms). Before the change it
was one step as well, except two steps on the short channel at tt. The long
channel's kept code moves at tt and slow because the codes from 2 up all reach
the trim DAC's ends in the threshold search and tie, so small changes in each
search's phase decided which of the tied codes scored highest. With the
offset-pair sampler no side of the long channel reaches a DAC end, and the
tie-break measures the two lowest of any tied codes in phase.

Errors are bit errors counted by the logic in the 9600 bits after lock. With the
bowed DAC of the old sampler (12 steps of INL at tt) the asymmetric eye failed,
because the logic centres each window in trim codes and the middle code of a
window was not its middle threshold. An earlier run on an older characterisation
also missed ``open_side`` by 1.67 steps, which is the noise on the window edges of a
128-bit probe and the rounding of the centre; on the present one it lands 0.77
steps from its centre.

``tie_break_88ppm`` misses by one step: at +88.8 ppm code 1's window is 13 against
15 at 0 ppm. ``tie_all_codes`` gives every code code 0's response, because codes 6
and 7 on the short channel leave no error-free trim at the phase where the loop
locks them, at any swing. Both are written up in ``doc/notes/logic.md``.

