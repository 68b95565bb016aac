# supply_order.tcl: figures of chk_supply_order (VDDA before VDDL, R8).
#   tclsh bench/checks/post/supply_order.tcl RUN_FOLDER
# While VDDL = 0 (0.1-1.0 ms, after VDDA's ramp):
#   idd_vddl0_na   mean I(VDDA), nA
#   iout_vddl0_na  the largest |ILP|, |IBP|, |IHP|, nA
#   boost_vddl0_v  the largest BOOST (wake_seq's output), V
# After VDDL is up (t_vddl: VDDL's first rise through 1.14 V, its lowest specified level):
#   ready_clocks_after_vddl  CLK rises from t_vddl up to READY's rise (threshold 0.6 V)
#   lp_settle_pct, lp_settle_after_pct  LP at READY, and the worst from READY on, against
#                  its final value (mean over 2.8-3.0 ms), %
source [file join [file dirname [file normalize [info script]]] .. .. .. scripts meas.tcl]
set dir [lindex $argv 0]
set w1 1e-4; set w2 1e-3
set f1 2.8e-3; set f2 3e-3
if {[catch {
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
    set bmax [meas::extreme $ts [meas::column $t boost] $w1 $w2 max]
    set up [meas::crossings $ts [meas::column $t vddl] 1.14 rise [lindex $ts 0]]
    if {[llength $up] == 0} { meas::fail "VDDL never reaches 1.14 V" }
    set tv [lindex $up 0]
    if {$tv < $w2} { meas::fail "VDDL reached 1.14 V at [meas::g $tv] s, inside the VDDL = 0 window" }
    set c [meas::clocks $ts [meas::column $t clk] [meas::column $t ready] $tv 0.6]
    set tr [dict get $c t_ready]
    set s [meas::settle $ts [meas::column $t ilp] $tr $f1 $f2 $tr]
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
puts [format "lp_settle_pct = %.5g" [dict get $s settle_pct]]
puts [format "lp_settle_after_pct = %.5g" [dict get $s settle_worst_pct]]
