* vbc: base-collector voltage of every npn13G2 in steady operation, at If 32.5, 10 and 100 nA, QSEL 0 and 1
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include fixture_analog.inc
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
    set tag = q5
    alterparam ifnom=32.5n
    alterparam qsel=1
  end
  if $k = 3
    set tag = i10n
    alterparam ifnom=10n
    alterparam qsel=0
  end
  if $k = 4
    set tag = i100n
    alterparam ifnom=100n
    alterparam qsel=0
  end
  reset
  tran 1u 0.2m 0 2u
  * npn13G2 (base, collector) pairs, every one of the netlists but the diodes
  let vbc_qcin = v(iin)-v(xdut.u)
  let vbc_qi1 = v(xdut.xcore.t1)-v(xdut.vhc)
  let vbc_qi2 = v(xdut.xcore.t2)-v(xdut.vhc)
  let vbc_qc = v(xdut.b)-v(xdut.vhc)
  let vbc_qd = v(xdut.xcore.n)-v(xdut.u)
  let vbc_q1b = v(xdut.k1)-v(xdut.xex.mb)
  let vbc_q1p = v(xdut.k1)-v(ibp)
  let vbc_q2s = v(xdut.k2)-v(xdut.s1)
  let vbc_q2b = v(xdut.k2)-v(xdut.xex.mb)
  let vbc_q2p = v(xdut.k2)-v(ilp)
  let vbc_q2h = v(xdut.k2)-v(ihp)
  let vbc_qnh = v(xdut.s1)-v(ihp)
  wrdata vbc_{$tag}.dat vbc_qcin vbc_qi1 vbc_qi2 vbc_qc vbc_qd vbc_q1b vbc_q1p vbc_q2s vbc_q2b vbc_q2p vbc_q2h vbc_qnh
end
.endc
.end
