* chk_supply_order: VDDA up at t = 0, VDDL held at 0 until 1 ms, PD_N high from 5 us
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.param tvddl=1m tpdn=5u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* largest step 1 us (design notes 17)
tran 0.5u 3m 0 1u
let idda = -i(vdda)
let ilp = -i(vlp)
let ibp = -i(vbp)
let ihp = -i(vhp)
let clk = v(clk)
let ready = v(ready)
let vddl = v(vddl)
let boost = v(xdut.boost)
let viref = v(iref)
wrdata chk.dat idda ilp ibp ihp clk ready vddl boost viref
alterparam up=1
reset
op
let lp_op = -i(vlp)
let if_op = v(ifx)
wrdata op.dat lp_op if_op
.endc
.end
