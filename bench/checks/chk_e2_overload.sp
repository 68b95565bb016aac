* chk_e2_overload: the overload of chk_overload in a part whose LP loss cancellation is 30%
* too strong, e_2 = +0.3 (design review, second round, issue 4 case 1): 1/Q_eff = 1/Q - e_2,
* Q = 2 becomes 5, and integrator 2 alone is unstable (tau x2' = x1 + 0.3 x2 - O2), so if x1
* is driven to zero with x2 above O2/0.3 = 5 If, x2 can latch high.
* e_2 is emulated here, not built: BE2 adds 0.3 LP into in2's summing node S2 (a current INTO
* S2 adds to in2, like mirror B's x1 + x2). LP = -i(vlp) is the expander's copy of x2.
* Overload as chk_overload: IIN at 5 If over 1.2-1.4 ms, 0.02 If over 1.4-1.6 ms.
* The post prints lp_recover_pct (2.6 ms against the mean over 3.0-3.2 ms), lp_shift_pct (that
* final value against LP before the overload), x2_latched_pre and x2_latched (x2 held high
* before the overload or at the end: LP above 3 If or BP below 0.1 If).
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
BE2 0 xdut.xa.s2 I=0.3*(-i(vlp))
BOVL vbn iin I={ifnom}*(temper+273.15)/300.15*pwl(time, 0,0, 1.2m,0, 1.201m,4, 1.4m,4, 1.401m,-0.98, 1.6m,-0.98, 1.601m,0, 1,0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5u 3.2m 0 2u
let ilp = -i(vlp)
let ibp = -i(vbp)
wrdata chk.dat ilp ibp
.endc
.end
