* chk_wake_q5_eb: chk_wake_q5 in a part with e_b = +0.07 (second review, case 2)
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.param qsel=1
* e_b emulated: 0.07 b x1 more sunk from U, b = 0.5 + 0.3 QSEL_INT
BEB xdut.xa.u 0 I=0.07*(0.5+0.3*min(max(v(xdut.qsel_int)/1.2,0),1))*(-i(vbp))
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
