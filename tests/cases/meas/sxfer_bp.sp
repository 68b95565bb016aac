* Known-answer band-pass: XSPICE s_xfer Laplace block,
* H(s) = (s/w0)/Q / ((s/w0)^2 + (s/w0)/Q + 1), f0 = 10 kHz, Q = 2, peak 1.
* denormalized_freq is w0 in rad/s (2 pi 10 kHz).
Iin 0 in AC 1
Rin in 0 1
Abp in out bp
.model bp s_xfer(num_coeff=[0.5 0] den_coeff=[1 0.5 1]
+ denormalized_freq=62831.853071795864)
Rout out 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 50 100 1meg
wrdata sxfer_bp.txt mag(v(out))
.endc
.end
