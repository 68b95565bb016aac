set dir [lindex $argv 0]
set log [file join $dir run.log]
if {$dir eq "" || ![file readable $log]} {
    puts stderr "runlog.tcl: no run.log in '$dir'"
    exit 1
}
set fh [open $log r]
set n 0
foreach line [split [read $fh] \n] {
    incr n
    if {[string match -nocase "*transient op started*" $line]} {
        puts stderr "runlog.tcl: $log:$n: '[string trim $line]': ngspice fell back on a transient operating point, the run is void"
        exit 1
    }
}
close $fh
