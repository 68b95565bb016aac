* chk_pd_during_wake: PD_N falls at 420 us (BOOST high) and rises again at 620 us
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
alter @vpdn[pwl] = [ 0 0 50u 0 50.1u 1.2 420u 1.2 420.1u 0 620u 0 620.1u 1.2 ]
tran 0.5u 2.5m 0 2u
let ilp = -i(vlp)
let ibp = -i(vbp)
let ihp = -i(vhp)
let idda = -i(vdda)
let clk = v(clk)
let ready = v(ready)
let pdn = v(pd_n)
let boost = v(xdut.boost)
let viref = v(iref)
wrdata wake.dat ilp ibp ihp clk ready pdn viref idda boost
alterparam up=1
reset
op
let lp_op = -i(vlp)
let if_op = v(ifx)
wrdata op.dat lp_op if_op
.endc
.end
