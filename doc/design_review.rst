==========================================
minilog-biquad: the project's review table
==========================================

Each finding of the design review (R1 to R21, F1 to F8), each case of the second review of
the plan and each fault found after the sign-off, with its failing case, its severity, the fix or the reason for none, and the row
that answers it. Every row is a [[spec]] row of signoff/minilog_biquad.toml or of the files it
includes (checks.toml: the project checks; review.toml: the review runs; blocks.toml: the
support blocks), judged by ``signoff run signoff/minilog_biquad.toml``; a row that misses
stands in signoff/pending with its figure and the run that gave it.

Severity: **high**, a locked row or the macro's function fails; **medium**, a budget or a
project row fails, or a figure can mislead; **low**, an estimate or a rejected option.

Design review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - row or run that answers it
   * - R1
     - Class A DC bookkeeping missing: in2 = x1 + x2 has no equilibrium; x2 at 0.5 If, LP
       below zero in the THD bench; HP with no DC
     - high
     - offsets O1 = (2 - 1.5 b) If, O2 = O3 = 1.5 If put every branch at 1.5 If; O1 from the
       QSEL and QTRIM legs; IIN DC = IREF in the benches
     - dcop_in1 ... dcop_sink2, dcop_worst, dcop_drift (rev_dcop, every corner);
       thd_least_lp, thd_least_bp, thd_least_hp (thd, every corner)
   * - R2
     - the IIN pin was the in1 summing node: the source's 2 pF inside the loop
     - high
     - input_stage: a log diode at the pin and a matched copy into in1
     - cin_q2_f0_c0, cin_q2_q_c0, cin_q2_f0_c10, cin_q2_q_c10 and the same at Q = 5
       (rev_cin, tt): Q at Q = 2 moves 2.17% with 10 pF, pending
   * - R3
     - no level shift into integrator 2: its sink in triode
     - high
     - a second compressor at in2
     - headroom_vds, headroom_below, headroom_vdss (rev_headroom, ss_cold)
   * - R4
     - Class A range near f0: a peak input above If/(Q sqrt 2) cuts the compressor off
     - medium
     - 1.5 If DC gives 0.53 If at Q = 2; the datasheet states the range
     - bp_thd (rev_bp_thd, tt): 1.95%, missed, pending
   * - R5
     - VCE reached VDDA where power-down pulled an emitter to VSS under a supply-side collector
     - high
     - hv PMOS headers open in power-down, rail clamped; VHC rail for the integrators and the
       multiplier; budget 1.45 V
     - vce_max (locked), vce_budget (vce, every corner)
   * - R6
     - power-down with IIN and IREF still flowing: about 0.65 uA through a Darlington
     - high
     - hv clamps on IIN and IREF, gate lines cut and clamped, caps and emitters to VSS
     - idd_pd (locked; the pd bench keeps IIN and IREF applied), iout_pd_max (pd, every
       corner)
   * - R7
     - wake-up at Q = 5 or If = 10 nA: LP 2 to 7% off at READY
     - high
     - BOOST x8 on the tau-setting pairs only, clocks 1 to 20; Q held at 2 until clock 10
     - wake_q5_clocks, wake_q5_ready, wake_q5_settle (chk_wake_q5, every corner);
       wake_10n_* (chk_wake_10n, tt): missed, pending; wake_100n_* (chk_wake_100n, tt)
   * - R8
     - VDDA up before VDDL: the macro may run active, boosted or at Q = 5
     - high
     - vddl_detect forces power-down, BOOST 0, Q = 2 and QTRIM 0 while VDDL is absent
     - order_idd, order_iout, order_boost, order_clocks, order_ready, order_settle
       (chk_supply_order, tt); det_* (vddl_detect, every corner)
   * - R9
     - QSEL = 1 on an untrimmed or wrongly trimmed part oscillates
     - medium
     - the README's Ports table states that QSEL = 1 needs the part's trim code (the datasheet
       is not built); Q is held at 2 during the wake-up
     - q5_stability (locked, mismatch: each trimmed sample's ringing at QSEL 1 decays);
       qsel_rise_pp, qsel_fall_pp (chk_qsel_change, tt)
   * - R10
     - the f0 budget of 8% could not close: the cap corners alone take 10%
     - medium
     - the budget in parts (caps and n fixed, beta, mirror, loop nodes, extraction)
     - bp_f0 (locked, ac, every corner)
   * - R11
     - Q = 5 after the Q = 2 trim code keeps -0.3 e_b: about 21% of parts out of 4 to 6
     - medium
     - k = 8 units in the b path; a second code for QSEL = 1 if the spread still misses
     - bp_q5 (locked, stretch); the mismatch bench prints bp_q5_trimmed: pending
       (bp_q5-stretch)
   * - R12
     - the dynamic range estimate counted too few noise sources; band and full scale open
     - low
     - band 1 to 100 kHz, full scale defined, at most 30 devices that count
     - noise_band_lo, noise_band_hi, noise_fs, noise_share_sum, noise_devices
       (rev_noise_share, tt); bp_dynamic_range (locked, stretch)
   * - R13
     - bias on in 20 us is impossible: IREF alone charges the gate lines
     - medium
     - budget of 150 us, inside BOOST; a start-up drive (wake_seq's KICK) gave 87 us and was
       removed, since it broke the mismatch samples' operating points (design notes 35)
     - bias_on (wake, every corner), wake_q5_bias_on (chk_wake_q5, every corner): missed,
       pending
   * - R14
     - the extracted core may merge a device's units into one m-device, one mismatch draw
     - high
     - units stay separate instances in schematic and extraction
     - core_npn_units (core_npn_units: npn13G2 instances of the simulated, extracted core
       against its schematic; also a row of signoff/biquad_core.toml)

Review of the first cut and of its revision
===========================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - row or run that answers it
   * - F1
     - QSEL = 1 wake-up at ff_hot: LP rings after BOOST, 0.99988% at READY, 1.0004% after;
       only tt was checked
     - high
     - boosted equilibrium equal to the normal one at every corner; BOOST may end in steps
     - wake_q5_settle (chk_wake_q5, every corner, 0.5%): missed at every corner on the
       extracted core (4.0 to 4.9%), pending
   * - F2
     - the expander's PMOS mirrors run at gm/Id 16 to 18 /V: not weak inversion
     - medium
     - wider mirrors (R19)
     - weak_inversion_min (weakinv, every corner): missed, pending; a re-size was tried and
       reverted (design notes 30)
   * - F3
     - Q = 2 is 2.305 at 100 nA, ff_hot, and 1.741 at 10 nA, ss_cold
     - high
     - fewer base currents on K1 and K2, a beta-tracking leg in b, spread centred; a
       beta-tracking leg and same-L legs of b were tried and reverted (design notes 31, 32)
     - bp_q2_100n, bp_q2_10n (tune, every corner), bp_q2 (locked)
   * - F4
     - settling figures compared LP with its own final value: a latched x2 "recovered"
     - high
     - a wrong final state gets no settling figure (R18)
     - the settling posts; every \*_latch and \*_op row; e2_overload_recover now has no
       figure (pending)
   * - F5
     - ac's QSEL = 1 operating point needs source stepping and can fall back on a transient
       op, whose AC is a dead filter's
     - high
     - a run with the fallback is void; steered legs were tried with the re-size and
       reverted with it; the trim search measures each job in a fresh session (design notes
       33)
     - every bench: its post starts with scripts/runlog.tcl, which fails the run on ngspice's
       note ``Transient op started``; the trim search checks its own session
   * - F6
     - the vce bench's second wake-up never ran; zero-time overload steps aborted
     - medium
     - a true second wake-up, 1 us edges, If 10 to 100 nA, QSEL 1
     - vce_max (locked), vce_budget (vce, every corner): vce_budget pending
   * - F7
     - QI and QC run with VBC +0.36 V (32.5 nA) and +0.46 V (100 nA) at ss_cold
     - high
     - bleed on the collector rail and a bypass from rise 12: tried and removed, since without
       the start-up drive the bypass put 1.545 V across QI at ff_hot, 10 nA (design notes 36)
     - vbc_max, vbc_max_10n, vbc_max_100n (vbc, every corner): missed, pending
   * - F8
     - the dynamic range's full scale is a constant at which BP THD is 1.97%
     - medium
     - full scale at 1% THD from a transient
     - bp_dynamic_range (locked, stretch); the noise bench still uses the constant
       (pending, noise-full-scale)
   * - R15
     - f0 keeps 2.2% at ss_cold (8690 Hz) before extraction
     - medium
     - tau pairs at 1.02 If (design notes 41); a larger ratio takes the QSEL 1 wake-up at
       ff_hot over 1% at READY
     - bp_f0_margin (ac, every corner, 8840 to 11040 Hz): 8824 Hz at ss_cold, pending
   * - R16
     - with e_2 > 0 and x1 cut off, x2 latches above O2/e_2
     - high
     - bound the x2 copy into in2 near 4 If, outside the signal range
     - e2_overload_*, e2_retune_* (chk_e2_overload, chk_e2_retune, tt): missed, pending
   * - R17
     - a gate-line RC for noise meets rshunt and gmin: 2 to 4% current errors
     - low
     - none: the RC is rejected; the PT line is fed N If into an N-unit diode
     - noise shares (rev_noise_share, tt); bp_dynamic_range (locked, stretch)
   * - R18
     - the F4 guard at 1.5 If within 5% voids a healthy ff_hot wake-up
     - medium
     - latch flags (LP above 3 If, BP below 0.2 If), outputs within 15% of 1.5 If, final LP
       against the deck's own operating point
     - wake_settle (locked), wake_latch, wake_op (wake, every corner); the same flags in
       every settling check
   * - R19
     - a fixed gm/Id bound is no fixed inversion level over temperature
     - medium
     - inversion coefficient at most 0.1 at If = 100 nA; PMOS units W/L about 11, mirrors
       about 30
     - weak_inversion_min (weakinv, every corner)
   * - R20
     - in power-down a PMOS leg at an output pin conducts into the clamped rail
     - medium
     - a PMOS series switch (gate PD) between mirror B's leg and the IHP pin, built (an
       NMOS switch starved HP at ss_cold, design notes 34)
     - iout_pd_max (pd, every corner)
   * - R21
     - the QSEL = 1 op from the QSEL = 0 solution fails too; one fallback voids the ac deck
     - high
     - no transient fallback in any log; the causes found are in design notes 33
     - scripts/runlog.tcl in every bench's post; ac and mismatch rows

Second review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - row or run that answers it
   * - 1
     - x2 latches high with e_2 > 0 (e_2 = +0.3: at the wake-up and through an overload), and
       a 100 to 10 nA retune ends off
     - high
     - bound the x2 copy into in2 (R16); a first current limit collapsed Q (design notes 18)
     - e2_overload_recover, e2_overload_latch_pre, e2_overload_latch, e2_overload_op,
       e2_retune_recover, e2_retune_latch_pre, e2_retune_latch, e2_retune_op (tt): pending
   * - 2
     - QSEL = 1 wake-up with e_b = +0.07: the Q step at READY disturbs LP
     - medium
     - wake_seq applies QSEL from clock 10, inside BOOST
     - eb_clocks, eb_ready, eb_settle, eb_latch, eb_op (chk_wake_q5_eb, tt)
   * - 3
     - VDDA before VDDL: no reset of wake_seq while PD_N is high as VDDL rises
     - high
     - vddl_detect's POR_N clears wake_seq with PD_N
     - order_* (chk_supply_order, tt); det_por_after_en, det_por_low, det_por_vdda0,
       det_por_vdda_rise (vddl_detect, every corner); logic_bench (wake_rtl: POR from random
       states)

Review of the start-up drive, the collector rail, the x2 bound and the IHP switch
=================================================================================

One reviewer worked cases through the plan of these changes at ss_cold and ff_hot, in copies
of the netlists of its own and with the project's benches (schematic), while a first version
was built beside it. Each fault below is one it showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - row or run that answers it
   * - C1
     - pull-downs on PT and PTB during KICK overdrive the PMOS side: LP 760 to 2800 If,
       42 to 151 uA from VDDA
     - high
     - the PT and PTB pull-downs dropped; the whole drive was removed later (design notes 35)
     - wake_latch, wake_op, wake_settle (wake, every corner)
   * - C2
     - KICK ends on a clock edge only: with PD_N high and CLK stopped the drive stays on
       (about 15 uA without the PMOS pull-downs)
     - medium
     - the drive was removed; a new one needs an end that does not wait for the clock
     - bias_on (pending)
   * - C3
     - with the drive, the IREF line at 10 nA is overdriven and relaxes through its diode:
       bias on 363 us at 10 nA; LP 1.26% off at READY at ss_cold, 10 nA
     - medium
     - none yet; the rest of the error is the step at BOOST's end (boosted and normal
       equilibria differ)
     - wake_10n_ready, wake_10n_settle (chk_wake_10n, tt): pending
   * - C4
     - with e_2 = +0.3 the drive latches x2 (LP 763 If during KICK; 16.6 If at READY)
     - high
     - no x2 bound built (R16 open)
     - e2_overload_*, e2_retune_* (tt): pending
   * - C5
     - the rail bypass puts VH across QI and QC when x1 is cut off: 1.465 V (tt), about
       1.51 V (ff_hot) in the latched state; 1.537 V at rise 12 at ff_hot, 10 nA without a
       working drive
     - high
     - the bypass was removed with the drive (design notes 36); the first cut's rail stays
     - vce_max (locked), vce_budget (vce, every corner, If 10 to 100 nA, QSEL 0 and 1)
   * - C6
     - the x2 breaker as planned: QX at 1.49 to 1.53 V collector-emitter, its pull-down
       cannot conduct (0.9 V of back bias), f0 +1.5% from its cascode gate on the IREF line,
       XC floats in power-down
     - high
     - not built
     - e2_* rows (pending)
   * - C7
     - an NMOS switch on the IHP pin has 0.7 V of drive at ss_cold: HP at 4.5 If
     - high
     - a PMOS switch with its gate on PD (design notes 34)
     - iout_pd_max (pd), wake's out_dc_dev_pct (every corner)
   * - C8
     - the beta-tracking leg's picoamp base node stopped wake, vce and pd at ff_hot
     - high
     - the leg was removed (design notes 32)
     - wake, vce, pd at ff_hot (locked rows)

Faults found after the sign-off
===============================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - row or run that answers it
   * - S1
     - f0 at QSEL 1 8486.6 Hz at ss, 70 C (limit 8500); judged at QSEL 0 only
     - high
     - tau pairs at 1.02 If: 8656.4 Hz (design notes 37 to 41)
     - bp_f0_q5 (locked; ac, every corner, 0 and 70 C)
   * - S2
     - PD_N tied to VDDL on a joint ramp: READY before LP settles; QSEL 1 untrimmed can
       oscillate; over 2 pF on IIN, LP THD grows
     - medium
     - the README's Ports table states each condition
     - none: documents only
