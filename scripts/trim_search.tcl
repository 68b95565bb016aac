# trim_search.tcl - the mismatch bench: one fixed-seed mismatch sample a run, its QTRIM code
# found by a search of at most three AC runs at QSEL 0, then Q = 5 with that code (R9, R11).
#
#   tclsh scripts/trim_search.tcl           signoff's command bench, from the repo root, with
#                                           SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set
#   tclsh scripts/trim_search.tcl step K    run by the deck's own ngspice session (in SIGNOFF_DIR)
#
# The driver writes trim.sp in $SIGNOFF_DIR and runs `ngspice -b trim.sp` there once. The deck
# includes $SIGNOFF_HEADER (models with their mismatch libraries, .option seed, .temp, vdd),
# $SIGNOFF_NETLIST (the leaf cells), then the levels above the cells (spice/biquad_core.sp,
# spice/minilog_analog.sp) and bench/fixture_analog.inc by absolute paths; ngspice resolves a
# nested relative .include from the folder of the file that holds it, and keeps the first
# definition of a subcircuit ("redefinition of .subckt ..., ignored"), so the cells of
# $SIGNOFF_NETLIST are the ones simulated. Every AC run of a sample is an alterparam/reset in
# that one session, which keeps the sample's mismatch draw. After each run the deck calls this
# script (`shell`) for the next step and `source`s the ngspice script it writes (stepK.ctl).
#
# The search (architecture.md, Budgets; design-review.md R9, R11). The damping 1/Q is linear in
# the QTRIM code, STEP = 0.04 a code (b rises by 0.04 a code, so 1/Q falls by 0.04: the sign
# was measured at tt without mismatch, codes -2, 0, +2: see tests/trim/README.md):
#   run 1: code 0             -> Q0 (bp_q_untrimmed);  c1 = round((1/Q0 - 1/2) / STEP), -8..7
#   run 2: code c1            -> Q1 (left out when c1 = 0: run 1 is that run)
#   run 3: only when Q1 lies outside QLO..QHI: c2 = c1 + round((1/Q1 - 1/2) / s), s the slope
#          measured between runs 1 and 2 (STEP when s is off STEP by more than a factor of 4)
# The code kept is the measured one whose Q lies nearest 2; bp_q is its measured Q, so the
# search costs at most three AC runs at QSEL 0. With that code at QSEL 1: an AC run gives
# bp_q5_trimmed, and a 2 ms transient with a step of 0.1 If on IIN at 0.1 ms gives the decay
# of the band-pass ringing: q5_decay_ratio = half peak-to-peak of IBP 1.6 to 2.0 ms over that
# of 0.2 to 0.6 ms (about 3e-4 at Q = 5, 0.1 at Q = 20, 1 or more when it oscillates);
# q5_stable = 1 when it is below DECAY_MAX.
#
# Prints: bp_q, bp_q_untrimmed, qtrim_code, bp_q5_trimmed, q5_stable, q5_decay_ratio,
# ac_runs (AC runs at QSEL 0), bp_f0_hz (trimmed). Exits 1 when a simulation, a step or a
# measurement fails (nothing is printed on stdout then), 2 on a usage error.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval trim {
    # damping fall per code step (sign measured, see above)
    variable STEP 0.04
    variable TARGET 0.5
    variable CODE_MIN -8
    variable CODE_MAX 7
    # window of run 2's Q outside which run 3 corrects from the measured slope: the code's
    # rounding alone leaves +-0.02 of damping, Q 1.92 to 2.08 at Q = 2
    variable QLO 1.9
    variable QHI 2.1
    # accepted measured slope, as a fraction of STEP
    variable SLOPE_MIN 0.25
    variable SLOPE_MAX 4.0
    variable MAX_RUNS 3
    # AC sweeps: points a decade (Q = 2 has about 44 points in its -3 dB band, Q = 5 about
    # 35 at 400 a decade; meas::peak needs 5) from 3 kHz to 30 kHz
    variable AC_Q2 "ac dec 200 3k 30k"
    variable AC_Q5 "ac dec 400 3k 30k"
    # the R9 transient: IIN step of 0.1 If at TSTEP, windows of the ringing after it
    variable TSTEP 100e-6
    variable TRAN "tran 1u 2m 0 2u"
    variable EARLY {200e-6 600e-6}
    variable LATE {1.6e-3 2.0e-3}
    variable DECAY_MAX 0.5
    # the least early ringing, as a fraction of the step, that counts as a response
    variable RING_MIN 0.05
}

proc trim::fail {msg} {
    return -code error -errorcode {TRIM FAIL} $msg
}

proc trim::clamp {c} {
    variable CODE_MIN
    variable CODE_MAX
    return [expr {$c < $CODE_MIN ? $CODE_MIN : ($c > $CODE_MAX ? $CODE_MAX : $c)}]
}

# The code that brings damping d (at code c) to TARGET along slope s (damping fall a code).
proc trim::code_from {c d s} {
    variable TARGET
    if {!($s != 0)} { fail "code_from: zero slope" }
    return [clamp [expr {$c + round(($d - $TARGET) / double($s))}]]
}

# The slope to use after runs {c0 q0} and {c1 q1}: the measured one, unless it is off STEP
# (sign or size) by more than the accepted factor.
proc trim::slope {c0 q0 c1 q1} {
    variable STEP
    variable SLOPE_MIN
    variable SLOPE_MAX
    if {$c1 == $c0} { return $STEP }
    set s [expr {(1.0 / $q0 - 1.0 / $q1) / double($c1 - $c0)}]
    set r [expr {$s / $STEP}]
    if {$r < $SLOPE_MIN || $r > $SLOPE_MAX} { return $STEP }
    return $s
}

# The measured code whose Q lies nearest 2 (the first of equals).
proc trim::best {runs} {
    set best ""
    foreach r $runs {
        lassign $r c q
        set e [expr {abs($q - 2.0)}]
        if {$best eq "" || $e < $be} {
            set best $c
            set be $e
        }
    }
    return $best
}

# The search's next move from the runs made so far ({code q} pairs in order, the first at
# code 0): {run CODE} or {done CODE}.
proc trim::next {runs} {
    variable STEP
    variable QLO
    variable QHI
    variable MAX_RUNS
    set n [llength $runs]
    if {$n == 0} { return [list run 0] }
    foreach r $runs {
        lassign $r c q
        if {![string is double -strict $q] || !($q > 0)} { fail "next: Q $q at code $c is not positive" }
    }
    lassign [lindex $runs 0] c0 q0
    if {$c0 != 0} { fail "next: the first run is at code $c0, not 0" }
    if {$n == 1} {
        set c1 [code_from 0 [expr {1.0 / $q0}] $STEP]
        if {$c1 == 0} { return [list done 0] }
        return [list run $c1]
    }
    if {$n >= $MAX_RUNS} { return [list done [best $runs]] }
    lassign [lindex $runs 1] c1 q1
    if {$q1 >= $QLO && $q1 <= $QHI} { return [list done $c1] }
    set c2 [code_from $c1 [expr {1.0 / $q1}] [slope $c0 $q0 $c1 $q1]]
    foreach r $runs {
        if {[lindex $r 0] == $c2} { return [list done [best $runs]] }
    }
    return [list run $c2]
}

# ------------------------------------------------------------------ run folder

proc trim::read_lines {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set out {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { lappend out [string trim $line] }
    }
    return $out
}

proc trim::write_file {file text} {
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# Q and f0 of a band-pass sweep written by the deck.
proc trim::peak {file} {
    set t [meas::read_table $file]
    set r [meas::peak [meas::scale $t frequency 1] [meas::column $t ibp] 0]
    return [list [dict get $r q] [dict get $r f0]]
}

# The runs made so far: plan.txt holds one line `K CODE` for each AC run at QSEL 0 that the
# deck was given; run K wrote ac_runK.dat.
proc trim::runs {} {
    set runs {}
    foreach line [read_lines plan.txt] {
        lassign $line k c
        set f ac_run$k.dat
        if {![file exists $f]} { fail "run $k (code $c) wrote no $f" }
        lappend runs [list $c [lindex [peak $f] 0]]
    }
    return $runs
}

proc trim::ctl {lines} {
    return "*ng_script\n.control\n[join $lines \n]\n.endc\n"
}

# Step K: writes stepK.ctl, the ngspice commands of the next AC run, of the final QSEL 1 runs
# (once, into final.txt), or none.
proc trim::step {k} {
    variable AC_Q2
    variable AC_Q5
    variable TRAN
    set out step$k.ctl
    if {[file exists final.txt]} {
        write_file $out [ctl [list "echo trim step $k: nothing more"]]
        return
    }
    set runs [runs]
    lassign [next $runs] move code
    if {$move eq "run"} {
        set n [expr {[llength $runs] + 1}]
        set fh [open plan.txt a]
        puts $fh "$n $code"
        close $fh
        write_file $out [ctl [list \
            "echo trim step $k: AC run $n at code $code" \
            "alterparam trim=$code" "reset" $AC_Q2 \
            "let ibp = mag(i(vbp))" "wrdata ac_run$n.dat ibp"]]
        return
    }
    write_file final.txt "$code\n"
    write_file $out [ctl [list \
        "echo trim step $k: code $code after [llength $runs] AC runs, QSEL 1" \
        "alterparam trim=$code" "alterparam qsel=1" "reset" $AC_Q5 \
        "let ibp = mag(i(vbp))" "wrdata ac_q5.dat ibp" \
        $TRAN "let ibp = -i(vbp)" "wrdata tran_q5.dat ibp"]]
}

# ------------------------------------------------------------------ the deck

proc trim::deck {root header netlist vdd vddl script} {
    variable AC_Q2
    variable TSTEP
    set istep [format %g [expr {$TSTEP + 1e-6}]]
    return [join [list \
        "* mismatch: trim search of one sample (written by scripts/trim_search.tcl)" \
        ".include $header" \
        ".include $netlist" \
        "* the levels above the cells; their own .include lines repeat the cells, ignored" \
        ".include $root/spice/biquad_core.sp" \
        ".include $root/spice/minilog_analog.sp" \
        ".include $root/bench/fixture_analog.inc" \
        "* the corner's supplies over the fixture's defaults (the last .param wins)" \
        ".param vdd=$vdd vdd_logic=$vddl" \
        "* R9 step into IIN: 0.1 If from [format %g $TSTEP] s, zero at DC (AC and op see none)" \
        "ISTEP vbn iin PWL(0 0 [format %g $TSTEP] 0 $istep \{0.1*ifnom\})" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=10" \
        "echo trim run 1 at code 0" \
        $AC_Q2 \
        "let ibp = mag(i(vbp))" \
        "wrdata ac_run1.dat ibp" \
        "shell tclsh $script step 1" \
        "source step1.ctl" \
        "shell tclsh $script step 2" \
        "source step2.ctl" \
        "shell tclsh $script step 3" \
        "source step3.ctl" \
        "echo trim deck finished" \
        ".endc" \
        ".end"] \n]\n
}

# Half peak-to-peak of y over window w.
proc trim::ring {ts ys w} {
    lassign $w a b
    return [expr {0.5 * ([meas::extreme $ts $ys $a $b max] - [meas::extreme $ts $ys $a $b min])}]
}

proc trim::main {} {
    global env
    variable TSTEP
    variable EARLY
    variable LATE
    variable DECAY_MAX
    variable RING_MIN
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDD_LOGIC} {
        if {![info exists env($v)] || $env($v) eq ""} { fail "$v is not set" }
    }
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($v)]} { fail "$v: cannot read $env($v)" }
    }
    set script [file normalize [info script]]
    set root [file dirname [file dirname $script]]
    set dir [file normalize $env(SIGNOFF_DIR)]
    cd $dir
    foreach f [glob -nocomplain ac_run*.dat step*.ctl ac_q5.dat tran_q5.dat plan.txt final.txt \
                   trim.sp trim.log] {
        file delete $f
    }
    write_file plan.txt "1 0\n"
    write_file trim.sp [deck $root [file normalize $env(SIGNOFF_HEADER)] \
        [file normalize $env(SIGNOFF_NETLIST)] $env(SIGNOFF_VDD) $env(SIGNOFF_VDD_LOGIC) $script]
    if {[catch {exec ngspice -b trim.sp >& trim.log} msg opts]} {
        fail "ngspice failed ([dict get $opts -errorcode]); see $dir/trim.log"
    }
    # a step that failed left its message in trim.log (the shell's stderr) and no stepK.ctl
    set log [read_lines trim.log]
    set bad {}
    foreach line $log {
        if {[regexp {^(Error|ERROR)\b|aborted|^trim step [0-9]+ failed} $line]} { lappend bad $line }
    }
    if {[llength $bad]} { fail "ngspice: [join [lrange $bad 0 4] {; }] (see $dir/trim.log)" }
    if {[lsearch -exact $log "trim deck finished"] < 0} { fail "the deck did not finish; see $dir/trim.log" }
    foreach k {1 2 3} {
        if {![file exists step$k.ctl]} { fail "step $k wrote no step$k.ctl; see $dir/trim.log" }
    }
    if {![file exists final.txt]} { fail "the search never reached its final code" }
    set code [string trim [lindex [read_lines final.txt] 0]]

    set runs [runs]
    if {[lindex [next $runs] 0] ne "done" || [lindex [next $runs] 1] != $code} {
        fail "the runs ($runs) do not end at code $code"
    }
    set q0 [lindex $runs 0 1]
    set k [lsearch -index 0 $runs $code]
    set q [lindex $runs $k 1]
    set f0 [lindex [peak ac_run[expr {$k + 1}].dat] 1]
    lassign [peak ac_q5.dat] q5 f05

    set t [meas::read_table tran_q5.dat]
    set ts [meas::scale $t time]
    set ys [meas::column $t ibp]
    set early [ring $ts $ys $EARLY]
    set late [ring $ts $ys $LATE]
    set ifnom [expr {32.5e-9 * ($env(SIGNOFF_TEMP) + 273.15) / 300.15}]
    if {!($early > $RING_MIN * 0.1 * $ifnom)} {
        fail "QSEL 1 transient: IBP rings [meas::g $early] A after the step of\
              [meas::g [expr {0.1 * $ifnom}]] A; no response"
    }
    set ratio [expr {$late / $early}]

    puts [format "bp_q = %.5g" $q]
    puts [format "bp_q_untrimmed = %.5g" $q0]
    puts "qtrim_code = $code"
    puts [format "bp_q5_trimmed = %.5g" $q5]
    puts "q5_stable = [expr {$ratio < $DECAY_MAX ? 1 : 0}]"
    puts [format "q5_decay_ratio = %.4g" $ratio]
    puts "ac_runs = [llength $runs]"
    puts [format "bp_f0_hz = %.6g" $f0]
}

# ------------------------------------------------------------------ entry

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2 && [lindex $argv 0] eq "step"} {
        set k [lindex $argv 1]
        if {[catch {trim::step $k} msg]} {
            # ngspice goes on; the driver reads this line in trim.log and fails the run
            puts "trim step $k failed: $msg"
            exit 1
        }
        exit 0
    }
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh scripts/trim_search.tcl   (or: step K, from the deck)"
        exit 2
    }
    if {[catch {trim::main} msg]} {
        puts stderr "trim_search.tcl: error: $msg"
        exit 1
    }
    exit 0
}
