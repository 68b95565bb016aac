# vce.tcl: the largest collector-emitter voltage over the vce bench's run, over every
# npn13G2 net pair it wrote (columns vce_*), and the pair that reached it.
#   tclsh bench/post/vce.tcl RUN_FOLDER
source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]
set dir [lindex $argv 0]
if {[catch {
    set t [meas::read_table [file join $dir vce.dat]]
    set ts [meas::scale $t time]
    set worst ""
    set pairs 0
    foreach name [lrange [dict get $t names] 1 end] {
        if {![string match vce_* $name]} { continue }
        incr pairs
        set v [meas::extreme $ts [meas::column $t $name] [lindex $ts 0] [lindex $ts end] max]
        if {$worst eq "" || $v > $worst} { set worst $v; set which $name }
    }
    if {$pairs < 14} { meas::fail "only $pairs vce_* columns; the bench writes 14" }
} msg]} {
    puts stderr "vce.tcl: error: $msg"
    exit 1
}
puts stderr "vce.tcl: largest on $which"
puts [format "vce_max_v = %.5g" $worst]
puts "vce_pairs = $pairs"
