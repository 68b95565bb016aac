# tests/meas — known-answer tests of the measurement scripts

`make meas-test` runs the decks of `tests/cases/meas/` with ngspice in
`build/meas/`, then `run.tcl`, which runs `scripts/measure.tcl` on
inputs whose answers are known and prints `PASS`/`FAIL` per figure, ending
with `N passed, M failed` (exit 1 when M > 0).

| case | input | answer | tolerance |
| --- | --- | --- | --- |
| peak, RLC | `rlc_bp.sp` (tests/cases/meas): parallel RLC driven by 1 A AC, 50 and 100 points a decade | f0 = 1/(2π√(LC)), Q = R√(C/L), peak = R (10 kHz Q 2; 3 kHz Q 5) | f0 0.3 %, Q 1 %, peak 0.1 % |
| peak, Laplace | `sxfer_bp.sp` (tests/cases/meas): XSPICE `s_xfer` band-pass; tables of \|H(jω)\| of s·ω0/Q / (s² + s·ω0/Q + ω0²) written by `run.tcl`, f0 off the sweep grid | f0, Q, peak 1 | f0 0.3 %, Q 1 %, peak 0.5 % |
| thd | sine + 1 % HD2 + 0.5 % HD3 + offset on a non-uniform grid; 0.2 % HD5 + 0.1 % HD7; pure sine; `tran_thd.sp` (tests/cases/meas) (B source, ngspice time grid) | THD 1.1180 %, 0.2236 %, 0 | 0.01 percentage points |
| settle | 1 − exp(−t/τ) (and −2.5 × that), non-uniform grid | 100·e⁻³ = 4.9787 % at 3τ; worst from 2τ: 13.534 % | 0.002 points |
| clocks | 32.768 kHz CLK, READY 1 µs after the 28th (27th) rise after start | 28 (27); READY time | exact; 1 ns |
| mean, min, max, crossing | 25 % duty square wave of current; ramp y = t | 2.5 µA; 1.0, 0.5, 1.5; crossing times | 1e-6 relative or better |
| failure cases | missing file or column, window outside the data, no −3 dB point, too coarse a sweep, complex AC column, NaN, no header, READY never rising, ... | non-zero exit, empty stdout, message on stderr | — |

## measure.tcl

    tclsh scripts/measure.tcl KIND FILE [options]

Prints `name = number`, one line a figure and nothing else on stdout (nothing unless every
figure of the kind was made); diagnostics go to stderr. Exit 0 when every figure was made, 1
when a measurement cannot be made, 2 on a usage error, 3 on an internal error. Numeric options
take plain numbers or SPICE suffixes.

| kind | options | figures |
| --- | --- | --- |
| peak | -col NAME [-db] [-prefix bp] | P_f0_hz, P_q, P_peak |
| thd | -col NAME -f0 HZ -from T -cycles N [-points 256] [-harmonics 9] [-prefix lp] | P_thd_pct, P_hd2_pct, P_hd3_pct, P_fund |
| settle | -col NAME -final_from T1 -final_to T2 [-at T] [-worst_from TA] [-prefix lp] | P_settle_pct, P_settle_worst_pct |
| clocks | -clk NAME -ready NAME -start T -vth V [-prefix ready] | P_clocks, P_us |
| mean | -col NAME -from T1 -to T2 [-scale 1] [-name N] | N |
| min, max | -col NAME [-from T1] [-to T2] [-scale 1] [-name N] | N |
| crossing | -col NAME -level V [-after T] [-edge both\|rise\|fall] [-scale 1] [-name N] | N |

Any kind: `-rename OLD=NEW[,OLD=NEW]`. scripts/meas.tcl holds the procs; each one that cannot
make its measurement raises an error (errorcode `MEAS FAIL`), never a default value.

## wrdata format (ngspice 45)

With `set wr_singlescale`, `set wr_vecnames`, `option numdgt=10`:

```
 frequency         mag(v(a))         vdb(a)           
 1.0000000000e+02  6.2837351266e+00  1.5964357406e+01 
```

Header: each name as `" %-17s"` (a long name is followed by a single blank).
Rows: each value as `"% .10e "`. A complex vector (e.g. `v(a)` in an AC
plot) gives two columns of the same name, real then imaginary; measure.tcl
rejects a column name that appears twice. A quoted expression with blanks
(`'mag(v(a)) - 1'`) is written with its blanks, so the header no longer
splits into as many names as the rows have values: measure.tcl rejects the
file (give the vector a plain name with `let`). Without `wr_vecnames` there is
no header, which is also rejected.

## Design notes

- **Q several percent low on coarse sweeps.** Cause: with the specified method
  (parabola in log f and dB through three samples for the peak, linear
  interpolation in log f for the −3 dB points), fewer than 5 samples inside
  the −3 dB band leave the vertex level and the crossings too coarse — on
  |H| of a second-order band-pass, Q = 10 at 50 points a decade came out
  6.9 % low. Fix: `meas::peak` refuses to measure with fewer than 5 samples
  in the band and prints the points a decade needed. With 5 or more, f0 was
  within 0.08 % and Q within 0.6 % over Q = 1 to 100, 50 and 100 points a
  decade, ten sweep offsets each. At 50 points a decade every sweep offset gives
  5 samples up to Q = 4.3; Q = 5 gives 4 or 5, depending on the offset.
