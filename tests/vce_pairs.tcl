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
            lappend npns [list "$prefix$iname" [lindex $nets 0] [lindex $nets 2] [lindex $nets 1]]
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

# a net as the lists write it: its last part, VSS as 0
proc short_net {n} {
    set n [lindex [split [string tolower $n] .] end]
    return [expr {$n in {vss gnd} ? "0" : $n}]
}

# the pairs of a deck's `let PREFIX_X = v(A)-v(B)` lines (v(A) alone: B = 0)
proc deck_pairs {file prefix} {
    set fh [open $file r]
    set pairs {}
    foreach line [split [read $fh] \n] {
        if {[regexp "^\\s*let\\s+${prefix}_\\w+\\s*=\\s*v\\((\[^)\]+)\\)\\s*(?:-\\s*v\\((\[^)\]+)\\))?\\s*$" $line -> a b]} {
            if {$b eq ""} { set b 0 }
            dict set pairs "[short_net $a] [short_net $b]" 1
        }
    }
    close $fh
    if {[dict size $pairs] == 0} { error "$file: no `let ${prefix}_X = v(..)` lines" }
    return $pairs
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
    set bcpairs {}
    foreach q $npns {
        lassign $q path c e b
        set sc [lindex [split $c .] end]
        set se [lindex [split $e .] end]
        set sb [lindex [split $b .] end]
        foreach {full s} [list $c $sc $e $se $b $sb] {
            if {[dict exists $short $s] && [dict get $short $s] ne $full} {
                error "nets $full and [dict get $short $s] are both written $s"
            }
            dict set short $s $full
        }
        dict lappend netpairs "$sc $se" $path
        # a diode (base on collector) has VBC = 0 and is not listed
        if {$sb ne $sc} { dict lappend bcpairs "$sb $sc" $path }
    }

    # the decks' lists: let vce_X = v(C)-v(E) or v(C) (E = 0); let vbc_X = v(B)-v(C)
    set head [deck_pairs [file join $root bench vce.sp] vce]
    set bhead [deck_pairs [file join $root bench vbc.sp] vbc]
} msg]} {
    puts "FAIL vce_pairs: $msg"
    incr fail
    finish
}

# deck: file, pairs listed, pairs of the netlists, what a pair is
proc compare {deck listed found what} {
    foreach p [lsort [dict keys $found]] {
        lassign $p a b
        set n [llength [dict get $found $p]]
        if {[dict exists $listed $p]} {
            result 1 "$what ($a, $b): $n npn13G2, listed in $deck"
        } else {
            result 0 "$what ($a, $b): $n npn13G2 ([lindex [dict get $found $p] 0] ...), not listed in $deck"
        }
    }
    foreach p [lsort [dict keys $listed]] {
        if {![dict exists $found $p]} {
            lassign $p a b
            result 0 "$what ($a, $b): listed in $deck, no npn13G2 on it in the netlists"
        }
    }
}
puts "[llength $npns] npn13G2 instances under $top: [dict size $netpairs] (collector, emitter) pairs,\
      [dict size $bcpairs] (base, collector) pairs off the diodes"
compare bench/vce.sp $head $netpairs "(c, e)"
compare bench/vbc.sp $bhead $bcpairs "(b, c)"
finish
