* Known-answer band-pass: two ideal parallel RLC tanks driven by 1 A AC.
* |V| = |Z|; f0 = 1/(2 pi sqrt(L C)), Q = R sqrt(C/L), peak |V| = R.
* C and R are derived from the target f0 and Q so the answers are exact.
.param twopi=6.283185307179586
* tank A: f0 = 10 kHz, Q = 2
.param f0a=10k qa=2 la=10m
.param ca={1/(twopi*f0a*twopi*f0a*la)} ra={qa*sqrt(la/ca)}
* tank B: f0 = 3 kHz, Q = 5
.param f0b=3k qb=5 lb=10m
.param cb={1/(twopi*f0b*twopi*f0b*lb)} rb={qb*sqrt(lb/cb)}

Ia 0 a AC 1
Ra a 0 {ra}
La a 0 {la}
Ca a 0 {ca}

Ib 0 b AC 1
Rb b 0 {rb}
Lb b 0 {lb}
Cb b 0 {cb}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* 50 points a decade: tank A's -3 dB band (log10 width 0.215) holds 10 or 11
* samples; tank B's holds 4 or 5, and this sweep's offset gives 5, the fewest
* measure.tcl accepts
ac dec 50 100 1meg
wrdata rlc_bp.txt mag(v(a)) vdb(a) mag(v(b)) vdb(b)
* the complex node voltage: two columns of one name, which measure.tcl rejects
wrdata rlc_bp_complex.txt v(a)
* 100 points a decade: tank B's -3 dB band (log10 width 0.087) then holds
* 8 or 9 samples instead of 4 or 5
ac dec 100 100 1meg
wrdata rlc_bp_100.txt mag(v(b))
.endc
.end
