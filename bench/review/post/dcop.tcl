source [file join [file dirname [file normalize [info script]]] .. .. .. scripts oprow.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. .. scripts meas.tcl]
set dir [lindex $argv 0]
# branch -> planned DC in units of If
set plan {in1 1.5 in2 1.5 x1 1.5 x2 1.5 ihp 1.5 u 1.0 bx1 0.75 shift1 1.0 shift2 1.0
          csink1 1.0 csink2 1.0 charge1 1.0 charge2 1.0 sink1 1.0 sink2 1.0}
set nodes {vk1 vk2 vs1 vs2 vt1 vt2 vb vn}
if {[catch {
    set op [oprow::load [file join $dir dcop.dat] [concat ifb [dict keys $plan] $nodes]]
    set ifb [dict get $op ifb]
    if {!($ifb > 0)} { error "If is not positive ($ifb)" }
    set worst 0.0
    set out {}
    dict for {b p} $plan {
        set r [expr {[dict get $op $b] / ($p * $ifb)}]
        lappend out [format "dc_%s_ratio = %.4f" $b $r]
        set d [expr {100.0 * abs($r - 1.0)}]
        if {$d > $worst} { set worst $d; set wb $b }
    }
    set t [meas::read_table [file join $dir dcop_tran.dat]]
    set ts [meas::scale $t time]
    set drift 0.0
    foreach n $nodes {
        set ys [meas::column $t $n]
        foreach y $ys {
            set d [expr {abs($y - [dict get $op $n])}]
            if {$d > $drift} { set drift $d }
        }
    }
} msg]} {
    puts stderr "dcop.tcl: error: $msg"
    exit 1
}
puts [format "if_na = %.4f" [expr {$ifb * 1e9}]]
puts [join $out \n]
puts [format "dc_worst_pct = %.3f" $worst]
puts stderr "dcop.tcl: the worst branch is $wb"
puts [format "op_drift_mv = %.4f" [expr {$drift * 1e3}]]
foreach n {vk1 vk2} { puts [format "%s_v = %.4f" $n [dict get $op $n]] }
