* vce: the largest collector-emitter voltage of any npn13G2 over power-up, wake-up, active
* operation, input overload (IIN at 5 If, then at 0.02 If), power-down with IIN and IREF
* applied, and a second wake-up (R5).
* Every npn13G2 of the macro sits on one of these collector/emitter net pairs (read from
* the netlists under spice/, one pair a line; the check tests/vce_pairs.tcl keeps the list
* and the netlists in step):
*   input_stage: (iin, 0) log diode, (u, 0) copy      compressors: (s1, 0) (s2, 0) log diodes,
*   (t1, s1) (t2, s2) shift diodes      integrators: (vhc, k1) (vhc, k2)
*   multiplier: (b, k1) QB, (vhc, n) QC, (u, 0) QD     expander: (mb, 0) (ibp, 0) (ilp, 0)
*   (ihp, 0) (s1, 0) copies
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include fixture_top.inc
.param tpd=1.6m
* overload: IIN steps to 5 If at 0.95 ms and to 0.02 If at 1.15 ms, back at 1.35 ms
BOVL vbn iin I={ifnom}*(temper+273.15)/300.15*(time>0.95m && time<1.15m ? 4 : (time>1.15m && time<1.35m ? -0.98 : 0))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alterparam tpd=1.6m
reset
tran 1u 2.4m 0 2u
let vce_iin = v(iin)
let vce_u = v(xdut.xa.u)
let vce_s1 = v(xdut.xa.s1)
let vce_s2 = v(xdut.xa.s2)
let vce_t1 = v(xdut.xa.xcore.t1)-v(xdut.xa.s1)
let vce_t2 = v(xdut.xa.xcore.t2)-v(xdut.xa.s2)
let vce_i1 = v(xdut.xa.vhc)-v(xdut.xa.k1)
let vce_i2 = v(xdut.xa.vhc)-v(xdut.xa.k2)
let vce_qb = v(xdut.xa.b)-v(xdut.xa.k1)
let vce_qc = v(xdut.xa.vhc)-v(xdut.xa.xcore.n)
let vce_mb = v(xdut.xa.xex.mb)
let vce_bp = v(ibp)
let vce_lp = v(ilp)
let vce_hp = v(ihp)
wrdata vce.dat vce_iin vce_u vce_s1 vce_s2 vce_t1 vce_t2 vce_i1 vce_i2 vce_qb vce_qc vce_mb vce_bp vce_lp vce_hp
.endc
.end
