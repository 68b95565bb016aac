* chk_overload: input overload and recovery at QSEL 0, nominal If
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
* IIN +4 If over 1.2-1.4 ms, -0.98 If over 1.4-1.6 ms, 1 us edges
BOVL vbn iin I={ifnom}*(temper+273.15)/300.15*pwl(time, 0,0, 1.2m,0, 1.201m,4, 1.4m,4, 1.401m,-0.98, 1.6m,-0.98, 1.601m,0, 1,0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5u 3.2m 0 2u
let ilp = -i(vlp)
let ibp = -i(vbp)
let ihp = -i(vhp)
wrdata chk.dat ilp ibp ihp
alterparam up=1
reset
op
let lp_op = -i(vlp)
let if_op = v(ifx)
wrdata op.dat lp_op if_op
.endc
.end
