* rev_cin (R2): band-pass f0 and Q with the IIN pin's capacitance at 0 pF and 10 pF against
* the ac bench's 2 pF, at QSEL 0 (Q = 2) and QSEL 1 (Q = 5); the same sweeps as bench/ac.sp.
* bench/review/post/cin.tcl prints f0 and Q of each and the change in % against 2 pF
* (plan: 2% or less). The pin's log diode (gm = If/(n VT), about 1.2 uS) with 10 pF has its
* pole near 20 kHz, twice f0: that case may miss.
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
