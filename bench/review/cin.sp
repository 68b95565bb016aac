* rev_cin: band-pass f0 and Q with 2, 0 and 10 pF on IIN, QSEL 0 and 1
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_analog.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
op
let vl = v(vddl)
set vlv = "$&vl"
foreach c 2p 0p 10p
  alter cs = $c
  alter vqs dc = 0
  op
  ac dec 200 1k 100k
  let ibp = mag(i(vbp))
  wrdata cin{$c}_q2.dat ibp
  alter vqs dc = $vlv
  op
  ac dec 400 3k 30k
  let ibp = mag(i(vbp))
  wrdata cin{$c}_q5.dat ibp
end
.endc
.end
