# the largest output-pin current magnitude in power-down (pd.dat, window FROM..TO), in nA
source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]
lassign $argv dir from to
if {[catch {
    set t [meas::read_table [file join $dir pd.dat]]
    set ts [meas::scale $t time]
    set worst 0.0
    foreach c {ilp ibp ihp} {
        set ys [meas::column $t $c]
        foreach w {max min} {
            set v [expr {abs([meas::extreme $ts $ys $from $to $w])}]
            if {$v > $worst} { set worst $v; set which $c }
        }
    }
} msg]} {
    puts stderr "iout_pd.tcl: error: $msg"
    exit 1
}
puts stderr "iout_pd.tcl: largest on $which"
puts [format "iout_pd_max_na = %.5g" [expr {$worst * 1e9}]]
