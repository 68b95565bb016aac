* idle: active current from VDDA, bench currents excluded, from power-up through a wake-up
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include fixture_top.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1u 2m 0 5u
let idda = -i(vdda)
let iddl = -i(vddl)
wrdata idle.dat idda iddl
.endc
.end
