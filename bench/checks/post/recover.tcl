source [file join [file dirname [file normalize [info script]]] .. .. .. scripts meas.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. post state.tcl]
lassign $argv dir file prefix p1 p2 te tc f1 f2 ifpre ifpost
if {$prefix eq "-"} { set prefix "" }
if {[catch {
    if {$ifpost eq ""} { meas::fail "usage: recover.tcl RUN_FOLDER FILE PREFIX PRE_FROM PRE_TO T_EVENT T_CHECK FIN_FROM FIN_TO IF_PRE IF_POST" }
    set op [state::op $dir]
    # If after the event is the op's; before it, in the ratio IF_PRE/IF_POST
    set ifb [dict get $op if_op]
    set ifb_pre [expr {$ifb * $ifpre / $ifpost}]
    set t [meas::read_table [file join $dir $file]]
    set ts [meas::scale $t time]
    set lp [meas::column $t ilp]
    set bp [meas::column $t ibp]
    set hp [meas::column $t ihp]
    set pre [meas::average $ts $lp $p1 $p2]
    set bpre [meas::average $ts $bp $p1 $p2]
    set hpre [meas::average $ts $hp $p1 $p2]
    if {$pre <= 0} { meas::fail "LP before the event is not positive ([meas::g $pre] A)" }
    set exp [expr {$pre * $ifpost / $ifpre}]
    set hi [meas::extreme $ts $lp $te $tc max]
    set lo [meas::extreme $ts $lp $te $tc min]
    set dist [expr {100.0 * max(abs($hi - $pre), abs($lo - $pre)) / $pre}]
    set s [meas::settle $ts $lp $tc $f1 $f2]
    set fin [dict get $s final]
    if {$fin <= 0} { meas::fail "LP's final value is not positive ([meas::g $fin] A)" }
    set bfin [meas::average $ts $bp $f1 $f2]
    set hfin [meas::average $ts $hp $f1 $f2]
    set fhi [meas::extreme $ts $lp $f1 $f2 max]
    set flo [meas::extreme $ts $lp $f1 $f2 min]
    set spre [state::final $pre $bpre $hpre $ifb_pre]
    set sfin [state::final $fin $bfin $hfin $ifb]
} msg]} {
    puts stderr "recover.tcl: error: $msg"
    exit 1
}
puts [format "%slp_dist_pct = %.5g" $prefix $dist]
puts [format "%sx2_latched_pre = %d" $prefix [dict get $spre latched]]
puts [format "%sx2_latched = %d" $prefix [dict get $sfin latched]]
puts [format "%sout_dc_dev_pct = %.4g" $prefix [dict get $sfin dev]]
puts [format "%slp_pre_if = %.5g" $prefix [expr {$pre / $ifb_pre}]]
puts [format "%slp_final_if = %.5g" $prefix [expr {$fin / $ifb}]]
puts [format "%sbp_final_if = %.5g" $prefix [expr {$bfin / $ifb}]]
puts [format "%slp_op_dev_pct = %.4g" $prefix [expr {100.0 * abs($fin - [dict get $op lp_op]) / [dict get $op lp_op]}]]
if {[dict get $sfin ok]} {
    puts [format "%slp_recover_pct = %.5g" $prefix [dict get $s settle_pct]]
    puts [format "%slp_shift_pct = %.5g" $prefix [expr {100.0 * abs($fin - $exp) / $exp}]]
    puts [format "%slp_pp_pct = %.5g" $prefix [expr {100.0 * ($fhi - $flo) / $fin}]]
} else {
    puts stderr "recover.tcl: ${prefix}wrong final state (LP [meas::g [expr {$fin / $ifb}]] If, BP [meas::g [expr {$bfin / $ifb}]] If, HP [meas::g [expr {$hfin / $ifb}]] If): no settling figure\
        (not judged: recovery [meas::g [dict get $s settle_pct]]%, shift [meas::g [expr {100.0 * abs($fin - $exp) / $exp}]]%)"
}
