# wake.tcl: figures of a wake-up run (bench wake and the project's wake checks).
#   tclsh bench/post/wake.tcl RUN_FOLDER [T_PDN_RISE] [FINAL_FROM FINAL_TO]
# ready_clocks: CLK rises from PD_N's rise up to READY's rise (threshold 0.6 V);
# lp_settle_pct: |LP(READY) - LP final| / LP final, final = mean over the last window;
# lp_settle_after_pct: the worst such error from READY to the final window;
# bias_on_us: from PD_N's rise until the IREF line stays within 2 mV of its final value.
source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]
lassign $argv dir tpdn f1 f2
if {$tpdn eq ""} { set tpdn 50e-6 }
if {$f1 eq ""} { set f1 2.3e-3; set f2 2.5e-3 }
if {[catch {
    set t [meas::read_table [file join $dir wake.dat]]
    set ts [meas::scale $t time]
    set c [meas::clocks $ts [meas::column $t clk] [meas::column $t ready] $tpdn 0.6]
    set tr [dict get $c t_ready]
    set lp [meas::column $t ilp]
    set s [meas::settle $ts $lp $tr $f1 $f2 $tr]
    set vi [meas::column $t viref]
    lassign [meas::window $ts $f1 $f2 bias] a b
    set vfin [meas::average $ts $vi $a $b]
    # last time the line was more than 2 mV away from its final value
    set ton ""
    foreach x $ts y $vi {
        if {$x > $tpdn && $x < $f1 && abs($y - $vfin) > 2e-3} { set ton $x }
    }
    if {$ton eq ""} { meas::fail "bias_on: the IREF line never left its final value" }
} msg]} {
    puts stderr "wake.tcl: error: $msg"
    exit 1
}
puts "ready_clocks = [dict get $c clocks]"
puts [format "ready_us = %.6g" [expr {$tr * 1e6}]]
puts [format "lp_settle_pct = %.5g" [dict get $s settle_pct]]
puts [format "lp_settle_after_pct = %.5g" [dict get $s settle_worst_pct]]
puts [format "bias_on_us = %.5g" [expr {($ton - $tpdn) * 1e6}]]
