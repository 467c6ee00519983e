* Phase blender with separate sampler and demux buffers
.subckt pi_blend a b ph dk vdd vss

* The odd blenders see two ramps 312 ps apart. A strong pmos puts the crossing of their
* rising edge midway between the inputs, and the even blenders carry the same sizes so
* that all eight match. The first buffer is skewed the same way to bring the duty back.
* The 4:1 ratio goes with the load on the mixer outputs (see pi): 5:1 left the odd
* phases 33 ps early at fast.
XIa a mid vdd vss pi_inv wn=0.3u wp=1.2u     $ half the blend current, 4:1
XIb b mid vdd vss pi_inv wn=0.3u wp=1.2u     $ half the blend current, 4:1

* sampler branch
XIph1 mid ph_n vdd vss pi_inv wn=0.2u wp=1.6u   $ same input as the demux branch
XIph2 ph_n ph vdd vss pi_inv wn=1.6u wp=3.2u    $ FO4 into 40 fF at 6 fF/um (sizing/tables/inv_delay_tt.csv)

* demux branch
XIdk1 mid dk_n vdd vss pi_inv wn=0.2u wp=1.6u   $ same input as the sampler branch
XIdk2 dk_n dk vdd vss pi_inv wn=2.4u wp=4.8u    $ FO4 into two demux inputs and wire, 50 to 60 fF
.ends pi_blend
