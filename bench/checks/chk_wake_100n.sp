* chk_wake_100n: wake-up at If = 100 nA, QSEL 0
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.param ifnom=100n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5u 3m 0 2u
let ilp = -i(vlp)
let ibp = -i(vbp)
let ihp = -i(vhp)
let clk = v(clk)
let ready = v(ready)
let viref = v(iref)
wrdata wake.dat ilp ibp ihp clk ready viref
alterparam up=1
reset
op
let lp_op = -i(vlp)
let if_op = v(ifx)
wrdata op.dat lp_op if_op
.endc
.end
