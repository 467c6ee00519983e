* Trimmed StrongARM sampler with set-reset output latch
.subckt sampler inp inn clk t0 t1 t2 t3 t4 t5 tsign ib q qb vdd vss

Xinput inp inn gp gn vdd vss smp_input
Xcore gp gn clk intp intn xm xp vdd vss smp_strongarm
Xtrim intp intn t0 t1 t2 t3 t4 t5 tsign ib vdd vss smp_trim_dac
Xlatch xm xp q qb vdd vss smp_sr_latch

.ends sampler
