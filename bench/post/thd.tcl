source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]
lassign $argv dir temp
if {[catch {
    set t [meas::read_table [file join $dir thd.dat]]
    set ts [meas::scale $t time]
    set r [meas::thd $ts [meas::column $t ilp] 1000.0 6e-3 5 500 9]
    set ifb [expr {32.5e-9 * ($temp + 273.15) / 300.15}]
    foreach c {ilp ibp ihp} {
        set least($c) [expr {[meas::extreme $ts [meas::column $t $c] 6e-3 11e-3 min] / $ifb}]
    }
} msg]} {
    puts stderr "thd.tcl: error: $msg"
    exit 1
}
puts [format "lp_thd_pct = %.5g" [dict get $r thd_pct]]
puts [format "lp_hd2_pct = %.5g" [dict get $r hd2_pct]]
puts [format "lp_hd3_pct = %.5g" [dict get $r hd3_pct]]
foreach c {ilp ibp ihp} { puts [format "${c}_least_if = %.4g" $least($c)] }
