# tests/trim — known-answer tests of the trim search

`make trim-test` (mk/trim.mk) runs `run.tcl`, which sources `scripts/trim_search.tcl` (its
procs only; nothing is simulated) and feeds `trim::next` synthetic runs, `{code Q}` pairs. It
prints `PASS`/`FAIL` per case and ends with `N passed, M failed` (exit 1 when M > 0). The log
is `build/trim/trim-test.log`.

| case | runs given | answer |
| --- | --- | --- |
| run 1 → code | Q0 = 2.5, 2, 2.04, 1.96, 1.5, 3.6, 1.4 | code round((1/Q0 − 1/2) / 0.04): −3 (a half, away from zero), 0, 0, 0, 4, −6, 5; a code of 0 ends the search after one run |
| clamp | Q0 = 1.0, 10 | 7, −8 |
| exact halves | 1/Q0 − 1/2 = ±0.06 | ±2 (±1.5 rounded away from zero) |
| run 2 inside 1.9..2.1 | Q1 = 2.05, 1.9, 2.1 | done at c1 |
| run 2 outside | Q1 = 1.7 after −3 | measured slope 0.0627 a code, run 3 at −2 |
| refused slope | Q1 = 2.6 after −3 (damping moved the wrong way) | slope 0.04 stands: run 3 at −6 |
| clamped code | Q1 = 1.5 after 7; Q1 = 3.0 after −8 | no new code: done at 7, −8 |
| three runs | | done at the code whose Q lies nearest 2 |
| refused input | first run not at code 0; Q ≤ 0; nan | an error |
| linear model sweep | damping 1/2 + e − s c, e = −0.40..0.40, s = 0.02..0.07 (805 searches) | at most three runs; Q kept in 1.9..2.1 or within half a code step of damping, or the end of the range when the ideal code lies outside −8..7 |

## The search (scripts/trim_search.tcl, the mismatch bench)

One fixed-seed mismatch sample a run. The damping 1/Q is linear in the QTRIM code, step 0.04 a
code (architecture, Budgets; design review, R9 and R11):

- run 1: code 0 gives Q0 (bp_q_untrimmed); c1 = round((1/Q0 - 1/2) / 0.04), clamped to -8..7
- run 2: code c1 gives Q1 (left out when c1 = 0)
- run 3: only when Q1 lies outside 1.9..2.1: c2 = c1 + round((1/Q1 - 1/2) / s), s the slope
  measured between runs 1 and 2 (0.04 when s is off it by more than a factor of 4)

The code kept is the measured one whose Q lies nearest 2 (bp_q). With that code at QSEL 1: an
AC run gives bp_q5_trimmed, and a 2 ms transient with a step of 0.1 If on IIN at 0.1 ms gives
q5_decay_ratio, the half peak-to-peak of IBP over 1.6 to 2.0 ms against 0.2 to 0.6 ms.
Each code and QSEL (a job) takes short sessions that find its operating point (aux_N_*.sp)
and a measuring session of its own (meas_N.sp) that starts Newton from that point's node
voltages as literal nodesets and runs the analysis; a seed keeps the sample's mismatch draw in
every session. The run fails when a measuring session's log holds ngspice's
`Transient op started`. Prints bp_q, bp_q_untrimmed, qtrim_code, bp_q5_trimmed,
q5_stable, q5_decay_ratio, ac_runs, bp_f0_hz.

## The sign of the code (checked in the circuit)

The search takes the damping 1/Q to fall by 0.04 for each code step up (b rises). Run at tt
without mismatch (the mismatch bench's deck with the plain tt libraries, one AC run a code,
200 points a decade, 3 to 30 kHz, `meas::peak` on IBP):

| QTRIM | bp_q | 1/Q |
| --- | --- | --- |
| −2 | 1.7317 | 0.5775 |
| 0 | 2.0109 | 0.4973 |
| +2 | 2.3984 | 0.4169 |

The damping falls by 0.080 over two codes either way: 0.040 a code, as the search assumes
(circuit of 25 December, before the BOOST-line change to bias.sp; run 3 of the search measures
the slope of each sample anyway).
(At −2 the operating point went through ngspice's transient operating point and the AC was
flat; the figure above comes from a rerun whose op started from that state's node voltages.)
