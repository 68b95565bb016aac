# minilog-biquad

A hard macro for an IHP SG13G2 sensor-interface chip: a current-mode, Class A, log-domain
universal biquad in the Kerwin-Huelsman-Newcomb structure. Two state-space log-domain lossy
integrators (npn13G2 translinear loops on 20 pF cap_cmim capacitors) with their loss cancelled
by translinear feedback give low-pass, band-pass and high-pass output currents with f0 = If / (2
pi C n VT), 8.82 to 10.70 kHz at Q = 2 over the corners and 8.66 to 10.74 kHz at Q = 5 over the
corners at 0 and 70 C (Results), from a 32.5 nA PTAT reference, Q = 2 or 5 (QSEL) and a 4-bit
damping trim (QTRIM). It draws 0.81 uA from 1.5 V when active and 0.81 nA at most when powered
down (Results). A SystemVerilog wake-up sequencer (wake_seq) releases it in 28 clocks of a
32.768 kHz clock.

Every block is in transistors, with the sequencer, a bench for every row of the
specification, the sign-off in CI, and the drawn core (Drawn core), which every row simulates
as extracted. The behavioural model, the sequencer's OpenROAD flow and the datasheet are not
built yet; the rows that the circuit still misses, with their reasons, are in signoff/pending.

## Block diagram

```
        IIN ──► input_stage ──u──► mirror A ──► in1 ◄── O1 (bias: 2 If - 1.5 b If)
      (log diode at the pin)   ▲ b x1           │  ◄── -x2 (expander copy)
                               │                ▼
                          multiplier ◄── x1 ── compressor 1 ──T1──► integrator 1 (K1, 20 pF) ── x1 ──► IBP
                          (b = Idc1/If)         │
   mirror B (x1 + x2) ──────────────► in2 ──► compressor 2 ──T2──► integrator 2 (K2, 20 pF) ── x2 ──► ILP
        │                               ▲  O2 = 1.5 If
        └──► IHP = in1 - x1 + O3  (expander: in1 copy + x2 copy - mirror B + O3)

   biquad_core = both compressors, both integrators and the multiplier (the block to be drawn)
   IREF ──► bias: IREF line (NMOS sinks), PT line (PMOS sources), BOOST lines PTB/NTB,
            offsets O1..O3, b legs (QSEL, QTRIM), header rails VH/VHC, power-down
   CLK, PD_N, QSEL ──► wake_seq (1.2 V) ──► READY, BOOST, QSEL_INT ──► level_shifter x7 ──► 1.5 V
   VDDL ──► vddl_detect: forces power-down, BOOST 0, Q = 2, QTRIM 0 while VDDL is absent; POR_N
```

Signal flow (all Class A totals): in1 = u + b x1 - x2 + O1, in2 = x1 + x2 - O2,
tau x' = in - x in each integrator, b = 1 - 1/Q, so LP = 1/(p^2 + p/Q + 1), BP = p LP,
HP = p^2 LP with p = s tau.

## Results

From `signoff run signoff/minilog_biquad.toml` of commit f663eef (2026-12-26, on this machine,
8 cores), copied from the run's spec/table.md: the locked rows, then the project's rows named
for the corners, the If range and the drawn core. Every row simulates the extracted
biquad_core with the other blocks as schematics; signoff marks such rows "on the schematic"
because those blocks are not drawn. Every row is judged at tt, ss_cold and ff_hot unless its
corners say otherwise (the mismatch rows: 30 fixed-seed samples at tt). "Worst" is the value
nearest its limit. Rows missed or not measured stand in signoff/pending with their reasons;
the project's other rows (checks, review runs, support blocks) are in spec/table.md of the
run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bp_f0: Band-pass f0 at nominal If (32.5 nA PTAT), Q set to 2: 10 kHz within 15% | at least 8500, at most 11500 | 8824 | Hz | ss_cold | 8824 | 10700 | met on the schematic |
| bp_f0_q5: Band-pass f0 at nominal If (32.5 nA PTAT), Q set to 5: 10 kHz within 15%, at 0 and 70 C at each corner | at least 8500, at most 11500 | 8656.4 | Hz | ss_cold temp=70 | 8656.4 | 10740 | met on the schematic |
| f0_tuning_ratio: f0 at If = 100 nA over f0 at If = 10 nA | at least 9, at most 11 | 9.8696 |  | ss_cold | 9.8696 | 9.904 | met on the schematic |
| bp_q2: Band-pass Q set to 2 | at least 1.7, at most 2.3 | 2.1936 |  | ff_hot | 1.8303 | 2.1936 | met on the schematic |
| bp_q2_mismatch: Band-pass Q set to 2, fixed-seed mismatch run at typical, every sample | at least 1.7, at most 2.3 |  |  |  |  |  | not measured |
| lp_thd: Low-pass THD at 1 kHz, sinusoid of 0.5 If on DC If | at most 1 | 0.3587 | % | ss_cold | 0.34348 | 0.3587 | met on the schematic |
| idd_active: Active current from the 1.5 V supply, bench currents excluded | at most 2 | 0.81384 | uA | tt | 0.81384 | 0.81384 | met on the schematic |
| idd_pd: Power-down current from the 1.5 V supply | at most 50 | 0.80641 | nA | ff_hot | 0.637 | 0.80641 | met on the schematic |
| wake_clocks: Ready rises 28 clocks after power-down is released (transistors with the logic) | at least 28, at most 28 | 28 | clocks | tt | 28 | 28 | met on the schematic |
| wake_settle: Low-pass output within 1% of its final value when ready rises | at most 1 | 0.76659 | % | tt | 0.10614 | 0.76659 | met on the schematic |
| model_f0: The behavioural model's f0 against the transistors' f0 at the same corner | at most 3 |  | % |  |  |  | not measured |
| vce_max: Largest collector-emitter voltage of any npn13G2, active and powered down | at most 1.5 | 1.472 | V | ff_hot | 1.1343 | 1.472 | met on the schematic |
| bp_dynamic_range: Band-pass dynamic range from .noise (stretch) | at least 45 | 40.454 | dB | tt | 40.454 | 40.454 | missed on the schematic (stretch) |
| bp_q5: Band-pass Q set to 5, within 20% (stretch) | at least 4, at most 6 | 6.7823 |  | ff_hot | 3.9283 | 6.7823 | missed on the schematic (stretch) |
| q5_stability: Q set to 5 after the trim: each fixed-seed sample's ringing decays at least 100 times over its window (the filter's stability) | at most 0.01 |  |  |  |  |  | not measured |
| logic_bench: wake_seq's self-checking bench and reset test: failed cases | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_setup_slack: wake_seq through the stock OpenROAD flow: worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| logic_hold_slack: wake_seq through the stock OpenROAD flow: worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| logic_route_drc: wake_seq through the stock OpenROAD flow: violations left after detailed routing | at most 0 |  |  |  |  |  | not measured |
| bp_f0_margin: Band-pass f0 at nominal If with room for extraction: 8840 to 11040 Hz (R15) | at least 8840, at most 11040 | 8824 | Hz | ss_cold | 8824 | 10700 | missed on the schematic |
| bp_q2_10n: Band-pass Q set to 2 at If = 10 nA (F3) | at least 1.7, at most 2.3 | 1.7358 |  | ss_cold | 1.7358 | 2.1217 | met on the schematic |
| bp_q2_100n: Band-pass Q set to 2 at If = 100 nA (F3) | at least 1.7, at most 2.3 | 2.2789 |  | ff_hot | 1.8742 | 2.2789 | met on the schematic |
| vbc_max: Largest base-collector voltage of any npn13G2 but the diodes, steady and active, nominal If, QSEL 0 and 1: at most 0 V (F7; the lower bound is the supply) | at least -1.6, at most 0 | 0.35716 | V | ss_cold | 0.0028301 | 0.35716 | missed on the schematic |
| vbc_max_10n: Largest base-collector voltage of any npn13G2 but the diodes, steady and active, If = 10 nA: at most 0 V (F7) | at least -1.6, at most 0 | 0.25627 | V | ss_cold | -0.0012343 | 0.25627 | missed on the schematic |
| vbc_max_100n: Largest base-collector voltage of any npn13G2 but the diodes, steady and active, If = 100 nA: at most 0 V (F7) | at least -1.6, at most 0 | 0.45832 | V | ss_cold | 0.0034998 | 0.45832 | missed on the schematic |
| vce_budget: Largest collector-emitter voltage of any npn13G2 over every state, If 10 to 100 nA, QSEL 0 and 1: the architecture's budget (design review, R5, F6) | at most 1.45 | 1.472 | V | ff_hot | 1.1343 | 1.472 | missed on the schematic |
| weak_inversion_min: Every hv current source in weak inversion (inversion coefficient at most 0.1): gm/Id at If = 100 nA over the same device's gm/Id at a hundredth of its current, the least over all devices | at least 0.85 | 0.4428 |  | ss_cold | 0.4428 | 0.4514 | missed on the schematic |
| iout_pd_max: Largest ILP, IBP or IHP current in power-down with the pins at 0.75 V (design review, R20) | at most 1 | 0.048497 | nA | ff_hot | 0.035514 | 0.048497 | met on the schematic |
| bias_on: Bias on: from PD_N's rise until the IREF line stays within 2 mV of its final value (design review, R13) | at most 150 | 314.73 | us | ss_cold | 193.02 | 314.73 | missed on the schematic |
| wake_q5_settle: Wake-up at QSEL 1: LP within 0.5% of its final value at READY and after (F1) | at most 0.5 | 4.9171 | % | ss_cold | 4.0231 | 4.9171 | missed on the schematic |
| wake_10n_settle: Wake-up at If = 10 nA: LP within 1% of its final value at READY and after (R7, R18) | at most 1 | 51.998 | % | tt | 51.998 | 51.998 | missed on the schematic |
| wake_100n_settle: Wake-up at If = 100 nA: LP within 1% of its final value at READY and after (R7, R18) | at most 1 | 0.011814 | % | tt | 0.011814 | 0.011814 | met on the schematic |
| core_npn_units: npn13G2 units of the schematic missing as separate instances in the simulated core (R14) | at most 0 | 0 |  | tt | 0 | 0 | met |
| lub_violations: LU.b: N+ diffusion areas outside NWell with any portion beyond 20 um of a substrate tie (P+ diffusion with contact and Metal1), drawn core | at most 0 | 0 |  | tt | 0 | 0 | met |
| wide_space_violations: Wide-line spacing on the drawn core, over parallel runs above 1 um: Metal1 0.22 um beside lines wider than 0.3 um, Metal2 to Metal5 0.24 um beside lines wider than 0.39 um; Metal1 to Metal5 0.6 um where width and run pass 10 um; TopMetal2 5 um beside lines wider than 5 um over runs above 50 um | at most 0 | 0 |  | tt | 0 | 0 | met |

## Use

Two commands do everything on a fresh machine of this kind (they install the Debian packages
they need through scripts/setup.sh):

    make ac      # the main job: the AC response at tt, printing band-pass f0 and Q (QSEL 0 and 1)
    make test    # every test; .ci/run calls it

`make test` runs, in order, each a make target that fails on a failing case:

| suite | what |
|---|---|
| meas-test | known-answer tests of the measurement code (tests/meas, inputs in tests/cases/meas) |
| trim-test | known-answer tests of the trim search's code computation (tests/trim) |
| vce-pairs | the (collector, emitter) pairs of bench/vce.sp and the (base, collector) pairs of bench/vbc.sp against every npn13G2 of the netlists under spice/ (tests/vce_pairs.tcl) |
| wake-sim | wake_seq's Icarus test (tests/wake_seq) |
| wake-cosim-test | wake_seq through d_cosim in ngspice: 28 clocks |
| signoff-run | the sign-off, `signoff run signoff/minilog_biquad.toml`: the one judge of every figure |

It ends with `N passed, M failed` over those suites. The project needs the machine's sign-off
command, `signoff` (with ngspice 45, Icarus Verilog, Verilator and the IHP SG13G2 kit under
PDK_ROOT). Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means every failing item is on the list of open items, signoff/pending, which CI prints.

Every figure the project judges is a [[spec]] row of the configuration: the locked rows
(signoff/minilog_biquad.limits.toml, a copy of the shared lock), the project's own rows on the
same benches (signoff/minilog_biquad.toml), the project checks (signoff/checks.toml), the
design review's runs (signoff/review.toml) and the support blocks alone (signoff/blocks.toml).
While designing, one bench at one corner:

    make cosim
    signoff sim signoff/minilog_biquad.toml BENCH --corner tt

A run is void when ngspice fell back on a transient operating point: every deck's post starts
with `tclsh scripts/runlog.tcl $SIGNOFF_DIR`, which fails the run when run.log holds ngspice's
note `Transient op started`; the trim search fails on the same note in its own session.

## Ports

| pin | kind | range | function |
|---|---|---|---|
| VDDA, VSS | supply | 1.45 to 1.55 V | analog supply, the only ground |
| VDDL | supply | 1.14 to 1.26 V | logic supply: wake_seq, level-shifter inputs; may rise after VDDA |
| IIN | current in | If + i | DC equal to IREF; source capacitance at most 2 pF, as in the benches |
| IREF | current in | 10 to 100 nA, PTAT | If; 32.5 nA at 27 C |
| ILP, IBP, IHP | current out | DC 1.5 If | sunk from the next stage, a node near 0.75 V |
| QSEL | VDDL logic | 0: Q = 2, 1: Q = 5 | through wake_seq: Q = 2 until clock 10 of a wake-up; Q = 5 needs the part's trim code: untrimmed, or with a higher code, the filter can oscillate |
| QTRIM3..0 | VDDL logic | two's complement | static damping trim, step 0.04, codes -8..+7; set for each part to the code whose Q at QSEL 0 lies nearest 2 (the trim search) |
| CLK | VDDL logic | 32.768 kHz | wake-up timing; may stop in power-down |
| PD_N | VDDL logic | 0 = power down | asynchronous; its rise starts the wake-up; hold low until VDDA and VDDL are within their ranges; tied to VDDL on a joint supply ramp, READY can rise before LP has settled |
| READY | VDDL logic out | | rises on the 28th CLK rise after PD_N rises; falls with PD_N |

minilog_analog, the macro less wake_seq, adds BOOST and QSEL_INT (wake_seq's outputs) as inputs
and POR_N (the VDDL detector's reset of wake_seq) as an output. wake_seq's timing, clock by
clock, is in tests/wake_seq/README.md.

## Bench conditions

bench/fixture_top.inc (minilog_biquad with wake_seq) and bench/fixture_analog.inc
(minilog_analog, with BOOST 0 and QSEL_INT = qsel as a finished wake-up
leaves them):

- IREF: PTAT, If(T) = ifnom T / 300.15 K (32.5 nA at 27 C) from the bench supply VBN; IIN: DC
  equal to IREF (times 1 + m sin(2 pi fsig t)) through 1 GOhm in parallel with cin (2 pF).
  Bench currents come from VBN, never from VDDA.
- ILP, IBP, IHP: sunk from nodes held at 0.75 V with 1 pF.
- CLK, PD_N, QSEL, QTRIM3..0: through 1 kOhm from their sources, 100 ns edges.
- fixture_top: VDDA and VDDL ramp up in 30 us from tsup (VDDL after tvddl more); CLK runs from
  tclk; PD_N rises at tpdn (50 us), falls at tpd and rises again at tpdn2 (never by default).
  up = 1 holds the supplies and PD_N up from t = 0: a deck's own operating point of the
  active circuit (wake_seq then holds BOOST 0, QSEL_INT 0, READY 0). BIFX writes If(T) as a
  voltage on node ifx.

## Benches

| bench | deck | what it prints |
|---|---|---|
| ac | bench/ac.sp | band-pass f0 and Q at QSEL 0 and 1 (locked rows, bp_f0_q5 at 0 and 70 C among them; bp_f0_margin) |
| tune | bench/tune.sp | f0 and Q at If = 100 nA and 10 nA, their f0 ratio (f0_tuning_ratio; bp_q2_10n, bp_q2_100n) |
| thd | bench/thd.sp | LP THD at 1 kHz with m = 0.5 after 6 ms; the least output currents in If |
| idle, pd | bench/idle.sp, bench/pd.sp | I(VDDA) active (1.5 to 2 ms) and in power-down with IIN and IREF applied; pin currents in power-down |
| wake | bench/wake.sp | wake-up at QSEL 0: ready_clocks, lp_settle_pct, bias_on_us, the final state |
| vce | bench/vce.sp | the largest VCE of any npn13G2 over power-up, wake-up, overload (5 If at 1.1 ms, 0.02 If at 1.3 ms, If at 1.5 ms, 1 us edges), power-down at 1.8 ms and a second wake-up from 2.0 ms; four runs in one deck: If 32.5, 10, 100 nA at QSEL 0 and 32.5 nA at QSEL 1 |
| vbc | bench/vbc.sp | the largest VBC of any npn13G2 but the diodes, 0.2 ms from the active op at 32.5 nA (QSEL 0 and 1), 10 nA and 100 nA |
| noise | bench/noise.sp | band-pass dynamic range from .noise (full scale 0.675 If rms) |
| level_shifter, vddl_detect | bench/level_shifter.sp, bench/vddl_detect.sp | the support blocks alone: levels, delays, trip points, POR_N order, leakage |
| chk_* | bench/checks/ | the project checks: wake-up at QSEL 1 and at If 10 and 100 nA, VDDA before VDDL, power-down inside a wake-up and with CLK stopped, overload, QSEL changed while active, e_2 = +0.3 and e_b = +0.07 emulated |
| rev_* | bench/review/ | the design review's runs: operating point (R1), IIN capacitance (R2), headroom (R3), BP THD (R4), noise shares (R12) |
| mismatch | scripts/trim_search.tcl | one fixed-seed sample a run, trimmed by the trim search |
| wake_rtl | make wake-rtl-figures | wake_seq's Icarus test as figures (logic_bench) |
| weakinv | bench/weakinv.tcl | gm/Id of every hv current source at If = 100 nA over its own at a hundredth of the current, from replicas at the same W, L, VDS and VSB; the least (weak_inversion_min) |
| layout_rules | scripts/layout_rules.py | LU.b and the wide-line spacings on build/layout/biquad_core.gds (lub_violations, wide_space_violations) |
| core_npn_units | bench/core_npn_units.tcl | npn13G2 instances of the simulated core against its schematic (R14) |

The settling posts (bench/post/wake.tcl, bench/checks/post/recover.tcl,
bench/checks/post/supply_order.tcl) read the deck's final window and its own operating point
(op.dat: lp_op, if_op). They print x2_latched (1 when LP is above 3 If or BP below 0.2 If),
out_dc_dev_pct (the output furthest from 1.5 If) and lp_op_dev_pct (the final LP against the
op), and print no settling figure when the final state is wrong: latched, or an output more
than 15% from 1.5 If.

## Drawn core

![biquad_core](doc/biquad_core_layout.png)

biquad_core (both compressors, both integrators, the multiplier) is drawn by
layout/biquad_core.tcl, a Magic script that reads every W, L and npn13G2 count from spice/*.sp
at each run: 252.2 x 212.5 um, 53576 um^2. Bottom up: a gate channel, the NMOS sinks of S, N
and B, their channel, the two npn13G2 rows with their channel between them, the PMOS shift
sources over their well tie, a gate channel, the NMOS sinks of K, their channel, and the
caps. The 48 units (kit cells from sg13g2_pr.gds) stand in two rows with the same sequence in
each, symmetric about each array's centre (QU, QF, QI of each loop; QB, QC, QD of the
multiplier, split by the corridor), and a dummy with every terminal on VSS at each array end.
Each 20 pF cap is four 57.7 um cap_cmim squares (MIM.g allows 5625 um^2 a device), K2's beside
K1's on one Metal5 plate. Tracks run on Metal1, stubs and trunks on Metal2; ports are labelled
on their trunks at the bottom edge. MOS fingers are at most 20 um (NMOS) and 12 um (PMOS), so
that every device lies within 20 um of a tie (LU.a, LU.b).

    make layout       build/layout/biquad_core.gds (Magic, 2 s)
    make layout-pex   build/layout/biquad_core.spice: signoff's C-only extraction with the
                      schematic's selft=0 on each npn13g2, the netlist that the rows simulate
    make layout-png   doc/biquad_core_layout.png

`signoff run signoff/biquad_core.toml` signs the core off alone: DRC (the kit's KLayout deck),
LVS (Magic, netgen), PEX, the npn13G2 unit count (core_npn_units, R14) and a planted open on
T2 (tests/faults). On the extracted core, `signoff sim signoff/minilog_biquad.toml ac --corner tt`
gives f0 9689.1 Hz, Q 1.9996 and Q5 4.9905 (with --schematic 9748.8 Hz, 2.0081, 5.0571); the
loop nodes carry 38 to 58 fF of wiring, over the plan's 20 fF (signoff/pending).

## Layout of the repository

| folder | what |
|---|---|
| layout/ | biquad_core drawn: the Magic Tcl script, the netlist step and the picture's generator |
| spice/ | the circuit: one block a file (input_stage, compressor, lossy_integrator, multiplier, expander, biquad_core, bias, level_shifter, vddl_detect, minilog_analog, minilog_biquad, wake_seq_cosim) |
| rtl/ | wake_seq.sv and its d_cosim wrapper |
| bench/ | the sign-off benches (plain ngspice decks), their fixtures and posts; bench/checks and bench/review hold the project checks and the review runs |
| scripts/ | measurement code (meas.tcl, measure.tcl), the trim search, the run-log check, setup |
| tests/ | known-answer tests (meas, trim, vce_pairs.tcl), wake_seq's testbench, the suite runner; tests/cases holds the inputs the project writes for them |
| signoff/ | the configuration and its rows, the locked limits (a copy of the shared lock) and pending |
| doc/ | design notes (each failure met, its cause and fix), the design review table (design_review.rst), the layout picture |
