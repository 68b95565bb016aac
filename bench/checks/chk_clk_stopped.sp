* chk_clk_stopped: power-down with CLK stopped, after READY and inside BOOST
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alter @vpdn[pwl] = [ 0 0 50u 0 50.1u 1.2 1.05m 1.2 1.0501m 0 1.55m 0 1.5501m 1.2 2.06m 1.2 2.0601m 0 ]
stop when time > 1.01m
tran 0.5u 2.2m 0 2u
delete all
alter @vclk[pulse] = [ 0 0 15.26u 100n 100n 15.16u 30.5176u ]
stop when time > 1.69m
resume
delete all
alter @vclk[pulse] = [ 0 1.2 1.7m 100n 100n 15.16u 30.5176u ]
stop when time > 2.055m
resume
delete all
alter @vclk[pulse] = [ 0 0 15.26u 100n 100n 15.16u 30.5176u ]
resume
let ilp = -i(vlp)
let idda = -i(vdda)
let clk = v(clk)
let ready = v(ready)
let pdn = v(pd_n)
let boost = v(xdut.boost)
wrdata chk.dat ilp idda clk ready pdn boost
.endc
.end
