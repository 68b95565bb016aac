#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] meas.tcl]

# Option table of each kind: name {type default}; a default of REQ means the
# option must be given, "" that it may be left out.
set SPEC {
    peak     {col {str REQ} db {flag 0} prefix {name bp}}
    thd      {col {str REQ} f0 {num REQ} from {num REQ} cycles {int REQ}
              points {int 256} harmonics {int 9} prefix {name lp}}
    settle   {col {str REQ} final_from {num REQ} final_to {num REQ}
              at {num ""} worst_from {num ""} prefix {name lp}}
    clocks   {clk {str REQ} ready {str REQ} start {num REQ} vth {num REQ}
              prefix {name ready}}
    mean     {col {str REQ} from {num REQ} to {num REQ} scale {num 1}
              name {name ""} prefix {name lp}}
    min      {col {str REQ} from {num ""} to {num ""} scale {num 1}
              name {name ""} prefix {name lp}}
    max      {col {str REQ} from {num ""} to {num ""} scale {num 1}
              name {name ""} prefix {name lp}}
    crossing {col {str REQ} level {num REQ} after {num ""} edge {edge both}
              scale {num 1} name {name ""} prefix {name lp}}
}

proc usage_error {msg} {
    return -code error -errorcode {MEAS USAGE} $msg
}

# A number with an optional SPICE scale suffix.
proc parse_num {opt s} {
    set suffix {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?$} \
             $s -> mant suf]} {
        set v [expr {double($mant)}]
        if {$suf ne ""} { set v [expr {$v * [dict get $suffix [string tolower $suf]]}] }
        if {abs($v) < Inf} { return $v }
    }
    usage_error "-$opt: not a number: '$s'"
}

proc parse_opts {kind argv} {
    global SPEC
    set spec [dict get $SPEC $kind]
    set opts {}
    while {[llength $argv]} {
        set argv [lassign $argv arg]
        set opt [string range $arg 1 end]
        if {[string index $arg 0] ne "-" || ![dict exists $spec $opt]} {
            usage_error "$kind: unknown option '$arg' (options: -[join [dict keys $spec] {, -}])"
        }
        lassign [dict get $spec $opt] type
        if {$type eq "flag"} {
            dict set opts $opt 1
            continue
        }
        if {![llength $argv]} { usage_error "$kind: $arg needs a value" }
        set argv [lassign $argv val]
        switch -- $type {
            num  { set val [parse_num $opt $val] }
            int  {
                if {![string is integer -strict $val]} {
                    usage_error "-$opt: not an integer: '$val'"
                }
            }
            name {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $val]} {
                    usage_error "-$opt: not a figure name: '$val'"
                }
            }
            edge {
                if {$val ni {both rise fall}} {
                    usage_error "-$opt: one of both, rise, fall: '$val'"
                }
            }
        }
        dict set opts $opt $val
    }
    dict for {opt def} $spec {
        lassign $def type default
        if {[dict exists $opts $opt]} { continue }
        if {$default eq "REQ"} { usage_error "$kind: -$opt is required" }
        dict set opts $opt $default
    }
    return $opts
}

# Returns the figures as a list of name value pairs.
proc run_kind {kind file o} {
    set tbl [meas::read_table $file]
    set p [dict get $o prefix]
    set single "$p\_$kind"
    if {[dict exists $o name] && [dict get $o name] ne ""} {
        set single [dict get $o name]
    }
    switch -- $kind {
        peak {
            set fs [meas::scale $tbl frequency 1]
            set r [meas::peak $fs [meas::column $tbl [dict get $o col]] [dict get $o db]]
            return [list ${p}_f0_hz [dict get $r f0] ${p}_q [dict get $r q] \
                        ${p}_peak [dict get $r peak]]
        }
        thd {
            set ts [meas::scale $tbl time]
            set r [meas::thd $ts [meas::column $tbl [dict get $o col]] \
                       [dict get $o f0] [dict get $o from] [dict get $o cycles] \
                       [dict get $o points] [dict get $o harmonics]]
            return [list ${p}_thd_pct [dict get $r thd_pct] \
                        ${p}_hd2_pct [dict get $r hd2_pct] \
                        ${p}_hd3_pct [dict get $r hd3_pct] \
                        ${p}_fund [dict get $r fund]]
        }
        settle {
            set ts [meas::scale $tbl time]
            set r [meas::settle $ts [meas::column $tbl [dict get $o col]] \
                       [dict get $o at] [dict get $o final_from] \
                       [dict get $o final_to] [dict get $o worst_from]]
            set out {}
            foreach f {settle_pct settle_worst_pct} {
                if {[dict exists $r $f]} { lappend out ${p}_$f [dict get $r $f] }
            }
            return $out
        }
        clocks {
            set ts [meas::scale $tbl time]
            set r [meas::clocks $ts [meas::column $tbl [dict get $o clk]] \
                       [meas::column $tbl [dict get $o ready]] \
                       [dict get $o start] [dict get $o vth]]
            return [list ${p}_clocks [dict get $r clocks] \
                        ${p}_us [expr {[dict get $r t_ready] * 1e6}]]
        }
        mean {
            set ts [meas::scale $tbl time]
            set ys [meas::column $tbl [dict get $o col]]
            lassign [meas::window $ts [dict get $o from] [dict get $o to] mean] a b
            return [list $single [expr {[meas::average $ts $ys $a $b] * [dict get $o scale]}]]
        }
        min - max {
            set ts [meas::scale $tbl time]
            set ys [meas::column $tbl [dict get $o col]]
            set a [dict get $o from]
            set b [dict get $o to]
            if {$a eq ""} { set a [lindex $ts 0] }
            if {$b eq ""} { set b [lindex $ts end] }
            return [list $single [expr {[meas::extreme $ts $ys $a $b $kind] * [dict get $o scale]}]]
        }
        crossing {
            set ts [meas::scale $tbl time]
            set ys [meas::column $tbl [dict get $o col]]
            set after [dict get $o after]
            if {$after eq ""} {
                set after [lindex $ts 0]
            } else {
                set after [meas::point $ts $after "crossing: -after time"]
            }
            set c [meas::crossings $ts $ys [dict get $o level] [dict get $o edge] $after]
            if {![llength $c]} {
                meas::fail "crossing: [dict get $o col] does not cross\
                            [meas::g [dict get $o level]] ([dict get $o edge]) after [meas::g $after] s"
            }
            return [list $single [expr {[lindex $c 0] * [dict get $o scale]}]]
        }
    }
}

proc main {argv} {
    global SPEC
    if {[llength $argv] < 2} {
        usage_error "usage: measure.tcl KIND FILE \[options\]; kinds: [join [dict keys $SPEC] {, }]"
    }
    set argv [lassign $argv kind file]
    # -rename OLD=NEW[,OLD=NEW...] (any kind): prints a figure under the name
    # that a bench's row reads; a name that the kind does not make is an error.
    set rename {}
    if {[set i [lsearch -exact $argv -rename]] >= 0} {
        if {$i + 1 >= [llength $argv]} { usage_error "-rename needs OLD=NEW pairs" }
        foreach pair [split [lindex $argv [expr {$i + 1}]] ,] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([A-Za-z_][A-Za-z0-9_]*)$} $pair -> old new]} {
                usage_error "-rename: not OLD=NEW: '$pair'"
            }
            dict set rename $old $new
        }
        set argv [lreplace $argv $i [expr {$i + 1}]]
    }
    if {![dict exists $SPEC $kind]} {
        usage_error "unknown kind '$kind'; kinds: [join [dict keys $SPEC] {, }]"
    }
    set figs [run_kind $kind $file [parse_opts $kind $argv]]
    set made [dict keys $figs]
    dict for {old new} $rename {
        if {$old ni $made} { usage_error "-rename: $kind makes no figure '$old' (it makes [join $made {, }])" }
    }
    set lines {}
    foreach {name value} $figs {
        if {[dict exists $rename $name]} { set name [dict get $rename $name] }
        meas::check_finite $name $value
        lappend lines "$name = [format %.10g $value]"
    }
    if {![llength $lines]} { meas::fail "$kind: no figure made" }
    puts [join $lines \n]
}

if {[catch {main $argv} msg opts]} {
    set code [dict get $opts -errorcode]
    puts stderr "measure.tcl: error: $msg"
    switch -glob -- $code {
        {MEAS FAIL*}  { exit 1 }
        {MEAS USAGE*} { exit 2 }
        default {
            puts stderr [dict get $opts -errorinfo]
            exit 3
        }
    }
}
exit 0
