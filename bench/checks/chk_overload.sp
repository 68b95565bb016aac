* chk_overload: input overload and recovery at QSEL 0, nominal If. Awake and settled (READY
* at about 0.9 ms), IIN steps to 5 If at 1.2 ms, to 0.02 If at 1.4 ms and back to If at
* 1.6 ms (the vce bench's overload, which covers the worst VCE of this event).
* The post (bench/checks/post/recover.tcl) prints lp_recover_pct, LP 1 ms after the input
* returns (2.6 ms) against LP's final value (mean over 3.0-3.2 ms), and lp_shift_pct, that
* final value against LP before the overload (mean over 1.05-1.2 ms).
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
* extra IIN: +4 If over 1.2-1.4 ms, -0.98 If over 1.4-1.6 ms (1 us edges; the last point holds
* the value, since pwl() in a B source extrapolates its last segment)
BOVL vbn iin I={ifnom}*(temper+273.15)/300.15*pwl(time, 0,0, 1.2m,0, 1.201m,4, 1.4m,4, 1.401m,-0.98, 1.6m,-0.98, 1.601m,0, 1,0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5u 3.2m 0 2u
let ilp = -i(vlp)
let iin = v(iin)
let ibp = -i(vbp)
wrdata chk.dat ilp ibp iin
.endc
.end
