source [file join [file dirname [file normalize [info script]]] .. scripts meas.tcl]

namespace eval wi {
    # bias lines, by their name at any level (IREF is NT inside the blocks)
    variable LINES {iref nt pt ptb ntb ma mb}
    # hv MOS: model -> polarity
    variable MOS {sg13_hv_nmos n sg13_hv_pmos p}
    variable IFNOM 100e-9
    # a leg under this fraction of If carries no current (a switched leg that is off)
    variable MIN_FRAC 0.01
    # gate offset sweep (V): from, to, step (the small VGS step of gm/Id)
    variable SWEEP {-0.7 0.05 0.5e-3}
    # the replica's gate at the in-circuit Id lies this close to the circuit's (V)
    variable VMATCH 2e-3
}

proc wi::fail {msg} {
    return -code error -errorcode {WI FAIL} $msg
}

proc wi::write_file {file text} {
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# ---------------------------------------------------------------- netlist text

# Cards of a SPICE file: continuations joined, comments and .control blocks dropped,
# blanks around '=' removed; each card {file:line text}.
proc wi::cards {file} {
    if {![file readable $file]} { fail "cannot read $file" }
    set fh [open $file r]
    set lines [split [read $fh] \n]
    close $fh
    set out {}
    set ctl 0
    set n 0
    foreach line $lines {
        incr n
        regsub {(^|\s)[$;].*$} $line {} line
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        set low [string tolower $t]
        if {[regexp {^\.control\y} $low]} { set ctl 1; continue }
        if {[regexp {^\.endc\y} $low]} { set ctl 0; continue }
        if {$ctl} { continue }
        if {[string index $t 0] eq "+"} {
            if {![llength $out]} { fail "$file:$n: continuation with no card" }
            lset out end 1 "[lindex $out end 1] [string range $t 1 end]"
            continue
        }
        lappend out [list $file:$n $t]
    }
    set res {}
    foreach c $out {
        lassign $c at t
        regsub -all {\s*=\s*} $t = t
        lappend res [list $at $t]
    }
    return $res
}

# Subcircuits of the files, the first definition of a name kept (as ngspice does), and the
# top-level X cards. Returns {subckts tops}; subckts: name -> {ports elems}, elems a list of
# {at kind name nodes model params}.
proc wi::parse {files} {
    set subs [dict create]
    set tops {}
    foreach file $files {
        set cur ""
        foreach c [cards $file] {
            lassign $c at t
            set toks [regexp -all -inline {\S+} $t]
            set head [string tolower [lindex $toks 0]]
            if {$head eq ".subckt"} {
                if {$cur ne ""} { fail "$at: .subckt inside .subckt $cur" }
                if {[llength $toks] < 2} { fail "$at: .subckt with no name" }
                foreach tok [lrange $toks 2 end] {
                    if {[string first = $tok] >= 0 || [string tolower $tok] eq "params:"} {
                        fail "$at: subcircuit parameters are not read ($tok)"
                    }
                }
                set cur [string tolower [lindex $toks 1]]
                set ports [string tolower [lrange $toks 2 end]]
                set elems {}
                continue
            }
            if {$head eq ".ends"} {
                if {$cur eq ""} { fail "$at: .ends with no .subckt" }
                if {![dict exists $subs $cur]} {
                    dict set subs $cur [list $ports $elems]
                }
                set cur ""
                continue
            }
            if {[string index $head 0] eq "."} { continue }
            set kind [string index $head 0]
            if {$kind ni {x m}} { continue }
            set e [element $at $toks]
            if {$cur ne ""} {
                lappend elems $e
            } elseif {$kind eq "x"} {
                lappend tops $e
            }
        }
        if {$cur ne ""} { fail "$file: .subckt $cur has no .ends" }
    }
    return [list $subs $tops]
}

# An X or M card: {at kind name nodes model params}.
proc wi::element {at toks} {
    set name [string tolower [lindex $toks 0]]
    set kind [string index $name 0]
    set i 1
    while {$i < [llength $toks] && [string first = [lindex $toks $i]] < 0} { incr i }
    set pos [string tolower [lrange $toks 1 [expr {$i - 1}]]]
    set params [lrange $toks $i end]
    foreach p $params {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=[^=]+$} $p]} { fail "$at: parameter $p" }
        if {[regexp {[{}'"]} $p]} { fail "$at: parameter expression $p is not read" }
    }
    if {$kind eq "m"} {
        if {[llength $pos] != 5} { fail "$at: MOS card needs d g s b model" }
        return [list $at m $name [lrange $pos 0 3] [lindex $pos 4] $params]
    }
    if {[llength $pos] < 2} { fail "$at: X card with no nodes or no subcircuit" }
    return [list $at x $name [lrange $pos 0 end-1] [lindex $pos end] $params]
}

# Flattens subcircuit sub at path (nets: port -> net). Appends hv MOS devices to dev
# ({path model d g s b params}) and each net's names at every level to alias.
proc wi::flatten {subs sub path nets devVar aliasVar} {
    upvar 1 $devVar dev $aliasVar alias
    variable MOS
    lassign [dict get $subs $sub] ports elems
    foreach e $elems {
        lassign $e at kind name nodes model params
        set mapped {}
        foreach n $nodes {
            if {$n eq "0"} {
                set net 0
            } elseif {[dict exists $nets $n]} {
                set net [dict get $nets $n]
            } else {
                set net $path.$n
            }
            if {![dict exists $alias $net] || $n ni [dict get $alias $net]} {
                dict lappend alias $net $n
            }
            lappend mapped $net
        }
        if {$kind eq "x" && [dict exists $subs $model]} {
            set cports [lindex [dict get $subs $model] 0]
            if {[llength $cports] != [llength $mapped]} {
                fail "$at: $name has [llength $mapped] nodes, $model has [llength $cports] ports"
            }
            set cnets [dict create]
            foreach p $cports m $mapped { dict set cnets $p $m }
            flatten $subs $model $path.$name $cnets dev alias
        } elseif {[dict exists $MOS $model]} {
            if {[llength $mapped] != 4} { fail "$at: $model needs d g s b" }
            lappend dev [concat [list $path.$name $model] $mapped [list $params]]
        }
    }
}

# hv MOS devices of minilog_analog, flattened from the fixture's instance of it, and the
# names of each net: {devices aliases}.
proc wi::devices {files fixture} {
    lassign [parse [concat $files [list $fixture]]] subs tops
    if {![dict exists $subs minilog_analog]} { fail "no .subckt minilog_analog in $files" }
    set inst ""
    foreach e $tops {
        if {[lindex $e 4] eq "minilog_analog"} { set inst $e }
    }
    if {$inst eq ""} { fail "$fixture: no instance of minilog_analog" }
    lassign $inst at - name nodes
    set ports [lindex [dict get $subs minilog_analog] 0]
    if {[llength $ports] != [llength $nodes]} { fail "$at: $name does not match its ports" }
    set nets [dict create]
    set alias [dict create]
    foreach p $ports n $nodes {
        dict set nets $p $n
        dict lappend alias $n $n
    }
    set dev {}
    flatten $subs minilog_analog $name $nets dev alias
    if {![llength $dev]} { fail "no hv MOS device under $name" }
    return [list $dev $alias]
}

# The bias line that net is on ("" for none).
proc wi::line_of {alias net} {
    variable LINES
    foreach a [dict get $alias $net] {
        if {$a in $LINES} { return $a }
    }
    return ""
}

# Devices whose gate is on a bias line.
proc wi::on_lines {dev alias} {
    set out {}
    foreach d $dev {
        if {[line_of $alias [lindex $d 3]] ne ""} { lappend out $d }
    }
    return $out
}

# ---------------------------------------------------------------- gm/Id

# gm/Id where |Id| = target on a gate sweep (vs: gate offsets, is: currents), from the
# centred difference of ln Id at the grid points on either side. Returns {offset gmid}.
proc wi::gmid_at {vs is target} {
    set n [llength $vs]
    set ln {}
    foreach i $is {
        set a [expr {abs($i)}]
        if {!($a > 0)} { set a 1e-300 }
        lappend ln [expr {log($a)}]
    }
    set lt [expr {log($target)}]
    for {set k 1} {$k < $n - 2} {incr k} {
        set y0 [lindex $ln $k]
        set y1 [lindex $ln [expr {$k + 1}]]
        if {$y0 <= $lt && $lt <= $y1} {
            if {!($y1 > $y0)} { fail "Id does not rise with the gate at [meas::g $target] A" }
            set f [expr {($lt - $y0) / ($y1 - $y0)}]
            set s {}
            foreach j [list $k [expr {$k + 1}]] {
                set h [expr {[lindex $vs [expr {$j + 1}]] - [lindex $vs [expr {$j - 1}]]}]
                set d [expr {[lindex $ln [expr {$j + 1}]] - [lindex $ln [expr {$j - 1}]]}]
                if {!($d > 0)} { fail "Id does not rise with the gate near [meas::g $target] A" }
                lappend s [expr {$d / $h}]
            }
            set v0 [lindex $vs $k]
            set v1 [lindex $vs [expr {$k + 1}]]
            return [list [expr {$v0 + $f * ($v1 - $v0)}] \
                        [expr {[lindex $s 0] + $f * ([lindex $s 1] - [lindex $s 0])}]]
        }
    }
    fail "the sweep does not reach Id = [meas::g $target] A\
          ([meas::g [expr {exp([lindex $ln 1])}]] to [meas::g [expr {exp([lindex $ln end-1])}]] A)"
}

# ---------------------------------------------------------------- decks

proc wi::run {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} msg opts]} {
        fail "ngspice failed on $deck ([lindex [dict get $opts -errorcode] 0]); see $log"
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    foreach pat {{Transient op started} {^Error} {simulation\(s\) aborted}
                 {doAnalyses: .*failed} {no simulations run}} {
        if {[regexp -line -nocase $pat $text line]} { fail "$deck: \"$line\" (see $log)" }
    }
}

# `name = value` lines of a print into a dict.
proc wi::printed {file} {
    if {![file exists $file]} { fail "no $file" }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set out [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> k v] || ![meas::is_number $v]} {
            fail "$file: cannot read \"$line\""
        }
        dict set out [string tolower $k] $v
    }
    return $out
}

proc wi::head {title} {
    return [list "* $title" ".include $::env(SIGNOFF_HEADER)"]
}

proc wi::control {lines} {
    return [concat [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
                        "option numdgt=10"] $lines [list ".endc" ".end"]]
}

proc wi::volt {op net} {
    if {$net eq "0"} { return 0.0 }
    if {![dict exists $op $net]} { fail "the operating point has no node $net" }
    return [dict get $op $net]
}

proc wi::main {} {
    global env
    variable IFNOM
    variable MIN_FRAC
    variable SWEEP
    variable VMATCH
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDD_LOGIC} {
        if {![info exists env($v)] || $env($v) eq ""} { fail "$v is not set" }
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set files [list $netlist $root/spice/biquad_core.sp $root/spice/minilog_analog.sp]
    set fixture $root/bench/fixture_analog.inc
    lassign [devices $files $fixture] dev alias
    set cand [on_lines $dev $alias]
    if {![llength $cand]} { fail "no hv MOS device has its gate on a bias line" }
    cd [file normalize $env(SIGNOFF_DIR)]

    # step 1: the whole circuit at If = 100 nA, active, QSEL 0, QTRIM 0
    set body [head "weakinv: operating point at If = 100 nA, active, QSEL 0, QTRIM 0"]
    foreach f $files { lappend body ".include $f" }
    lappend body ".include $fixture" \
        ".param vdd=$env(SIGNOFF_VDD) vdd_logic=$env(SIGNOFF_VDD_LOGIC)" \
        ".param ifnom=[format %g $IFNOM]" \
        "BIFX ifx 0 V={ifnom}*(temper+273.15)/300.15"
    set ctl [list "op" "print all > op_nodes.txt"]
    set n 0
    foreach d $cand {
        lassign $d path model
        lappend ctl "print @n.$path.n$model\[ids\] [expr {$n ? ">>" : ">"}] op_ids.txt"
        incr n
    }
    write_file op.sp [join [concat $body [control $ctl]] \n]\n
    run op.sp
    set op [printed op_nodes.txt]
    set ids [printed op_ids.txt]
    set ifx [volt $op ifx]
    # the fixture's defaults: active, BOOST 0, QSEL 0, QTRIM 0
    set state [list pd_n $env(SIGNOFF_VDD_LOGIC) boost 0 qsel_int 0 qt3 0 qt2 0 qt1 0 qt0 0]
    foreach {pin level} $state {
        if {abs([volt $op $pin] - $level) > 1e-6} {
            fail "$pin is at [volt $op $pin] V, not $level V"
        }
    }
    set want [expr {$IFNOM * ($env(SIGNOFF_TEMP) + 273.15) / 300.15}]
    if {abs($ifx / $want - 1) > 1e-6} {
        fail "If is [meas::g $ifx] A in the operating point, not [meas::g $want] A"
    }

    puts stderr "weakinv: If = [meas::g $ifx] A; hv MOS devices with a gate on a bias line:"
    puts stderr [format "  %-22s %-4s %9s %9s %9s %9s %11s" device line v(d) v(g) v(s) v(b) Id]
    set judged {}
    set skipped {}
    foreach d $cand {
        lassign $d path model dn gn sn bn params
        set key "@n.$path.n$model\[ids\]"
        if {![dict exists $ids $key]} { fail "op_ids.txt has no $key" }
        set id [expr {abs([dict get $ids $key])}]
        set v {}
        foreach x [list $dn $gn $sn $bn] { lappend v [volt $op $x] }
        puts stderr [format "  %-22s %-4s %9.5f %9.5f %9.5f %9.5f %11.4e" \
                         $path [line_of $alias $gn] {*}$v $id]
        if {$id < $MIN_FRAC * $ifx} {
            lappend skipped $path
        } else {
            lappend judged [list $path $model $v $params $id]
        }
    }
    if {[llength $skipped]} {
        puts stderr "weakinv: not judged, under [expr {100 * $MIN_FRAC}]% of If (legs switched\
                     off): [join $skipped {, }]"
    }
    if {![llength $judged]} { fail "no current source carries current" }

    # step 2: each device alone at its VDS and VSB, the gate swept about its own VGS
    set body [head "weakinv: replicas of the hv current sources at their VDS and VSB"]
    lappend body "VSW sw 0 0"
    set cols {}
    set k 0
    foreach j $judged {
        lassign $j path model v params
        lassign $v vd vg vs vb
        incr k
        set sgn [expr {[dict get $wi::MOS $model] eq "n" ? 1 : -1}]
        lappend body "* $path" \
            "VD$k d$k 0 $vd" "VS$k s$k 0 $vs" "VB$k b$k 0 $vb" \
            "VG$k g$k x$k $vg" "EG$k x$k 0 sw 0 $sgn" \
            "XR$k d$k g$k s$k b$k $model [join $params]"
        lappend cols "i(vs$k)"
    }
    lassign $SWEEP from to step
    write_file rep.sp [join [concat $body [control [list \
        "dc vsw $from $to $step" "wrdata rep.dat $cols"]]] \n]\n
    run rep.sp
    set t [meas::read_table rep.dat]
    set vsw [meas::scale $t v-sweep]

    puts stderr "weakinv: gm/Id (1/V) at Id and at Id/100, same W, L, VDS, VSB:"
    puts stderr [format "  %-22s %-12s %11s %8s %8s %8s %7s" device W/L Id gm/Id gm/Id100 ratio dVg_mV]
    set worst ""
    set k 0
    foreach j $judged {
        lassign $j path model v params id
        incr k
        set is [meas::column $t i(vs$k)]
        lassign [gmid_at $vsw $is $id] off g1
        lassign [gmid_at $vsw $is [expr {$id / 100.0}]] - g2
        if {abs($off) > $VMATCH} {
            fail "$path: the replica carries the in-circuit Id [meas::g $id] A\
                  [meas::g [expr {1e3 * $off}]] mV away from the circuit's gate voltage"
        }
        set r [expr {$g1 / $g2}]
        set wl ""
        foreach p $params {
            if {[regexp -nocase {^([wl])=(.*)$} $p -> a b]} { append wl "[string tolower $a]=$b " }
        }
        puts stderr [format "  %-22s %-12s %11.4e %8.3f %8.3f %8.4f %7.3f" \
                         $path [string trim $wl] $id $g1 $g2 $r [expr {1e3 * $off}]]
        if {$worst eq "" || $r < [lindex $worst 1]} { set worst [list $path $r $wl] }
    }
    lassign $worst wpath wr wwl
    puts stderr "weakinv: least ratio [format %.4f $wr] at $wpath ([string trim $wwl])"
    puts [format "weak_inversion_min = %.4f" $wr]
    puts "weak_inversion_devices = [llength $judged]"
    puts "weak_inversion_skipped = [llength $skipped]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wi::main} msg]} {
        puts stderr "weakinv.tcl: error: $msg"
        exit 1
    }
    exit 0
}
