# minilog-biquad: the project's review table

Each finding of the design review of the plan (design review, findings R1 to R14) and each
case of the second review of the plan (issue 4), with the test or run that answers it and
what that run gave. Runs are `signoff sim signoff/minilog_biquad.toml BENCH --corner C`
(benches in bench/, bench/checks/ and bench/review/), collected by `make test`: the locked
rows by `signoff run`, the project checks by `make checks` (tests/checks/run.tcl), the review
runs by `make review` (tests/review/run.tcl). Figures are from the runs of 2026-12-25 on the
commit that carries this table; a miss is listed in signoff/pending and in the runner's
known_misses.txt.

## Design review of the plan

| id | finding | test or run | result |
|---|---|---|---|
| R1 | Class A DC bookkeeping | rev_dcop at tt, ss_cold, ff_hot: every Class A branch against its planned DC (within 10%); bench thd: least output currents over the THD transient (at least 0.2 If) | worst branch 6.6% off (b x1; tt); least output current 0.95 If (ILP, ss_cold) |
| R2 | the IIN pin's 2 pF inside the loop | input_stage puts a log diode at the pin, outside the loop; rev_cin: ac with 0 pF and 10 pF on IIN, f0 and Q within 2% of the 2 pF values | within 2% at 0 pF and 10 pF (10 pF at Q = 2: Q +1.0%, after the wire loads of vddl_detect; an earlier run gave +2.1%). The pin's pole (0.8 MOhm with 10 pF, 19.7 kHz) lies outside the loop and only tilts the measured response |
| R3 | no level shift into integrator 2 | compressor 2 (the same cell as compressor 1); rev_headroom at ss_cold: least VDS of every current source, cap-node voltages | least VDS 0.255 V (compressor 1's PMOS shift), every source in saturation; V(K1), V(K2) 0.60 V |
| R4 | Class A range near f0 | rev_bp_thd: BP THD at f0 with 0.5 If peak at Q = 2 (at most 1%) | 1.97%: **miss**, listed (the pin's log diode with 2 pF gives about 2.4% HD2 on u at f0; the loop adds the rest) |
| R5 | VCE up to VDDA | headers and the VHC rail; bench vce: maximum over time and every npn13G2 net pair through power-up, wake-up, overload, power-down and a second wake-up; tests/vce_pairs.tcl keeps the bench's pair list equal to the netlists' | 1.486 V at ff_hot (locked row met, under 1.5 V); the plan's budget of 1.45 V is missed at wake-up, when VHC is not yet loaded: listed |
| R6 | power-down with IIN and IREF flowing | bench pd keeps IIN and IREF applied | 0.62 nA at ff_hot; pins held below 0.1 mV; outputs under 2.6 nA |
| R7 | wake-up settling at Q = 5 and If = 10 nA | switched BOOST legs on their own lines; wake_seq applies QSEL at clock 10; chk_wake_q5, chk_wake_10n (ready_clocks 28, LP within 1% at READY) | Q = 5: 28 clocks, 0.10% at READY; If = 10 nA: 48% at READY: **miss**, listed (the bias takes longer than BOOST at 10 nA) |
| R8 | VDDA before VDDL | vddl_detect gates every level shifter; chk_supply_order: I(VDDA) and output currents while VDDL = 0, then the wake-up from VDDL | 0.49 nA and 0.17 nA while VDDL = 0; READY 28 clocks after VDDL is up; LP 0.008% at READY |
| R9 | QSEL = 1 on an untrimmed part oscillates | bench mismatch: each trimmed sample at QSEL 1, a 2 ms transient after a step (q5_stable) | all 30 trimmed samples decay at QSEL 1 (decay ratio 4e-5 to 1.2e-3 over 1.4 ms); the datasheet's statement comes with the datasheet (pending) |
| R10 | f0 budget | bench ac at all corners | 8690 Hz (ss_cold), 9543 Hz (tt), 10545 Hz (ff_hot) |
| R11 | Q = 5 after the Q = 2 code | bench mismatch prints bp_q5_trimmed for each of the 30 samples | bp_q5_trimmed 3.90 to 6.53 over 30 samples, 4 outside 4 to 6 (stretch row; a second code for QSEL 1 is not built: pending) |
| R12 | dynamic range estimate | bench noise (band 1 kHz to 100 kHz, full scale 0.675 If rms); rev_noise_share: each device's share | 40.5 dB at tt (stretch row missed, listed); 12 devices above 1%; the PT line's diode and feed carry 53% |
| R13 | bias-on time | bench wake prints bias_on_us | 257 us at tt, 314 us at ss_cold, 190 us at ff_hot, over the plan's 150 us: listed (LP is within 1% at READY at every corner) |
| R14 | the extracted core merging npn units | comes with the drawn core | not built yet: signoff/pending |

## Second review of the plan (issue 4)

| case | what it says | test or run | result |
|---|---|---|---|
| 1 | after a fast retune or an overload, x2 can latch high in a mismatched part (e_2 > 0) | chk_e2_overload and chk_e2_retune emulate e_2 = +0.3 (0.3 LP injected into in2) | x2 latches high already at the wake-up of such a part; still open, listed. A first limiter on the x2 copy collapsed Q and was removed (design notes) |
| 2 | with QSEL = 1, Q switching at READY disturbs LP when the multiplier is off | wake_seq applies QSEL at clock 10, inside BOOST; chk_wake_q5_eb emulates e_b = +0.07 at QSEL 1 and measures LP from READY on | 28 clocks; LP within 1% at and after READY |
| 3 | wake_seq has no reset when PD_N is high as VDDL rises | vddl_detect's POR_N (VDDL domain) clears wake_seq with PD_N; the Icarus test starts from random register states (24 seeds); chk_supply_order holds PD_N high while VDDL comes up | READY 28 clocks after VDDL is up; the Icarus cases pass |
