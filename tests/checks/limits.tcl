# limits.tcl: the limits of the project checks (architecture, Verification: "Project checks
# beside them"), read by tests/checks/run.tcl.
# One entry a figure: {check figure kind bound source}
#   kind: eq (equal to bound), max (at most), min (at least)
#   source: where the limit comes from: spec (specification.md), arch (architecture.md),
#   R<n> (design-review.md finding), rev2-4 (second review, issue 4), check (a threshold set
#   by this check where no document gives a number; its reason follows).
# Figures that a bench prints but that are not listed here are not judged (times, levels
# before an event, currents in nA kept for the report).
set LIMITS {
    {chk_wake_q5 ready_clocks          eq  28   "spec: READY rises 28 clocks after PD_N; R7 at QSEL 1"}
    {chk_wake_q5 lp_settle_pct         max 1    "spec: LP within 1% at READY; R7 at QSEL 1"}
    {chk_wake_q5 lp_settle_after_pct   max 1    "spec: LP within 1% from READY on; arch: settled by clock 26"}
    {chk_wake_q5 bias_on_us            max 150  "arch budget: bias on <= 150 us (R13)"}

    {chk_wake_10n ready_clocks         eq  28   "spec: READY rises 28 clocks after PD_N; R7 at If 10 nA"}
    {chk_wake_10n lp_settle_pct        max 1    "spec: LP within 1% at READY; R7 at If 10 nA"}
    {chk_wake_10n lp_settle_after_pct  max 1    "spec: LP within 1% from READY on; arch: settled by clock 26 at 10 nA"}

    {chk_supply_order idd_vddl0_na     max 50   "R8: I(VDDA) at most 50 nA while VDDL = 0 (spec power-down row)"}
    {chk_supply_order iout_vddl0_na    max 1    "R8: no output current while VDDL = 0 (check: 1 nA, 3% of If)"}
    {chk_supply_order boost_vddl0_v    max 0.06 "R8: BOOST 0 while VDDL is absent (check: 5% of VDDL)"}
    {chk_supply_order ready_clocks_after_vddl eq 28 "R8 and spec: 28 clocks from VDDL up (1.14 V) to READY"}
    {chk_supply_order lp_settle_pct    max 1    "spec: LP within 1% at READY"}
    {chk_supply_order lp_settle_after_pct max 1 "spec: LP within 1% from READY on"}

    {chk_pd_during_wake boost_before_v min 0.6  "check: precondition, BOOST high when PD_N falls at clock 12"}
    {chk_pd_during_wake boost_fall_us  max 1    "arch: PD_N is an asynchronous clear (check: within 1 us, a clock is 30.5 us)"}
    {chk_pd_during_wake ready_pd_max_v max 0.06 "arch: READY falls with PD_N (check: 5% of VDDL)"}
    {chk_pd_during_wake boost_pd_max_v max 0.06 "arch: BOOST clear in power-down (check: 5% of VDDL)"}
    {chk_pd_during_wake idd_pd_na      max 50   "spec: power-down current at most 50 nA"}
    {chk_pd_during_wake ready_clocks   eq  28   "spec: READY 28 clocks after PD_N rises again"}
    {chk_pd_during_wake lp_settle_pct  max 1    "spec: LP within 1% at READY"}
    {chk_pd_during_wake lp_settle_after_pct max 1 "spec: LP within 1% from READY on"}

    {chk_clk_stopped ready_before_v    min 0.6  "check: precondition, READY high when PD_N falls"}
    {chk_clk_stopped clk_rises_pd      eq  0    "check: precondition, CLK stopped over the power-down"}
    {chk_clk_stopped ready_fall_us     max 1    "arch (R6): READY clears without CLK (check: within 1 us)"}
    {chk_clk_stopped ready_pd_max_v    max 0.06 "arch (R6): READY low in power-down and with PD_N up but no CLK (5% of VDDL)"}
    {chk_clk_stopped boost_pd_max_v    max 0.06 "arch (R6): BOOST low in power-down and with PD_N up but no CLK (5% of VDDL)"}
    {chk_clk_stopped idd_pd_na         max 50   "spec: power-down current at most 50 nA"}
    {chk_clk_stopped inboost_boost_before_v min 0.6 "check: precondition, BOOST high when PD_N falls at clock 12"}
    {chk_clk_stopped inboost_clk_rises_pd eq 0  "check: precondition, CLK stopped over the power-down"}
    {chk_clk_stopped inboost_boost_fall_us max 1 "arch (R6): BOOST clears without CLK (check: within 1 us)"}
    {chk_clk_stopped inboost_boost_pd_max_v max 0.06 "arch (R6): BOOST low in power-down (5% of VDDL)"}

    {chk_overload lp_recover_pct       max 1    "arch: overload and recovery; the spec's 1% settling bound, 1 ms after the input returns"}
    {chk_overload lp_shift_pct         max 1    "arch: overload and recovery; the final LP is the one before it (1%)"}
    {chk_overload x2_latched_pre       eq  0    "rev2-4: x2 not latched high before the overload (LP <= 3 If, BP >= 0.1 If)"}
    {chk_overload x2_latched           eq  0    "rev2-4: x2 must not latch high"}

    {chk_qsel_change rise_lp_recover_pct max 1  "arch: QSEL changed while active; the spec's 1% settling bound, 1 ms after the change"}
    {chk_qsel_change fall_lp_recover_pct max 1  "arch: QSEL changed while active; the spec's 1% settling bound, 1 ms after the change"}
    {chk_qsel_change rise_lp_shift_pct max 1    "R1: LP's DC does not depend on the Q code (check: 1%)"}
    {chk_qsel_change fall_lp_shift_pct max 1    "R1: LP's DC does not depend on the Q code (check: 1%)"}
    {chk_qsel_change rise_lp_pp_pct    max 0.1  "R9: stable at Q 5, no sustained oscillation (check: 0.1% peak-to-peak, 1.3-1.5 ms after)"}
    {chk_qsel_change fall_lp_pp_pct    max 0.1  "R9: stable at Q 2 (check: 0.1% peak-to-peak, 1.3-1.5 ms after)"}
    {chk_qsel_change rise_lp_dist_pct  max 5    "check: LP disturbance at a QSEL change, 5% (no document gives one; for the lead)"}
    {chk_qsel_change fall_lp_dist_pct  max 5    "check: LP disturbance at a QSEL change, 5% (no document gives one; for the lead)"}

    {chk_e2_overload lp_recover_pct    max 1    "rev2-4 case 1 (e_2 = +0.3): recovery as chk_overload, 1% 1 ms after the input returns"}
    {chk_e2_overload x2_latched_pre    eq  0    "rev2-4 case 1: x2 not latched high before the overload (LP <= 3 If, BP >= 0.1 If)"}
    {chk_e2_overload x2_latched        eq  0    "rev2-4 case 1: x2 must not latch high"}
    {chk_e2_retune lp_recover_pct      max 1    "rev2-4 case 1 (e_2 = +0.3): LP within 1% of final 3 ms after a 100 to 10 nA retune"}
    {chk_e2_retune x2_latched_pre      eq  0    "rev2-4 case 1: x2 not latched high at 100 nA before the retune"}
    {chk_e2_retune x2_latched          eq  0    "rev2-4 case 1: x2 must not latch high"}

    {chk_wake_q5_eb ready_clocks       eq  28   "spec: READY 28 clocks after PD_N"}
    {chk_wake_q5_eb lp_settle_pct      max 1    "rev2-4 case 2 (e_b = +0.07): spec's 1% at READY"}
    {chk_wake_q5_eb lp_settle_after_pct max 1   "rev2-4 case 2 (e_b = +0.07): spec's 1% from READY on"}
}
