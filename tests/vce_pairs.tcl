#!/usr/bin/env tclsh
# vce_pairs.tcl: keeps bench/vce.sp's list of npn13G2 collector/emitter net pairs in step with
# the netlists (R5). Reads spice/*.sp, flattens minilog_analog (X instances through their
# port maps; npn13G2's nodes are c b e bn), and lists the distinct (collector, emitter) net
# pairs at the minilog_analog level. Nets inside a block are named by their last part, as the
# header writes them (xcore.xm.n is n); VSS is 0. Each pair found in only one of the
# netlists and the header fails; so do two inner nets with the same last part, no npn13G2,
# or no pairs in the header.
#   tclsh tests/vce_pairs.tcl [REPO_ROOT]        prints a line a pair, then N passed, M failed
set root [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [file normalize [info script]]] ..]}]
set top minilog_analog
set pass 0
set fail 0
proc result {ok msg} {
    global pass fail
    if {$ok} { incr pass; puts "PASS $msg" } else { incr fail; puts "FAIL $msg" }
}
proc finish {} {
    global pass fail
    puts "$pass passed, $fail failed"
    exit [expr {$fail > 0}]
}

# ---- netlists: subckt name -> {ports instances}; an instance is {name nodes model}
proc read_netlist {file} {
    global subckts
    set fh [open $file r]
    set lines {}
    foreach raw [split [read $fh] \n] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} { continue }
        # inline comments
        regsub {\s[;$].*$} $l "" l
        if {[string index $l 0] eq "+"} {
            if {[llength $lines] == 0} { error "$file: a continuation line opens the file" }
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    close $fh
    set cur ""
    foreach l $lines {
        set toks [regexp -all -inline {\S+} [string tolower $l]]
        set first [lindex $toks 0]
        if {$first eq ".subckt"} {
            if {$cur ne ""} { error "$file: .subckt $cur has no .ends" }
            set cur [lindex $toks 1]
            set ports {}
            foreach t [lrange $toks 2 end] {
                if {[string first = $t] >= 0 || $t eq "params:"} { break }
                lappend ports $t
            }
            dict set subckts $cur [list $ports {}]
        } elseif {$first eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string index $first 0] eq "x"} {
            set pos [llength $toks]
            for {set i 1} {$i < [llength $toks]} {incr i} {
                if {[string first = [lindex $toks $i]] >= 0} { set pos $i; break }
            }
            if {$pos < 3} { error "$file: instance without nodes: $l" }
            set nodes [lrange $toks 1 [expr {$pos - 2}]]
            set model [lindex $toks [expr {$pos - 1}]]
            lassign [dict get $subckts $cur] ports insts
            lappend insts [list $first $nodes $model]
            dict set subckts $cur [list $ports $insts]
        }
    }
    if {$cur ne ""} { error "$file: .subckt $cur has no .ends" }
}

# ---- flattening: records npn13G2 instances as {path collector emitter}
proc flatten {name map prefix} {
    global subckts npns
    lassign [dict get $subckts $name] ports insts
    foreach inst $insts {
        lassign $inst iname nodes model
        set nets {}
        foreach n $nodes {
            if {[dict exists $map $n]} {
                lappend nets [dict get $map $n]
            } elseif {$n eq "0" || $n eq "gnd"} {
                lappend nets 0
            } else {
                lappend nets "$prefix$n"
            }
        }
        if {$model eq "npn13g2"} {
            if {[llength $nets] != 4} { error "$prefix$iname: npn13G2 with [llength $nets] nodes (c b e bn)" }
            lappend npns [list "$prefix$iname" [lindex $nets 0] [lindex $nets 2]]
        } elseif {[dict exists $subckts $model]} {
            set sports [lindex [dict get $subckts $model] 0]
            if {[llength $sports] != [llength $nets]} {
                error "$prefix$iname: [llength $nets] nodes for $model's [llength $sports] ports"
            }
            set m {}
            foreach p $sports n $nets { dict set m $p $n }
            flatten $model $m "$prefix$iname."
        }
    }
}

if {[catch {
    set subckts {}
    set files [lsort [glob -nocomplain -directory [file join $root spice] *.sp]]
    if {[llength $files] == 0} { error "no spice/*.sp under $root" }
    foreach f $files { read_netlist $f }
    if {![dict exists $subckts $top]} { error "no .subckt $top in spice/*.sp" }
    set map {}
    foreach p [lindex [dict get $subckts $top] 0] {
        dict set map $p [expr {$p eq "vss" ? "0" : $p}]
    }
    set npns {}
    flatten $top $map ""
    if {[llength $npns] == 0} { error "no npn13G2 instance under $top" }

    # inner nets by their last part; two different nets with one last part are ambiguous
    set short {}
    set netpairs {}
    foreach q $npns {
        lassign $q path c e
        set sc [lindex [split $c .] end]
        set se [lindex [split $e .] end]
        foreach {full s} [list $c $sc $e $se] {
            if {[dict exists $short $s] && [dict get $short $s] ne $full} {
                error "nets $full and [dict get $short $s] are both written $s"
            }
            dict set short $s $full
        }
        dict lappend netpairs "$sc $se" $path
    }

    # the header of bench/vce.sp: its leading comment lines, pairs written (c, e)
    set vce [file join $root bench vce.sp]
    set fh [open $vce r]
    set head {}
    foreach line [split [read $fh] \n] {
        if {[string index $line 0] ne "*"} { break }
        foreach {- c e} [regexp -all -inline {\(\s*([A-Za-z0-9_.]+)\s*,\s*([A-Za-z0-9_.]+)\s*\)} $line] {
            dict set head "[string tolower $c] [string tolower $e]" 1
        }
    }
    close $fh
    if {[dict size $head] == 0} { error "$vce: no (collector, emitter) pairs in its header" }
} msg]} {
    puts "FAIL vce_pairs: $msg"
    incr fail
    finish
}

puts "[llength $npns] npn13G2 instances under $top, [dict size $netpairs] distinct pairs;\
      [dict size $head] pairs in bench/vce.sp's header"
foreach p [lsort [dict keys $netpairs]] {
    lassign $p c e
    set n [llength [dict get $netpairs $p]]
    if {[dict exists $head $p]} {
        result 1 "($c, $e): $n npn13G2, listed in bench/vce.sp"
    } else {
        result 0 "($c, $e): $n npn13G2 ([lindex [dict get $netpairs $p] 0] ...), not listed in bench/vce.sp"
    }
}
foreach p [lsort [dict keys $head]] {
    if {![dict exists $netpairs $p]} {
        lassign $p c e
        result 0 "($c, $e): listed in bench/vce.sp, no npn13G2 on it in the netlists"
    }
}
finish
