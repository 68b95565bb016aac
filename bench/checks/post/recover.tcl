# recover.tcl: LP after a disturbance (overload, retune, QSEL change) in the project checks.
#   tclsh bench/checks/post/recover.tcl RUN_FOLDER FILE PREFIX PRE_FROM PRE_TO T_EVENT T_CHECK
#                                       FIN_FROM FIN_TO [SCALE]
# pre = mean of ilp over [PRE_FROM, PRE_TO] (before the event); expected = SCALE (default 1)
# times pre, the final value LP should reach; fin = mean over [FIN_FROM, FIN_TO]. PREFIX ("-"
# for none) starts every name:
#   lp_dist_pct     the largest |LP - pre| / pre over [T_EVENT, T_CHECK], %
#   lp_recover_pct  |LP(T_CHECK) - fin| / fin, %
#   lp_shift_pct    |fin - expected| / expected, %
#   lp_pp_pct       LP's peak-to-peak over the final window / fin, % (a stable filter: small)
#   x2_latched      1 when fin is over 1.5 times expected (x2 held high), else 0
#   lp_pre_na, lp_final_na  pre and fin, nA
source [file join [file dirname [file normalize [info script]]] .. .. .. scripts meas.tcl]
lassign $argv dir file prefix p1 p2 te tc f1 f2 scale
if {$prefix eq "-"} { set prefix "" }
if {$scale eq ""} { set scale 1.0 }
if {[catch {
    if {$f2 eq ""} { meas::fail "usage: recover.tcl RUN_FOLDER FILE PREFIX PRE_FROM PRE_TO T_EVENT T_CHECK FIN_FROM FIN_TO \[SCALE\]" }
    set t [meas::read_table [file join $dir $file]]
    set ts [meas::scale $t time]
    set lp [meas::column $t ilp]
    set pre [meas::average $ts $lp $p1 $p2]
    if {$pre <= 0} { meas::fail "LP before the event is not positive ([meas::g $pre] A)" }
    set exp [expr {$scale * $pre}]
    set hi [meas::extreme $ts $lp $te $tc max]
    set lo [meas::extreme $ts $lp $te $tc min]
    set dist [expr {100.0 * max(abs($hi - $pre), abs($lo - $pre)) / $pre}]
    set s [meas::settle $ts $lp $tc $f1 $f2]
    set fin [dict get $s final]
    if {$fin <= 0} { meas::fail "LP's final value is not positive ([meas::g $fin] A)" }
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
puts [format "%sx2_latched = %d" $prefix [expr {$fin > 1.5 * $exp}]]
puts [format "%slp_pre_na = %.5g" $prefix [expr {$pre * 1e9}]]
puts [format "%slp_final_na = %.5g" $prefix [expr {$fin * 1e9}]]
