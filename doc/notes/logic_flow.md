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
`setup_slack_slow` stood in `signoff/pending` with that figure until the change below.

## Power from the logic's own activity

`report_power` with activity propagated from the inputs gave 34.4 mW for attempt 2
and 106.6 mW for the design of ded627d, because through the XOR trees of the vote
counts the propagated density adds up the transitions of every input. A stated rate
of 0.5 transitions per cycle on every net gave 20.16 mW. Neither is the logic's own
activity, so the flow bench now takes it from a simulation.

`flow/activity.py` runs the routed netlist (`6_final.v`) in Icarus on the kit's
cell models, zero delay, through the same cocotb runner and bit-level front end as
the logic bench's `train_long` case: the recorded tt characterisation, long
channel, seed 1, from reset through training to lock and on for 1,000 locked
cycles (32,000 bits of PRBS7), 4,569 cycles in all. The netlist trains exactly as
the RTL does (lock at 35.7 us, code 4, no error after lock). It dumps every cell's
ports, because OpenSTA's `read_vcd` annotates pins. Two first tries failed. cocotb's
Icarus runner passes vvp `-none`, which turns every `$dumpvars` off unless the
runner writes FST itself, and `read_vcd` reads only VCD, so
`gustrel.training.vcd_runner` swaps that flag for `-vcd` and fails if the runner
stops passing it. A dump of the netlist's nets alone (depth 1) then annotated only
the 204 pins of the top-level ports, because the reader matches pins, not nets.
`flow/report.tcl` reads that
VCD at the typical Liberty corner with the extracted parasitics and the clock tree
propagated, and fails unless it annotated at least 99% of the pins; the only pins
left are the antenna diodes', which the written netlist leaves out. The figure is
the mean over the whole run, training included, and glitches are not counted.
On variant h it gives 12.74 mW. On variant b (12.78 mW) the flops took 6.02 mW,
the clock tree 5.00 mW and the combinational cells 1.76 mW. The netlist that
`make rtl-synth` maps for its quick estimate, without wires or clock tree, gave
6.97 mW from the same stimulus.

## Routing

The detailed router needs five iterations on this block (4,208, 1,956, 2,040, 74
and 0 violations in the run of attempt 2), almost all Metal2 shorts and spacing, and
that takes 25 minutes on four threads. The whole flow took 33 minutes and 105 CPU
minutes on four threads and 61 minutes and 112 CPU minutes on two (attempt 2, the
same figures from both), most of it in the router.

## Timing closed in the RTL

Attempt 2 above was the right cure. The loop now carries the vote's register
(`doc/notes/logic.md`), with tracking Kp at a shift of 5 and the model's loop
latency held to the RTL's four cycles, and three sequencer paths and the error
counter are registered as well. The quick estimate of `make rtl-synth` then has
every register path at 0 ns or better before sizing and wires, and at global
routing the flow's own repair reports +0.11 to +0.25 ns with its 0.1 ns margin.
The repair's chains of `buf_1` no longer appear. Routed, with one corner loaded at
a time (`flow/figures.py`):

| Figure | Before (ded627d) | Now (765bbbf RTL, variant h below) |
|---|---|---|
| Setup slack, slow Liberty | -2.08 ns | +0.90 ns |
| Hold slack, slow Liberty | 0.37 ns | 0.37 ns |
| Setup slack, fast Liberty | 2.58 ns | 2.61 ns |
| Hold slack, fast Liberty | 0.10 ns | 0.09 ns |
| Cells without fill | 14,341 | 13,316 |
| Detailed routing violations | 0 | 0 |

## Routing that converges

With a uniform layer adjustment of 0.3 the global router left Metal2 at 46% and
Metal3 at 38% of their capacity but Metal4 at 8% and Metal5 at 3%, and the detailed
router started from 5,730 violations, almost all Metal2 spacing and shorts. Each
variant below ran the whole flow on the same RTL (765bbbf) with two threads, in
`build/runs/flow-X`, changing only what the table gives. The CPU is the flow's own
steps from their logs. Variants a to d ran beside four transistor lanes, and e, h
and i on a quieter machine, so their CPU is lower for that reason as well.

| Variant | Layer adjustment M2 / M3 / M4 / M5 | Other | Violations after each pass | Flow CPU |
|---|---|---|---|---|
| a | 0.3 all | | 5,730, 2,927, (stopped) | |
| b | 0.55 / 0.45 / 0.10 / 0.10 | | 3,534, 1,358, 1,134, 29, 0, then an antenna diode and 6, 0 | 59.9 min |
| c | as b | utilisation 45%, density 0.60 | 3,462 after the first pass (stopped) | |
| d | as b | utilisation 50%, density 0.65 | 3,620 after the first pass (stopped) | |
| e | 0.70 / 0.50 / 0.05 / 0.05 | | 2,802, 774, 705, 22, 0 | 41.8 min |
| h | 0.80 / 0.60 / 0.05 / 0.05 | | 2,372, 458, 407, 1, 0 | 36.6 min |
| i | 0.90 / 0.75 / 0.05 / 0.05 | | 2,283, 376, 311, 5, 0 | about 37 min |

We kept h (`flow/fastroute.tcl`). It routes in five passes with no antenna repair
after routing, where b's single late diode cost a second pin access and two more
passes (7.5 CPU minutes). Lower density did not change the first pass, and pushing
Metal2 harder than h did not remove a pass. Every variant's first pass leaves 650
to 1,200 Metal2 spacing violations beside the cells' pins, so the aim of three
passes is not met. In h the detailed router costs 24.1 of the flow's 36.6 CPU
minutes: 3.9 of pin access, then about 6 for each of the first three passes. The
global router's step repeats the same pin access (3.9 more). Placement, the clock
tree and the reports take the rest. A uniform grid of the platform's own tracks
gives the router 1,572 pin patterns against 83 on ours, and its pin access ran
longer than ours before we stopped it, so the tracks stay.

In the clean-clone CI run on 6464a08 the `flow` bench gave the same figures as
variant h, and its flow cost 41.5 CPU minutes by `flow/run.sh`'s own count, beside
the other benches. With the gate-level run (63 s) and the reports the bench costs
about 43 CPU minutes, against about 110 before and against an aim of 20. It stands
on `signoff/pending` as `flow_cpu`. In the run on f831512, with the same
configuration and the recorded tt characterisation made again, the flow cost 46.2
CPU minutes and the gate-level run 89 s (4,825 cycles), with the same slack and
passes and 12.69 mW.
