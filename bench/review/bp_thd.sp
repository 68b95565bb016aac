* rev_bp_thd: band-pass THD at f0 with 0.5 If peak on DC If, QSEL 0; f0 from an AC sweep first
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
ac dec 2000 8k 12k
let mag = mag(i(vbp))
let pk = vecmax(mag)
let k = 0
let kk = 0
while k < length(mag)
  if mag[k] >= pk
    let kk = k
  end
  let k = k + 1
end
if kk = 0
  echo "bp_thd.sp: the AC peak is at the sweep's lower edge"
  quit 1
end
if kk = length(mag) - 1
  echo "bp_thd.sp: the AC peak is at the sweep's upper edge"
  quit 1
end
let f0 = real(frequency[kk])
let tstop = 2e-3 + 10.2/f0
set f0v = "$&f0"
set tstopv = "$&tstop"
alterparam fsig = $f0v
alterparam m = 0.5
reset
save vbp#branch
tran 0.25u $tstopv 0 0.25u
let ibp = -i(vbp)
let fsig = 0*ibp + $f0v
wrdata bp_thd.dat ibp fsig
.endc
.end
