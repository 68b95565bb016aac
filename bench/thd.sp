* thd: low-pass THD at 1 kHz, 0.5 If on DC If, QSEL 0: 6 ms to settle, then 5 periods
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include fixture_analog.inc
.param m=0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1u 11m 0 2u
let ilp = -i(vlp)
let ibp = -i(vbp)
let ihp = -i(vhp)
wrdata thd.dat ilp ibp ihp
.endc
.end
