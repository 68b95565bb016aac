source [file join [file dirname [file normalize [info script]]] .. .. .. scripts meas.tcl]
set dir [lindex $argv 0]
set out {}
if {[catch {
    foreach q {q2 q5} {
        foreach c {2p 0p 10p} {
            set t [meas::read_table [file join $dir cin${c}_$q.dat]]
            set r [meas::peak [meas::scale $t frequency 1] [meas::column $t ibp] 0]
            set f0($c) [dict get $r f0]
            set qq($c) [dict get $r q]
            lappend out [format "bp_%s_f0_hz_c%s = %.2f" $q [string trimright $c p] $f0($c)]
            lappend out [format "bp_%s_q_c%s = %.4f" $q [string trimright $c p] $qq($c)]
        }
        foreach c {0p 10p} {
            lappend out [format "bp_%s_f0_dev_c%s_pct = %.3f" $q [string trimright $c p] \
                             [expr {100.0 * ($f0($c) / $f0(2p) - 1.0)}]]
            lappend out [format "bp_%s_q_dev_c%s_pct = %.3f" $q [string trimright $c p] \
                             [expr {100.0 * ($qq($c) / $qq(2p) - 1.0)}]]
        }
    }
} msg]} {
    puts stderr "cin.tcl: error: $msg"
    exit 1
}
puts [join $out \n]
