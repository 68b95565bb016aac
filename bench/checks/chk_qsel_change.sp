* chk_qsel_change: QSEL rises at 1.2 ms and falls at 2.7 ms while active, nominal If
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
alter @vqs[pwl] = [ 0 0 1.2m 0 1.2001m 1.2 2.7m 1.2 2.7001m 0 ]
tran 0.5u 4.2m 0 2u
let ilp = -i(vlp)
let ibp = -i(vbp)
let ihp = -i(vhp)
let qsel_int = v(xdut.qsel_int)
wrdata chk.dat ilp ibp ihp qsel_int
alterparam up=1
reset
op
let lp_op = -i(vlp)
let if_op = v(ifx)
wrdata op.dat lp_op if_op
.endc
.end
