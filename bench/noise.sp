* noise: band-pass dynamic range from .noise at tt, IBP sensed by HBP (1 V/A), 1 kHz to 100 kHz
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
