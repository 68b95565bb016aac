proc fail {msg} { puts stderr "core_npn_units: $msg"; exit 1 }

# subcircuits of SPICE files: name -> list of {model nodes m}
proc subckts {files} {
    set subs [dict create]
    foreach f $files {
        if {[catch {open $f} fh]} { fail "cannot read $f" }
        set text [regsub -all {\n\+} [read $fh] " "]
        close $fh
        set cur ""
        foreach line [split $text \n] {
            set line [string trim [regsub {[;$].*} $line ""]]
            set w [regexp -all -inline {\S+} $line]
            switch -nocase -glob -- [lindex $w 0] {
                .subckt { set cur [string tolower [lindex $w 1]]; dict set subs $cur {} }
                .ends   { set cur "" }
                x* {
                    if {$cur eq ""} continue
                    set pos {}
                    foreach t [lrange $w 1 end] { if {![string match *=* $t]} { lappend pos $t } }
                    set m 1
                    regexp -nocase {\mm=([0-9]+)\M} $line -> m
                    dict lappend subs $cur [list [string tolower [lindex $pos end]] [lrange $pos 0 end-1] $m]
                }
            }
        }
    }
    return $subs
}

# npn13G2 instances under a subcircuit; a shorted dummy (C = B = E) is no unit
proc units {subs name {depth 0}} {
    if {$depth > 20 || ![dict exists $subs $name]} { fail "no subcircuit $name" }
    set n 0
    foreach d [dict get $subs $name] {
        lassign $d model nodes m
        if {$model eq "npn13g2"} {
            if {[llength [lsort -unique [lrange $nodes 0 2]]] > 1} { incr n }
        } elseif {[dict exists $subs $model]} {
            incr n [expr {$m * [units $subs $model [expr {$depth + 1}]]}]
        } elseif {![regexp {^(sg13_|cap_|rfcmim|npn|pnp|rsil|rppd|rhigh|[np]tap1|d[p]?antenna|schottky)} $model]} {
            fail "$name uses $model, which no file defines"
        }
    }
    return $n
}

if {![info exists env(SIGNOFF_NETLIST)] || ![file readable $env(SIGNOFF_NETLIST)]} {
    fail "SIGNOFF_NETLIST is not set or not readable"
}
set extracted [units [subckts [list $env(SIGNOFF_NETLIST)]] biquad_core]
set schematic [units [subckts [lmap f {biquad_core compressor lossy_integrator multiplier} { file join spice $f.sp }]] biquad_core]
if {$schematic == 0} { fail "no npn13G2 in the schematic" }
puts stderr "npn13G2 units: $schematic in the schematic, $extracted in the extracted core"
puts "npn_missing = [expr {abs($schematic - $extracted)}]"
