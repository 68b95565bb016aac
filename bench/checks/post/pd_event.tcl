source [file join [file dirname [file normalize [info script]]] .. .. .. scripts meas.tcl]
lassign $argv dir file prefix tpd tend i1 i2
if {$prefix eq "-"} { set prefix "" }
set out {}
if {[catch {
    if {$tend eq ""} { meas::fail "usage: pd_event.tcl RUN_FOLDER FILE PREFIX T_PD T_END \[IDD_FROM IDD_TO\]" }
    set t [meas::read_table [file join $dir $file]]
    set ts [meas::scale $t time]
    set f [meas::crossings $ts [meas::column $t pdn] 0.6 fall [expr {$tpd - 1e-6}]]
    if {[llength $f] == 0} { meas::fail "PD_N does not fall after [meas::g $tpd] s" }
    set t0 [lindex $f 0]
    if {$t0 > $tend} { meas::fail "PD_N falls at [meas::g $t0] s, after T_END" }
    foreach sig {ready boost} {
        set y [meas::column $t $sig]
        set before [meas::interp $ts $y [expr {$t0 - 0.2e-6}]]
        lappend out [format "%s%s_before_v = %.5g" $prefix $sig $before]
        if {$before > 0.6} {
            set d [meas::crossings $ts $y 0.6 fall [expr {$t0 - 0.2e-6}]]
            if {[llength $d] == 0} { meas::fail "$sig never falls after PD_N" }
            lappend out [format "%s%s_fall_us = %.5g" $prefix $sig [expr {([lindex $d 0] - $t0) * 1e6}]]
        }
        set hi [meas::extreme $ts $y [expr {$t0 + 2e-6}] $tend max]
        set lo [meas::extreme $ts $y [expr {$t0 + 2e-6}] $tend min]
        lappend out [format "%s%s_pd_max_v = %.5g" $prefix $sig [expr {max(abs($hi), abs($lo))}]]
    }
    if {"clk" in [dict get $t names]} {
        set n 0
        foreach x [meas::crossings $ts [meas::column $t clk] 0.6 rise [expr {$t0 - 10e-6}]] {
            if {$x <= $tend} { incr n }
        }
        lappend out [format "%sclk_rises_pd = %d" $prefix $n]
    }
    if {$i2 ne ""} {
        set idd [meas::average $ts [meas::column $t idda] $i1 $i2]
        lappend out [format "%sidd_pd_na = %.5g" $prefix [expr {$idd * 1e9}]]
    }
} msg]} {
    puts stderr "pd_event.tcl: error: $msg"
    exit 1
}
puts [join $out \n]
