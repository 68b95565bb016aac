namespace eval meas {
    # Half power, -3.0103 dB.
    variable HALF_POWER_DB [expr {10.0 * log10(2.0)}]
    # A window edge may lie this fraction of the data span outside the data
    # (floating-point rounding of from + cycles/f0); it is then clamped.
    variable EDGE_TOL 1e-9
    # Fewest samples inside the -3 dB band for which f0 and Q are given
    # (see meas::peak).
    variable MIN_INBAND 5
    variable NUM_RE {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc meas::fail {msg} {
    return -code error -errorcode {MEAS FAIL} $msg
}

# A number for a message.
proc meas::g {x} { return [format %.6g $x] }

# A finite decimal number (rejects nan, inf and anything Tcl alone would accept,
# such as hexadecimal or blanks).
proc meas::is_number {s} {
    variable NUM_RE
    if {![regexp $NUM_RE $s]} { return 0 }
    # Overflowing exponents (1e999) parse as Inf in Tcl.
    return [expr {abs(double($s)) < Inf}]
}

proc meas::check_finite {what v} {
    if {![string is double -strict $v] || [string match -nocase *nan* $v]
        || [string match -nocase *inf* $v]} {
        fail "$what is not a finite number ($v)"
    }
    return $v
}

# ---------------------------------------------------------------- reading

# Reads a wrdata file.  Returns a dict: file, names (list), cols (list of
# column lists, same order as names), rows (count).
proc meas::read_table {file} {
    if {![file exists $file]} { fail "no such file: $file" }
    if {![file readable $file]} { fail "cannot read file: $file" }
    set fh [open $file r]
    set text [read $fh]
    close $fh

    set names {}
    set ncol 0
    set cols {}
    set rows 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] == 0} { continue }
        if {$ncol == 0} {
            if {[is_number [lindex $toks 0]]} {
                fail "$file:$lineno: no header line of vector names\
                      (the deck must `set wr_vecnames` before wrdata)"
            }
            set names $toks
            set ncol [llength $names]
            for {set c 0} {$c < $ncol} {incr c} { lappend cols {} }
            continue
        }
        if {[llength $toks] != $ncol} {
            fail "$file:$lineno: [llength $toks] values where the header has\
                  $ncol names (a name with blanks in it, or a wrdata file\
                  holding several plots?)"
        }
        set c 0
        foreach t $toks {
            if {![is_number $t]} {
                fail "$file:$lineno: column [lindex $names $c]: not a finite number: '$t'"
            }
            lset cols $c end+1 [expr {double($t)}]
            incr c
        }
        incr rows
    }
    if {$ncol == 0} { fail "$file: empty file" }
    if {$rows < 2} { fail "$file: $rows data rows; at least 2 needed" }
    return [dict create file $file names $names cols $cols rows $rows]
}

# The scale (first column); checks its name and that it never decreases.
# strict: 1 for a strictly increasing, positive scale (frequency, log axis).
proc meas::scale {tbl expect {strict 0}} {
    set name [lindex [dict get $tbl names] 0]
    set file [dict get $tbl file]
    if {$name ne $expect} {
        fail "$file: scale is '$name', this measurement needs '$expect'"
    }
    set xs [lindex [dict get $tbl cols] 0]
    set prev [lindex $xs 0]
    if {$strict && $prev <= 0} { fail "$file: $name $prev is not positive" }
    set i 0
    foreach x [lrange $xs 1 end] {
        incr i
        if {$x < $prev || ($strict && $x == $prev)} {
            fail "$file: $name is not increasing at row $i ($prev then $x)"
        }
        set prev $x
    }
    if {[lindex $xs 0] == [lindex $xs end]} {
        fail "$file: $name spans no interval"
    }
    return $xs
}

# The column called name.  An exact match is preferred; otherwise a unique
# match that ignores case (ngspice keeps the case of device names in i(...)).
proc meas::column {tbl name} {
    set names [dict get $tbl names]
    set file [dict get $tbl file]
    set idx [lsearch -all -exact $names $name]
    if {[llength $idx] == 0} {
        set idx [lsearch -all -exact [string tolower $names] [string tolower $name]]
    }
    if {[llength $idx] == 0} {
        fail "$file: no column '$name' (columns: [join $names {, }])"
    }
    if {[llength $idx] > 1} {
        fail "$file: column '$name' appears [llength $idx] times; a complex AC\
              vector is written as a real/imaginary pair: write mag(...),\
              vdb(...), ph(...), real(...) or imag(...) instead"
    }
    if {$idx == 0} { fail "$file: '$name' is the scale, not a data column" }
    return [lindex [dict get $tbl cols] $idx]
}

# ---------------------------------------------------------------- helpers

# Checks a <= b inside [x0, xn]; edges within EDGE_TOL of the span are
# clamped.  Returns the (possibly clamped) pair.
proc meas::window {xs a b what} {
    variable EDGE_TOL
    check_finite "$what start" $a
    check_finite "$what end" $b
    set x0 [lindex $xs 0]
    set xn [lindex $xs end]
    set tol [expr {$EDGE_TOL * ($xn - $x0)}]
    if {!($a < $b)} { fail "$what: window [g $a] to [g $b] is empty" }
    if {$a < $x0 - $tol || $b > $xn + $tol} {
        fail "$what: window [g $a] to [g $b] is not inside the data, [g $x0] to [g $xn]"
    }
    if {$a < $x0} { set a $x0 }
    if {$b > $xn} { set b $xn }
    return [list $a $b]
}

proc meas::point {xs x what} {
    variable EDGE_TOL
    check_finite $what $x
    set x0 [lindex $xs 0]
    set xn [lindex $xs end]
    set tol [expr {$EDGE_TOL * ($xn - $x0)}]
    if {$x < $x0 - $tol || $x > $xn + $tol} {
        fail "$what [g $x] is not inside the data, [g $x0] to [g $xn]"
    }
    return [expr {$x < $x0 ? $x0 : ($x > $xn ? $xn : $x)}]
}

# Index i with xs(i) <= x <= xs(i+1) and xs(i) < xs(i+1); x inside the data.
proc meas::locate {xs x} {
    set lo 0
    set hi [expr {[llength $xs] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $xs $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    # Equal scale values (a repeated time point) leave a zero-width segment.
    while {$lo > 0 && [lindex $xs $lo] == [lindex $xs [expr {$lo + 1}]]} {
        incr lo -1
    }
    return $lo
}

proc meas::interp {xs ys x} {
    set i [locate $xs $x]
    set j [expr {$i + 1}]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $j]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $j]
    if {$x1 == $x0} { return $y1 }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Samples of a column on [a, b]: the interpolated end values and every sample
# strictly inside.  Returns a list of {x y} pairs.
proc meas::samples {xs ys a b} {
    set out [list [list $a [interp $xs $ys $a]]]
    set i [expr {[locate $xs $a] + 1}]
    set n [llength $xs]
    while {$i < $n && [lindex $xs $i] < $b} {
        if {[lindex $xs $i] > $a} {
            lappend out [list [lindex $xs $i] [lindex $ys $i]]
        }
        incr i
    }
    lappend out [list $b [interp $xs $ys $b]]
    return $out
}

# Trapezoid integral of y over [a, b], non-uniform steps.
proc meas::integrate {xs ys a b} {
    set sum 0.0
    set first 1
    foreach p [samples $xs $ys $a $b] {
        lassign $p x y
        if {!$first} {
            set sum [expr {$sum + 0.5 * ($y + $yp) * ($x - $xp)}]
        }
        set first 0
        set xp $x
        set yp $y
    }
    return $sum
}

proc meas::average {xs ys a b} {
    return [expr {[integrate $xs $ys $a $b] / ($b - $a)}]
}

# Times at which y crosses level after time t (strictly), in order.
# edge: rise, fall or both.  A rising crossing is a step from below the level
# to at or above it; a falling one the reverse.  Times are interpolated.
proc meas::crossings {xs ys level edge after} {
    set out {}
    set n [llength $xs]
    for {set i 0; set j 1} {$j < $n} {incr i; incr j} {
        set y0 [lindex $ys $i]
        set y1 [lindex $ys $j]
        set rise [expr {$y0 < $level && $y1 >= $level}]
        set fall [expr {$y0 > $level && $y1 <= $level}]
        if {!(($rise && $edge ne "fall") || ($fall && $edge ne "rise"))} {
            continue
        }
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $j]
        set x [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        if {$x > $after} { lappend out $x }
    }
    return $out
}

# ---------------------------------------------------------------- peak

# Band-pass peak.  freqs: increasing, positive; vals: linear magnitude, or dB
# when isdb.  Returns dict f0 q peak f_low f_high (peak in the unit of vals).
#   f0: vertex of the parabola through the largest sample and its two
#       neighbours, in (log10 f, dB);
#   f_low, f_high: half-power (-3.0103 dB below the vertex) points nearest the
#       peak, by linear interpolation of dB in log10 f between samples.
# Fails when the maximum is the first or last sample, when a half-power point
# lies outside the sweep, or when fewer than MIN_INBAND samples lie between
# f_low and f_high (the sweep is too coarse for the Q).
proc meas::peak {freqs vals isdb} {
    variable HALF_POWER_DB
    set n [llength $freqs]
    if {$n != [llength $vals]} { fail "peak: column lengths differ" }
    if {$n < 3} { fail "peak: $n points; at least 3 needed" }
    set us {}
    foreach f $freqs { lappend us [expr {log10($f)}] }
    set ds {}
    foreach v $vals {
        if {$isdb} {
            lappend ds $v
        } else {
            if {$v <= 0} { fail "peak: magnitude $v is not positive (is the column a dB or phase column?)" }
            lappend ds [expr {20.0 * log10($v)}]
        }
    }
    set im 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $ds $i] > [lindex $ds $im]} { set im $i }
    }
    if {$im == 0 || $im == $n - 1} {
        fail "peak: the maximum is at the edge of the sweep (f = [g [lindex $freqs $im]] Hz)"
    }
    lassign [lrange $us [expr {$im - 1}] [expr {$im + 1}]] u0 u1 u2
    lassign [lrange $ds [expr {$im - 1}] [expr {$im + 1}]] d0 d1 d2
    # d(u) = d1 + s (u - u1) + c (u - u1)^2 through the three points.
    set h0 [expr {$u0 - $u1}]
    set h2 [expr {$u2 - $u1}]
    set s0 [expr {($d0 - $d1) / $h0}]
    set s2 [expr {($d2 - $d1) / $h2}]
    set c [expr {($s2 - $s0) / ($h2 - $h0)}]
    set s [expr {$s0 - $c * $h0}]
    if {!($c < 0)} { fail "peak: flat top at f = [g [lindex $freqs $im]] Hz; no vertex" }
    set uv [expr {$u1 - $s / (2.0 * $c)}]
    set dv [expr {$d1 - $s * $s / (4.0 * $c)}]
    set level [expr {$dv - $HALF_POWER_DB}]

    set ul ""
    for {set i [expr {$im - 1}]} {$i >= 0} {incr i -1} {
        set di [lindex $ds $i]
        if {$di < $level} {
            set dj [lindex $ds [expr {$i + 1}]]
            set ui [lindex $us $i]
            set uj [lindex $us [expr {$i + 1}]]
            set ul [expr {$ui + ($level - $di) * ($uj - $ui) / ($dj - $di)}]
            break
        }
    }
    if {$ul eq ""} {
        fail "peak: no -3 dB point below the peak; the sweep starts at\
              [g [lindex $freqs 0]] Hz, [format %.3f [expr {$dv - [lindex $ds 0]}]] dB below it"
    }
    set uh ""
    for {set i [expr {$im + 1}]} {$i < $n} {incr i} {
        set di [lindex $ds $i]
        if {$di < $level} {
            set dj [lindex $ds [expr {$i - 1}]]
            set ui [lindex $us $i]
            set uj [lindex $us [expr {$i - 1}]]
            set uh [expr {$ui + ($level - $di) * ($uj - $ui) / ($dj - $di)}]
            break
        }
    }
    if {$uh eq ""} {
        fail "peak: no -3 dB point above the peak; the sweep ends at\
              [g [lindex $freqs end]] Hz, [format %.3f [expr {$dv - [lindex $ds end]}]] dB below it"
    }
    set f0 [expr {pow(10.0, $uv)}]
    set fl [expr {pow(10.0, $ul)}]
    set fh [expr {pow(10.0, $uh)}]
    # Resolution guard.  On |H| of a second-order band-pass (Q from 1 to 100,
    # 50 and 100 points a decade, ten sweep offsets each), 5 or more samples
    # inside the band kept f0 within 0.08 % and Q within 0.6 %; with 4, Q was
    # up to 3.4 % off.
    set inband 0
    foreach f $freqs { if {$f > $fl && $f < $fh} { incr inband } }
    variable MIN_INBAND
    if {$inband < $MIN_INBAND} {
        set need [expr {int(ceil(($MIN_INBAND + 1) / ($uh - $ul)))}]
        fail "peak: $inband samples inside the -3 dB band\
              ([format %.6g $fl] to [format %.6g $fh] Hz); at least\
              $MIN_INBAND are needed: sweep with $need or more points a decade"
    }
    set pk [expr {$isdb ? $dv : pow(10.0, $dv / 20.0)}]
    return [dict create f0 $f0 q [expr {$f0 / ($fh - $fl)}] peak $pk \
                f_low $fl f_high $fh]
}

# ---------------------------------------------------------------- thd

# Harmonic distortion of y over cycles whole periods of f0 from time from.
# The window is resampled uniformly (linear interpolation, points per
# period), its mean removed, and the DFT taken at harmonics 1..nharm, which
# fall on exact bins because the window holds whole periods.
# Returns dict thd_pct hd2_pct hd3_pct fund amps (amplitudes A1..AH).
proc meas::thd {ts ys f0 from cycles points nharm} {
    set pi [expr {acos(-1.0)}]
    if {!($f0 > 0)} { fail "thd: f0 must be positive ($f0)" }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        fail "thd: cycles must be a positive integer ($cycles)"
    }
    if {![string is integer -strict $points] || $points < 64} {
        fail "thd: points per period must be an integer of at least 64 ($points)"
    }
    if {![string is integer -strict $nharm] || $nharm < 3} {
        fail "thd: harmonics must be an integer of at least 3 ($nharm)"
    }
    if {2 * $nharm >= $points} {
        fail "thd: $nharm harmonics need more than [expr {2 * $nharm}] points per period"
    }
    set to [expr {$from + $cycles / double($f0)}]
    lassign [window $ts $from $to "thd: $cycles periods of [g $f0] Hz from [g $from] s"] a b
    set m [expr {$points * $cycles}]
    set dt [expr {($b - $a) / $m}]

    # Uniform resampling with a single forward walk through the data.
    set xs {}
    set n [llength $ts]
    set i [locate $ts $a]
    for {set k 0} {$k < $m} {incr k} {
        set t [expr {$a + $k * $dt}]
        while {$i < $n - 2 && [lindex $ts [expr {$i + 1}]] < $t} { incr i }
        set t0 [lindex $ts $i]
        set t1 [lindex $ts [expr {$i + 1}]]
        set y0 [lindex $ys $i]
        set y1 [lindex $ys [expr {$i + 1}]]
        if {$t1 == $t0} {
            lappend xs $y1
        } else {
            lappend xs [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    set mean 0.0
    foreach x $xs { set mean [expr {$mean + $x}] }
    set mean [expr {$mean / $m}]

    set amps {}
    for {set h 1} {$h <= $nharm} {incr h} {
        set w [expr {2.0 * $pi * $h * $cycles / $m}]
        set re 0.0
        set im 0.0
        set k 0
        foreach x $xs {
            set v [expr {$x - $mean}]
            set re [expr {$re + $v * cos($w * $k)}]
            set im [expr {$im - $v * sin($w * $k)}]
            incr k
        }
        lappend amps [expr {2.0 * hypot($re, $im) / $m}]
    }
    set a1 [lindex $amps 0]
    if {!($a1 > 0)} { fail "thd: no fundamental at $f0 Hz (amplitude $a1)" }
    set sq 0.0
    foreach ah [lrange $amps 1 end] { set sq [expr {$sq + $ah * $ah}] }
    return [dict create \
        thd_pct [expr {100.0 * sqrt($sq) / $a1}] \
        hd2_pct [expr {100.0 * [lindex $amps 1] / $a1}] \
        hd3_pct [expr {100.0 * [lindex $amps 2] / $a1}] \
        fund $a1 amps $amps]
}

# ---------------------------------------------------------------- settle

# Final value: trapezoid average over [t1, t2].  Returns dict final and, when
# at is not empty, settle_pct = 100 |y(at) - final| / |final|; when worst_from
# is not empty, settle_worst_pct = the largest such deviation over
# [worst_from, t1].
proc meas::settle {ts ys at t1 t2 {worst_from ""}} {
    if {$at eq "" && $worst_from eq ""} {
        fail "settle: give a time (-at) or a window start (-worst_from)"
    }
    lassign [window $ts $t1 $t2 "settle: final-value window"] a b
    set final [average $ts $ys $a $b]
    if {$final == 0} { fail "settle: final value is zero; relative settling undefined" }
    set out [dict create final $final]
    if {$at ne ""} {
        set x [point $ts $at "settle: -at time"]
        set y [interp $ts $ys $x]
        dict set out settle_pct [expr {100.0 * abs($y - $final) / abs($final)}]
    }
    if {$worst_from ne ""} {
        lassign [window $ts $worst_from $t1 "settle: worst-case window"] wa wb
        set worst 0.0
        foreach p [samples $ts $ys $wa $wb] {
            set d [expr {abs([lindex $p 1] - $final)}]
            if {$d > $worst} { set worst $d }
        }
        dict set out settle_worst_pct [expr {100.0 * $worst / abs($final)}]
    }
    return $out
}

# ---------------------------------------------------------------- clocks

# t_ready: first rising crossing of ready through vth after start.  Counts the
# rising crossings of clk through vth in (start, t_ready].
# Returns dict clocks t_ready.
proc meas::clocks {ts clk ready start vth} {
    set st [point $ts $start "clocks: -start time"]
    set r [crossings $ts $ready $vth rise $st]
    if {[llength $r] == 0} {
        fail "clocks: READY never rises through [g $vth] V after [g $start] s"
    }
    set tr [lindex $r 0]
    set count 0
    foreach t [crossings $ts $clk $vth rise $st] {
        if {$t <= $tr} { incr count }
    }
    return [dict create clocks $count t_ready $tr]
}

# ---------------------------------------------------------------- min/max

proc meas::extreme {ts ys a b which} {
    lassign [window $ts $a $b "$which: window"] a b
    set best ""
    foreach p [samples $ts $ys $a $b] {
        set y [lindex $p 1]
        if {$best eq "" || ($which eq "min" ? $y < $best : $y > $best)} {
            set best $y
        }
    }
    return $best
}
