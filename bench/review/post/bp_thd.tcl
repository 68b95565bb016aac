source [file join [file dirname [file normalize [info script]]] .. .. .. scripts meas.tcl]
lassign $argv dir temp
if {[catch {
    set t [meas::read_table [file join $dir bp_thd.dat]]
    set ts [meas::scale $t time]
    set ys [meas::column $t ibp]
    set f0 [lindex [meas::column $t fsig] 0]
    set from 2e-3
    set to [expr {$from + 10.0 / $f0}]
    set r [meas::thd $ts $ys $f0 $from 10 500 9]
    set ifb [expr {32.5e-9 * ($temp + 273.15) / 300.15}]
    lassign [meas::window $ts $from $to "bp_thd: window"] a b
    set dc [meas::average $ts $ys $a $b]
    set least [meas::extreme $ts $ys $from $to min]
} msg]} {
    puts stderr "bp_thd.tcl: error: $msg"
    exit 1
}
puts [format "bp_f0_hz = %.2f" $f0]
puts [format "bp_thd_pct = %.5g" [dict get $r thd_pct]]
puts [format "bp_hd2_pct = %.5g" [dict get $r hd2_pct]]
puts [format "bp_hd3_pct = %.5g" [dict get $r hd3_pct]]
puts [format "bp_fund_if = %.4f" [expr {[dict get $r fund] / $ifb}]]
puts [format "bp_dc_if = %.4f" [expr {$dc / $ifb}]]
puts [format "bp_least_if = %.4f" [expr {$least / $ifb}]]
