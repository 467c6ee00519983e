Logic
=====

The logic is not built yet. This page holds the rules it must follow, so that the
SystemVerilog, its bench and the model are written against them. Every rule below
is also a row of ``signoff/pending`` until the part that carries it exists.

The logic runs on ``clk100`` from the data demux. It gears the 16-bit data and
edge words to 32 bits, checks PRBS7, closes a bang-bang CDR loop onto the
interpolator's Gray code, and trains the lane after reset.

Modules
-------

=======================  ==========================================================
Module                   Function
=======================  ==========================================================
``gustrel_regs``         control, Kp, Ki, start code, code overrides, trim readback,
                         status, error counter
``gustrel_gearbox``      2 x 16 to 32 bits for data and edges; the older half is
                         taken on the falling edge of ``clk100``
``gustrel_prbs7_check``  self-synchronising PRBS7 check that runs its generator free
                         once synchronised; words with fewer than 8 or more than 24
                         ones count as errors; inversion is reported
``gustrel_cdr``          early/late votes on 0011 and 1100 only, PI filter with Kp
                         and Ki as shifts, 6-bit Gray code with wrap-around
``gustrel_seq``          bring-up sequencer with a time-out in every state
=======================  ==========================================================

CDR lock at a frequency offset
------------------------------

The far end may run up to 100 ppm off. A loop that tracks it moves its code by
64 x 32 UI x 100e-6 = 0.205 UI in 64 cycles, which is 3.3 steps of 1/16 UI, so a
plain "code within two steps over 64 cycles" test never declares lock. The lock
test therefore takes the code after subtracting the ramp that the integral term
predicts over the window, and holds that residue within two steps while early and
late votes balance. The training rows are run at +100 ppm and -100 ppm as well as
at 0 ppm, and the logic bench has a case at each offset.

Phase detector during the threshold search
------------------------------------------

While the sequencer scans a data sampler's threshold, the scanned decisions are
wrong by design near the eye's edge. Fed to the phase detector they give false
votes (an under-equalised ``0111`` read as ``0011`` always votes late), which can
pull the running loop off phase. During the search the phase detector therefore
takes the checker's free-running PRBS7 bits in place of the scanned data
decisions, and keeps the real edge samples. The loop keeps running at tracking
gains throughout.

Interpolator code timing
------------------------

``pi_code`` leaves the logic on ``clk100`` as a Gray code, one bit changing per
update. The ``pi`` cell registers the Gray bits first and only then decodes them,
so a decoder's ripple is never captured as a weight.
