set passed 0
set failed 0
foreach target $argv {
    set start [clock seconds]
    set code [catch {exec make --no-print-directory $target >@ stdout 2>@ stderr} msg]
    set secs [expr {[clock seconds] - $start}]
    if {$code} {
        incr failed
        puts "SUITE FAIL $target (${secs} s)"
    } else {
        incr passed
        puts "SUITE PASS $target (${secs} s)"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
