#!/usr/bin/env tclsh
# check.tcl -- judge the block benches' figures.
#
# Usage: tclsh tests/blocks/check.tcl RUN_DIR
# Reads RUN_DIR/<corner>/<bench>/<bench>_tb.log, takes every line of the
# form "name = number", and checks each figure listed below against its
# bounds. A figure that is missing or not a number fails. Bounds may use
# $vdda and $vddl, the supplies the bench itself printed (vdda_v, vddl_v).
# Prints one line per figure, then "N passed, M failed"; exits 1 on any
# failure.

set corners {tt ss_cold ff_hot}

# bench -> list of {figure min max}; "" = no bound on that side
set bounds(level_shifter) {
    {out_high_v        {$vdda-0.05} {}}
    {out_low_v         {}           0.05}
    {outb_high_v       {$vdda-0.05} {}}
    {outb_low_v        {}           0.05}
    {delay_rise_us     0            2}
    {delay_fall_us     0            2}
    {i_vdda_static_pa  {}           100}
    {i_vddl_static_pa  {}           100}
    {en_low_out_v      {}           0.05}
    {en_low_outb_v     {$vdda-0.05} {}}
    {vddl0_out_v       {}           0.05}
    {vddl0_outb_v      {$vdda-0.05} {}}
    {en_rise_out_v     {$vdda-0.05} {}}
    {en_rise_outb_v    {}           0.05}
}
set bounds(vddl_detect) {
    {trip_rise_v       0.7          1.0}
    {trip_fall_v       0.5          0.8}
    {en_rise_us        {}           100}
    {en_fall_us        {}           100}
    {por_after_en      1            1}
    {por_low_v         {}           0.05}
    {por_vdda0_v       {}           0.05}
    {por_vdda_rise_v   0.6          {}}
    {en_on_v           {$vdda-0.05} {}}
    {enb_on_v          {}           0.05}
    {por_on_v          {$vddl-0.05} {}}
    {en_off_v          {}           0.05}
    {enb_off_v         {$vdda-0.05} {}}
    {por_off_v         {}           0.05}
    {i_vdda_on_pa      {}           1000}
    {i_vdda_on_lo_pa   {}           1000}
    {i_vdda_off_pa     {}           1000}
    {i_vddl_pa         {}           1000}
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh check.tcl RUN_DIR"
    exit 2
}
set rundir [lindex $argv 0]
set npass 0
set nfail 0

proc verdict {ok line} {
    global npass nfail
    if {$ok} { incr npass; puts "PASS $line" } else { incr nfail; puts "FAIL $line" }
}

foreach bench {level_shifter vddl_detect} {
    foreach corner $corners {
        set log [file join $rundir $corner $bench ${bench}_tb.log]
        array unset fig
        if {[file readable $log]} {
            set fh [open $log r]
            foreach l [split [read $fh] "\n"] {
                if {[regexp {^([a-z_0-9]+) = (\S+)\s*$} $l -> n v] && [string is double -strict $v]} {
                    set fig($n) $v
                }
            }
            close $fh
        }
        set have_supplies [expr {[info exists fig(vdda_v)] && [info exists fig(vddl_v)]}]
        if {$have_supplies} {
            set vdda $fig(vdda_v)
            set vddl $fig(vddl_v)
        }
        foreach b $bounds($bench) {
            lassign $b name lo hi
            set tag [format "%-8s %-14s %-17s" $corner $bench $name]
            if {![info exists fig($name)]} {
                verdict 0 "$tag missing"
                continue
            }
            set v $fig($name)
            if {!$have_supplies && [string match {*$*} "$lo$hi"]} {
                verdict 0 "$tag = $v (supplies not printed)"
                continue
            }
            set ok 1
            set lim {}
            if {$lo ne ""} {
                set lov [expr $lo]
                if {$v < $lov} { set ok 0 }
                lappend lim [format "min %.4g" $lov]
            }
            if {$hi ne ""} {
                set hiv [expr $hi]
                if {$v > $hiv} { set ok 0 }
                lappend lim [format "max %.4g" $hiv]
            }
            verdict $ok [format "%s = %-12.5g (%s)" $tag $v [join $lim ", "]]
        }
    }
}

puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0 ? 1 : 0}]
