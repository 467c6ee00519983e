# review benches: rows, corners and the AFE load

## Rows on the review benches

The review benches used to print their figures with nothing to judge them, so a
misaligned edge demux or an interpolator runt left CI green. Their figures now
have rows in `signoff/lane.toml`, held at tt because that is where CI runs them.
Every bench exits with an error, and prints no figure, when one of its own
measurements could not be made (too few `clk100` edges, a missing edge, a pre-roll
that did not settle).

| Row | Figure | Limit |
|---|---|---|
| `dr1_errors_40mv` | `dr1_demux_samplers.errors_40mv` | at most 0 bits |
| `dr1_bits_40mv` | `dr1_demux_samplers.bits_40mv` | at least 137 bits |
| `dr1_errors_full` | `dr1_demux_samplers.errors_full` | at most 0 bits |
| `dr1_bits_full` | `dr1_demux_samplers.bits_full` | at least 137 bits |
| `dr2_misaligned` | `dr2_demux_pair.misaligned` | at most 0 releases |
| `dr2_releases` | `dr2_demux_pair.releases` | at least 8 releases |
| `dr34_spacing` | `dr34_pi_phases.spacing_err_ps` | at most 15 ps |
| `dr5_runts` | `dr5_pi_steps.runts` | at most 0 intervals |

The 137 bits are the nine words that `dr1_demux_samplers` reads after its two
discarded words, less the seven that seed the PRBS7 check. The 15 ps of
`dr34_spacing` is the static sampling error of the timing budget, so the phase
spacing alone must stay inside it.

## Runts in dr5_pi_steps

The old check counted a pulse shorter than 250 ps as a runt. A one-cycle hop of
137 ps (0.44 UI, the decoder ripple of S4) leaves both pulses longer than that,
so it passed. The bench now reads every rising edge of `ph0` to `ph7` and `dk0` to
`dk7` over both sweeps and holds every rising-to-rising interval within the
largest code step of 1250 ps.

We measure that step on the same run. The phase of each rising edge is taken
modulo 1250 ps against the bench's quadrature clocks, and the widest gap between
neighbouring phases, over both sweeps, is the largest single-code step of that
output. Every code is held for 1289 ps, longer than one period, so each code
leaves at least one edge in each sweep. A hop adds a phase point between the
others and can only split a gap, never widen it, so a faulty step cannot raise
its own limit. Phases within 3 ps of each other count as one point, and the limit
carries those 3 ps as well. If one code's edges were lost in both sweeps, the gap
would cover two steps, which still leaves a 137 ps hop far outside.

The bench also checks that it has settled before the sweep. Code 0 is held until
10 ns, and every `ph0` period from 4 ns on must be within 1 ps of 1250 ps.

At tt (`signoff sim signoff/lane.toml dr5_pi_steps --corner tt`, schematic) the
pre-roll settled, the widest gap over the 16 outputs was 44.9 ps (28.8 ps on
`ph0`), so no output's limit is wider than 47.9 ps. A hop of 137 ps moves the
interval before it by 137 ps less at most one step, at least 92 ps, and is caught.
The same run found real hops in the interpolator, described below.

A scratch deck with ideal sources stepping 19.53 ps a period gave a largest step
of 19.61 ps and no runt. With a 137 ps hop planted on one output for one cycle it
gave the same largest step and 3 intervals outside the limit, the worst 134 ps
beyond it.

## One-cycle phase hop at every quadrant switch

The first run of the new check failed at tt: 154 intervals outside the limit, the
worst 78 ps beyond it, while the narrowest pulse was still 470 ps. Every output
moves the wrong way for one cycle each time the code crosses a quadrant. On the
way up `ph0` gives intervals of +82 ps and then -28.6 ps at 19.9, 41.5, 61.8 and
82.1 ns, against about +25 ps for the steps around them. A negative interval in a
rising sweep means the phase ran ahead of the next code and came back. On the way
down the worst pair is -110 ps and +61.6 ps at 104.7 ns. The size is the same at
every crossing, whatever the code's arrival time within the register clock, so we
suspect the quadrant select and the new weights taking effect on different
cycles rather than a race with the code's arrival. `ph2`, `ph6`, `dk2` and `dk6`
stay within their limits.

This is a hop of about 0.1 to 0.2 UI for one cycle whenever the CDR turns through
a quadrant, which the old 250 ps threshold could not see. We have not mended the
`pi` yet, so `dr5_runts` fails at tt and CI fails with it until the quadrant
switch is fixed.

## Review benches at slow and fast

`make review-corners` runs the four review benches at slow and fast from the
same list as `make review`, two runs at a time. The first run is below (schematic),
beside the tt results. CPU seconds are per run on one core; the tt runs of
`dr2_demux_pair` and `dr34_pi_phases` were not repeated here, and their figures
are those of the last CI run.

| Bench | tt | slow | fast |
|---|---|---|---|
| `dr1_demux_samplers` | 0 errors in 137 bits at each swing, 0.61 mW (709 s) | 0 errors in 137 bits at each swing, 0.54 mW (about 570 s) | 0 errors in 137 bits at each swing, 0.69 mW (about 580 s) |
| `dr2_demux_pair` | 0 of 8 releases misaligned (CI) | 0 of 8 (about 1060 s) | 0 of 8 (about 1200 s) |
| `dr34_pi_phases` | spacing error 5.98 ps (CI) | spacing error 181.6 ps, dk skew 5.96 ps, duty error 12.5 %, step 18.7 ps, INL 27.6 ps, 2.22 mW (about 600 s) | spacing error 34.1 ps, dk skew 8.99 ps, duty error 14.3 %, step 19.0 ps, INL 25.9 ps, 3.53 mW (593 s) |
| `dr5_pi_steps` | 154 runts, widest gap 44.9 ps, narrowest pulse 470 ps (2005 s) | not run | not run |

`dr34_pi_phases` misses the 15 ps of `dr34_spacing` at both corners. At slow the
phases are within 14 ps of their spacing at codes 0 and 5, but at higher codes
single gaps move far off: 191 ps from ph5 to ph6 at code 16, 188 ps from ph3 to ph4
at code 37, and 80 ps then 338 ps from ph2 to ph3 to ph4 at code 53. We have not yet found whether the interpolator really
places those phases wrongly at the corners or the bench picks the wrong edge, for
example a pulse that is not settled in the 3 ns after a code change. Both must be
looked at before the review rows can be held at slow and fast.

`dr5_pi_steps` costs about 33 CPU minutes a corner, so its slow and fast runs did
not fit beside the others this time. Its tt failure is the quadrant hop above.

## Review benches on the rebuilt interpolator

`dr34_pi_phases` no longer reads a fixed window after a code change. Each code is
held 12 periods (code 0 runs through the start-up to 17.35 ns), and for every phase
the window is the edge that completes two periods within 1 ps of 1250 ps after that
phase's last period outside 1 ps. A phase that does not settle before the next code
change, or never moves after one, fails the run. At slow the slowest code change
needed 10.9 periods (code 37) and the start-up settled at 14.35 ns, which set the
hold and the first change. The rule judges periods, not phases: on ideal waveforms a
phase that still crept towards its place by 0.8 of its error a period read 3 ps off.
Its row `dr34_spacing` now holds at tt, slow and fast.

`dr5_pi_steps` prints every interval outside its limit as a line of its own
(`outside: ph3 rise at 41.230 ns, interval 1302.1 ps, limit 1250 +- 32.8 ps`), and its
sweep starts 8 ns later, which a version of the cell with current-set ramps needed to
settle; the present cell would not need it. `dr5_pi_carries` steps only the risky transitions of the
same cell, with the same loads, the same settle check and the same interval rule. It
holds code 15, then walks up one code every 1.2891 ns over the wrap to code 0,
crossing each of 15-16, 19-20, 23-24, 27-28, 31-32, 35-36, 39-40, 43-44, 47-48 and
63-0 up, down and up again, and holds code 0 to the end. The walk covers 49 codes
because the limit needs the settled phases of neighbouring codes on both sides of
every crossing, and the four boundaries span 48 codes, so it costs about two thirds
of the full sweep. Checked on ideal waveforms with a known worst step of 25.37 ps, it
read 25.4 ps and no runts, and caught hops planted in the middle of the walk, beyond
either end and at every risky crossing in either direction; a hop of less than a
step plus 3 ps that takes the only edge of a code passed once is not caught. At slow
the outputs still moved by more than the merge width 10 ns after the last change, so
the run closes 15 ns after it.

`pi_carry` holds one mixer in quadrant 0 with the loads it has in `pi` and steps its
weights through codes 3, 4, 7, 8, 11 and 12, each switched where the falling A line
crosses the rising B line, and reads the output's falling edge, the one that raises a
ph. Run in the reverse order it gave exactly the negative steps, and a run whose
crossing cannot be measured exits 1.

| Bench (schematic, rebuilt cell with output-timed register clocks) | tt | slow | fast |
|---|---|---|---|
| `dr34_pi_phases` | spacing 3.68 ps, step 19.02 ps, INL 23.2 ps, 2.68 mW, settled within 8 periods | spacing 17.65 ps, step 19.17 ps, INL 16.9 ps, 2.17 mW, 11 periods | spacing 37.01 ps, step 18.97 ps, INL 25.6 ps, 3.39 mW, 7 periods |
| `dr5_pi_steps` | 79 runts, widest gap 45.4 ps, narrowest pulse 433 ps | | |
| `dr5_pi_carries` | | 80 runts, widest gap 46.9 ps, narrowest pulse 128 ps | 18 runts, widest gap 42.7 ps |
| `pi_carry` | steps 13.8, 28.2 and 24.5 ps; smallest of 20 mismatch samples 12.5 ps | | |

The runts at tt sat at the 7-8 carries: up at 32.5 and 73.1 ns, where the B line's
weight goes from 7 to 8, and down at 115.8 and 157.7 ns in the odd quadrants, where it
does the same. There every weight bit changes and up to 15 units move between the
lines at once, while the slow lines are never both settled: each line ramps for about
400 ps and the two lines of a mixer are 312 ps apart. The old cell moved one unit per
step and so disturbed its mixers by a sixteenth of this. A scratch run of `pi` at tt
stepping 6, 7, 8, 9 and back every 8 periods, as the loop does at most, showed it
without the fast stepping: ph0 overshot by at most 10 ps, but at the 7-8 carry ph1,
ph2 and ph3 first stepped 25 to 43 ps the wrong way and then 49 to 71 ps forward, a
hop of one period. Taking both register clocks a quarter period earlier or later moved
the hop to the other pair of mixers (ph4 to ph7, or ph0), and driving each weight bit
in proportion to its units made it larger (up to 199 ps).

A scan with ideal register clocks (`doc/notes/pi.md`) showed that a weight change is
clean only while both of a mixer's lines stand on the same side of mid-rail, a window
that follows the input clocks, while the output-timed clocks moved by 253 to 335 ps
over corners. The register clocks now come from the input pins, muxed by the
quadrant's parity, and the blenders went to 4:1 with a heavier output load:

| Bench (schematic, commit 3fe437b) | tt | slow | fast |
|---|---|---|---|
| `dr34_pi_phases` | spacing 10.26 ps, step 19.03 ps, INL 22.8 ps, 2.72 mW | spacing 11.02 ps, step 19.18 ps, INL 15.7 ps, 2.19 mW | spacing 8.52 ps, step 18.97 ps, INL 25.3 ps, 3.42 mW |
| `dr5_pi_steps` | 166 runts, the worst 8.4 ps beyond the limit, widest gap 31.3 ps, narrowest pulse 514 ps | | |
| `dr5_pi_carries` | | 74 runts, the worst 16.1 ps beyond, widest gap 31.7 ps, narrowest pulse 497 ps | 4 runts, the worst 0.5 ps beyond, widest gap 40.8 ps |
| `pi_carry` | smallest of 20 mismatch samples 12.5 ps | | |

No output hops at a carry any more; the worst interval at tt fell from 91.8 to 8.4 ps
beyond the limit. Of the 166 intervals at tt, 148 are ph1, ph5, dk1 and dk5 at
mid-quadrant, +25 to +30 and -25 to -33 ps against limits of 24.4 to 25.0 ps. The bench
takes an output's limit as the widest gap between the phases it visited, and for these
outputs that gap lies below the settled step at mid-quadrant, 28.7 ps for ph1 in a
scratch run stepping every 4 periods. A copy of the bench at tt that also wrote ph0 to
ph5 (`build/dbg5`, not committed) shows why: the up and down sweeps leave ph1 at phases
a median 5.6 ps apart (ph0 0.9 ps), because ph1 blends I' and Q', which take each code
three quarters of a period apart, so with a step every 1.03 periods the edge that a
sweep reads mixes two codes differently in each direction. ph1 then visits 120
distinct phases against ph0's 80, and the widest gap of their union falls to 22 ps
where each direction alone has 33 to 37 ps. At slow the I' and Q' outputs overshoot a step down by
about 12 ps even at the best clock phase of the scan, where I'b and Q'b do not.
Both rows stay open (`dr5_runts`, `dr5_carries_runts`). In the lane the code is held,
so no lane run meets a carry.

## AFE load

`afe_ac` loaded the AFE with an estimated 40 fF a side for the eight samplers,
while the samplers present 88 to 97 fF. It now carries the eight real samplers
(clocks held low, trims at 0, the lane's next-stage loads on q and qb) and the
30 fF route a side that `rx_lane` uses. Boost at 1.6 GHz at slow
(`signoff sim signoff/lane.toml afe_ac --corner slow`, schematic):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Boost (dB) | -1.36 | 0.75 | 3.76 | 5.88 | 6.97 | 9.07 | 11.74 | 13.85 |

Both rows still hold: `boost_min` is -1.36 dB (at most 2) and `boost_max` is
13.85 dB (at least 11). With the 40 fF estimate the same corner gave -1.01 dB and
14.22 dB. The code-0 bandwidth is 2.35 GHz and the AFE draws 3.56 mW.

## Block fault

`tests/faults/afe_boost_gate_swap.patch` swaps the gates of the boost
transmission gate in `afe_stage`, so every stage boosts when its code bit is low.
It is aimed at `boost_max`, because `afe_ac` is an AC run of about 15 CPU seconds.
With the patch, `boost_max` reads -1.36 dB at slow and fails
(`signoff run signoff/lane.toml --only faults`, which planted it in a copy). The
clean design gives 13.85 dB.
