source [file join [file dirname [file normalize [info script]]] .. .. scripts oprow.tcl]
namespace eval state {}

# the deck's own op (op.dat): lp_op, if_op
proc state::op {dir} {
    set op [oprow::load [file join $dir op.dat] {lp_op if_op}]
    if {!([dict get $op if_op] > 0)} { error "op.dat: If is not positive" }
    if {!([dict get $op lp_op] > 0)} { error "op.dat: LP is not positive" }
    return $op
}

# a wrong final state: LP above 3 If, BP below 0.2 If, an output more than 15% from 1.5 If
proc state::final {lp bp hp ifb} {
    set latched [expr {$lp > 3.0 * $ifb || $bp < 0.2 * $ifb}]
    set dev 0.0
    foreach y [list $lp $bp $hp] {
        set d [expr {100.0 * abs($y - 1.5 * $ifb) / (1.5 * $ifb)}]
        if {$d > $dev} { set dev $d }
    }
    return [dict create latched $latched dev $dev ok [expr {!$latched && $dev <= 15.0}]]
}
