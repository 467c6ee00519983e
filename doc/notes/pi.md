# pi design notes

The interpolator was rebuilt around binary-weighted slices, a two-stage weight pipeline
and quadrant selects with their own load, and then given register clocks taken from the
input pins and a blender ratio that holds over corners. It went from 1,432 to 802
devices. The sections below first describe that cell and what failed while building it,
then keep the notes on the earlier cell that led to it. Figures come from schematic runs.

## The present cell

Each mixer has five slices of 8, 4, 2, 1 and 1 units. The weight on the B line is
`8 t3 + 4 t2 + 2 t1 + t0 + te`. In an odd quadrant the low four bits of a reflected
Gray code count down, which is exactly the falling side of the weight, so the decoder
is the XOR chain `t3 = g3`, `t2 = t3 ^ g2`, `t1 = t2 ^ g1`, `t0 = t1 ^ g0`, and the extra
unit is `te = g5 ^ g4`, on B in odd quadrants. Q' runs 16 codes ahead of I', which is the
complement of every weight bit and swapped selects. Two NOR5 gates flag a zero weight on
either line (`z1`: every slice on B, `z0`: every slice on A).

| Register | Clock | Holds |
|---|---|---|
| Gray, XG0..XG5 | `ckq` | the pins |
| Q' weights, XQ0..XQ3, XQe | `ckq`, a period later | the decoder's t bits |
| zero flags and quadrant bits, XQz1, XQz0, XQg4, XQg5 | `ckq` | z1, z0, g4 and g5 of the same code |
| parity a period later, XP | `ckq` | the Q' register's te |
| Q' selects, XS4, XS5 | falling `ckq` | see below |
| I' weights, XI0..XI3, XIe | `cki`, three quarters of a period after `ckq` | the Q' weights |
| I' selects, XC4, XC5 | falling `cki` | the Q' selects |

### Register clocks

A weight change moves a mixer's output the wrong way for a period unless both of the
mixer's lines stand on the same side of mid-rail while its slices switch. The lines
ramp for about 400 ps and sit a quarter period apart, so that window is about a quarter
period long, it repeats every half period, and it follows the input clocks. The earlier
register clocks came from the interpolator's own outputs, which move a quarter period
across a quadrant and, in a scratch run of the step from code 7 to 8, sat 335 ps later
at slow and 253 ps earlier at fast than at tt, while the lines moved 100 ps. No delay
from an output meets the window at every code and corner.

The registers now load from the input pins. The Q' group (Gray register, Q' weights,
Q' selects) takes the Q pin while the code's quadrant is even and the Ib pin while it
is odd; the I' group takes the I pin or the Q pin, a quarter period earlier, which is
three quarters of a period after the Q' group. The source follows the quadrant's parity
because the window moves a quarter period from one quadrant to the next. The parity is
the Q' register's te bit, p, and the same bit a period later, p'. The Q' clock takes its
odd source while p or p' is set and the I' clock only while both are, so during a
change the I' clock never comes a whole period after the Q' clock, where the I' register
would load while the Q' register changes. Each source select is a C2MOS latch that opens
only while both pins its muxes choose between are low, so a change of source leaves no
runt. `ck` and `ckb` each have their own mux and one inverter, and one inverter on each
pin keeps the muxes off the clock receivers.

The Q' selects load half a period after the Q' weights. While the Q' register holds a
zero weight on a select's line, it takes the next code's quadrant bit from the Gray
register, otherwise the quadrant bit of the code the weights hold. So a select changes
only while its line carries no weight, after the weight reaches zero and half a period
before it leaves zero. The I' selects copy them half a period after the I' weights,
inside the I' register's own zero weight. A wrong select after power-up is corrected
within three periods. Every flop now clocks from the first pin edge, so the keepers
that the output-timed registers needed (see below) are gone.

### Scan of the window

With the Gray, Q' and select registers on an ideal clock at a phase Y after the I pin's
edge and the I' registers 939 ps later (`build/scratch/scan2.py`, flops without
keepers, code 7 held, then 8, then 7), every phase took each step once and in the right
direction for Y from 320 to 560 ps at tt, 440 to about 520 ps at slow and 240 to 520 ps
at fast. The cell's own `ckq` crosses mid-rail at 455, 510 and 420 ps there. At slow
the I' and Q' outputs (ph0, ph2) still overshoot the step down from 8 to 7 by 12 ps at
the best Y, and their complementary outputs do not; that remainder is what
`dr5_carries_runts` still counts at slow.

### Blenders

The mixers, their line drivers and output stages and the taps' old load are as before;
each mixer output carries one inverter's gate beside its four blender inputs. The
blenders' pmos ratio went from 5:1 to 4:1 and the output load from 0.4/0.8 um to
0.6/1.2 um together: more load slows the output ramps and moves the odd phases later,
much more at fast than at slow, and a stronger pmos moves them earlier at every corner.
Error of ph1 at code 5 in scratch holds (`build/scratch/hold.py`, 40 fF on every ph,
44 fF on every dk, the even phases' mean as reference), ps:

| Output load (nmos/pmos um), ratio | tt | slow | fast |
|---|---|---|---|
| 0.4/0.8, 5:1 (earlier cell) | -2.6 | -14.5 | -33.9 |
| none, 5:1 | | -11.0 | -54.2 |
| 0.4/0.8, 4:1 | 13.3 | -7.9 | -10.3 |
| 0.6/1.2, 4.4:1 | 4.2 | -12.9 | -16.3 |
| 0.6/1.2, 4:1 (present) | 9.4 | -10.9 | -7.1 |
| 0.6/1.2, 3.7:1 | 15.3 | -8.4 | 4.3 |
| 0.8/1.6, 4:1 | 5.5 | -13.2 | -4.5 |
| 1.2/2.4, 4:1 | -1.8 | -16.2 | -0.9 |

The present pair gives -9.8, 5.4, -10.9 and -6.9 ps at slow_cold, fast_hot, slow_bcs
and fast_wcs in the same hold (against -18.9, -3.3, -14.5 and -33.5 with the earlier
pair).

| Part | Devices |
|---|---|
| clock receivers | 24 |
| 25 flops | 300 |
| decoder, select muxes, hold inverters | 66 |
| register clocks: pin inverters, four muxes, buffers, two latches, their enables and select gates | 68 |
| four mixers | 240 |
| four output loads | 8 |
| eight blenders | 96 |
| whole cell (`pi`) | 802, of 1,432 before |

In the clean-clone CI run on a85eafe the transistor part of each lane run cost 652 to
745 CPU s (11 to 12.5 minutes), against 588 to 685 s with the 778-device cell and 22 to
25 minutes with the 1,432-device one (`doc/notes/lane.md`).

## Failures while rebuilding

**t3 not driven.** The first decoder left its `t3` port unconnected, since `t3` is
just `g3`. The interpolator characterisation stopped on it (no value for `dt3`). An
inverter from `g3b` now drives it, which also gives the Q' flop a gate of hold margin.

**Start-up deadlock.** The register clocks come from the interpolators' own outputs.
In one start-up the I' select flop came up with its slave node at mid-rail, its
outputs at 0.6 V, so the I line mux passed half of I and half of Ib and the I'
mixer never toggled. Its register clock never started, so nothing ever reloaded
the select. Each flop's slave node then got a weak keeper, which resolves a mid-rail
level on its own. Since the register clocks come from the input pins, every flop clocks
from the first edge, and the keepers went.

**Keeper too strong.** With a keeper of 0.15/0.5 um the slave stack of the Q'
weight flop with the largest output driver could not flip it at tt (the slave reached
0.65 V and was pulled back), so that bit loaded about three periods late. The keeper
became 0.15/2 um, until the keepers went with the output-timed clocks.

**Wide slices.** The first binary slices were single devices of 8, 4 and 2 times
the unit width. At tt the 7 to 8 step came out 47 ps against 20 to 30 ps elsewhere.
Built of unit devices in parallel (`m`), the same slices give 28 ps there, and
`dr5_pi_steps` went from 94 to 79 intervals outside its limit.

**Binary carries.** At a carry every weight bit changes, and at 7 to 8 up to 15 units
move between the lines at once. The lines ramp for about 400 ps and are 312 ps apart,
so the mix node takes a switch unless both lines stand on the same side of mid-rail
then. With the registers clocked from the outputs, stepped every 8 periods at tt, ph1 to
ph3 hopped 25 to 43 ps the wrong way and back at that carry, and `dr5_pi_steps` counted
79 intervals outside its limit. The attempts, in order:

| Attempt | Result |
|---|---|
| weight flops' drivers scaled to the units of their bit | hop up to 199 ps, reverted |
| both register clocks a quarter period earlier or later | the hop moved to the other pair of mixers |
| every weight flop alike, with an inverter pair sized to its bit's slices, so the bits switch within 100 ps of each other against 190 ps (scratch, tt) | ph2 moved 137 ps the wrong way at 7 to 8, against 43 before: switching every bit at once in the wrong window is worse than a skewed switch |
| Q' weights on the Q' output's clock and I' weights on the I' output's, each a quarter period after its own edge (scratch) | clean at tt for ph0 and ph2, while ph4 and ph6 still moved 44 and 20 ps the wrong way, at the window's edge; the output clocks move 335 ps at slow and 253 ps at fast against the lines' 100, so no fixed delay holds |
| register clocks from the input pins, muxed by the quadrant's parity (present) | every step of the 7 to 8 scratch run goes the right way at tt, slow, fast, slow_cold and fast_hot; figures of the benches below |
| lines delayed by a weaker or longer pre-driver, to move the window later instead | at l = 0.3 um the falling line edge moved 157 ps and the rising 16 ps; at half width the mixers stopped at slow, and at l = 0.45 um at tt and slow |
| the slices' stacks turned over, line-gated devices at the mix node (scratch) | the mixers stopped settling at slow |

The first clock muxes took the clock receivers' first-stage nodes straight into the
transmission gates. The receiver's load then changed with the mux state, and the even
phases of a hold moved by up to 12.7 ps at tt (2.3 ps before). One inverter on each pin
now feeds the muxes, and the even phases sit within 0.2 ps of each other again. The
latch enables' NOR gates still load the pins unequally (two inputs on ckqp, one on
ckip and ckin, none on ckqn); behind the pins' 50 ohm sources the holds above include
that load.

**Current-set blender ramps.** The plan was to set the blenders' input ramps by a
current from `bias`, so the odd phases keep 45 degrees when the ramps change speed over
corners. Four variants were tried in a scratch testbench of `pi` with 40 fF on every
ph and 44 fF on every dk (spacing error at code 0 unless a code is named, worst of the
eight phases):

| Variant | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| output stage starved from a supply-over-rppd reference in `bias` (40 uA at tt, 30.5 at slow, 51.7 at fast), line drivers as before | 6.1 | 57.6 (the mixer output tops out at 1.01 V) | 3.9 | 39.9 | 7.2 |
| the same with twice the output current and shorter line drivers | 6.3 at code 0, 15.4 at codes 5 and 37 | 30.4 | 10.5 | 29.7 | |
| the same with ideal currents a beta multiplier would give (46.4 uA at slow, 38.4 at fast) | 6.0 | 20.1 | 4.5 | 33.1 | |
| output stage starved with 12 um sources (163 uA at slow) | 13.7 at code 5 | 51 at code 5, 90 at code 8 (outputs do not settle) | 20.5 at code 5 | | |
| inverter output through 10 or 15 kohm of rppd (RC-set ramps) | 31.6 to 45.9 | 15.2 to 31.4 | 37.4 to 54.0 | 9.7 to 20.5 | |
| capacitive averaging blender (two 10 fF MIM caps, self-biased buffer) | 55.0 | no toggling | 63.9 | 108 | |
| earlier cell: inverter output stage and 5:1 blender | 3.9 | 20.2 | 36.3 | 20.2 | 4.6 |

The current-starved stage does what it should at tt and fast, but at slow the starved
pmos source runs out of headroom before the mixer output reaches the rail, and at codes
where the mixer mixes the outputs stop settling. The supply-over-rppd reference also
falls by 23% at slow, the opposite of what slow needs. A beta multiplier moves the right
way (+16% at slow) but the one in `bias` takes about 100 ns to start from cold, which
every lane run and short bench would then have to wait for. The inverter output stage
stays; the blender ratio and the output load were instead chosen together (Blenders,
above), which holds the odd phases within 11 ps at every corner run.

## The earlier cell

These are the things that did not work on the way to the earlier interpolator, with what we changed. Figures come from schematic runs at tt in scratch testbenches built around the same cells.

### Operating point

The operating point does not converge, because the flops have dynamic nodes and the clock receivers and the old output splitter had cross-coupled pairs. The pi benches therefore start the transient with `uic` and ramp the supply over 200 ps, and the first measurement window opens after the registers have been loaded.

### Mixer linearity

The first mixer had long-channel slices and a large capacitor on the shared node, driven by fast line edges. The slices fought while the two lines disagreed, so the node sat near mid-rail and the crossing followed the later input. Steps ran from 33 ps down to 8 ps per code across a quadrant. We moved the slowing to the inputs. Each line is now charged by long devices at a nearly constant current, so both inputs are still ramping when the shared node crosses, and the slices are short-channel. The remaining bow is about 15 ps at mid-weight.

### Lines that never reached the rails

With a weak driver and a large capacitor the lines became triangles, and their mid-level then depended on the pmos to nmos balance of the driver. A small change of the driver ratio moved the line high time from 656 ps to 454 ps. The line and output drivers are sized so that the ramp reaches the rail well within the 625 ps half period, which pins the crossing to the ramp itself.

### Rising and falling edges of one mixer

A single mixer with a complementary splitter gives I' and I'b from opposite transitions of its shared node. Those transitions had different delays, so ph4 was not 180 degrees from ph0. Every output now has its own mixer (I', I'b, Q', Q'b), and every rising edge of ph0 to ph7 comes from the same kind of transition. The falling edges still differ, which shows up as duty error only.

### Blending two phases 312 ps apart

The blenders mix I' and Q', which are 90 degrees apart, not 45. With sharp inputs the odd phases landed only 57 ps before the next even phase. With the slow mixer outputs and equal pmos and nmos the odd phases were still about 36 ps late. A pmos five times the nmos in both blender inverters centres the rising crossing, and the even blenders carry the same sizes. The first buffer after the blend node is skewed the same way to bring the duty back towards 50%.

### Decoder timing

The Gray register first ran on the Q'b phase, a half period before the I' weight register. The decoder needed about 500 ps, and a bit that settled late was taken one cycle after the others. The Gray register now shares the clock of the Q' weight register, which gives the decoder three quarters of a period before the I' weights load, and the XOR chain inverters are larger.

### One-cycle hop at every v = 7/8 change

The review bench `dr5_pi_steps` found every output moving the wrong way for one cycle at 19.9, 41.5, 61.8 and 82.1 ns on the way up and at 104.7 ns on the way down (154 intervals outside the limit, the worst 78 ps beyond it). These are not the quadrant switches. Each comes just after a change of g3, that is between codes 7 and 8, 23 and 24, 39 and 40, or 55 and 56, where the low four bits go between 0111 and 1000.

A scratch testbench of the `pi` alone showed the same hop: +108 ps then -85 ps on `ph0` for the step from 7 to 8, and -87 ps then +63 ps on the way back, with `ph2` and `ph6` clean. It had 40 fF on every ph and 60 fF on every dk, held code 7 until 6.3 ns, then 8, then 7 again at 10.1 ns (schematic, tt, about 120 CPU seconds). The Gray register and the Q' weights load on `qck`, and the I' weights load the decoder's output on `ick` three quarters of a period later. At 7 to 8 the decoder rippled through g3, v2, v1 and v0 in turn, and the last thermometer bit settled 1.04 ns after `qck` while `ick` came 0.92 ns after it. So the I' register took weight 11 for one cycle (weight 4 on the way back). The Q' register has a whole period and was always in time.

We shortened the decoder path.

| Change | Effect at tt |
|---|---|
| The XORs form a tree two levels deep (v2 and x10 = g1 xor g0 first, then v1 and v0), each level making both polarities. | saves an XOR level and the v2b and v1b inverters |
| The Gray flops have larger output drivers (q 1 um, qb 0.5 um nmos), through new size parameters of `pi_dff`. | g3 settles 223 ps after `qck`, against 318 ps with the old drivers and the tree's load |
| v2 and the four partial-term inverters are larger. | the v2, `low_any` and `high_any` fan-outs settle sooner |

In the same scratch testbench the thermometer now settles 590 ps after `qck`, 330 ps before `ick`, and the steps are +29.4 ps and -30.7 ps on `ph0` with no hop. Every output moves once in the right direction, except `ph7`, which blends Q'b with the next I' edge and so takes each step in two halves on consecutive cycles (13.7 ps and 14.9 ps). The quadrant crossing from 15 to 16 was already clean at tt going up. Going down from 16 to 15, `ph0`, `ph1` and `ph2` first move about 9 ps the wrong way and then 23 ps back, in the old cell and the new one alike. That is well inside the limit of `dr5_pi_steps`, but it is not mended. We think the A-side select flips the line at the same load as its first unit turns on, so the first edge of the newly selected line arrives late.

The margin is not enough at slow. At ss, 1.14 V and 125 C the same testbench (step at 12.3 ns, settled before it, about 150 CPU seconds) has the thermometer settle only about 50 ps before `ick`, and the I' register took weight 9 for one cycle. `ph0` moved +59.6 ps then -33.5 ps and `ph4` +72.4 ps then -46.8 ps, where the old cell gave +83.2 ps then -36.3 ps on `ph0` and also hopped on the Q' side (`ph6` +98.7 ps then -74.4 ps). So the hop at slow is smaller and confined to I' and I'b, but it is still there. `dr5_pi_steps` has not been run at slow or fast.

We also tried letting the I' register copy the Q' register instead of the decoder, which gives the decoder a whole period, and the weights then changed cleanly at slow. But I' then takes a new code a period after Q', which adds a period of latency and splits the step of `ph1`, `ph3` and `ph5` over two cycles. `dr34_pi_phases` reads its phases 3.4 ns after each code change and saw 161 ps of spacing error, so we went back. A fix for slow needs either a decoder that settles in well under 600 ps at slow or a register arrangement that gives it a whole period without the extra latency.

The review benches at tt after the change (`signoff sim signoff/lane.toml BENCH --corner tt`, schematic, CPU seconds of the whole command on one core):

| Figure | Before | After |
|---|---|---|
| `dr5_pi_steps` intervals outside the limit (`runts`) | 154 | 18 |
| `dr5_pi_steps` worst interval beyond the limit | 78 ps | 7.4 ps |
| `dr5_pi_steps` widest gap between phases (`step_max_ps`) | 44.9 ps | 29.8 ps |
| `dr5_pi_steps` narrowest pulse | 470 ps | 506.7 ps |
| `dr5_pi_steps` CPU | 2005 s | 1824 s |
| `dr34_pi_phases` spacing error | 5.98 ps | 6.97 ps |
| `dr34_pi_phases` step, INL | 19.0 ps, 23.6 ps | 19.0 ps, 23.6 ps |
| `dr34_pi_phases` dk skew, duty error, power | 0.44 ps, 7.8 %, 2.80 mW | 0.44 ps, 7.8 %, 2.81 mW |
| `dr34_pi_phases` CPU | 553 s | 421 s |

`dr5_runts` still fails at tt. The bench prints no times for the 18 intervals, and we have not yet found them. With the hops gone the widest gap fell to 29.8 ps, so the limit is now 32.8 ps. The 9 ps wrong-way move at a downward quadrant crossing, followed by the next step on the next cycle (the bench changes the code every 1.03 periods), would come to about 43 ps, so that crossing is where we will look first.
