source [file join [file dirname [file normalize [info script]]] .. .. .. scripts meas.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. post state.tcl]
set dir [lindex $argv 0]
# VDDL = 0 window, after VDDA's ramp; final-value window
set w1 1e-4; set w2 1e-3
set f1 2.8e-3; set f2 3e-3
if {[catch {
    set op [state::op $dir]
    set ifb [dict get $op if_op]
    set t [meas::read_table [file join $dir chk.dat]]
    set ts [meas::scale $t time]
    set idd [expr {[meas::average $ts [meas::column $t idda] $w1 $w2] * 1e9}]
    set iout 0.0
    foreach c {ilp ibp ihp} {
        set y [meas::column $t $c]
        set hi [meas::extreme $ts $y $w1 $w2 max]
        set lo [meas::extreme $ts $y $w1 $w2 min]
        foreach v [list $hi $lo] {
            if {abs($v) > $iout} { set iout [expr {abs($v)}] }
        }
    }
    set bhi [meas::extreme $ts [meas::column $t boost] $w1 $w2 max]
    set blo [meas::extreme $ts [meas::column $t boost] $w1 $w2 min]
    set bmax [expr {max(abs($bhi), abs($blo))}]
    # VDDL up: its first rise through 1.14 V, its lowest specified level
    set up [meas::crossings $ts [meas::column $t vddl] 1.14 rise [lindex $ts 0]]
    if {[llength $up] == 0} { meas::fail "VDDL never reaches 1.14 V" }
    set tv [lindex $up 0]
    if {$tv < $w2} { meas::fail "VDDL reached 1.14 V at [meas::g $tv] s, inside the VDDL = 0 window" }
    set c [meas::clocks $ts [meas::column $t clk] [meas::column $t ready] $tv 0.6]
    set tr [dict get $c t_ready]
    set s [meas::settle $ts [meas::column $t ilp] $tr $f1 $f2 $tr]
    set fin [dict get $s final]
    set bp [meas::average $ts [meas::column $t ibp] $f1 $f2]
    set hp [meas::average $ts [meas::column $t ihp] $f1 $f2]
    set st [state::final $fin $bp $hp $ifb]
} msg]} {
    puts stderr "supply_order.tcl: error: $msg"
    exit 1
}
puts [format "idd_vddl0_na = %.5g" $idd]
puts [format "iout_vddl0_na = %.5g" [expr {$iout * 1e9}]]
puts [format "boost_vddl0_v = %.5g" $bmax]
puts [format "vddl_up_us = %.6g" [expr {$tv * 1e6}]]
puts "ready_clocks_after_vddl = [dict get $c clocks]"
puts [format "ready_us = %.6g" [expr {$tr * 1e6}]]
puts "x2_latched = [dict get $st latched]"
puts [format "out_dc_dev_pct = %.4g" [dict get $st dev]]
puts [format "lp_op_dev_pct = %.4g" [expr {100.0 * abs($fin - [dict get $op lp_op]) / [dict get $op lp_op]}]]
if {[dict get $st ok]} {
    puts [format "lp_settle_pct = %.5g" [dict get $s settle_pct]]
    puts [format "lp_settle_after_pct = %.5g" [dict get $s settle_worst_pct]]
} else {
    puts stderr "supply_order.tcl: wrong final state: no settling figure"
}
