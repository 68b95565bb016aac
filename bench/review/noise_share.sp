* rev_noise_share: the band-pass output noise by device, 1 kHz to 100 kHz
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_analog.inc
HBP hbp 0 VBP 1
.control
set num_threads=1
op
op
noise v(hbp) IAC dec 20 1k 100k 1
print all > noise_total.txt
setplot previous
let band_lo_hz = frequency[0]
let band_hi_hz = frequency[length(frequency)-1]
print band_lo_hz band_hi_hz > noise_band.txt
.endc
.end
