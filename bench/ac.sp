* ac: band-pass f0 and Q at nominal If, QTRIM 0, QSEL 0 then 1, 2 pF on IIN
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
* looser reltol for the ops: at the config's 1e-4 Newton cycles on the QSEL 1 op at some
* corners; 1e-3 here and 2e-3 for the QSEL 1 op converge at every corner (design notes)
option reltol=1e-3
op
ac dec 200 1k 100k
let ibp = mag(i(vbp))
let ilp = mag(i(vlp))
let ihp = mag(i(vhp))
wrdata ac_q2.dat ibp ilp ihp
alterparam qsel=1
reset
option reltol=2e-3
op
ac dec 400 3k 30k
let ibp = mag(i(vbp))
wrdata ac_q5.dat ibp
.endc
.end
