# minilog-biquad: design notes

Each design failure met, in the order met: symptom, cause, fix. Figures name the run that
showed them (`signoff sim signoff/minilog_biquad.toml BENCH --corner C`, or a hand run of a
deck under build/dev/ where said).

## First cut

1. **Operating point diverged with the kit's self-heating on.** Symptom: with the level
   shifters and the VDDL detector in place, gmin and source stepping failed and ngspice
   printed "Please check your power dissipation and improve your heat sink Rth!" (hand run of
   the analog top at tt). Cause: the npn13G2 model's thermal node (rth 3.26 kK/W a unit) runs
   away in the solver's intermediate states; at the currents of this design (below 0.3 uA,
   below 1 V) self-heating is under 1 mK. Fix: every npn13G2 unit is instanced with
   `selft=0`.
2. **b legs of other lengths gave 5% less current than their W/L.** Symptom: Idc1 was
   0.473 If for a planned 0.5 If and the cancel legs 8% high, so integrator 1's gain was 0.92
   and Q came out 1.62 (hand run of the core at tt). Cause: the hv devices' current does not
   scale exactly as W/L between L = 5 um and L = 39 um. Fix: every leg's W (PMOS) or L (NMOS)
   was set from a simulated leg current at tt (within 1%).
3. **Q centred off 2 by the loop's parasitic damping.** Symptom: with all gains at 1, Q was
   2.13 at tt and Q5 5.6 (ac, tt). Cause: the loop nodes' phase, base currents and the
   compressors' shift/sink ratio add a constant damping error of about -0.02. Fix: the b base
   leg is 0.159 If (not 0.18 If), which moves both settings together: Q 2.01 and 5.07 at tt.
4. **BOOST by the gate lines upset LP by 72% at BOOST's end.** Symptom: wake-up hand run at
   tt: LP 72% off at 700 us, 1.1% at READY. Cause: the NMOS and PMOS tau lines move at
   different speeds when their reference currents step by 8, so each integrator's shift/sink
   ratio is far from 1 for tens of microseconds. Fix: the lines stay at If; each tau-setting
   pair (compressor shift and cancel, integrator sink) has a 7-unit leg switched by BOOST.
5. **Drain-side switches kicked T and S.** Symptom: 16% LP step at BOOST's end. Cause: the
   switches' channel charge (a few fC) landed on 50 fF nodes, about 100 mV on T. Fix: the
   switches sit between the legs and the supply.
6. **The boosted equilibrium was not the normal one.** Symptom: LP 1.91 If and BP 1.21 If in
   BOOST against 1.5 If (hand run, tt). Cause: in BOOST, T rises 50 mV, so the PMOS legs' VSD
   drops and the boosted shift current was 3% above the sinks; the compressors' cancel error
   (8 If x 3%) is an offset that BOOST does not scale in the offsets. Fix: the PMOS boost leg
   is 6.88 units, sized in a boosted operating point at tt.
7. **The boost legs' switching kicked the shared gate lines.** Symptom: LP 15% off 60 us after
   BOOST's end, 2.0% at READY (wake, tt). Cause: an opening switch lets the leg's source swing
   about 0.3 V, which couples through Cgs into the line that all other sinks use. Fix: the
   boost legs have their own lines PTB and NTB (2 If); LP is now 0.26% off at READY.
8. **The bias lines took 300 us to come up.** Cause: about 12 pF of weak-inversion gate on
   the IREF line (the boost legs were still on it), charged by IREF alone (R13). A start-up
   kick at the power-down release (a PMOS into the IREF line, an NMOS on PT, gated through
   capacitors from PD and PDN) was tried: as cap_cmim the kick capacitors stopped the
   operating point (gmin and source stepping failed); as MOS gate capacitors wired as
   transistors they held the start-up devices on and drew 90 uA in power-down (pd, tt:
   idd_pd_na = 90768); wired as capacitors they sat at 0 V across in power-down and coupled
   too little to change bias_on_us. It was removed; the boost legs' own lines (note 7) took
   most of the capacitance off the IREF line. bias_on_us is 257 at tt (wake), over the
   plan's 150 us: listed in signoff/pending.
9. **LP ran to 200 to 370 If early in every wake-up.** Symptom: the project checks' wake-up
   runs (chk_wake_q5, tt: LP 1.24% off at READY, 908% at If = 10 nA); the surge latched x2 high
   with an emulated e_2 of +0.3. Cause: PTB (fed from the IREF line) came up 150 us before NTB
   (fed from PT into 5600 um^2 of leg gate), so in BOOST each integrator had eight shift
   units against one sink unit: a gain of 8. Fix: NTB is fed 2 If from PT and PTB is fed from
   NTB, so a boosted shift never precedes its boosted sink; LP is 0.009% off at READY at Q = 2
   and 0.10% at Q = 5 (wake, chk_wake_q5, tt).
11. **VCE reached 1.4998 V at wake-up.** Symptom: vce, tt. Cause: the integrators' and the
   multiplier's collectors hung from the header rail at VDDA while the cap nodes start at VSS.
   Fix: those collectors hang from VHC, a PMOS diode below the header (0.4 to 0.55 V); vce_max
   1.19 V at tt. A first diode of W/L = 2 dropped 0.8 V at If = 100 nA and saturated the
   integrators at ss_cold (tune); it is W/L = 40.
12. **Newton failed at ss_cold and at If = 10 or 100 nA.** Symptom: "source stepping failed",
   then ngspice's transient fallback, whose AC came out wrong (tune, ss_cold: no peak). Cause:
   the leakage-level nodes of the VDDL detector and level shifters leave the Jacobian nearly
   singular. Fix: `rshunt=1e12` in the [spice] options (at most 1.55 pA a node) and operating
   point guesses in bench/fixture_analog.inc.
13. **A 10 us supply ramp stopped the wake transient.** Symptom: "Timestep too small" on the
   IIN log diode at 6.5 us (wake, tt). Fix: the fixture ramps VDDA and VDDL in 30 us.

From the block work on level_shifter and vddl_detect (bench/level_shifter.sp, bench/vddl_detect.sp):

14. **vddl_detect's rising trip was 1.05 to 1.15 V** (first sizing), too close to VDDL's
   1.14 V minimum. Cause: the feedback NMOS held the middle of the input stack near
   VDDA - Vtn. Fix: feedback NMOS 0.3/10, input NMOS 0.3/5, two feedback PMOS in series: trips
   0.89 V rising and 0.53 to 0.60 V falling at the three corners.
15. **Cutting vddl_detect's leakage pushed its falling trip below 0.5 V.** Fix: only the first
   input PMOS is long (10 um); worst VDDA current 0.17 nA (ff, 70 C, VDDL 1.14 V).
16. **POR_N released early when VDDA comes up last** (at VDDA = 0.59 V). Fix (partial): a skewed
   VDDL-side inverter releases it at 0.65 to 0.79 V; a VDDA-level detector would close it.
17. **The Schmitt trigger's edge stalled the transient.** Symptom: "Timestep too small" on
   the IIN log diode when VDDL crossed the detector's trip (chk_supply_order, tt, t = 1.023 ms).
   Cause: with no load on X, EN and ENB the regenerative edge had no time constant. Fix:
   wire-load estimates on those nets (10 fF, 20 fF, 20 fF), marked as such.
18. **A current limit on the x2 copy into in2 (second review, case 1) collapsed Q.** Tried: an
   NMOS on the IREF line (W/L = 8) in series with the x2 copy into mirror B, meant to pass at
   most 4 If. Symptom: Q 0.91 (ac, tt). Cause: with its gate at VGS(If) the device's source,
   the copy's collector, sat near 60 mV and saturated the npn. Removed; case 1 stays open
   (signoff/pending): a limit needs a gate line of its own, about 0.4 V above the IREF line.

## One judge

19. **The vce bench's overload aborted at its 1 us edge.** Symptom: "Timestep too small" on
   the IIN log diode at 1.299 ms, the step from 5 If down to 0.02 If, QSEL 1 run (vce, tt).
   Cause: the edges sat inside a B source's pwl(time, ...), whose corners are no breakpoints,
   so the step ran into the corner with a large step. Fix: the overload's shape is a PWL
   voltage source (VOVL, its corners are breakpoints) times If(T) in the B source.
20. **ngspice read a run tag as a number.** Symptom: `set tag = 10n` wrote vce_1E-08.dat and
   the post found no vce_10n.dat (vce, tt). Fix: tags that do not start with a digit (i10n).
21. **The op after a transient is at wake_seq's cleared state.** Symptom: the op of a QSEL 1
   deck reads QSEL_INT 0 and READY 0, also without reset (hand run of chk_wake_q5 under
   build/dev). Cause: d_cosim starts the Verilated state anew for each analysis. Effect: a
   QSEL 1 deck's op is at Q = 2; LP's DC moves 0.24% with the code (1.8% with e_b = +0.07
   emulated), so those decks' op rows allow 5%, a latch being 100% or more.
22. **Q2S runs at VBC of about 0 V by construction.** The x2 copy sunk from S1 has its base
   on K2 and its collector on S1, both one VBE at 1.5 If: VBC is +0.5 mV at tt (vbc, tt), so
   the VBC row at 0 V is met or missed by a few mV on this device whatever the collector rail.

## The drawn core

23. **The npn13G2 cells' pSD came 0.1 um apart.** Symptom: 132 pSD.b errors (drc). Cause: a
   6.8 um pitch left the cells' 6.7 um pSD 0.1 um apart, and the two rows 0.29 um apart
   (pSD.b: 0.31 um, or merged). Fix: a 6.7 um pitch, so the pSD abut and merge; rows 7.45 um
   apart.
24. **The cap via stacks broke the Metal3 and Metal4 minimum area.** Cause: 0.3 um landing
   squares (0.09 um^2, M3.d and M4.d 0.144). Fix: 0.4 um squares.
25. **Contacts at the end of the gate channels' substrate ties.** Symptom: Cnt.c and Cnt.g2
   (drc). Cause: each tie followed its track, which in the gate channels only reaches the VSS
   trunk in the margin, so the tie was a short piece with contacts at its Activ end. Fix: every
   tie spans the core.
26. **LVS refused the schematic's wire-load capacitors** (ideal elements). Removed from
   spice/biquad_core.sp once the extracted core matched.
27. **The extracted core's QSEL = 1 operating point failed.** Symptom: ac at tt on the extracted
   core: "The temperature limiting function received NaN", gmin and source stepping failed,
   no figure. Cause: signoff's extracted netlist names each unit `npn13g2 nx=1` and drops the
   schematic's `selft=0`, so the kit's self-heating came back (note 1). Fix: the rows simulate
   the project's netlist (`extracted` in signoff/minilog_biquad.toml): signoff's extraction with
   the schematic's selft=0 on each npn13g2 (`make layout-pex`); ac at tt then gives
   9499.9 Hz, Q 1.9905, Q5 4.9322 (schematic 9561.5 Hz, 2.0017, 5.0165).
28. **Device probes cannot read an extracted core.** Symptom: rev_headroom at ss_cold on the
   extracted core: "no such device or model name n.xdut.xcore.xc1.xmcn.nsg13_hv_nmos" and 16
   more. Cause: rev_headroom and rev_dcop read VDS and unit currents by the schematic's device
   names (@n..., @q...), which the extracted netlist numbers afresh. Open: a hand run with `--schematic` gives
   rev_headroom at ss_cold vds_min_v 0.2547; the two benches need node-voltage probes.
29. **Loop-node wiring over the plan's 20 fF** (signoff/pending, core-loop-wiring): 38 to
   58 fF on S, T, B and N, from tracks and trunks of 100 to 200 um a node and the sinks' drain
   strips; open.

## Corners, the If range and the drawn core

30. **Current sources out of weak inversion, and a re-size that broke the wake-up (attempt 1
   on weak_inversion_min).** Symptom: the NMOS unit 20u/10u gives gm/Id 0.80 of its own
   value at a hundredth of the current at ss_cold and 100 nA, the PMOS unit 20u/5u 0.81, the
   expander's 6u/6u mirrors 0.44 (weakinv, three corners). Tried: NMOS units 30u/5u (W/L 6),
   PMOS units 36u/3u (W/L 12), mirrors 60u/2u, every leg set from a simulated leg current at
   tt, tau pairs at 1.05 If. f0 came to 9.78 kHz at tt, 8.89 at ss_cold and 10.81 at ff_hot
   (ac, extracted core), but LP was 2.5% off at READY (bias on 639 us, wake, tt) and Newton
   lost the QSEL = 1 operating point at ss_cold and ff_hot. Reverted to the first cut's sizes;
   the start-up drive (note 35) removes the slow bias lines, the first cause.
31. **Q = 2 drifts with temperature (attempt 1 on the Q centring).** Symptom: damping falls by
   0.057 from 0 to 70 C at tt models (hand runs of the ac deck at .temp 0 and 70). Cause: the
   b legs (PMOS, L 5 to 14 um) and K legs (NMOS) have other L than their reference diodes, and
   the ratio of two weak-inversion devices of different L moves with temperature: +2.7% from
   27 to 70 C for the PMOS legs, -0.9% for the NMOS legs (lone-device runs under build/dev).
   Tried: lines PB and NB of the b family with every leg at their L (8 um). The drift went
   (Q 2.10 at ff_hot instead of 2.21), but Newton then failed at QSEL = 1 (ac, ss_cold).
   Reverted; the legs' L stay, listed with the Q rows.
32. **Damping against beta (attempt 1 on F3).** Symptom: Q = 2 is 1.85 with hbt wcs and 2.06
   with bcs at tt (hand runs). Cause: the expander copies' base currents on K1 and K2, about
   18/beta of damping. Tried: a beta-tracking leg, four npn units at 2 If whose base current
   is copied 1:6 into Idc1: the spread fell from 0.056 to 0.017 of damping, but its base line
   is a 250 MOhm node, which stopped the transient step at a QSEL edge (ac with a ring-down,
   tt). Reverted with note 30.
33. **Newton and the QSEL = 1 operating point.** Symptom: "source stepping failed", then the
   transient fallback (ac at QSEL 1 with the re-sized circuit; mismatch samples at their QSEL 1
   job on the extracted core). Causes found: at reltol 1e-4 Newton cycles even from the
   circuit's own solution (at 1e-3 it converges, the AC the same to 5 digits); with ideal level
   shifters or an ideal VDDL detector it converges (hand runs, ff_hot), so the shifter latches
   and the detector's leakage-level nodes are part of it; and `reset` does not evaluate a
   .nodeset's parameter again, so the trim search's long session kept its first job's
   guesses. Fix (partial): the trim search runs each job's analysis in a fresh session from
   literal nodesets at that job's op, at reltol 1e-3. Open: where the short sessions reach the
   QSEL = 1 op only by the transient fallback, Newton fails from it too (2 of 3 samples,
   mismatch, tt); KLU for those ops made it worse (4 of 4 failed).
34. **The IHP switch starved the HP output.** Symptom: HP at 4.3 If after the wake-up at
   ss_cold (wake, ss_cold: the post voided the settling figure). Cause: an NMOS series switch
   (gate PDN) had 1.45 - 0.75 V of drive at 0 C. Fix: a PMOS switch, gate PD; IHP in
   power-down 0.049 nA at ff_hot (pd).
35. **Bias lines slow at the wake-up (R13, attempt 1).** Symptom: bias on 256 us at tt, 416 us
   at 10 nA (wake, chk_wake_10n). Tried: a wake_seq output KICK (release to rise 2) driving
   about 1 uA into the diodes of IREF and NTB: bias on 87 us at tt, 84 at ss_cold, 89 at
   ff_hot (wake), LP 2.09% off at READY at 10 nA (chk_wake_10n, tt, from 48%). A first version
   also pulled PT and PTB down and drove LP to 760 to 2800 If with 42 to 151 uA from VDDA
   (design review of the change). Removed: with the two pull-up devices on the lines, the
   mismatch samples' operating points failed (0 of 3 samples, mismatch, tt; 2 of 2 without
   them), and KICK had no end with CLK stopped.
36. **Collector rail (F7, R5, attempt 1).** Symptom: VBC +0.1 V on QI at tt (vbc), VCE up to
   1.486 V at the ff_hot wake-up. Tried: a bleed of If on VHC and a PMOS bypass of its diode
   from rise 12 (a wake_seq output RAIL): VBC of QI and QC below 0 V (the largest, Q2S, at 0 V
   by construction: +0.5 mV tt, +3.2 mV ff_hot), VCE 1.31 V at ff_hot with the start-up drive
   (vce). Removed with the drive: without it the bypass closes before the cap nodes are up at
   10 nA and put 1.545 V across QI at ff_hot (vce), over the locked 1.5 V.

## Centring f0

37. **Band-pass f0 at Q = 5 below 8.5 kHz at ss, 70 C.** Symptom: with the lock's row bp_f0_q5
   (ac at 0 and 70 C at each corner), f0 at QSEL 1 was 8486.6 Hz at ss_cold models, 70 C
   (limit 8500), QSEL 0 8580.7 Hz (ac, --corner tt,ss_cold,ff_hot --at temp=0,70, extracted
   core). Cause: f0 centred low, 9499.9 Hz at tt against the 9.82 kHz of If/(2 pi C n VT);
   the slow corner's capacitors take about 9% more, 70 C 1% more, QSEL 1 1% more.
38. **The ac deck's QSEL 1 op at 0 C.** Symptom: ngspice's transient fallback (a void run) on
   the QSEL 1 op at ff_hot, 0 C at the config's reltol 1e-4, also with QSEL 1 from the deck's
   start and with `alter` in place of `reset`; with the tau pairs at 1.02 If, at ss_cold, 0 C
   at reltol 1e-3 as well (ac, --at temp=0,70). Cause: Newton cycling, as note 33; converged
   at 1e-4, 3e-4 and 2e-3 there (hand runs of the deck under build/dev), and 3e-4 failed at
   ff_hot, 0 C. Fix: the deck sets reltol 1e-3 for the QSEL 0 op and 2e-3 for the QSEL 1 op,
   which converge at all six corner and temperature pairs; f0 and Q agree to 5 digits at 2e-3
   and 3e-4 where both converge.
39. **f0 centring, attempt 1: tau pairs 4.5% up by W.** The shift, cancel and K sinks and their
   BOOST legs 1.045 times wider. The 20.9 um NMOS drew as two 10.45 um fingers (NMOS fingers
   at most 20 um), which carry about 1.8% less per W than the 20 um unit, and Q set to 2 rose
   to 2.36 at ff_hot (ac, extracted core; limit 2.3), Q5 8.77. Reverted: the NMOS are scaled
   by L (20u/9.46u gives 1.0441 to 1.0462 of 20u/10u over 0 to 70 C and the three corners,
   lone-device runs under build/dev/mos), the PMOS by W.
40. **f0 centring, attempt 2: tau pairs at 1.045 If by L.** f0 at QSEL 0 9031 Hz at ss_cold to
   10952 Hz at ff_hot (11054 Hz at ff, 0 C), 8860 Hz or more at QSEL 1 (ac, every corner, 0 and
   70 C), but the QSEL 1 wake-up at ff_hot went from 0.53% to 2.53% at READY, over its 1%
   limit, and 5.18% at ss_cold against the listed 4.56% (chk_wake_q5). Cause: LP steps 7 to 17%
   at BOOST's end (F1) and rings at Q = 5; the figure at READY samples that ring, and f0 and Q5
   move its phase and decay. Left out.
41. **f0 centring, attempt 3: tau pairs at 1.02 If.** A sweep of the pair ratio with shift and
   sink matched (PMOS W times r, NMOS L for the same current), chk_wake_q5 at tt, ss_cold and
   ff_hot: LP at READY at ff_hot 0.18% (1.01), 0.49% (1.015), 0.89% (1.02), 1.35% (1.025),
   1.53% (1.03), 1.94% (1.035), 2.14% (1.04), 2.53% (1.045). (A first sweep took NMOS L as
   10 um / r, which in weak inversion gives only r^0.79, and was discarded.) Built: 1.02,
   PMOS 20.71u and 142.39u, NMOS L 9.75u. f0 8824 Hz at ss_cold to 10700 Hz at ff_hot at
   QSEL 0, 8656.4 Hz or more at QSEL 1 (ac, every corner, 0 and 70 C); bp_f0_margin's 8840 Hz
   stays missed by 0.2% (pending), since a larger ratio takes the wake-up at ff_hot over 1%.
   The listed misses stay within a tenth: LP at READY at QSEL 1 4.46% at worst (ss_cold),
   4.92% after READY (listed 4.73%; chk_wake_q5), 51.7% and 52.0% at 10 nA (chk_wake_10n,
   tt), 5.11% with e_b (chk_wake_q5_eb, tt), 40.45 dB (noise, tt), Q5 6.78 at ff_hot (ac).
