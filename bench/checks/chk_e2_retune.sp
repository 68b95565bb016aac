* chk_e2_retune: a fast retune in a part with e_2 = +0.3 (design review, second round, issue 4
* case 1; see chk_e2_overload for the emulation by BE2). IREF and IIN start at 100 nA (10 nA
* from the fixture plus 90 nA from BRTR/BRTI, PTAT like the fixture's) and step to 10 nA at
* 1.2 ms in 1 us. x2 must follow If down by ten; LP's DC follows If.
* The post prints lp_recover_pct (LP 3 ms after the step, at 4.2 ms, against the mean over
* 5.5-5.8 ms: at 10 nA with Q_eff = 5 the ringing decays in about 0.5 ms), lp_shift_pct (that
* final value against 0.1 times LP at 100 nA, the mean over 1.05-1.2 ms), x2_latched_pre (at
* 100 nA) and x2_latched (at the end): LP above 3 If or BP below 0.1 If.
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.param ifnom=10n
BE2 0 xdut.xa.s2 I=0.3*(-i(vlp))
BRTR vbn iref I=9*{ifnom}*(temper+273.15)/300.15*pwl(time, 0,1, 1.2m,1, 1.201m,0, 1,0)
BRTI vbn iin I=9*{ifnom}*(temper+273.15)/300.15*pwl(time, 0,1, 1.2m,1, 1.201m,0, 1,0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5u 5.8m 0 2u
let ilp = -i(vlp)
let ibp = -i(vbp)
wrdata chk.dat ilp ibp
.endc
.end
