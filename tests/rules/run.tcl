source [file join [file dirname [file normalize [info script]]] .. .. scripts child.tcl]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set out [file join $root build rules]
set script [file join $root scripts layout_rules.py]
set maker [file join $root tests rules case_gds.py]
set passed 0
set failed 0
proc pass {msg} { global passed; incr passed; puts "PASS $msg" }
proc fail {msg} { global failed; incr failed; puts "FAIL $msg" }

if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    puts "FAIL PYTHON_EXE is not set (the Python with the klayout module)"
    puts "0 passed, 1 failed"
    exit 1
}
set py $env(PYTHON_EXE)
file mkdir $out

# runs the script: {status stdout stderr}
proc rules {gds top} {
    global py script out
    set err [file join $out stderr.txt]
    set fh [open |[list $py $script $gds $top 2> $err] r]
    set text [read $fh]
    set st [child_close $fh]
    set f [open $err r]
    set e [read $f]
    close $f
    return [list $st $text $e]
}

# each case: its expect lines against the figures
foreach case [lsort [glob -directory [file join $root tests cases] *.txt]] {
    set name [file rootname [file tail $case]]
    set gds [file join $out $name.gds]
    set fh [open $case r]
    set text [read $fh]
    close $fh
    set top ""
    set want {}
    foreach line [split $text \n] {
        if {[regexp {^top\s+(\S+)} $line -> t]} { set top $t }
        if {[regexp {^expect\s+(\S+)\s+(\S+)} $line -> k v]} { dict set want $k $v }
    }
    file delete $gds
    if {[catch {exec $py $maker $case $gds} msg] || ![file exists $gds]} {
        fail "$name: no GDS written ($msg)"
        continue
    }
    lassign [rules $gds $top] st got err
    if {$st != 0} {
        fail "$name: exit $st: [string trim $err]"
        continue
    }
    set figs {}
    foreach line [split $got \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
    }
    if {![dict size $want]} { fail "$name: no expect line" }
    dict for {k v} $want {
        if {![dict exists $figs $k]} {
            fail "$name: no figure $k"
        } elseif {[dict get $figs $k] != $v} {
            fail "$name: $k = [dict get $figs $k], expected $v\n[string trim $err]"
        } else {
            pass "$name: $k = $v"
        }
    }
}

# a missing GDS and a missing top cell fail, with nothing on stdout
foreach {what gds top} [list "missing GDS" [file join $out none.gds] biquad_core \
                            "missing top cell" [file join $out clean.gds] no_such_cell] {
    file delete [file join $out none.gds]
    lassign [rules $gds $top] st got err
    if {$st != 0 && [string trim $got] eq ""} {
        pass "$what: exit $st ([string trim $err])"
    } else {
        fail "$what: exit $st, stdout \"[string trim $got]\""
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
