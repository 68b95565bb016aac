* chk_e2_retune: If from 100 nA to 10 nA in 1 us at 1.2 ms, e_2 = +0.3 (second review, case 1)
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.param ifnom=10n rt=1
* e_2 emulated: 0.3 LP into in2's summing node
BE2 0 xdut.xa.s2 I=0.3*(-i(vlp))
* 9 ifnom more on IREF and IIN until 1.2 ms; rt=0 for the op at 10 nA
BRTR vbn iref I={rt}*9*{ifnom}*(temper+273.15)/300.15*pwl(time, 0,1, 1.2m,1, 1.201m,0, 1,0)
BRTI vbn iin I={rt}*9*{ifnom}*(temper+273.15)/300.15*pwl(time, 0,1, 1.2m,1, 1.201m,0, 1,0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5u 5.8m 0 2u
let ilp = -i(vlp)
let ibp = -i(vbp)
let ihp = -i(vhp)
wrdata chk.dat ilp ibp ihp
alterparam rt=0
alterparam up=1
reset
op
let lp_op = -i(vlp)
let if_op = v(ifx)
wrdata op.dat lp_op if_op
.endc
.end
