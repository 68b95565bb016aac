#!/usr/bin/env tclsh
# run.tcl: the design review's runs (docs/review.md). Runs each rev_ bench of
# signoff/review.toml with `signoff sim` at its corner (two at a time, never one bench twice
# at once), then tests/vce_pairs.tcl, and judges each figure against the plan's bound:
#   PASS  within its bound
#   MISS  outside it and listed in tests/review/known_misses.txt (a real, diagnosed miss)
#   FAIL  outside it and not listed; a missing figure; a run that crashed or printed an
#         unread line; a listed miss that is now within its bound (remove it from the list)
# Figures no bound applies to are printed as INFO. Ends with `N passed, M failed` (MISS
# counts as passed, and their number is printed before); exits 1 when M > 0.
#   tclsh tests/review/run.tcl [-judge] [-jobs 2] [-only BENCH[@CORNER],...]
#     -judge   judge the logs of the last runs (build/review/*.log) without running anything
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
cd $root
source [file join $root scripts child.tcl]
set config signoff/minilog_biquad.toml
set logdir build/review
set misses_file tests/review/known_misses.txt

# ---- the runs, longest first: bench corner
set runs {
    {rev_bp_thd tt} {rev_cin tt} {rev_noise_share tt} {rev_dcop tt} {rev_dcop ss_cold}
    {rev_dcop ff_hot} {rev_headroom ss_cold}
}

# ---- benches that read devices by their schematic names (@q..., @n...): on the schematic,
# since the drawn core's extracted netlist numbers its devices afresh
set by_name {rev_dcop rev_headroom}

# ---- the bounds: bench figure kind args why. Kinds: max X, min X, abs X (|v| <= X),
# range LO HI. A bench's bounds hold at each of its corners.
set bounds {}
foreach b {in1 in2 x1 x2 ihp u bx1 shift1 shift2 csink1 csink2 charge1 charge2 sink1 sink2} {
    lappend bounds [list rev_dcop dc_${b}_ratio range 0.9 1.1 "R1: planned DC within 10%"]
}
lappend bounds {rev_dcop dc_worst_pct max 10 "R1: every branch within 10% of its planned DC"}
lappend bounds {rev_dcop op_drift_mv max 1 "the op is the equilibrium: loop nodes move < 1 mV in 0.5 ms"}
foreach q {q2 q5} {
    foreach c {0 10} {
        lappend bounds [list rev_cin bp_${q}_f0_dev_c${c}_pct abs 2 "R2: f0 moves 2% or less against 2 pF"]
        lappend bounds [list rev_cin bp_${q}_q_dev_c${c}_pct abs 2 "R2: Q moves 2% or less against 2 pF"]
    }
}
lappend bounds {rev_headroom vds_min_v min 0.1 "R3: every current source saturated (|VDS| >= 4 VT, about 0.1 V)"}
lappend bounds {rev_headroom n_below_0p1v max 0 "R3: no current source below 0.1 V"}
lappend bounds {rev_headroom n_below_vdss max 0 "R3: no current source below PSP's vdss"}
lappend bounds {rev_bp_thd bp_thd_pct max 1 "R4: BP THD at f0, 0.5 If peak, Q = 2, at most 1%"}
lappend bounds {rev_noise_share noise_band_lo_hz range 999 1001 "R12: band from 1 kHz"}
lappend bounds {rev_noise_share noise_band_hi_hz range 99900 100100 "R12: band to 100 kHz"}
lappend bounds {rev_noise_share noise_fs_rms_na range 21.92 21.96 "R12: full scale 0.675 If rms (If = 32.5 nA at 27 C)"}
lappend bounds {rev_noise_share noise_share_sum_pct range 99 101 "R12: the device shares add up to the total"}
lappend bounds {rev_noise_share noise_devices_above_1pct max 30 "R12: at most 30 devices that count"}

set judge_only 0
set jobs 2
set only {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -judge { set judge_only 1 }
        -jobs { set jobs [lindex $argv [incr i]] }
        -only { set only [split [lindex $argv [incr i]] ,] }
        default { puts stderr "usage: tclsh tests/review/run.tcl \[-judge\] \[-jobs N\] \[-only BENCH\[@CORNER\],...\]"; exit 2 }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
    puts stderr "run.tcl: -jobs must be 1 or 2 (at most two simulations at a time)"
    exit 2
}
if {[llength $only]} {
    set keep {}
    foreach r $runs {
        lassign $r b c
        if {$b in $only || "$b@$c" in $only} { lappend keep $r }
    }
    set runs $keep
}
file mkdir $logdir

# ---- running: two at a time, never the same bench twice at once (one sim folder a bench)
proc logname {b c} { return [file join $::logdir "$b.$c.log"] }
proc postname {b c} { return [file join $::logdir "$b.$c.post.log"] }
proc start {r} {
    lassign $r b c
    set ::busy($b) 1
    set ::t0($b,$c) [clock milliseconds]
    set view [expr {$b in $::by_name ? "--schematic" : ""}]
    puts "run  $b@$c: signoff sim $::config $b --corner $c $view"
    flush stdout
    set fh [open [list | signoff sim $::config $b --corner $c {*}$view 2>@1] r]
    fconfigure $fh -blocking 0
    set ::out($b,$c) ""
    fileevent $fh readable [list collect $r $fh]
    incr ::running
}
proc collect {r fh} {
    lassign $r b c
    append ::out($b,$c) [read $fh]
    if {![eof $fh]} { return }
    set status [child_close $fh]
    set secs [expr {([clock milliseconds] - $::t0($b,$c)) / 1000.0}]
    # the sim folder holds one corner at a time: keep the post's output of this run
    set post [file join build signoff minilog_biquad.sim.$b spec $b $c post.log]
    file delete -force [postname $b $c]
    if {[file exists $post]} { file copy -force $post [postname $b $c] }
    set fo [open [logname $b $c] w]
    puts -nonewline $fo $::out($b,$c)
    puts $fo "run.tcl: exit $status after [format %.1f $secs] s"
    close $fo
    puts [format "done %s@%s: exit %d, %.1f s" $b $c $status $secs]
    flush stdout
    unset ::busy($b)
    incr ::running -1
    next_jobs
}
proc next_jobs {} {
    while {$::running < $::jobs} {
        set pick ""
        foreach r $::queue {
            if {![info exists ::busy([lindex $r 0])]} { set pick $r; break }
        }
        if {$pick eq ""} { break }
        set ::queue [lsearch -all -inline -not -exact $::queue $pick]
        start $pick
    }
    if {$::running == 0 && [llength $::queue] == 0} { set ::alldone 1 }
}
if {!$judge_only && [llength $runs]} {
    set queue $runs
    set running 0
    next_jobs
    vwait alldone
}

# ---- judging
set pass 0
set fail 0
set nmiss 0
set known {}
if {[file exists $misses_file]} {
    set fh [open $misses_file r]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        # BENCH.FIGURE[@CORNER] reason
        dict set known [lindex [split $line] 0] [string trim [join [lrange [split $line] 1 end]]]
    }
    close $fh
}
proc verdict {ok key text} {
    # key: bench.figure@corner
    global pass fail nmiss known
    set short [lindex [split $key @] 0]
    set listed [expr {[dict exists $known $key] || [dict exists $known $short]}]
    if {$ok} {
        if {$listed} {
            incr fail
            puts "FAIL $key: $text; listed in known_misses.txt but within its bound (remove it)"
        } else {
            incr pass
            puts "PASS $key: $text"
        }
    } elseif {$listed} {
        incr nmiss
        set why [expr {[dict exists $known $key] ? [dict get $known $key] : [dict get $known $short]}]
        puts "MISS $key: $text; known: $why"
    } else {
        incr fail
        puts "FAIL $key: $text"
    }
}
proc bad {msg} {
    incr ::fail
    puts "FAIL $msg"
}
proc check {v kind args} {
    switch -- $kind {
        max   { return [expr {$v <= [lindex $args 0]}] }
        min   { return [expr {$v >= [lindex $args 0]}] }
        abs   { return [expr {abs($v) <= [lindex $args 0]}] }
        range { return [expr {$v >= [lindex $args 0] && $v <= [lindex $args 1]}] }
    }
    error "unknown bound kind $kind"
}
proc describe {kind args} {
    switch -- $kind {
        max   { return "<= [lindex $args 0]" }
        min   { return ">= [lindex $args 0]" }
        abs   { return "|x| <= [lindex $args 0]" }
        range { return "in \[[lindex $args 0], [lindex $args 1]\]" }
    }
}

foreach r $runs {
    lassign $r b c
    set log [logname $b $c]
    set figs {}
    set ok 1
    if {![file exists $log]} {
        bad "$b@$c: no log $log (not run)"
        set ok 0
    } else {
        set fh [open $log r]
        set text [read $fh]
        close $fh
        set status ""
        regexp {run\.tcl: exit (\S+) after (\S+) s} $text -> status secs
        set line ""
        foreach l [split $text \n] {
            if {[string first "$b $c: " $l] == 0} { set line [string range $l [string length "$b $c: "] end] }
        }
        # signoff's summary line starts with the first figure, or else holds its error
        set first [lindex [split [string map {", " \x01} $line] \x01] 0]
        if {$status ne "0"} {
            bad "$b@$c: signoff exited with '$status': [string range [string trim $text] 0 400]"
            set ok 0
        } elseif {![regexp {^[A-Za-z_][A-Za-z0-9_]*=[-+0-9.eE]+$} $first]} {
            bad "$b@$c: signoff reports: [string range [string trim $line] 0 400]"
            set ok 0
        } elseif {![file exists [postname $b $c]]} {
            bad "$b@$c: no post output [postname $b $c]"
            set ok 0
        } else {
            # the figures: the post's `name = number` lines (signoff's summary line is cut
            # short for long lists); its own notes start with the script's name
            set fh [open [postname $b $c] r]
            foreach l [split [read $fh] \n] {
                if {[string trim $l] eq "" || [regexp {^[a-z_]+\.tcl: } $l]} { continue }
                if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $l -> n v] && [string is double -strict $v]
                    && ![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]} {
                    if {[dict exists $figs $n]} { bad "$b@$c: $n printed twice"; set ok 0 }
                    dict set figs $n $v
                } else {
                    bad "$b@$c: unread line '$l' in [postname $b $c]"
                    set ok 0
                }
            }
            close $fh
            puts [format "run  %s@%s: %s s, %d figures" $b $c $secs [dict size $figs]]
        }
    }
    set judged {}
    foreach bd $bounds {
        lassign $bd bb n kind x y
        if {$bb ne $b} { continue }
        set why [lindex $bd end]
        set args [expr {$kind eq "range" ? [list $x $y] : [list $x]}]
        lappend judged $n
        if {![dict exists $figs $n]} {
            bad "$b.$n@$c: missing (bound [describe $kind {*}$args]; $why)"
            continue
        }
        set v [dict get $figs $n]
        verdict [check $v $kind {*}$args] "$b.$n@$c" "$n = $v, bound [describe $kind {*}$args] ($why)"
    }
    dict for {n v} $figs {
        if {$n ni $judged} { puts "INFO $b@$c: $n = $v" }
    }
}

# ---- the netlists against bench/vce.sp's pair list (R5)
if {![llength $only] || "vce_pairs" in $only} {
    set vstatus 0
    if {[catch {exec tclsh tests/vce_pairs.tcl 2>@1} vout vopts]} {
        set vstatus 1
    }
    set vlast [lindex [split [string trim $vout] \n] end]
    foreach l [split [string trim $vout] \n] {
        if {[string match FAIL* $l]} { puts "     vce_pairs: $l" }
    }
    if {$vstatus == 0 && [regexp {^(\d+) passed, 0 failed$} $vlast -> np]} {
        verdict 1 "vce_pairs" "tests/vce_pairs.tcl: $vlast (netlist pairs = bench/vce.sp's header)"
    } else {
        verdict 0 "vce_pairs" "tests/vce_pairs.tcl: exit $vstatus, '$vlast'"
    }
}

puts "$nmiss listed misses (in $misses_file; counted in neither passed nor failed)"
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
