source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]
source [file join [file dirname [file normalize [info script]]] state.tcl]
lassign $argv dir tpdn f1 f2
if {$tpdn eq ""} { set tpdn 50e-6 }
if {$f1 eq ""} { set f1 2.3e-3; set f2 2.5e-3 }
if {[catch {
    set op [state::op $dir]
    set ifb [dict get $op if_op]
    set t [meas::read_table [file join $dir wake.dat]]
    set ts [meas::scale $t time]
    set c [meas::clocks $ts [meas::column $t clk] [meas::column $t ready] $tpdn 0.6]
    set tr [dict get $c t_ready]
    set lp [meas::column $t ilp]
    set s [meas::settle $ts $lp $tr $f1 $f2 $tr]
    set fin [dict get $s final]
    lassign [meas::window $ts $f1 $f2 final] a b
    set bp [meas::average $ts [meas::column $t ibp] $a $b]
    set hp [meas::average $ts [meas::column $t ihp] $a $b]
    set st [state::final $fin $bp $hp $ifb]
    set vi [meas::column $t viref]
    set vfin [meas::average $ts $vi $a $b]
    # bias on: last time the IREF line was more than 2 mV off its final value
    set ton ""
    foreach x $ts y $vi {
        if {$x > $tpdn && $x < $f1 && abs($y - $vfin) > 2e-3} { set ton $x }
    }
    if {$ton eq ""} { meas::fail "bias_on: the IREF line never left its final value" }
} msg]} {
    puts stderr "wake.tcl: error: $msg"
    exit 1
}
puts "ready_clocks = [dict get $c clocks]"
puts [format "ready_us = %.6g" [expr {$tr * 1e6}]]
puts [format "bias_on_us = %.5g" [expr {($ton - $tpdn) * 1e6}]]
puts "x2_latched = [dict get $st latched]"
puts [format "out_dc_dev_pct = %.4g" [dict get $st dev]]
puts [format "lp_final_if = %.5g" [expr {$fin / $ifb}]]
puts [format "lp_op_dev_pct = %.4g" [expr {100.0 * abs($fin - [dict get $op lp_op]) / [dict get $op lp_op]}]]
if {[dict get $st ok]} {
    puts [format "lp_settle_pct = %.5g" [dict get $s settle_pct]]
    puts [format "lp_settle_after_pct = %.5g" [dict get $s settle_worst_pct]]
} else {
    puts stderr "wake.tcl: wrong final state (LP [meas::g [expr {$fin / $ifb}]] If, BP [meas::g [expr {$bp / $ifb}]] If, HP [meas::g [expr {$hp / $ifb}]] If): no settling figure\
        (not judged: at READY [meas::g [dict get $s settle_pct]]%, after [meas::g [dict get $s settle_worst_pct]]%)"
}
