proc fail {msg} { puts stderr "biquad_core_pex: $msg"; exit 1 }
lassign $argv extracted out

# the schematic's selft on its npn13G2 units: one value for all
set values {}
foreach f {compressor lossy_integrator multiplier biquad_core} {
    set fh [open [file join spice $f.sp]]
    foreach line [split [read $fh] \n] {
        if {[regexp -nocase {^\s*x\S*\s.*\snpn13g2\s} "$line "]} {
            if {![regexp -nocase {\mselft=(\S+)} $line -> v]} { set v 1 }
            lappend values $v
        }
    }
    close $fh
}
set values [lsort -unique $values]
if {[llength $values] != 1} { fail "the schematic's npn13G2 units have selft [join $values {, }]; one value is needed" }

# Magic's netlist names each unit npn13g2 nx=N only
if {[catch {open $extracted} fh]} { fail "cannot read $extracted" }
set text [read $fh]
close $fh
set n 0
set lines {}
foreach line [split $text \n] {
    if {[regexp -nocase {^x\S*\s.*\snpn13g2(\s|$)} $line] && ![regexp -nocase {\mselft=} $line]} {
        append line " selft=[lindex $values 0]"
        incr n
    }
    lappend lines $line
}
if {$n == 0} { fail "no npn13g2 in $extracted" }
set fh [open $out w]
puts -nonewline $fh [join $lines \n]
close $fh
puts "biquad_core_pex: $n npn13g2 units given selft=[lindex $values 0] in $out"
