#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] scripts trim_search.tcl]

set passed 0
set failed 0
proc pass {msg} { global passed; incr passed; puts "PASS $msg" }
proc fail {msg} { global failed; incr failed; puts "FAIL $msg" }

proc expect {what runs want} {
    if {[catch {trim::next $runs} got]} {
        fail "$what: next {$runs} raised: $got"
    } elseif {$got ne $want} {
        fail "$what: next {$runs} = {$got}, expected {$want}"
    } else {
        pass "$what: next {$runs} = {$got}"
    }
}

proc expect_error {what runs} {
    if {[catch {trim::next $runs} got]} {
        pass "$what: next {$runs} fails ($got)"
    } else {
        fail "$what: next {$runs} = {$got}, expected an error"
    }
}

# ---------------------------------------------------------------- run 1 -> code
# c = round((1/Q0 - 1/2) / 0.04), halves away from zero, clamped to -8..7; a code of 0 ends
# the search after one run (run 1 is that run).
expect "no run yet"              {}          {run 0}
expect "Q0 2.5, a half: -2.5"    {{0 2.5}}   {run -3}
expect "Q0 2: on target"         {{0 2.0}}   {done 0}
expect "Q0 2.04: -0.245"         {{0 2.04}}  {done 0}
expect "Q0 1.96: +0.255"         {{0 1.96}}  {done 0}
expect "Q0 1.5: +4.17"           {{0 1.5}}   {run 4}
expect "Q0 3.6: -5.56"           {{0 3.6}}   {run -6}
expect "Q0 1.4: +5.36"           {{0 1.4}}   {run 5}
expect "Q0 1.0: +12.5, clamped"  {{0 1.0}}   {run 7}
expect "Q0 10: -10, clamped"     {{0 10.0}}  {run -8}
# 1/Q0 - 1/2 = 0.06 exactly is +1.5 codes: away from zero
expect "Q0 1/0.56: +1.5"         [list [list 0 [expr {1.0 / 0.56}]]] {run 2}
expect "Q0 1/0.44: -1.5"         [list [list 0 [expr {1.0 / 0.44}]]] {run -2}

# ---------------------------------------------------------------- run 2 -> check, slope
# Q1 inside 1.9..2.1 ends the search at c1.
expect "Q1 2.05 inside"          {{0 2.5} {-3 2.05}}  {done -3}
expect "Q1 1.9 on the edge"      {{0 2.5} {-3 1.9}}   {done -3}
expect "Q1 2.1 on the edge"      {{0 2.5} {-3 2.1}}   {done -3}
# Q1 1.7: slope (0.4 - 0.588235)/(0 - -3) per code = 0.062745 (1.57 STEP, kept);
# c2 = -3 + round((0.588235 - 0.5) / 0.062745) = -3 + round(1.406) = -2
expect "Q1 1.7, measured slope"  {{0 2.5} {-3 1.7}}   {run -2}
# Q1 2.6: damping rose by 0.015385 over 3 codes the wrong way: slope -0.005128 is refused,
# STEP 0.04 stands: c2 = -3 + round((0.384615 - 0.5) / 0.04) = -3 + round(-2.885) = -6
expect "Q1 2.6, wrong-sign slope refused" {{0 2.5} {-3 2.6}} {run -6}
# Q1 1.5 after a clamped c1 = 7: slope (1 - 0.666667)/7 = 0.047619;
# c2 = 7 + round(0.166667 / 0.047619) = 7 + 4, clamped to 7, already run: keep the nearer Q
expect "clamped, no new code"    {{0 1.0} {7 1.5}}    {done 7}
expect "clamped low, no new code" {{0 10.0} {-8 3.0}} {done -8}

# ---------------------------------------------------------------- run 3 -> end
# Three runs end the search at the code whose Q lies nearest 2.
expect "three runs, the last best"  {{0 2.5} {-3 1.7} {-2 1.95}} {done -2}
expect "three runs, the second best" {{0 2.5} {-3 1.97} {-2 1.7}} {done -3}
expect "three runs, the first best" {{0 2.02} {-3 1.7} {-2 1.75}} {done 0}

# ---------------------------------------------------------------- refused input
expect_error "first run not at code 0" {{1 2.0}}
expect_error "Q not positive"          {{0 -2.0}}
expect_error "Q not a number"          {{0 nan}}

# ---------------------------------------------------------------- sweep of a linear model
# Damping d(c) = 1/2 + e - s c: e from -0.40 to +0.40 in steps of 0.005, true slope s of
# 0.02, 0.03, 0.04, 0.05 and 0.07. Each search must end within three runs; where the ideal
# code e/s lies inside -8..7, the Q kept must lie in 1.9..2.1, or its damping within half a
# code step of 1/2 (a step of 0.07 cannot always reach 1.9..2.1); outside, the code kept
# must be the end of the range.
proc model_q {e s c} { return [expr {1.0 / (0.5 + $e - $s * $c)}] }
set bad 0
set cases 0
foreach s {0.02 0.03 0.04 0.05 0.07} {
    for {set i -80} {$i <= 80} {incr i} {
        set e [expr {0.005 * $i}]
        incr cases
        set runs {}
        set verdict ""
        while {1} {
            lassign [trim::next $runs] move c
            if {$move eq "done"} break
            if {[llength $runs] >= 3} { set verdict "a fourth run asked"; break }
            set q [model_q $e $s $c]
            if {!($q > 0)} { set q 1e3 }
            lappend runs [list $c $q]
        }
        if {$verdict eq ""} {
            set ideal [expr {$e / $s}]
            set q [model_q $e $s $c]
            if {$ideal >= -8.5 && $ideal <= 7.5} {
                set derr [expr {abs(1.0 / $q - 0.5)}]
                if {($q < 1.9 || $q > 2.1) && $derr > $s / 2 + 1e-9} {
                    set verdict "kept code $c, Q [format %.4f $q]"
                }
            } elseif {$c != ($ideal < 0 ? -8 : 7)} {
                set verdict "ideal code [format %.2f $ideal] off the range, kept $c"
            }
        }
        if {$verdict ne ""} {
            incr bad
            if {$bad <= 10} { puts "  e = $e, s = $s: $verdict (runs: $runs)" }
        }
    }
}
if {$bad == 0} {
    pass "linear model sweep: $cases searches, each within 3 runs and on target"
} else {
    fail "linear model sweep: $bad of $cases searches off target"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
