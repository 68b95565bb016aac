lassign $argv dir temp

proc read_prints {file} {
    if {![file readable $file]} { error "cannot read $file" }
    set fh [open $file r]
    set d {}
    foreach line [split [read $fh] \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> n v]} { error "$file: unread line '$line'" }
        if {![string is double -strict $v] || [string match -nocase *nan* $v]} {
            error "$file: $n is not a number ($v)"
        }
        lappend d $n [expr {double($v)}]
    }
    close $fh
    return $d
}

if {[catch {
    set pairs [read_prints [file join $dir noise_total.txt]]
    set tot [dict create {*}$pairs]
    set band [dict create {*}[read_prints [file join $dir noise_band.txt]]]
    foreach n {band_lo_hz band_hi_hz} {
        if {![dict exists $band $n]} { error "noise_band.txt: no $n" }
    }
    if {![dict exists $tot onoise_total]} { error "noise_total.txt: no onoise_total" }
    set total [dict get $tot onoise_total]
    if {!($total > 0)} { error "onoise_total is not positive ($total)" }
    # onoise_total_<element> and onoise_total_<element>_<source> (a source name may come twice)
    set lines {}
    foreach {n v} $pairs {
        if {[string match onoise_total_* $n]} { lappend lines [string range $n 13 end] $v }
    }
    set names {}
    foreach {e v} $lines { dict set names $e 1 }
    if {[dict size $names] == 0} {
        error "no per-element noise in noise_total.txt (points per summary not given?)"
    }
    # ngspice's total is the sum of its generators' powers. An element's own line is the rss
    # of its generators for the npn (VBIC), but not for the OSDI MOS (PSP): sum the generators.
    set gen {}
    set own {}
    set kind {}
    foreach {e v} $lines {
        set base ""
        set i -1
        while {[set i [string first _ $e [expr {$i + 1}]]] > 0} {
            if {[dict exists $names [string range $e 0 [expr {$i - 1}]]]} {
                set base [string range $e 0 [expr {$i - 1}]]
                break
            }
        }
        if {$base eq ""} { dict set own $e [expr {$v * $v}]; continue }
        dict lappend gen $base [expr {$v * $v}]
        set k "[string index $base 0]_[string range $e [expr {[string length $base] + 1}] end]"
        if {![dict exists $kind $k]} { dict set kind $k 0.0 }
        dict set kind $k [expr {[dict get $kind $k] + $v * $v}]
    }
    set power {}
    dict for {e p} $own {
        if {[dict exists $gen $e]} { set p [::tcl::mathop::+ 0.0 {*}[dict get $gen $e]] }
        set path [split [string range $e 2 end] .]
        if {[llength $path] > 1} { set path [lrange $path 0 end-1] }
        if {[lindex $path 0] eq "xdut"} { set path [lrange $path 1 end] }
        set dev [join $path .]
        if {![dict exists $power $dev]} { dict set power $dev 0.0 }
        dict set power $dev [expr {[dict get $power $dev] + $p}]
    }
    set sum 0.0
    dict for {d p} $power { set sum [expr {$sum + $p}] }
    set shares {}
    dict for {d p} $power { lappend shares [list $d [expr {100.0 * $p / ($total * $total)}]] }
    set shares [lsort -real -decreasing -index 1 $shares]
    set nabove 0
    set nnoisy 0
    foreach s $shares {
        if {[lindex $s 1] > 1.0} { incr nabove }
        if {[lindex $s 1] > 0.0} { incr nnoisy }
    }
    set ifb [expr {32.5e-9 * ($temp + 273.15) / 300.15}]
    set fs [expr {0.675 * $ifb}]
} msg]} {
    puts stderr "noise_share.tcl: error: $msg"
    exit 1
}
puts [format "noise_band_lo_hz = %.6g" [dict get $band band_lo_hz]]
puts [format "noise_band_hi_hz = %.6g" [dict get $band band_hi_hz]]
puts [format "noise_fs_rms_na = %.4f" [expr {$fs * 1e9}]]
puts [format "noise_total_rms_pa = %.3f" [expr {$total * 1e12}]]
puts [format "noise_dr_db = %.3f" [expr {20.0 * log10($fs / $total)}]]
puts [format "noise_share_sum_pct = %.3f" [expr {100.0 * $sum / ($total * $total)}]]
foreach s [lrange $shares 0 9] {
    lassign $s d p
    puts [format "noise_share_%s_pct = %.3f" [string map {. _} $d] $p]
}
puts "noise_devices = $nnoisy"
puts "noise_devices_above_1pct = $nabove"
foreach k [lsort [dict keys $kind]] {
    set p [expr {100.0 * [dict get $kind $k] / ($total * $total)}]
    if {$p >= 0.5} { puts [format "noise_kind_%s_pct = %.3f" $k $p] }
}
