# lane: operating point and CPU time

## No operating point

The first lane deck asked ngspice for an operating point. Gmin stepping failed on
the `pi` cell alone after 106 s, and on the whole lane source stepping failed too
after 264 s (tt, schematic). The flops and latches of `pi` and `demux` have dynamic
nodes and bistable loops, so there is no unique DC solution to find.

Every lane run and every transient search now starts with `uic` from 0 V and ramps
the supplies over 200 ps. The far end sits at its common mode with 0 V differential
from the start, so the AC coupling caps start with no differential charge, which is
their settled state for an idle line. The demux is held in reset until 2 ns, after
the clocks have started.

## CPU time

The plan allowed about one CPU second per bit. The first whole lane on the long
channel (230 bits, 72 ns) took about 43 CPU minutes at tt, about 11 CPU seconds per
bit. `rusage` on short runs showed why. A PSP transistor costs 13 to 19 us per
Newton iteration in ngspice, the lane has about 2,900 of them (1,418 in `pi`, 686
in each demux, 92 in each sampler), and a step takes about 3.3 iterations at an
average of 4.5 ps. The channel ladder adds about as much as 400 transistors.

What was done:

- The edge demux is a copy of the data demux, checked on its own bench
  (`dr2_demux_pair`), so the lane carries only its loads. This removes 686
  transistors.
- The far end starts at 0.6 ns and the run holds 230 bits, the fewest that leave
  at least 127 compared bits after the 6.7 ns channel, the AFE's settling and the
  demux pipeline.
- The equaliser search uses one AC sweep per code with the channel's S21 from the
  model, because an AC sweep of the channel ladder costs about 40 ms a frequency.

What is left: `pi` holds half of the lane's transistors, and most of them (the
decoder and both weight registers) are static while the code is held. A smaller
interpolator, or looser tolerances checked against this run, would be the next
step. Until then one lane run costs about 45 CPU minutes, and CI takes more than
the 30 minutes that it aims at.

## Short channel: sampling phase taken from the linear AFE

On the short channel the lane bench chose equaliser code 3 and interpolator code 62
(lane_short at tt in CI, schematic), and the samplers' decisions agreed with the
sign of the sampler input at their clock edges for only 72% of the bits, although
no sample there was closer to zero than 345 mV. Read against the sampler input 100
ps after each clock edge the decisions agree for 98% of the bits. Two things add up.
The sampling phase comes from the AC response of the AFE at its operating point,
while on the short channel the AFE swings about 1.4 Vppd at its output and is
slower than its small-signal delay. The StrongARM also decides about 100 ps after
its clock crosses mid-rail, and the held code does not allow for that. On the long
channel the same offsets stay inside an eye that is open from 60 ps before to 210
ps after the clock edge, so the long lane has no error.

The fix is to find the phase from a short transient of the termination, the AFE and
its sampler loads through the channel, and to subtract the aperture delay measured
on the sampler's own bench. Until that is done, `prbs_short` stays open.
