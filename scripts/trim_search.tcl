source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval trim {
    # damping fall per code step (sign measured: tests/trim/README.md)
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
    # the ops run at reltol 1e-3: at 1e-4 Newton cycled on leakage-level logic nodes even from
    # the circuit's own solution; the AC is the same to 5 digits
    variable OP_OPTION "option reltol=1e-3"
    # a node within this of 0, VDDA or VDDL counts as a logic level (volts)
    variable RAIL_TOL 0.02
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
    # halves round away from zero, also where the division lands a hair short of one
    set x [expr {($d - $TARGET) / double($s)}]
    set x [expr {$x + ($x < 0 ? -1e-9 : 1e-9)}]
    return [clamp [expr {$c + round($x)}]]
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
        if {![string is double -strict $q] || !($q > 0)} {
            fail "next: Q $q at code $c is not positive"
        }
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
#
# Each evaluation (a "job": code, QSEL) takes two kinds of ngspice session on the same sample:
#   aux_N_*.sp  short sessions of their own find the operating point at that code and QSEL
#               (op; print all > op_N.txt), with the fixture's nodesets first (trim::aux_op)
#   meas_N.sp   the measuring session: literal nodesets at op_N.txt, the code and QSEL; the
#               op by Newton, then the analysis (AC, or AC and the transient at QSEL 1)
# This matters: where Newton, gmin and source stepping fail, ngspice's transient operating
# point (optran) leaves a state whose AC is wrong (sample 2 of an earlier circuit at QSEL 1:
# Q 1.9 from AC, 5.2 from the ringing of the transient, 5.4 from AC after this polish); a
# transient operating point in a measuring session fails the run.
# A seed draws the same sample in every session (op of a short session and of the measuring
# one at code 0: equal within 0.4 uV), and every measured figure comes from a measuring one.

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

# Node voltages of `print all` after an op: a dict name -> value (branch currents and
# device-internal nodes, whose names hold '#', left out).
proc trim::op_values {file} {
    if {![file exists $file]} { fail "no operating point file $file" }
    set out [dict create]
    foreach line [read_lines $file] {
        if {[regexp {^(\S+)\s+=\s+(\S+)$} $line -> name value] && [string first # $name] < 0} {
            if {![meas::is_number $value]} { fail "$file: $name = $value" }
            dict set out $name $value
        }
    }
    if {[dict size $out] == 0} { fail "$file holds no node voltages" }
    return $out
}

# The short session of job n: the operating point at code and qsel into op_n.txt. First with
# the fixture's nodesets alone; where every op method fails there (3 of 30 samples at QSEL 1),
# again with nodesets at the last job's node voltages off the rails (the logic levels, which
# change with the code, left free), then at all of them.
proc trim::aux_op {body n code qsel {prev ""}} {
    global env
    variable RAIL_TOL
    variable OP_OPTION
    set tries [list none]
    if {$prev ne ""} { lappend tries analog all }
    foreach try $tries {
        set ns {}
        if {$try ne "none"} {
            dict for {name v} [op_values $prev] {
                set rail 0
                foreach r [list 0 $env(SIGNOFF_VDD) $env(SIGNOFF_VDD_LOGIC)] {
                    if {abs($v - $r) < $RAIL_TOL} { set rail 1 }
                }
                if {$try eq "all" || !$rail} { lappend ns ".nodeset v($name)=$v" }
            }
        }
        set tag aux_${n}_$try
        write_file $tag.sp [join [concat $body $ns [control_head] [list \
            "alterparam trim=$code" "alterparam qsel=$qsel" "reset" $OP_OPTION "op" \
            "print all > op_$n.txt" ".endc" ".end"]] \n]\n
        file delete op_$n.txt
        if {![catch {exec ngspice -b $tag.sp >& $tag.log}] && [file exists op_$n.txt]
            && ![catch {op_values op_$n.txt} vals]} {
            return $vals
        }
    }
    fail "job $n (code $code, QSEL $qsel): no operating point in the short sessions\
          ([join $tries {, }]); see aux_${n}_*.log"
}

# The measuring session of job n: literal nodesets at the job's op, the code and QSEL set
# as in the short sessions, Newton from there, then the AC (and at QSEL 1 the R9
# transient). A transient operating point in it fails the run.
proc trim::measure_job {body n code qsel vals} {
    variable OP_OPTION
    variable AC_Q2
    variable AC_Q5
    variable TRAN
    set ns {}
    dict for {name v} $vals { lappend ns ".nodeset v($name)=$v" }
    set lines [concat $body $ns [control_head] [list "alterparam trim=$code" \
                   "alterparam qsel=$qsel" "reset" $OP_OPTION]]
    if {$qsel == 0} {
        lappend lines $AC_Q2 "let ibp = mag(i(vbp))" "wrdata ac_$n.dat ibp"
    } else {
        lappend lines $AC_Q5 "let ibp = mag(i(vbp))" "wrdata ac_q5.dat ibp" \
            $TRAN "let ibp = -i(vbp)" "wrdata tran_q5.dat ibp"
    }
    lappend lines "echo trim job finished" ".endc" ".end"
    write_file meas_$n.sp [join $lines \n]\n
    if {[catch {exec ngspice -b meas_$n.sp >& meas_$n.log} msg opts]} {
        fail "job $n (code $code, QSEL $qsel): ngspice failed; see meas_$n.log"
    }
    set bad {}
    foreach line [read_lines meas_$n.log] {
        if {[regexp {^(Error|ERROR)\b|aborted|Transient op started} $line]} { lappend bad $line }
    }
    if {[llength $bad]} {
        fail "job $n (code $code, QSEL $qsel): [join [lrange $bad 0 3] {; }] (see meas_$n.log)"
    }
    if {[lsearch -exact [read_lines meas_$n.log] "trim job finished"] < 0} {
        fail "job $n (code $code, QSEL $qsel): the session did not finish; see meas_$n.log"
    }
}

# ------------------------------------------------------------------ the decks

# The circuit: the sample's header and cells, the levels above the cells, the fixture.
proc trim::body {title root header netlist vdd vddl} {
    variable TSTEP
    set istep [format %g [expr {$TSTEP + 1e-6}]]
    return [list \
        "* $title (written by scripts/trim_search.tcl)" \
        ".include $header" \
        ".include $netlist" \
        "* the levels above the cells; their own .include lines repeat the cells, ignored" \
        ".include $root/spice/biquad_core.sp" \
        ".include $root/spice/minilog_analog.sp" \
        ".include $root/bench/fixture_analog.inc" \
        "* the corner's supplies over the fixture's defaults (the last .param wins)" \
        ".param vdd=$vdd vdd_logic=$vddl" \
        "* R9 step into IIN: 0.1 If from [format %g $TSTEP] s, zero at DC (AC and op see none)" \
        "ISTEP vbn iin PWL(0 0 [format %g $TSTEP] 0 $istep \{0.1*ifnom\})"]
}

proc trim::control_head {} {
    return [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=10" \
        "* where Newton, gmin and source stepping fail, the transient operating point runs 3 ms" \
        "* from power-up (the default 10 us leaves the bias lines half charged: a dead state)" \
        "optran 1 1 1 1u 3m 0"]
}

proc trim::main {} {
    global env
    variable EARLY
    variable LATE
    variable DECAY_MAX
    variable RING_MIN
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDD_LOGIC
               SIGNOFF_TEMP} {
        if {![info exists env($v)] || $env($v) eq ""} { fail "$v is not set" }
    }
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($v)]} { fail "$v: cannot read $env($v)" }
    }
    set script [file normalize [info script]]
    set root [file dirname [file dirname $script]]
    set dir [file normalize $env(SIGNOFF_DIR)]
    set body [body "mismatch: trim search of one sample" $root \
        [file normalize $env(SIGNOFF_HEADER)] [file normalize $env(SIGNOFF_NETLIST)] \
        $env(SIGNOFF_VDD) $env(SIGNOFF_VDD_LOGIC)]
    cd $dir
    foreach f [glob -nocomplain ac_*.dat op_*.txt aux_*.sp aux_*.log meas_*.sp meas_*.log \
                   tran_q5.dat] {
        file delete $f
    }

    # Each job: its short sessions find the op (trim::aux_op), then a fresh session of its own
    # polishes it by Newton from literal nodesets at that op and runs the analysis
    # (trim::measure_job). A long session that reset between jobs kept the first job's
    # nodesets (reset does not evaluate a .nodeset's parameter again), and Newton then failed
    # at a new code (design notes).
    set runs {}
    set prev ""
    set code ""
    for {set n 1} {$n <= 6} {incr n} {
        set pairs {}
        foreach r $runs { lappend pairs [lrange $r 0 1] }
        lassign [next $pairs] move c
        set qsel [expr {$move eq "run" ? 0 : 1}]
        puts stderr "trim job $n: code $c, QSEL $qsel"
        set vals [aux_op $body $n $c $qsel $prev]
        measure_job $body $n $c $qsel $vals
        if {$qsel == 0} {
            lappend runs [list $c [lindex [peak ac_$n.dat] 0] $n]
            set prev op_$n.txt
        } else {
            set code $c
            break
        }
    }
    if {$code eq ""} { fail "the search did not reach its QSEL 1 run in 6 jobs" }
    set q0 [lindex $runs 0 1]
    set k [lsearch -index 0 $runs $code]
    lassign [lindex $runs $k] - q n
    set f0 [lindex [peak ac_$n.dat] 1]
    lassign [peak ac_q5.dat] q5 f05

    set t [meas::read_table tran_q5.dat]
    set ts [meas::scale $t time]
    set ys [meas::column $t ibp]
    set early [ring $ts $ys $EARLY]
    set late [ring $ts $ys $LATE]
    set istep [expr {0.1 * 32.5e-9 * ($env(SIGNOFF_TEMP) + 273.15) / 300.15}]
    if {!($early > $RING_MIN * $istep)} {
        fail "QSEL 1 transient: IBP rings [meas::g $early] A after the step of\
              [meas::g $istep] A; no response"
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

# Half peak-to-peak of y over window w.
proc trim::ring {ts ys w} {
    lassign $w a b
    return [expr {0.5 * ([meas::extreme $ts $ys $a $b max] - [meas::extreme $ts $ys $a $b min])}]
}

# ------------------------------------------------------------------ entry

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh scripts/trim_search.tcl"
        exit 2
    }
    if {[catch {trim::main} msg]} {
        puts stderr "trim_search.tcl: error: $msg"
        exit 1
    }
    exit 0
}
