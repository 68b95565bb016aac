* pd: power-down current from VDDA with IIN and IREF still applied (R6): awake from
* power-up, PD_N falls at 1.0 ms, mean over 1.5-2.0 ms. The outputs' currents are written
* too (power-down leaves them carrying nothing).
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include fixture_top.inc
.param tpd=1m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1u 2m 0 5u
let idda = -i(vdda)
let ilp = -i(vlp)
let ibp = -i(vbp)
let ihp = -i(vhp)
let viin = v(iin)
let viref = v(iref)
wrdata pd.dat idda ilp ibp ihp viin viref
.endc
.end
