namespace eval oprow {}

# the one-row table of wrdata after an op: name -> value

proc oprow::load {file names} {
    if {![file readable $file]} { error "cannot read $file" }
    set fh [open $file r]
    set lines {}
    foreach line [split [read $fh] \n] {
        if {[string trim $line] ne ""} { lappend lines [regexp -all -inline {\S+} $line] }
    }
    close $fh
    if {[llength $lines] != 2} { error "$file: [llength $lines] lines; a header and one row expected" }
    lassign $lines head row
    if {[llength $head] != [llength $row]} {
        error "$file: [llength $head] names and [llength $row] values"
    }
    set out {}
    foreach n [lrange $head 1 end] v [lrange $row 1 end] {
        if {![string is double -strict $v] || [string match -nocase *nan* $v]
            || [string match -nocase *inf* $v]} {
            error "$file: $n is not a finite number ($v)"
        }
        dict set out $n [expr {double($v)}]
    }
    foreach n $names {
        if {![dict exists $out $n]} { error "$file: no column $n" }
    }
    return $out
}
