set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases meas]
set out [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "$root/build/meas"}]]
set measure [file join $root scripts measure.tcl]
file mkdir $out
cd $out

set PI [expr {acos(-1.0)}]
set passed 0
set failed 0

proc pass {msg} { global passed; incr passed; puts "PASS $msg" }
proc fail {msg} { global failed; incr failed; puts "FAIL $msg" }

# ------------------------------------------------------------ data writers

# A table in ngspice wrdata's layout: names in 17-character fields after a
# blank, values as %.10e each followed by a blank.
proc write_wrdata {file names cols} {
    set fh [open $file w]
    set line ""
    foreach n $names { append line [format " %-17s" $n] }
    puts $fh $line
    set nrow [llength [lindex $cols 0]]
    for {set r 0} {$r < $nrow} {incr r} {
        set line ""
        foreach c $cols { append line [format "% .10e " [lindex $c $r]] }
        puts $fh $line
    }
    close $fh
}

proc write_text {file text} {
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# A non-uniform grid on [t0, t1]: steps drawn between 0.3 h and 1.7 h from
# Tcl's seeded generator, plus the given break points, sorted and unique.
proc grid {t0 t1 h seed {breaks {}}} {
    expr {srand($seed)}
    set ts [list $t0]
    set t $t0
    while {1} {
        set t [expr {$t + $h * (0.3 + 1.4 * rand())}]
        if {$t >= $t1} break
        lappend ts $t
    }
    lappend ts $t1
    foreach b $breaks { if {$b > $t0 && $b < $t1} { lappend ts $b } }
    return [lsort -real -unique $ts]
}

# |H(j 2 pi f)| of w0/Q s / (s^2 + w0/Q s + w0^2) on a log sweep.
proc laplace_bp {file f0 q ppd fstart decades} {
    set fs {}
    set ms {}
    for {set k 0} {$k <= $ppd * $decades} {incr k} {
        set f [expr {$fstart * pow(10.0, double($k) / $ppd)}]
        set x [expr {$f / $f0}]
        lappend fs $f
        lappend ms [expr {($x / $q) / sqrt((1.0 - $x * $x) ** 2 + ($x / $q) ** 2)}]
    }
    write_wrdata $file {frequency mag(v(out))} [list $fs $ms]
}

# Trapezoidal pulse train: low 0, high 1; rising ramps of width tr centred
# on t0 + k p, falling ramps centred d p later.  Returns value at t.
proc pulse {t t0 p d tr} {
    set ph [expr {fmod($t - $t0 + 0.5 * $tr, $p)}]
    if {$ph < 0} { set ph [expr {$ph + $p}] }
    set th [expr {$d * $p}]
    if {$ph < $tr} { return [expr {$ph / $tr}] }
    if {$ph < $th} { return 1.0 }
    if {$ph < $th + $tr} { return [expr {1.0 - ($ph - $th) / $tr}] }
    return 0.0
}

# Corners of the ramps of the pulse train on [t0, t1]; off is the pulse's t0.
proc pulse_breaks {t0 t1 p d tr {off 0}} {
    set bs {}
    for {set k [expr {int(floor(($t0 - $off) / $p)) - 1}]} {$off + $k * $p < $t1 + $p} {incr k} {
        foreach c [list [expr {$off + $k * $p}] [expr {$off + ($k + $d) * $p}]] {
            lappend bs [expr {$c - 0.5 * $tr}] [expr {$c + 0.5 * $tr}]
        }
    }
    return $bs
}

# ------------------------------------------------------------ running

# Runs the CLI; returns dict rc stdout stderr.
proc measure {args} {
    global measure out
    set outf [file join $out last_stdout.txt]
    set errf [file join $out last_stderr.txt]
    set rc 0
    set err ""
    if {[catch {exec [info nameofexecutable] $measure {*}$args > $outf 2> $errf} res opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set rc [lindex $ec 2]
        } else {
            set rc -1
            set err "exec failed: $res\n"
        }
    }
    foreach v {stdout stderr} f [list $outf $errf] {
        set fh [open $f]
        set $v [string trim [read $fh]]
        close $fh
    }
    return [dict create rc $rc stdout $stdout stderr "$err$stderr"]
}

# Runs a deck with ngspice in the output folder unless its data file is
# newer than the deck (mk/meas.mk runs the decks first).
proc spice {deck datafile} {
    global cases out
    set src [file join $cases $deck]
    set dat [file join $out $datafile]
    if {[file exists $dat] && [file mtime $dat] >= [file mtime $src]} { return 1 }
    if {[catch {exec ngspice -b $src > [file rootname $dat].log 2>@1} msg]} {
        fail "$deck: ngspice failed: $msg"
        return 0
    }
    if {![file exists $dat]} {
        fail "$deck: ngspice wrote no $datafile"
        return 0
    }
    return 1
}

# Checks a successful run: every expected figure present, within tolerance,
# and no other line on stdout.  expect: list of {name value tol}.
proc check {case cmd expect} {
    set r [measure {*}$cmd]
    if {[dict get $r rc] != 0} {
        fail "$case: exit [dict get $r rc]: [dict get $r stderr]"
        return
    }
    set figs {}
    foreach line [split [dict get $r stdout] \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> n v]
            || ![string is double -strict $v]} {
            fail "$case: stray stdout line '$line'"
            return
        }
        dict set figs $n $v
    }
    foreach e $expect {
        lassign $e name want tol
        if {![dict exists $figs $name]} {
            fail "$case: $name not printed"
            continue
        }
        set got [dict get $figs $name]
        set msg [format "%s %s: %.10g vs %.10g (tol %g)" $case $name $got $want $tol]
        if {abs($got - $want) <= $tol} { pass $msg } else { fail $msg }
    }
}

# Checks that the CLI refuses: non-zero exit, empty stdout, a message.
proc check_fails {case cmd} {
    set r [measure {*}$cmd]
    set rc [dict get $r rc]
    set msg "$case: exit $rc vs non-zero"
    if {$rc > 0 && [dict get $r stdout] eq "" && [dict get $r stderr] ne ""} {
        set line [lindex [split [dict get $r stderr] \n] 0]
        pass "$msg ($line)"
    } else {
        fail "$msg, stdout '[dict get $r stdout]', stderr '[dict get $r stderr]'"
    }
}

# Relative tolerance helper.
proc rel {x frac} { return [expr {abs($x) * $frac}] }

# ------------------------------------------------------------ peak

# Ideal parallel RLC tanks (rlc_bp.sp): f0 = 1/(2 pi sqrt(LC)), Q = R sqrt(C/L)
# = Q, peak |Z| = R = Q 2 pi f0 L.  Tolerances: f0 0.3 %, Q 1 %, peak 0.1 %.
if {[spice rlc_bp.sp rlc_bp.txt]} {
    set ra [expr {2 * 2 * $PI * 10e3 * 10e-3}]
    set rb [expr {5 * 2 * $PI * 3e3 * 10e-3}]
    check peak_rlc_10k_q2 {peak rlc_bp.txt -col mag(v(a))} [list \
        [list bp_f0_hz 10e3 [rel 10e3 0.003]] [list bp_q 2 [rel 2 0.01]] \
        [list bp_peak $ra [rel $ra 0.001]]]
    check peak_rlc_10k_q2_db {peak rlc_bp.txt -col vdb(a) -db -prefix bpdb} [list \
        [list bpdb_f0_hz 10e3 [rel 10e3 0.003]] [list bpdb_q 2 [rel 2 0.01]] \
        [list bpdb_peak [expr {20 * log10($ra)}] 0.01]]
    check peak_rlc_3k_q5 {peak rlc_bp.txt -col mag(v(b))} [list \
        [list bp_f0_hz 3e3 [rel 3e3 0.003]] [list bp_q 5 [rel 5 0.01]] \
        [list bp_peak $rb [rel $rb 0.001]]]
    check peak_rlc_3k_q5_db {peak rlc_bp.txt -col vdb(b) -db} [list \
        [list bp_f0_hz 3e3 [rel 3e3 0.003]] [list bp_q 5 [rel 5 0.01]]]
    check peak_rlc_3k_q5_100/dec {peak rlc_bp_100.txt -col mag(v(b))} [list \
        [list bp_f0_hz 3e3 [rel 3e3 0.003]] [list bp_q 5 [rel 5 0.01]] \
        [list bp_peak $rb [rel $rb 0.001]]]
}

# XSPICE s_xfer Laplace band-pass (sxfer_bp.sp): f0 10 kHz, Q 2, peak 1.
if {[spice sxfer_bp.sp sxfer_bp.txt]} {
    check peak_sxfer_10k_q2 {peak sxfer_bp.txt -col mag(v(out)) -prefix sx} [list \
        [list sx_f0_hz 10e3 [rel 10e3 0.003]] [list sx_q 2 [rel 2 0.01]] \
        [list sx_peak 1 0.001]]
}

# Laplace band-pass tables written here, with f0 off the sweep's grid.
foreach {f0 q ppd fstart decades} {
    10e3   2      50  137 4
    3e3    5      70  11  5
    7321   0.7071 50  10  6
    1234.5 3      50  13  4
    10e3   10     100 123 4
    450    1      64  1   5
} {
    set file [format "lap_bp_%g_%g_%d.txt" $f0 $q $ppd]
    laplace_bp $file $f0 $q $ppd $fstart $decades
    check "peak_laplace_f0=${f0}_Q=${q}_${ppd}/dec" [list peak $file -col mag(v(out))] [list \
        [list bp_f0_hz $f0 [rel $f0 0.003]] [list bp_q $q [rel $q 0.01]] \
        [list bp_peak 1 0.005]]
}

# ------------------------------------------------------------ thd

# Synthetic: offset + A (sin + a2 sin(2wt + p2) + a3 sin(3wt + p3) + ...),
# about 1000 points a period on a non-uniform grid.  Tolerance 0.01 points
# of percent on the percentages, 1e-4 relative on the amplitude.
proc tone_file {file f0 amp offset harms seed} {
    global PI
    set ts [grid 0 [expr {10.0 / $f0}] [expr {1e-3 / $f0}] $seed]
    set ys {}
    foreach t $ts {
        set w [expr {2 * $PI * $f0 * $t}]
        set y [expr {sin($w + 0.3)}]
        foreach {h a p} $harms { set y [expr {$y + $a * sin($h * $w + $p)}] }
        lappend ys [expr {$offset + $amp * $y}]
    }
    write_wrdata $file {time v(lp)} [list $ts $ys]
}

tone_file thd_h2h3.txt 10e3 0.25 0.6 {2 0.01 0.4 3 0.005 -1.2} 11
check thd_hd2_1pct_hd3_0.5pct {thd thd_h2h3.txt -col v(lp) -f0 10k -from 137u -cycles 8} \
    [list [list lp_thd_pct [expr {100 * hypot(0.01, 0.005)}] 0.01] \
         {lp_hd2_pct 1.0 0.01} {lp_hd3_pct 0.5 0.01} [list lp_fund 0.25 [rel 0.25 1e-4]]]

tone_file thd_h5h7.txt 3e3 1e-6 2e-6 {5 0.002 0.1 7 0.001 2.0} 12
check thd_hd5_0.2pct_hd7_0.1pct {thd thd_h5h7.txt -col v(lp) -f0 3k -from 0.5m -cycles 6 -points 128 -prefix x} \
    [list [list x_thd_pct [expr {100 * hypot(0.002, 0.001)}] 0.01] \
         {x_hd2_pct 0 0.01} {x_hd3_pct 0 0.01} [list x_fund 1e-6 [rel 1e-6 1e-4]]]

tone_file thd_pure.txt 10e3 0.1 -0.35 {} 13
check thd_pure_sine {thd thd_pure.txt -col v(lp) -f0 10k -from 0.2m -cycles 5} \
    {{lp_thd_pct 0 0.01} {lp_hd2_pct 0 0.01} {lp_hd3_pct 0 0.01} {lp_fund 0.1 1e-5}}

# The same distortion on ngspice's own transient grid (tran_thd.sp).
if {[spice tran_thd.sp tran_thd.txt]} {
    check thd_ngspice_tran {thd tran_thd.txt -col v(x) -f0 10k -from 0.2m -cycles 5 -harmonics 5} \
        [list [list lp_thd_pct [expr {100 * hypot(0.01, 0.005)}] 0.01] \
             {lp_hd2_pct 1.0 0.01} {lp_hd3_pct 0.5 0.01} [list lp_fund 0.1 [rel 0.1 1e-4]]]
}

# ------------------------------------------------------------ settle

# y = F (1 - exp(-t/tau)), tau = 1 ms, non-uniform grid (mean step tau/200).
# At 3 tau the error is 100 e^-3 = 4.9787 %; the worst over [2 tau, 20 tau]
# is at 2 tau, 100 e^-2 = 13.534 %.  Tolerance 0.002 points of percent.
foreach {tag fin} {pos 1.0 neg -2.5} {
    set ts [grid 0 30e-3 5e-6 [expr {$fin > 0 ? 21 : 22}]]
    set ys {}
    foreach t $ts { lappend ys [expr {$fin * (1 - exp(-$t / 1e-3))}] }
    write_wrdata settle_$tag.txt {time v(lp)} [list $ts $ys]
    check settle_exp_3tau_$tag [list settle settle_$tag.txt -col v(lp) -at 3m \
            -final_from 20m -final_to 30m -worst_from 2m] \
        [list [list lp_settle_pct [expr {100 * exp(-3)}] 0.002] \
             [list lp_settle_worst_pct [expr {100 * exp(-2)}] 0.002]]
}

# ------------------------------------------------------------ clocks

# CLK 32.768 kHz, 0/1.2 V, 10 ns edges, rises at 3 us + k P; start at 20 us
# (the first rise after it is k = 1).  READY rises (10 ns ramp) 1 us after the
# n-th rise after start.  Crossings at 0.6 V fall mid-ramp, 5 ns after each
# ramp starts.
proc clocks_file {file n} {
    set p [expr {1.0 / 32768}]
    set tr 10e-9
    set t0 3e-6
    set trdy [expr {$t0 + $n * $p + 1e-6}]
    set t1 [expr {$trdy + 2.5 * $p}]
    set breaks [pulse_breaks 0 $t1 $p 0.5 $tr [expr {$t0 + 0.5 * $tr}]]
    lappend breaks $trdy [expr {$trdy + $tr}]
    set ts [grid 0 $t1 0.4e-6 [expr {30 + $n}] $breaks]
    set clk {}
    set rdy {}
    foreach t $ts {
        # rising ramps start at t0 + k p (pulse centres them half a ramp later)
        lappend clk [expr {1.2 * [pulse $t [expr {$t0 + 0.5 * $tr}] $p 0.5 $tr]}]
        set r [expr {($t - $trdy) / $tr}]
        lappend rdy [expr {1.2 * ($r < 0 ? 0.0 : ($r > 1 ? 1.0 : $r))}]
    }
    write_wrdata $file {time v(clk) v(ready)} [list $ts $clk $rdy]
    return [expr {($trdy + 0.5 * $tr) * 1e6}]
}

foreach n {28 27} {
    set us [clocks_file clocks_$n.txt $n]
    check ready_after_rise_$n [list clocks clocks_$n.txt -clk v(clk) -ready v(ready) -start 20u -vth 0.6] \
        [list [list ready_clocks $n 0] [list ready_us $us 1e-3]]
}

# ------------------------------------------------------------ mean, min, max, crossing

# Square wave 0/10 uA, 25 % duty (between 50 % points), 10 us period, 2 ns
# edges; over 10 whole periods its mean is 2.5 uA exactly.
set p 10e-6
set ts [grid 0 150e-6 0.37e-6 41 [pulse_breaks 0 150e-6 $p 0.25 2e-9]]
set ys {}
foreach t $ts { lappend ys [expr {10e-6 * [pulse $t 0 $p 0.25 2e-9]}] }
write_wrdata square.txt {time i(vdd)} [list $ts $ys]
check mean_square_duty25 {mean square.txt -col i(vdd) -from 2.3u -to 102.3u -name idd_active_ua -scale 1e6} \
    {{idd_active_ua 2.5 1e-6}}
check mean_square_prefix {mean square.txt -col i(vdd) -from 40u -to 140u -prefix idd} \
    {{idd_mean 2.5e-6 1e-12}}
check max_square {max square.txt -col i(vdd) -name i_peak_ua -scale 1e6} {{i_peak_ua 10 1e-9}}
check min_square {min square.txt -col i(vdd) -from 1u -to 20u} {{lp_min 0 1e-15}}
# falling 50 % crossing after 31 us: the edge centred on 30 us + 2.5 us
check crossing_square_fall {crossing square.txt -col i(vdd) -level 5u -after 31u -edge fall -scale 1e6 -name t_fall_us} \
    {{t_fall_us 32.5 1e-6}}
check crossing_square_rise {crossing square.txt -col i(vdd) -level 5u -after 31u -edge rise -scale 1e6 -name t_rise_us} \
    {{t_rise_us 40 1e-6}}

# Ramp y = t on [0, 2] s, non-uniform: mean over [0.5, 1.5] is 1.0, min 0.5,
# max 1.5 (window edges interpolated), crossing of 0.75 at 0.75 s.
set ts [grid 0 2 0.013 51]
write_wrdata ramp.txt {time v(r)} [list $ts $ts]
check mean_ramp {mean ramp.txt -col v(r) -from 0.5 -to 1.5} {{lp_mean 1.0 1e-9}}
check min_ramp {min ramp.txt -col v(r) -from 0.5 -to 1.5} {{lp_min 0.5 1e-9}}
check max_ramp {max ramp.txt -col v(r) -from 0.5 -to 1.5} {{lp_max 1.5 1e-9}}
check crossing_ramp {crossing ramp.txt -col v(r) -level 0.75} {{lp_crossing 0.75 1e-9}}

# ------------------------------------------------------------ failure cases

# A low-pass response (maximum at the first point) and a band-pass whose
# sweep stops above the lower -3 dB point.
set fs {}; set ms {}; set ts2 {}
for {set k 0} {$k <= 200} {incr k} {
    set f [expr {100 * pow(10, $k / 50.0)}]
    lappend fs $f
    lappend ms [expr {1.0 / sqrt(1 + ($f / 1e4) ** 4)}]
}
write_wrdata lowpass.txt {frequency mag(v(out))} [list $fs $ms]
laplace_bp bp_truncated.txt 10e3 2 50 8e3 2
laplace_bp bp_coarse.txt 10e3 10 50 100 4
write_text no_header.txt " 1.0e+03  1.0e+00 \n 2.0e+03  2.0e+00 \n"
write_text nan.txt " time              v(x)             \n 0.0e+00  1.0e+00 \n 1.0e-06  nan \n 2.0e-06  1.0e+00 \n"
write_text spaced_name.txt " time              v(x) + 1         \n 0.0e+00  1.0e+00 \n 1.0e-06  2.0e+00 \n"
write_text zero_final.txt " time              v(x)             \n 0.0e+00  1.0e+00 \n 1.0e-03  0.0e+00 \n 2.0e-03  0.0e+00 \n"
write_text garbage.txt " time              v(x)             \n 0.0e+00  1.0e+00 \n 1.0e-03  0x10 \n"

check_fails fail_missing_column {mean square.txt -col i(vss) -from 0 -to 100u}
check_fails fail_missing_file {mean does_not_exist.txt -col v(x) -from 0 -to 1}
check_fails fail_mean_window_outside {mean square.txt -col i(vdd) -from 100u -to 200u}
check_fails fail_mean_window_reversed {mean square.txt -col i(vdd) -from 100u -to 50u}
check_fails fail_thd_window_outside {thd thd_pure.txt -col v(lp) -f0 10k -from 0.5m -cycles 6}
check_fails fail_thd_too_few_points {thd thd_pure.txt -col v(lp) -f0 10k -from 0.2m -cycles 5 -points 32}
check_fails fail_no_lower_3db_point {peak bp_truncated.txt -col mag(v(out))}
check_fails fail_sweep_too_coarse_for_q {peak bp_coarse.txt -col mag(v(out))}
check_fails fail_peak_at_sweep_edge {peak lowpass.txt -col mag(v(out))}
check_fails fail_peak_on_time_scale {peak ramp.txt -col v(r)}
check_fails fail_thd_on_frequency_scale {thd lowpass.txt -col mag(v(out)) -f0 1k -from 100 -cycles 1}
check_fails fail_no_header {peak no_header.txt -col x}
check_fails fail_nan_value {mean nan.txt -col v(x) -from 0 -to 2u}
check_fails fail_unparsed_value {mean garbage.txt -col v(x) -from 0 -to 1m}
check_fails fail_name_with_blanks {mean spaced_name.txt -col v(x) -from 0 -to 1u}
check_fails fail_settle_final_zero {settle zero_final.txt -col v(x) -at 0.5m -final_from 1m -final_to 2m}
check_fails fail_settle_no_time {settle settle_pos.txt -col v(lp) -final_from 20m -final_to 30m}
check_fails fail_ready_never_rises {clocks clocks_28.txt -clk v(clk) -ready v(ready) -start 20u -vth 1.5}
check_fails fail_ready_only_before_start {clocks clocks_28.txt -clk v(clk) -ready v(ready) -start 900u -vth 0.6}
check_fails fail_clocks_start_outside {clocks clocks_28.txt -clk v(clk) -ready v(ready) -start 1 -vth 0.6}
check_fails fail_ready_missing_column {clocks clocks_28.txt -clk v(clk) -ready v(rdy) -start 20u -vth 0.6}
check_fails fail_no_crossing {crossing ramp.txt -col v(r) -level 3}
check_fails fail_unknown_option {mean square.txt -col i(vdd) -from 0 -to 1u -bogus 1}
check_fails fail_bad_number {mean square.txt -col i(vdd) -from zero -to 1u}
check_fails fail_missing_required_option {thd thd_pure.txt -col v(lp) -f0 10k -from 0.2m}
check_fails fail_unknown_kind {ratio square.txt -col i(vdd)}
if {[file exists rlc_bp_complex.txt]} {
    check_fails fail_complex_ac_column {peak rlc_bp_complex.txt -col v(a)}
} else {
    fail "fail_complex_ac_column: rlc_bp_complex.txt was not written"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
