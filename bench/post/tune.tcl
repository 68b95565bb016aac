source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]
set dir [lindex $argv 0]
if {[catch {
    foreach tag {100n 10n} {
        set t [meas::read_table [file join $dir tune_$tag.dat]]
        set r [meas::peak [meas::scale $t frequency 1] [meas::column $t ibp] 0]
        set f($tag) [dict get $r f0]
        set q($tag) [dict get $r q]
    }
} msg]} {
    puts stderr "tune.tcl: error: $msg"
    exit 1
}
puts [format "f0_100n_hz = %.6g" $f(100n)]
puts [format "f0_10n_hz = %.6g" $f(10n)]
puts [format "q_100n = %.5g" $q(100n)]
puts [format "q_10n = %.5g" $q(10n)]
puts [format "f0_ratio = %.6g" [expr {$f(100n) / $f(10n)}]]
