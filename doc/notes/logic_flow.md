# Logic timing through the flow

These notes follow the logic (`rtl/`) through `flow/run.sh`, the stock OpenROAD flow
on ihp-sg13g2 with the slow and fast Liberty loaded in every repair. Slack figures
are at the slow corner (1.08 V, 125 C) with the 5% derate of `flow/constraint.sdc`.
"At CTS" is the flow's own figure after the clock tree's timing repair, with
placement-based parasitics; "routed" is `flow/figures.py` on the final design with
its extracted parasitics and one corner loaded.

## The CDR's filter does not fit a 10 ns cycle at the slow corner

The first run (11,331 cells) missed setup by 4.34 ns at CTS and 5.3 ns after global
routing, at 204 endpoints, almost all in `gustrel_cdr`. The worst path ran from the
checker's state through the 32-bit expected word, the decision mux, the
symmetric-transition votes, the two 30-bit vote counts, the Kp shift, the add of the
integral, the clamp compare and the phase add into the Gray register. The lock check
went on from the clamped step through the residue adder and its compare. The
sequencer had 37 endpoints a little short (worst -0.11 ns, the window-width
comparison). Two flow settings were also at fault: the platform reads ABC's target
period from a `set clk_period` or `-period N` line, found neither in our SDC and
handed ABC a period of 0, and repair at CTS kept inserting chains of 30 to 40 single
`buf_1` cells (named `rebuffer*`) on the critical nets, 3 to 4.5 ns a chain. The
chains also appeared with the `buffer` move taken out of `SETUP_REPAIR_SEQUENCE`.
We do not know what inserts them.

| Attempt | Slack at slow | What it did to the lane |
|---|---|---|
| 1. ABC period 5.5 ns, 60% utilisation, the checker's generator a word ahead in a register, and a decision cycle after each lock window | -3.79 ns at CTS (the residue check, whose adder still followed the clamp) | lock windows one cycle longer; not run on the lane |
| 2. As 1, plus a register on the vote counts and a decision cycle after each lock window | routed +0.67 ns, hold at fast +0.09 ns, 0 route violations | one more cycle of loop delay. On the model at slow the long channel trained to code 3 and interpolator 62 (code 5 and 63 before), and `lane_long` at slow gave 0 errors in 165 bits but an eye of 260 mV against 388 mV and `model_agreement` of 20.03% against the limit of 20%. `jtol_hf` at slow fell from 0.167 to 0.062 UIpp. Not kept. |
| 3. As 1, with the filter's clamps decided against limits summed from the registers, the lock balance as two signed sums | -0.86 ns at CTS | none |
| 3b. As 3, with `SWAP_ARITH_OPERATORS` | -0.65 ns at CTS, -1.54 ns after global routing | none |
| 4. As 3, with each clamp decided on the 7-bit vote against a limit shifted down from the registers, and the counts as balanced adder trees | -1.45 ns at CTS, a 38-buffer chain on the worst path | none |
| 4b. As 4, without the `buffer` repair move | -1.51 ns at CTS, chains still inserted | none |

We kept attempt 4, whose registers and behaviour are exactly those of the original
RTL: `tests/test_cdr_equivalence.py` holds every output and filter register equal to
the plain form over 300,000 random cycles, and `signoff sim signoff/lane.toml logic`
gave the same figures as the CI run before it. Attempt 2 is the usual cure, and it
closes timing with margin, but it moves the trained codes, and on the model it took
a met row (`model_agreement` at slow) over its limit. The rest of the path is the
vote count and one adder, and the repair's buffer chains cost more than the
remaining miss. Routed, the kept design gives -2.08 ns of setup slack at slow,
0.37 ns of hold at slow, 2.58 ns of setup and 0.10 ns of hold at fast, and no
routing violation (`bash flow/run.sh build/flow-main`, 14,341 cells).
`setup_slack_slow` stays in `signoff/pending` with that figure.

## Power estimate

`report_power` with activity propagated from the inputs gave 34.4 mW for attempt 2
and 106.6 mW for the kept design. Through the XOR trees of the vote counts the
propagated density adds up the transitions of every input, several per cycle, which
no zero-delay node can make, and the kept design has more such logic after the vote.
`flow/report.tcl` therefore states the toggle rate: 0.5 transitions per cycle on
every net, each demux input bit once a cycle, the register bus and reset still. On
the kept design that gives 20.16 mW, and 11.36 mW and 13.62 mW at rates of 0.1 and
0.2 on every net. Glitches are not counted at any rate.

## Routing

The detailed router needs five iterations on this block (4,208, 1,956, 2,040, 74
and 0 violations in the run of attempt 2), almost all Metal2 shorts and spacing, and
that takes 25 minutes on four threads. The whole flow took 33 minutes and 105 CPU
minutes on four threads and 61 minutes and 112 CPU minutes on two (attempt 2, the
same figures from both), most of it in the router.
