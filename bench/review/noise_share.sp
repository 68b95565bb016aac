* rev_noise_share (R12): the band-pass output's noise by device at tt. As bench/noise.sp: IBP
* sensed by the H source HBP (1 V per A), .noise from IAC over the band 1 kHz to 100 kHz,
* SPARSE (KLU breaks .noise). With points-per-summary given, ngspice adds to the integrated
* plot each noise generator's rms output noise (onoise_total_<element>[_<source>]), which
* are written for bench/review/post/noise_share.tcl: each project device's share in % of
* the total power (the npn13G2 and MOS subcircuits' inner elements summed per instance),
* the ten largest, and the count above 1%.
* Two ops, the second from the first's solution (see dcop.sp).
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
