# pi design notes

These are the things that did not work on the way to the present interpolator, with what we changed. Figures come from schematic runs at tt in scratch testbenches built around the same cells.

## Operating point

The operating point does not converge, because the flops have dynamic nodes and the clock receivers and the old output splitter had cross-coupled pairs. The pi benches therefore start the transient with `uic` and ramp the supply over 200 ps, and the first measurement window opens after the registers have been loaded.

## Mixer linearity

The first mixer had long-channel slices and a large capacitor on the shared node, driven by fast line edges. The slices fought while the two lines disagreed, so the node sat near mid-rail and the crossing followed the later input. Steps ran from 33 ps down to 8 ps per code across a quadrant. We moved the slowing to the inputs. Each line is now charged by long devices at a nearly constant current, so both inputs are still ramping when the shared node crosses, and the slices are short-channel. The remaining bow is about 15 ps at mid-weight.

## Lines that never reached the rails

With a weak driver and a large capacitor the lines became triangles, and their mid-level then depended on the pmos to nmos balance of the driver. A small change of the driver ratio moved the line high time from 656 ps to 454 ps. The line and output drivers are sized so that the ramp reaches the rail well within the 625 ps half period, which pins the crossing to the ramp itself.

## Rising and falling edges of one mixer

A single mixer with a complementary splitter gives I' and I'b from opposite transitions of its shared node. Those transitions had different delays, so ph4 was not 180 degrees from ph0. Every output now has its own mixer (I', I'b, Q', Q'b), and every rising edge of ph0 to ph7 comes from the same kind of transition. The falling edges still differ, which shows up as duty error only.

## Blending two phases 312 ps apart

The blenders mix I' and Q', which are 90 degrees apart, not 45. With sharp inputs the odd phases landed only 57 ps before the next even phase. With the slow mixer outputs and equal pmos and nmos the odd phases were still about 36 ps late. A pmos five times the nmos in both blender inverters centres the rising crossing, and the even blenders carry the same sizes. The first buffer after the blend node is skewed the same way to bring the duty back towards 50%.

## Decoder timing

The Gray register first ran on the Q'b phase, a half period before the I' weight register. The decoder needed about 500 ps, and a bit that settled late was taken one cycle after the others. The Gray register now shares the clock of the Q' weight register, which gives the decoder three quarters of a period before the I' weights load, and the XOR chain inverters are larger.
