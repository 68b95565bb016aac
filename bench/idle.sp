* idle: active current from VDDA (bench currents excluded) at nominal If, QSEL 0: a
* transient from power-up through the wake-up (READY at about 0.9 ms), mean over 1.5-2.0 ms.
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
