* noise: band-pass dynamic range at tt from .noise (no KLU). IBP is sensed by the H source
* HBP (1 V per A), so output noise reads in A/sqrt(Hz). Band 1 kHz to 100 kHz (R12).
* Full scale (R12, R4): the input at f0 at which the most modulated Class A node (in1,
* in2, peak Q sqrt(2) u) swings to 90% of its 1.5 If DC: u = 0.9 (1.5 If)/(Q sqrt 2); BP at
* f0 is then Q u = 0.9 (1.5 If)/sqrt(2) peak, 0.675 If rms whatever Q.
* bp_dr_db = 20 log10(full-scale rms / integrated output noise).
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include fixture_analog.inc
HBP hbp 0 VBP 1
.control
set num_threads=1
noise v(hbp) IAC dec 20 1k 100k 1
setplot noise2
let fs_rms = 0.675*32.5e-9*(1+0*onoise_total)
print onoise_total
let ratio = fs_rms/onoise_total
let bp_dr_db = 20*log10(ratio)
print bp_dr_db
.endc
.end
