* Trimmed StrongARM sampler with set-reset output latch
.subckt sampler inp inn clk t0 t1 t2 t3 t4 t5 tsign ib q qb vdd vss

* The offset pair's gates sit behind the same pass gates as the input pair's, so that
* both pairs take the same kick from the clock and keep the same gate drive.
Xinput inp inn gp gn vdd vss smp_input
Xoffset offp offn op on vdd vss smp_input
Xcore gp gn op on clk intp intn xm xp vdd vss smp_strongarm
Xdac offp offn t0 t1 t2 t3 t4 t5 tsign ib vdd vss smp_offset_dac
Xlatch xm xp q qb vdd vss smp_sr_latch

.ends sampler
