# recover.tcl: LP after a disturbance (overload, retune, QSEL change) in the project checks.
#   tclsh bench/checks/post/recover.tcl RUN_FOLDER FILE PREFIX PRE_FROM PRE_TO T_EVENT T_CHECK
#                                       FIN_FROM FIN_TO IF_PRE IF_POST
# FILE has columns ilp and ibp. pre = mean of LP over [PRE_FROM, PRE_TO] (before the event);
# fin = mean over [FIN_FROM, FIN_TO]; IF_PRE, IF_POST: If before and after the event (A), so
# LP should end at expected = pre IF_POST / IF_PRE. PREFIX ("-" for none) starts every name:
#   lp_dist_pct      the largest |LP - pre| / pre over [T_EVENT, T_CHECK], %
#   lp_recover_pct   |LP(T_CHECK) - fin| / fin, %
#   lp_shift_pct     |fin - expected| / expected, %
#   lp_pp_pct        LP's peak-to-peak over the final window / fin, % (a stable filter: small)
#   x2_latched_pre, x2_latched   1 when x2 is held high before the event (over the pre window)
#                    or at the end (final window): LP above 3 If (its DC is 1.5 If) or BP, x1,
#                    below 0.1 If (cut off); else 0
#   lp_pre_if, lp_final_if, bp_final_if   the window means in units of If
source [file join [file dirname [file normalize [info script]]] .. .. .. scripts meas.tcl]
lassign $argv dir file prefix p1 p2 te tc f1 f2 ifpre ifpost
if {$prefix eq "-"} { set prefix "" }
if {[catch {
    if {$ifpost eq ""} { meas::fail "usage: recover.tcl RUN_FOLDER FILE PREFIX PRE_FROM PRE_TO T_EVENT T_CHECK FIN_FROM FIN_TO IF_PRE IF_POST" }
    set t [meas::read_table [file join $dir $file]]
    set ts [meas::scale $t time]
    set lp [meas::column $t ilp]
    set bp [meas::column $t ibp]
    set pre [meas::average $ts $lp $p1 $p2]
    set bpre [meas::average $ts $bp $p1 $p2]
    if {$pre <= 0} { meas::fail "LP before the event is not positive ([meas::g $pre] A)" }
    set exp [expr {$pre * $ifpost / $ifpre}]
    set hi [meas::extreme $ts $lp $te $tc max]
    set lo [meas::extreme $ts $lp $te $tc min]
    set dist [expr {100.0 * max(abs($hi - $pre), abs($lo - $pre)) / $pre}]
    set s [meas::settle $ts $lp $tc $f1 $f2]
    set fin [dict get $s final]
    if {$fin <= 0} { meas::fail "LP's final value is not positive ([meas::g $fin] A)" }
    set bfin [meas::average $ts $bp $f1 $f2]
    set fhi [meas::extreme $ts $lp $f1 $f2 max]
    set flo [meas::extreme $ts $lp $f1 $f2 min]
} msg]} {
    puts stderr "recover.tcl: error: $msg"
    exit 1
}
puts [format "%slp_dist_pct = %.5g" $prefix $dist]
puts [format "%slp_recover_pct = %.5g" $prefix [dict get $s settle_pct]]
puts [format "%slp_shift_pct = %.5g" $prefix [expr {100.0 * abs($fin - $exp) / $exp}]]
puts [format "%slp_pp_pct = %.5g" $prefix [expr {100.0 * ($fhi - $flo) / $fin}]]
puts [format "%sx2_latched_pre = %d" $prefix [expr {$pre > 3 * $ifpre || $bpre < 0.1 * $ifpre}]]
puts [format "%sx2_latched = %d" $prefix [expr {$fin > 3 * $ifpost || $bfin < 0.1 * $ifpost}]]
puts [format "%slp_pre_if = %.5g" $prefix [expr {$pre / $ifpre}]]
puts [format "%slp_final_if = %.5g" $prefix [expr {$fin / $ifpost}]]
puts [format "%sbp_final_if = %.5g" $prefix [expr {$bfin / $ifpost}]]
