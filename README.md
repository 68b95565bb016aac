# minilog-biquad

A hard macro for an IHP SG13G2 sensor-interface chip: a current-mode, Class A, log-domain
universal biquad in the Kerwin-Huelsman-Newcomb structure. Two state-space log-domain lossy
integrators (npn13G2 translinear loops on 20 pF cap_cmim capacitors) with their loss cancelled by
translinear feedback give low-pass, band-pass and high-pass output currents with
f0 = If / (2 pi C n VT), 8.7 to 10.5 kHz over the corners (Results) from a 32.5 nA PTAT reference, Q = 2 or 5 (QSEL) and a
4-bit damping trim (QTRIM). It draws 0.81 uA from 1.5 V when active and 0.62 nA at most when
powered down (Results). A SystemVerilog wake-up sequencer (wake_seq) releases it in 28 clocks of a
32.768 kHz clock.

This is the first cut: every block in transistors (schematic level), the sequencer, a bench
for every row of the specification, the sign-off in CI, and the drawn core (Drawn core), which
every row now simulates as extracted. The behavioural model, the sequencer's OpenROAD flow and
the datasheet are not built yet (signoff/pending).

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

   biquad_core = integrator 1 + integrator 2 + multiplier (the block to be drawn)
   IREF ──► bias: IREF line (NMOS sinks), PT line (PMOS sources), BOOST lines PTB/NTB,
            offsets O1..O3, b legs (QSEL, QTRIM), header rails VH/VHC, start-up kick, power-down
   CLK, PD_N, QSEL ──► wake_seq (1.2 V) ──► READY, BOOST, QSEL_INT ──► level_shifter x7 ──► 1.5 V
   VDDL ──► vddl_detect: forces power-down, BOOST 0, Q = 2, QTRIM 0 while VDDL is absent; POR_N
```

Signal flow (all Class A totals): in1 = u + b x1 - x2 + O1, in2 = x1 + x2 - O2,
tau x' = in - x in each integrator, b = 1 - 1/Q, so LP = 1/(p^2 + p/Q + 1), BP = p LP,
HP = p^2 LP with p = s tau.

## Results

From `signoff run signoff/minilog_biquad.toml` in CI's run of `.ci/run` on a clean clone of
commit 9d25c66 (2026-12-25), copied from the run's spec/table.md. Every row is judged at tt,
ss_cold and ff_hot (the mismatch row: 30 fixed-seed samples at tt, each trimmed by the trim
search) on the schematic, before the core was drawn. "Worst" is the value nearest its limit.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band-pass f0 at nominal If (32.5 nA PTAT), Q set to 2: 10 kHz within 15% | at least 8500, at most 11500 | 8690 | Hz | ss_cold | 8690 | 10545 | met on the schematic |
| f0 at If = 100 nA over f0 at If = 10 nA | at least 9, at most 11 | 9.8618 |  | ss_cold | 9.8618 | 9.9032 | met on the schematic |
| Band-pass Q set to 2 | at least 1.7, at most 2.3 | 2.2127 |  | ff_hot | 1.8417 | 2.2127 | met on the schematic |
| Band-pass Q set to 2, fixed-seed mismatch run at typical, every sample | at least 1.7, at most 2.3 | 2.0936 |  | tt sample 21 | 1.9066 | 2.0936 | met on the schematic |
| Low-pass THD at 1 kHz, sinusoid of 0.5 If on DC If | at most 1 | 0.35906 | % | ss_cold | 0.3431 | 0.35906 | met on the schematic |
| Active current from the 1.5 V supply, bench currents excluded | at most 2 | 0.81114 | uA | tt | 0.81114 | 0.81114 | met on the schematic |
| Power-down current from the 1.5 V supply | at most 50 | 0.62248 | nA | ff_hot | 0.45611 | 0.62248 | met on the schematic |
| Ready rises 28 clocks after power-down is released (transistors with the logic) | at least 28, at most 28 | 28 | clocks | tt | 28 | 28 | met on the schematic |
| Low-pass output within 1% of its final value when ready rises | at most 1 | 0.13179 | % | ff_hot | 0.0092422 | 0.13179 | met on the schematic |
| The behavioural model's f0 against the transistors' f0 at the same corner | at most 3 |  | % |  |  |  | not measured |
| Largest collector-emitter voltage of any npn13G2, active and powered down | at most 1.5 | 1.486 | V | ff_hot | 1.1643 | 1.486 | met on the schematic |
| Band-pass dynamic range from .noise (stretch) | at least 45 | 40.487 | dB | tt | 40.487 | 40.487 | missed on the schematic (stretch) |
| Band-pass Q set to 5, within 20% (stretch) | at least 4, at most 6 | 6.9879 |  | ff_hot | 3.987 | 6.9879 | missed on the schematic (stretch) |
| wake_seq's Icarus testbench: failed cases | at most 0 | 0 |  | tt | 0 | 0 | met |

## Use

Two commands do everything on a fresh machine of this kind (they install the Debian packages
they need through scripts/setup.sh):

    make ac      # the main job: the AC response at tt, printing band-pass f0 and Q (QSEL 0 and 1)
    make test    # every test; .ci/run calls it

`make test` runs, in order: the measurement code's known-answer tests, wake_seq's Icarus test,
its d_cosim run in ngspice, the level shifter and VDDL detector benches at three corners, the
trim search's tests, the project checks, the design review's runs, and the whole sign-off
(`signoff run signoff/minilog_biquad.toml`). It ends with `N passed, M failed` over those suites.

The project needs the machine's sign-off command, `signoff` (with ngspice 45, Icarus Verilog,
Verilator and the IHP SG13G2 kit under PDK_ROOT). Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failing item is on the list of open
items, signoff/pending, which CI prints.

## Drawn core

![biquad_core](doc/biquad_core_layout.png)

biquad_core (both compressors, both integrators, the multiplier) is drawn by
layout/biquad_core.tcl, a Magic script that reads every W, L and npn13G2 count from spice/*.sp
at each run: 252.2 x 212.2 um, 53515 um^2. Bottom up: a gate channel, the NMOS sinks of S, N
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
T2 (tests/faults). On the extracted core at tt, ac gives f0 9499.9 Hz, Q 1.9905 and Q5 4.9322
(schematic 9561.5 Hz, 2.0017, 5.0165); the loop nodes carry 38 to 58 fF of wiring, over the
plan's 20 fF (signoff/pending).

## Layout of the repository

| folder | what |
|---|---|
| layout/ | biquad_core drawn: the Magic Tcl script, the netlist step and the picture's generator |
| spice/ | the circuit: one block a file (input_stage, compressor, lossy_integrator, multiplier, expander, biquad_core, bias, level_shifter, vddl_detect, minilog_analog, minilog_biquad, wake_seq_cosim) |
| rtl/ | wake_seq.sv and its d_cosim wrapper |
| bench/ | the sign-off benches (plain ngspice decks), their fixtures and post scripts; bench/checks and bench/review hold the project checks and the review runs |
| scripts/ | measurement code (meas.tcl, measure.tcl), the trim search, setup |
| tests/ | known-answer tests, wake_seq's testbench, block benches, runners |
| signoff/ | the configuration, the locked limits (a copy of the shared lock) and pending |
| docs/ | design notes (each failure met, its cause and fix) and the review table |
| doc/ | the layout picture |
