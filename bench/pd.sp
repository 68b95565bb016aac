* pd: power-down current from VDDA with IIN and IREF applied, PD_N falling at 1 ms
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
* pin currents as magnitudes
let ilp = abs(i(vlp))
let ibp = abs(i(vbp))
let ihp = abs(i(vhp))
let viin = v(iin)
let viref = v(iref)
wrdata pd.dat idda ilp ibp ihp viin viref
.endc
.end
