set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench weakinv.tcl]

set passed 0
set failed 0
proc pass {msg} { global passed; incr passed; puts "PASS $msg" }
proc fail {msg} { global failed; incr failed; puts "FAIL $msg" }
proc near {what got want tol} {
    if {abs($got - $want) <= $tol} {
        pass "$what = [format %.6g $got] (known [format %.6g $want])"
    } else {
        fail "$what = [format %.6g $got], known [format %.6g $want] within $tol"
    }
}

# ---- gm/Id on EKV sweeps: I = Is ln^2(1 + exp(x/2)), x = v/(n UT); at IC = I/Is,
# gm n UT / Id = (1 - exp(-sqrt(IC))) / sqrt(IC)
proc ekv_norm {ic} {
    set q [expr {sqrt($ic)}]
    return [expr {(1 - exp(-$q)) / $q}]
}
set nut 0.035
set is 1e-7
set vs {}
set ids {}
for {set v -0.7} {$v <= 0.2} {set v [expr {$v + 0.5e-3}]} {
    lappend vs $v
    lappend ids [expr {-$is * log(1 + exp($v / $nut / 2)) ** 2}]
}
foreach ic {0.1 0.01 1.0} {
    set id [expr {$is * $ic}]
    lassign [wi::gmid_at $vs $ids $id] v1 g1
    lassign [wi::gmid_at $vs $ids [expr {$id / 100}]] - g2
    near "EKV gm/Id at IC $ic" [expr {$g1 * $nut}] [ekv_norm $ic] 1e-5
    near "EKV ratio at IC $ic" [expr {$g1 / $g2}] \
        [expr {[ekv_norm $ic] / [ekv_norm [expr {$ic / 100}]]}] 1e-5
    set vk [expr {2 * $nut * log(exp(sqrt($ic)) - 1)}]
    near "EKV gate at IC $ic" $v1 $vk 1e-6
}
# pure exponential: gm/Id = 1/(n UT) everywhere
set ids {}
foreach v $vs { lappend ids [expr {1e-9 * exp($v / $nut)}] }
near "exponential gm/Id" [lindex [wi::gmid_at $vs $ids 3e-9] 1] [expr {1 / $nut}] 1e-3
if {[catch {wi::gmid_at $vs $ids 1e-3} msg]} {
    pass "a current beyond the sweep fails ($msg)"
} else {
    fail "a current beyond the sweep gave $msg"
}

# ---- the flattening: devices on bias lines found by net names at any level
set dir [file join $root build weakinv]
file mkdir $dir
set cells [file join $dir cells.sp]
set top [file join $dir top.sp]
set fixture [file join $dir fixture.inc]
wi::write_file $cells {* cells
.subckt leaf D NT VSS
XMS D NT VSS VSS sg13_hv_nmos w=20u l=10u ng=1 m=1 $ sink on the line
XMC D
+ PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XQ D NT VSS VSS npn13G2 nx=1
.ends leaf
.subckt mirror MA VH VDDA
XMA0 MA MA VH VDDA sg13_hv_pmos w=6u l=6u ng=1 m=1
XMB0 MB MB VH VDDA sg13_hv_pmos w=6u l=6u ng=1 m=1
MX1 X MB VH VDDA sg13_hv_pmos w=6u l=6u
.ends mirror
}
wi::write_file $top {* top
.subckt leaf D NT VSS
XMS D NT VSS VSS sg13_hv_nmos w=99u l=1u
.ends leaf
.subckt minilog_analog VDDA VSS IREF
X1 N1 IREF VSS leaf
X2 N2 NTX VSS leaf
XEX U VDDA VDDA mirror
XSW N1 PT VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends minilog_analog
}
wi::write_file $fixture {* fixture
.param ifnom=32.5n
XDUT vdda 0 iref minilog_analog
.control
XBAD a b c minilog_analog
.endc
}
if {[catch {wi::devices [list $cells $top] $fixture} res]} {
    fail "flattening: $res"
} else {
    lassign $res dev alias
    set got {}
    foreach d [wi::on_lines $dev $alias] {
        lassign $d path model dn gn sn bn params
        lappend got "$path $gn [wi::line_of $alias $gn] $params"
    }
    set want [list \
        "xdut.x1.xms iref iref w=20u l=10u ng=1 m=1" \
        "xdut.x2.xms xdut.ntx nt w=20u l=10u ng=1 m=1" \
        "xdut.xex.xma0 xdut.u ma w=6u l=6u ng=1 m=1" \
        "xdut.xex.xmb0 xdut.xex.mb mb w=6u l=6u ng=1 m=1" \
        "xdut.xex.mx1 xdut.xex.mb mb w=6u l=6u" \
        "xdut.xsw xdut.pt pt w=1u l=0.5u"]
    if {$got eq $want} {
        pass "flattening: [llength $got] devices on bias lines, first definitions kept"
    } else {
        fail "flattening: got\n  [join $got "\n  "]\nwant\n  [join $want "\n  "]"
    }
    if {[llength $dev] == 8} {
        pass "flattening: 8 hv MOS devices in all"
    } else {
        fail "flattening: [llength $dev] hv MOS devices, 8 expected"
    }
}
# cards that cannot be read fail
foreach {what text} {
    "a parameter expression" ".subckt minilog_analog A\nXM A A 0 0 sg13_hv_nmos w={2*wu}\n.ends\n"
    "subcircuit parameters" ".subckt minilog_analog A params: k=1\n.ends\n"
    "an unterminated subcircuit" ".subckt minilog_analog A\n"
    "a port count" ".subckt minilog_analog A B\n.ends\n"
} {
    set bad [file join $dir bad.sp]
    wi::write_file $bad [subst -nocommands -novariables $text]
    if {[catch {wi::devices [list $bad] $fixture} msg]} {
        pass "$what fails ($msg)"
    } else {
        fail "$what was read"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
