* vce: collector-emitter voltage of every npn13G2 through power-up, wake-up, overload, power-down and a second wake-up
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include fixture_top.inc
.param tpd=1.8m tpdn2=2m
* overload: IIN to 5 If at 1.1 ms, to 0.02 If at 1.3 ms, back at 1.5 ms, 1 us edges (the PWL's corners are breakpoints)
VOVL ovl 0 PWL(0 0 1.1m 0 1.101m 4 1.3m 4 1.301m -0.98 1.5m -0.98 1.501m 0)
BOVL vbn iin I=v(ifx)*v(ovl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach k 1 2 3 4
  if $k = 1
    set tag = q2
    alterparam ifnom=32.5n
    alterparam qsel=0
  end
  if $k = 2
    set tag = i10n
    alterparam ifnom=10n
    alterparam qsel=0
  end
  if $k = 3
    set tag = i100n
    alterparam ifnom=100n
    alterparam qsel=0
  end
  if $k = 4
    set tag = q5
    alterparam ifnom=32.5n
    alterparam qsel=1
  end
  reset
  save iin xdut.xa.u xdut.xa.s1 xdut.xa.s2 xdut.xa.xcore.t1 xdut.xa.xcore.t2 xdut.xa.vhc xdut.xa.k1 xdut.xa.k2 xdut.xa.b xdut.xa.xcore.n xdut.xa.xex.mb ibp ilp ihp ready
  tran 1u 3m 0 2u
  * npn13G2 (collector, emitter) pairs, every one of the netlists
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
  let ready = v(ready)
  wrdata vce_{$tag}.dat vce_iin vce_u vce_s1 vce_s2 vce_t1 vce_t2 vce_i1 vce_i2 vce_qb vce_qc vce_mb vce_bp vce_lp vce_hp ready
end
.endc
.end
