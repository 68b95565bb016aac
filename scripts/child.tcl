# closes a pipe opened with `open |...`; returns the child's exit status (0, its code, or 1)
proc child_close {fh} {
    fconfigure $fh -blocking 1
    if {[catch {close $fh} err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
        return 1
    }
    return 0
}
