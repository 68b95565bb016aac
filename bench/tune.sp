* tune: band-pass f0 and Q at If = 100 nA and 10 nA, IIN DC = IREF, QSEL 0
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
alterparam ifnom=100n
reset
op
ac dec 200 3k 300k
let ibp = mag(i(vbp))
wrdata tune_100n.dat ibp
alterparam ifnom=10n
reset
op
ac dec 200 300 30k
let ibp = mag(i(vbp))
wrdata tune_10n.dat ibp
.endc
.end
