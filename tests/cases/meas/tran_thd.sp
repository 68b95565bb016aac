* Known-answer distortion on a simulator time grid: a behavioural source
* with 1 % second and 0.5 % third harmonic on a 0.3 V offset, f0 = 10 kHz.
* THD = sqrt(1^2 + 0.5^2) % = 1.1180 %.
.param w=62831.853071795864
B1 x 0 V = 0.3 + 0.1*sin(w*time) + 0.001*sin(2*w*time + 0.7)
+ + 0.0005*sin(3*w*time - 1.1)
R1 x 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* 0.2 us maximum step: 500 points a period, so linear interpolation between
* time points stays far below the 0.01 % resolution asked of the THD figure
tran 0.2u 1m 0 0.2u
wrdata tran_thd.txt v(x)
.endc
.end
