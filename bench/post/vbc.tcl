source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]
set dir [lindex $argv 0]
# figure -> runs: nominal If (QSEL 0 and 1), 10 nA, 100 nA
set figs {vbc_max_v {q2 q5} vbc_max_10n_v i10n vbc_max_100n_v i100n}
if {[catch {
    set out {}
    dict for {fig runs} $figs {
        set worst ""
        foreach r $runs {
            set t [meas::read_table [file join $dir vbc_$r.dat]]
            set ts [meas::scale $t time]
            set n 0
            foreach name [lrange [dict get $t names] 1 end] {
                if {![string match vbc_* $name]} { continue }
                incr n
                set v [meas::extreme $ts [meas::column $t $name] [lindex $ts 0] [lindex $ts end] max]
                if {$worst eq "" || $v > $worst} { set worst $v; set which "$name, run $r" }
            }
            if {$n != 12} { meas::fail "run $r: $n vbc_* columns, 12 expected" }
        }
        puts stderr "vbc.tcl: $fig on $which"
        lappend out [format "%s = %.5g" $fig $worst]
    }
} msg]} {
    puts stderr "vbc.tcl: error: $msg"
    exit 1
}
puts [join $out \n]
