# run.tcl: the project checks (architecture, Verification: "Project checks beside them").
#   tclsh tests/checks/run.tcl [CHECK ...]        from the repository root (make checks)
# Runs every chk_ bench of signoff/checks.toml (or the named ones) with
#   signoff sim signoff/minilog_biquad.toml NAME --corner tt
# at most two at a time, each run's output kept in build/checks/NAME.log, and judges the
# figures against tests/checks/limits.tcl. The figures are read from that output's summary
# line, `NAME tt: a=1, b=2, ...`, which signoff prints for the run it has just made (never
# from files an earlier run may have left). One line a figure:
#   PASS|MISS|FAIL CHECK.FIGURE = VALUE (LIMIT; SOURCE)
# A figure outside its limit is a MISS when tests/checks/known_misses.txt lists it (lines
# `CHECK FIGURE REASON`), else a FAIL; a missing figure, a bench that fails, crashes or
# prints no summary line is always a FAIL. Ends with `K listed misses` and, last,
# `N passed, M failed` (misses in neither count); exit 1 when M > 0.
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source tests/checks/limits.tcl
source scripts/child.tcl
set CONFIG signoff/minilog_biquad.toml
set SIGNOFF [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set LOGDIR build/checks
set JOBS 2
file mkdir $LOGDIR

# ---- the benches: every chk_ [[bench]] of signoff/checks.toml
set fh [open signoff/checks.toml]
set benches {}
foreach line [split [read $fh] \n] {
    if {[regexp {^\s*name\s*=\s*"(chk_[A-Za-z0-9_]+)"} $line -> n]} { lappend benches $n }
}
close $fh
set checked {}
foreach row $LIMITS {
    set c [lindex $row 0]
    if {$c ni $checked} { lappend checked $c }
}
set npass 0
set nfail 0
set nmiss 0
set lines {}
foreach c $checked {
    if {$c ni $benches} {
        lappend lines "FAIL $c = no such bench in signoff/checks.toml (limits.tcl lists it)"
        incr nfail
    }
}
foreach b $benches {
    if {$b ni $checked} {
        lappend lines "FAIL $b = no limits in tests/checks/limits.tcl"
        incr nfail
    }
}
if {[llength $argv] > 0} {
    foreach b $argv {
        if {$b ni $benches} { puts stderr "run.tcl: no bench $b"; exit 2 }
    }
    set benches $argv
}

# ---- known misses: CHECK FIGURE REASON...
set known [dict create]
if {[file exists tests/checks/known_misses.txt]} {
    set fh [open tests/checks/known_misses.txt]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> c f why]} {
            puts stderr "run.tcl: known_misses.txt: a line needs CHECK FIGURE REASON: $line"
            exit 2
        }
        dict set known $c.$f $why
    }
    close $fh
}

# ---- run, at most JOBS at a time
set queue $benches
set running 0
array set OUT {}
array set STATUS {}
array set SECS {}
proc bgerror {msg} { puts stderr "run.tcl: internal error: $msg"; exit 3 }
proc start_next {} {
    global queue running SIGNOFF CONFIG LOGDIR
    while {$running < $::JOBS && [llength $queue] > 0} {
        set b [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set OUT($b) ""
        set log [open [file join $LOGDIR $b.log] w]
        set t0 [clock milliseconds]
        set p [open |[list $SIGNOFF sim $CONFIG $b --corner tt 2>@1] r]
        fconfigure $p -blocking 0
        fileevent $p readable [list collect $b $p $log $t0]
        incr running
        puts stderr "run.tcl: started $b"
    }
    if {$running == 0} { set ::done 1 }
}
proc collect {b p log t0} {
    global OUT STATUS SECS running
    set data [read $p]
    puts -nonewline $log $data
    append OUT($b) $data
    if {![eof $p]} { return }
    set status [child_close $p]
    close $log
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set STATUS($b) $status
    set SECS($b) $secs
    puts stderr [format "run.tcl: %s done in %.0f s (exit %s)" $b $secs $status]
    incr running -1
    start_next
}
set done 0
start_next
if {!$done} { vwait done }

# ---- judge
proc judge_one {kind bound v} {
    switch -- $kind {
        eq  { return [expr {$v == $bound}] }
        max { return [expr {$v <= $bound}] }
        min { return [expr {$v >= $bound}] }
    }
    error "limits.tcl: unknown kind $kind"
}
set kindtext {eq "=" max "<=" min ">="}
foreach b $benches {
    set out $OUT($b)
    set status $STATUS($b)
    set figs [dict create]
    set summary 0
    foreach line [split $out \n] {
        if {[regexp "^[string map {. \\.} $b] tt: (.*)$" $line -> rest]} {
            set summary 1
            foreach item [split $rest ,] {
                if {[regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $item -> n v]} { dict set figs $n $v }
            }
        }
    }
    set why ""
    if {$status != 0} {
        set why "signoff exited with $status, see $::LOGDIR/$b.log"
    } elseif {!$summary} {
        set why "no summary line `$b tt: ...`, see $::LOGDIR/$b.log"
    }
    foreach row $LIMITS {
        lassign $row c f kind bound src
        if {$c ne $b} { continue }
        set lim "[dict get $kindtext $kind] $bound; $src"
        if {$why ne ""} {
            lappend lines "FAIL $c.$f = none ($lim) -- $why"
            incr nfail
            continue
        }
        if {![dict exists $figs $f]} {
            lappend lines "FAIL $c.$f = missing ($lim)"
            incr nfail
            continue
        }
        set v [dict get $figs $f]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
            lappend lines "FAIL $c.$f = $v, not a number ($lim)"
            incr nfail
            continue
        }
        if {[judge_one $kind $bound $v]} {
            set note ""
            if {[dict exists $known $c.$f]} { set note " -- listed in known_misses.txt but met: remove the line" }
            lappend lines "PASS $c.$f = $v ($lim)$note"
            incr npass
        } elseif {[dict exists $known $c.$f]} {
            lappend lines "MISS $c.$f = $v ($lim) -- [dict get $known $c.$f]"
            incr nmiss
        } else {
            lappend lines "FAIL $c.$f = $v ($lim)"
            incr nfail
        }
    }
}
puts [join $lines \n]
foreach b $benches {
    puts [format "time %s %.0f s" $b $SECS($b)]
}
puts "$nmiss listed misses"
puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
