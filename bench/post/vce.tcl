source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]
set dir [lindex $argv 0]
# runs of the deck: nominal If at QSEL 0, 10 nA, 100 nA, nominal If at QSEL 1
set runs {q2 i10n i100n q5}
set tpdn2 2e-3
if {[catch {
    set worst ""
    foreach r $runs {
        set t [meas::read_table [file join $dir vce_$r.dat]]
        set ts [meas::scale $t time]
        # both wake-ups ran: READY rises before the power-down and after PD_N's second rise
        set up [meas::crossings $ts [meas::column $t ready] 0.6 rise [lindex $ts 0]]
        if {[llength $up] != 2 || [lindex $up 1] < $tpdn2} {
            meas::fail "run $r: READY rises at [join $up {, }] s; two wake-ups expected, the second after [meas::g $tpdn2] s"
        }
        set pairs 0
        set rw ""
        foreach name [lrange [dict get $t names] 1 end] {
            if {![string match vce_* $name]} { continue }
            incr pairs
            set v [meas::extreme $ts [meas::column $t $name] [lindex $ts 0] [lindex $ts end] max]
            if {$rw eq "" || $v > $rw} { set rw $v; set rwhich $name }
        }
        if {$pairs != 14} { meas::fail "run $r: $pairs vce_* columns, 14 expected" }
        dict set each $r $rw
        if {$worst eq "" || $rw > $worst} { set worst $rw; set which "$rwhich, run $r" }
    }
} msg]} {
    puts stderr "vce.tcl: error: $msg"
    exit 1
}
puts stderr "vce.tcl: largest on $which"
puts [format "vce_max_v = %.5g" $worst]
foreach r $runs { puts [format "vce_max_%s_v = %.5g" $r [dict get $each $r]] }
