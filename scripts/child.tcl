# child.tcl: closing a pipe to a child process, for the test runners (tests/checks/run.tcl,
# tests/review/run.tcl).
# child_close FH: closes a pipe opened with `open |...` and returns the child's exit status:
# 0 on success, its exit code when it exited non-zero, 1 for any other error on close.
proc child_close {fh} {
    fconfigure $fh -blocking 1
    if {[catch {close $fh} err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
        return 1
    }
    return 0
}
