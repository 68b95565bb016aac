set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

# ---------------------------------------------------------------- schematic
# a SPICE length in um
proc um {v} {
    if {![regexp -nocase {^([-+0-9.eE]+)([a-z]*)$} $v -> n s]} { error "size $v" }
    set s [string tolower $s]
    set k [dict get {"" 1e6 u 1 n 1e-3 p 1e-6 m 1e3} [expr {[string match meg* $s] ? "" : [string index $s 0]}]]
    return [expr {$n * $k}]
}

# subcircuit -> ports, devices {name nodes model params}
proc read_subckts {files} {
    set subs [dict create]
    foreach f $files {
        set fh [open $f]; set text [read $fh]; close $fh
        set cur ""
        foreach line [split [regsub -all {\n\+} $text " "] \n] {
            set line [string trim [regsub {[;$].*} $line ""]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set w [regexp -all -inline {\S+} $line]
            switch -nocase -glob -- [lindex $w 0] {
                .subckt { set cur [lindex $w 1]; dict set subs $cur ports [lrange $w 2 end]; dict set subs $cur devs {} }
                .ends   { set cur "" }
                X* {
                    set pos {}; set par [dict create]
                    foreach t [lrange $w 1 end] {
                        if {[regexp {^(\w+)=(.*)$} $t -> k v]} { dict set par [string tolower $k] $v } else { lappend pos $t }
                    }
                    dict with subs $cur { lappend devs [list [lindex $w 0] [lrange $pos 0 end-1] [lindex $pos end] $par] }
                }
            }
        }
    }
    return $subs
}

set subs [read_subckts [lmap f {biquad_core compressor lossy_integrator multiplier} { file join $root spice $f.sp }]]
# flat devices: XC1/XMSH -> {model nets w l}; a block's inner net is BLOCK_NET (XC1_TB)
set dev [dict create]
foreach inst [dict get $subs biquad_core devs] {
    lassign $inst iname inodes imodel
    set map [dict create]
    foreach p [dict get $subs $imodel ports] n $inodes { dict set map $p $n }
    foreach d [dict get $subs $imodel devs] {
        lassign $d dname dnodes dmodel dpar
        set nets [lmap n $dnodes { expr {[dict exists $map $n] ? [dict get $map $n] : "${iname}_$n"} }]
        set m [expr {[dict exists $dpar m] ? [dict get $dpar m] : 1}]
        set w [expr {[dict exists $dpar w] ? [um [dict get $dpar w]] * $m : 0}]
        set l [expr {[dict exists $dpar l] ? [um [dict get $dpar l]] : 0}]
        dict set dev $iname/$dname [list $dmodel $nets $w $l]
    }
}
# npn13G2 units whose names match, in schematic order
proc units_of {pattern} {
    set r {}
    dict for {n d} $::dev { if {[string match $pattern $n] && [lindex $d 0] eq "npn13G2"} { lappend r $n } }
    return $r
}

# ---------------------------------------------------------------- drawing
proc q {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
# Metal2 verticals, kept for the clash check
set m2v {}
proc vbar {net x y1 y2 w} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect m2 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
    lappend ::m2v [list $net [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2]
}
proc via1 {x y w} { rect via1 [expr {$x - $w/2}] [expr {$y - 0.15}] [expr {$x + $w/2}] [expr {$y + 0.15}] }
proc place {cell x y name} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0
    identify $name
}

set TW 0.3       ;# Metal1 track width
set CM 1.0       ;# row to channel
set NP 6.7       ;# npn13G2 pitch: the cells' pSD abut (pSD.b)
set NWMAX 20.0   ;# NMOS finger: taps above and below the row (LU.b, 20 um)
set PWMAX 12.0   ;# PMOS finger: the well tie on one side only (LU.a, 20 um)
set CW 3.0       ;# corridor between the halves of the multiplier's array

load biquad_core -silent
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load biquad_core

# ---------------------------------------------------------------- MOS
# Magic's generator: nf fingers of at most NWMAX/PWMAX, gate contacts on the side away from
# the drain/source channel (bottom in the NMOS rows, top in the PMOS row)
set mcells [dict create]
proc mos {name} {
    lassign [dict get $::dev $name] model nets w l
    set pmos [string match *pmos $model]
    set nf [expr {int(ceil($w / ($pmos ? $::PWMAX : $::NWMAX) - 1e-9))}]
    set wf [expr {round($w / $nf / 0.01) * 0.01}]
    set key "$model $wf $l $nf"
    if {![dict exists $::mcells $key]} {
        dict set ::mcells $key [magic::gencell_makecell sg13g2::$model w $wf l $l nf $nf m 1 guard 0 \
            topc $pmos botc [expr {!$pmos}] conn_gates 0 doports 0]
    }
    set p [expr {$l + 0.38}] ;# strip pitch
    return [dict create name $name cell [dict get $::mcells $key] nets $nets pmos $pmos nf $nf wf $wf \
        pitch $p half [expr {$nf * $p / 2 + 0.15}]]
}
# groups {left|right anchor names}: Activ 0.5 apart, so the thick-oxide marks merge (TGO.e)
proc mos_row {groups} {
    set row {}
    foreach g $groups {
        lassign $g align x names
        set s [expr {$align eq "left" ? 1 : -1}]
        foreach n [expr {$s > 0 ? $names : [lreverse $names]}] {
            set d [mos $n]
            set hw [dict get $d half]
            dict set d x [expr {$x + $s * $hw}]
            set x [expr {$x + $s * (2*$hw + 0.5)}]
            lappend row $d
        }
    }
    set prev ""
    foreach d [lsort -command {apply {{a b} {expr {[dict get $a x] < [dict get $b x] ? -1 : 1}}}} $row] {
        if {$prev ne "" && [dict get $d x] - [dict get $d half] < [dict get $prev x] + [dict get $prev half] + 0.49} {
            error "[dict get $prev name] and [dict get $d name] overlap"
        }
        set prev $d
    }
    return $row
}
proc row_width {names} {
    set s 0
    foreach n $names { set s [expr {$s + 2*[dict get [mos $n] half] + 0.5}] }
    return $s
}
proc row_h {row} {
    return [tcl::mathfunc::max {*}[lmap d $row { expr {[dict get $d wf] + 0.465} }]]
}
# NMOS: ytop is the top of Activ, drain/source up to chS, gates down to chG; PMOS: ytop is the
# bottom of Activ and both the other way round
proc draw_mos_row {row ytop chS chG} {
    foreach d $row {
        dict with d {
            set hw [expr {$wf / 2}]
            set sgn [expr {$pmos ? -1 : 1}]
            set yo [expr {$ytop - $sgn * ($hw + 0.095)}]
            place $cell $x $yo [string map {/ _} $name]
            lassign $nets nd ng ns
            for {set k 0} {$k <= $nf} {incr k} {
                pin $chS [expr {$k % 2 ? $ns : $nd}] [expr {$x + ($k - $nf/2.0) * $pitch}] [expr {$yo + $sgn * $hw}] 0.2
            }
            # the generator's gate pieces, one a finger, joined by a Metal2 bar under them
            if {$nf > 1} {
                set xa [expr {$x - $nf/2.0 * $pitch + 0.2}]
                set ya [expr {$yo - $sgn * ($hw + 0.09)}]
                set yb [expr {$yo - $sgn * ($hw + 0.37)}]
                rect m2 $xa [expr {min($ya, $yb)}] [expr {2*$x - $xa}] [expr {max($ya, $yb)}]
            }
            pin $chG $ng $x [expr {$yo - $sgn * ($hw + 0.2)}] 0.2
        }
    }
}

# ---------------------------------------------------------------- channels
# tracks top to bottom, each the nets that share it in disjoint x ranges; NET* also lays the
# channel's tap under the track (ptap under VSS, ntap under VDDA); then the track space
set chan [dict create \
    K   {{{K2 K1} {XI2_KB XI1_KB} {VSS*}} 0.5} \
    G1  {{{VSS*} {NT} {NTB} {BST} {PD} {PT} {PTB} {BSTB}} 0.3} \
    P   {{{VDDA*} {XC2_TB XC1_TB} {T2 T1}} 0.5} \
    NPN {{{VSS} {VHC} {K2 K1} {S2 B S1} {T2 N T1} {BX}} 0.5} \
    S   {{{S2 B S1} {T2 N T1} {XC2_SB XC1_SB} {VSS*}} 0.5} \
    G2  {{{VSS*} {NT} {NTB} {BST} {PD}} 0.3}]
# stubs waiting for their channel: channel -> {net x y width}
set pins [dict create]
proc pin {ch net x y w} { dict lappend ::pins $ch [list $net $x $y $w] }
proc track_h {t} { return [expr {[string match *\\* [lindex $t 0]] ? 0.6 : $::TW}] }
proc chan_height {ch} {
    lassign [dict get $::chan $ch] tracks ts
    set h [expr {-$ts}]
    foreach t $tracks { set h [expr {$h + [track_h $t] + $ts}] }
    return $h
}
set ytrack [dict create]
proc chan_at {ch top} {
    lassign [dict get $::chan $ch] tracks ts
    set y $top
    foreach t $tracks {
        set h [track_h $t]
        foreach n $t { dict set ::ytrack $ch [string trimright $n *] [expr {$y - $h/2}] }
        set y [expr {$y - $h - $ts}]
    }
}

# ---------------------------------------------------------------- floor plan
set lnets {VSS VDDA PD BST NTB NT BSTB PTB PT VHC S2 T2 K2}  ;# left margin, outside in
set rnets {K1 T1 S1}                                      ;# right margin, inside out
set cnets {B N BX}                                        ;# centre corridor
set x0 [expr {0.6 * [llength $lnets] + 1.05}]
set kI2 {XI2/XMCL XI2/XMSK XI2/XMSK7 XI2/XSSK7}
set kI1 {XI1/XSSK7 XI1/XMSK7 XI1/XMSK XI1/XMCL}
set pC2 {XC2/XMSH XC2/XMSH7 XC2/XSSH7}
set pC1 {XC1/XSSH7 XC1/XMSH7 XC1/XMSH}
set sC2 {XC2/XMCL XC2/XMCN XC2/XMCN7 XC2/XSCN7}
set sM1 {XM/XMCB XM/XMN1}
set sM2 {XM/XMN2 XM/XMCN}
set sC1 {XC1/XSCN7 XC1/XMCN7 XC1/XMCN XC1/XMCL}

# each integrator's cap_cmim as 2 x 2 squares (MIM.g: 5625 um^2 at most a device)
foreach d [dict values $dev] { if {[lindex $d 0] eq "cap_cmim"} { lassign $d - - cw cl } }
set cw [expr {$cw / 2}]
set cl [expr {$cl / 2}]
set cpx [expr {$cw + 1.8}] ;# Metal5 0.6 round each MIM, plates 0.6 apart
set cpy [expr {$cl + 1.8}]

# npn arrays: rows U and L hold the same sequence, each symmetric about its centre (common
# centroid of every kind); a kind's units in a row go half to each side, in round robin, an
# odd one to the middle (an odd count of a kind puts its last unit in row L)
proc cc_rows {groups} {
    set rows {}
    foreach r {0 1} {
        set a {}; set b {}; set mid {}
        set units [lmap g $groups { set h [expr {[llength $g] / 2}]; lrange $g [expr {$r * $h}] [expr {$r ? "end" : $h - 1}] }]
        for {set k 0} {1} {incr k} {
            set any 0
            foreach u $units {
                if {2*$k + 1 < [llength $u]} { lappend a [lindex $u [expr {2*$k}]]; lappend b [lindex $u [expr {2*$k + 1}]]; set any 1 } \
                elseif {2*$k + 1 == [llength $u]} { lappend mid [lindex $u end] }
            }
            if {!$any} break
        }
        lappend rows [concat $a $mid [lreverse $b]]
    }
    return $rows
}
set loop2 [cc_rows [list [units_of XC2/XQU*] [units_of XC2/XQF*] [units_of XI2/XQI*]]]
set loop1 [cc_rows [list [units_of XC1/XQU*] [units_of XC1/XQF*] [units_of XI1/XQI*]]]
set mult  [cc_rows [list [units_of XM/XQB*] [units_of XM/XQC*] [units_of XM/XQD*]]]
if {[llength [concat {*}$loop2 {*}$loop1 {*}$mult]] != [llength [units_of *]]} { error "npn13G2 units left out" }
# a row: D loop2 D mult/2 | corridor | mult/2 D loop1 D  (D: dummy, every terminal on VSS)
proc npn_seq {r} {
    set m [lindex $::mult $r]; set h [expr {[llength $m] / 2}]
    return [list [concat D [lindex $::loop2 $r] D [lrange $m 0 [expr {$h-1}]]] \
                 [concat [lrange $m $h end] D [lindex $::loop1 $r] D]]
}
lassign [lmap s [npn_seq 0] { llength $s }] nleft nright

set corew [tcl::mathfunc::max [expr {($nleft + $nright) * $NP + $CW}] \
    [expr {[row_width [concat $kI2 $kI1]] + 4}] \
    [expr {[row_width [concat $pC2 $pC1]] + 4}] \
    [expr {[row_width [concat $sC2 $sM1 $sM2 $sC1]] + $CW + 6}] \
    [expr {4 * $cpx - 0.6 + 4}]]
set x1 [expr {$x0 + $corew}]
set xc [expr {($x0 + $x1) / 2}]
set xtrunk [dict create]
set i 0; foreach n $lnets { dict set xtrunk $n [expr {0.6 + 0.6*$i}]; incr i }
set i 0; foreach n $rnets { dict set xtrunk $n [expr {$x1 + 0.6 + 0.6*$i}]; incr i }
set i -1; foreach n $cnets { dict set xtrunk $n [expr {$xc + 0.6*$i}]; incr i }

set rowK [mos_row [list [list left [expr {$x0 + 2}] $kI2] [list right [expr {$x1 - 2}] $kI1]]]
set rowP [mos_row [list [list left [expr {$x0 + 2}] $pC2] [list right [expr {$x1 - 2}] $pC1]]]
set rowS [mos_row [list [list left [expr {$x0 + 2}] $sC2] [list right [expr {$xc - $CW/2 - 1}] $sM1] \
                        [list left [expr {$xc + $CW/2 + 1}] $sM2] [list right [expr {$x1 - 2}] $sC1]]]

# ---------------------------------------------------------------- rows, bottom up
chan_at G2 [set yt [expr {0.3 + [chan_height G2]}]]
set sTop [expr {$yt + $CM + [row_h $rowS]}]
draw_mos_row $rowS $sTop S G2
chan_at S [set yt [expr {$sTop + $CM + [chan_height S]}]]
# npn rows: unit centres yL, yU; their Metal1 reaches 1.75 from the centre, the cells 3.33
# below and 3.78 above it; pSD 0.31 apart at least
set yL [expr {$yt + 0.6 + 3.33}]
set yU [expr {$yL + max(7.45, [chan_height NPN] + 4.0)}]
chan_at NPN [expr {$yU - 2.0}]
set pBot [expr {$yU + 3.78 + 1.0}]
chan_at P [set pTop [expr {$pBot + [chan_height P]}]]
set pAct [expr {$pTop + $CM}]
draw_mos_row $rowP $pAct P G1
chan_at G1 [set yt [expr {$pAct + [row_h $rowP] + $CM + [chan_height G1]}]]
set kTop [expr {$yt + $CM + [row_h $rowK]}]
draw_mos_row $rowK $kTop K G1
chan_at K [set kChTop [expr {$kTop + $CM + [chan_height K]}]]
# one well for the PMOS row and its tie
rect nwell [expr {$x0 + 1}] [expr {[dict get $ytrack P VDDA] - 0.8}] [expr {$x1 - 1}] [expr {$pAct + [row_h $rowP] + 0.3}]

# ---------------------------------------------------------------- npn units
# row L units bring C, B and E up to the npn channel, row U units down to it; a diode unit
# (C = B) is strapped in Metal1 round the emitter's side, a dummy in Metal2 over all three
set nd 0
proc npn {name x y up} {
    if {$name eq "D"} {
        place npn13G2 $x $y D_[incr ::nd]
        rect m2 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
        rect via1 [expr {$x - 0.4}] [expr {$y + 1.01}] [expr {$x + 0.4}] [expr {$y + 1.25}]
        rect via1 [expr {$x - 0.4}] [expr {$y - 1.26}] [expr {$x + 0.4}] [expr {$y - 1.02}]
        pin NPN VSS $x [expr {$y + ($up ? 1.25 : -1.26)}] 0.3
        return
    }
    place npn13G2 $x $y [string map {/ _} $name]
    lassign [lindex [dict get $::dev $name] 1] c b e
    pin NPN $e $x [expr {$y + ($up ? 0.77 : -0.785)}] 0.3
    if {$up} {
        rect m1 [expr {$x + 0.625}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 1.75}]
        rect via1 [expr {$x + 0.625}] [expr {$y + 1.4}] [expr {$x + 0.925}] [expr {$y + 1.7}]
        pin NPN $c [expr {$x + 0.775}] [expr {$y + 1.4}] 0.3
        rect m1 [expr {$x - 2.3}] [expr {$y - 1.26}] [expr {$x - 0.975}] [expr {$y - 1.02}]
        if {$c eq $b} {
            rect m1 [expr {$x - 2.3}] [expr {$y - 1.26}] [expr {$x - 2.0}] [expr {$y + 1.25}]
            rect m1 [expr {$x - 2.3}] [expr {$y + 1.01}] [expr {$x - 0.925}] [expr {$y + 1.25}]
        } else {
            rect m1 [expr {$x - 2.3}] [expr {$y - 1.26}] [expr {$x - 2.0}] [expr {$y + 1.75}]
            rect via1 [expr {$x - 2.3}] [expr {$y + 1.4}] [expr {$x - 2.0}] [expr {$y + 1.7}]
            pin NPN $b [expr {$x - 2.15}] [expr {$y + 1.4}] 0.3
        }
    } else {
        rect m1 [expr {$x - 0.975}] [expr {$y - 1.75}] [expr {$x - 0.675}] [expr {$y - 1.02}]
        rect via1 [expr {$x - 0.975}] [expr {$y - 1.7}] [expr {$x - 0.675}] [expr {$y - 1.4}]
        pin NPN $b [expr {$x - 0.825}] [expr {$y - 1.4}] 0.3
        rect m1 [expr {$x + 0.925}] [expr {$y + 1.01}] [expr {$x + 2.3}] [expr {$y + 1.25}]
        if {$c eq $b} {
            rect m1 [expr {$x + 2.0}] [expr {$y - 1.26}] [expr {$x + 2.3}] [expr {$y + 1.25}]
            rect m1 [expr {$x + 0.975}] [expr {$y - 1.26}] [expr {$x + 2.3}] [expr {$y - 1.02}]
        } else {
            rect m1 [expr {$x + 2.0}] [expr {$y - 1.75}] [expr {$x + 2.3}] [expr {$y + 1.25}]
            rect via1 [expr {$x + 2.0}] [expr {$y - 1.7}] [expr {$x + 2.3}] [expr {$y - 1.4}]
            pin NPN $c [expr {$x + 2.15}] [expr {$y - 1.4}] 0.3
        }
    }
}
foreach r {0 1} yr [list $yU $yL] {
    lassign [npn_seq $r] sl sr
    set xa [expr {$xc - $CW/2 - ($nleft - 0.5) * $NP}]
    foreach u $sl { npn $u $xa $yr $r; set xa [expr {$xa + $NP}] }
    set xa [expr {$xc + $CW/2 + $NP/2}]
    foreach u $sr { npn $u $xa $yr $r; set xa [expr {$xa + $NP}] }
}

# ---------------------------------------------------------------- caps
# K2's squares left, K1's right; one Metal5 bottom plate on VSS, TopMetal1 joins each cap's
# tops and runs out to a via stack on its trunk in the margin
set ccell [magic::gencell_makecell sg13g2::cap_cmim w $cw l $cl doports 0]
set cy0 [expr {$kChTop + 2.0 + $cpy/2}]
set cx0 [expr {$xc - 1.5 * $cpx}]
foreach i {0 1 2 3} {
    foreach j {0 1} {
        place $ccell [expr {$cx0 + $i*$cpx}] [expr {$cy0 + $j*$cpy}] C[expr {$i < 2 ? 2 : 1}]_${i}_$j
    }
}
set mh [expr {$cw / 2 + 0.6}]
rect m5 [expr {$cx0 - $mh}] [expr {$cy0 - $mh}] [expr {$cx0 + 3*$cpx + $mh}] [expr {$cy0 + $cpy + $mh}]
foreach i {0 2} {
    set xa [expr {$cx0 + $i*$cpx}]
    rect m6 $xa [expr {$cy0 - 5}] [expr {$xa + $cpx}] [expr {$cy0 + 5}]
    rect m6 $xa [expr {$cy0 + $cpy - 5}] [expr {$xa + $cpx}] [expr {$cy0 + $cpy + 5}]
    rect m6 [expr {$xa - 5}] $cy0 [expr {$xa + 5}] [expr {$cy0 + $cpy}]
    rect m6 [expr {$xa + $cpx - 5}] $cy0 [expr {$xa + $cpx + 5}] [expr {$cy0 + $cpy}]
}
proc stack {x y top} {
    via1 $x $y 0.3
    foreach v {via2 via3 via4} { rect $v [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    if {$top} {
        rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    }
}
set ystackK $cy0
set ystackV [expr {$cy0 + $cpy}]
set xk2 [dict get $xtrunk K2]; set xk1 [dict get $xtrunk K1]; set xv [dict get $xtrunk VSS]
rect m6 [expr {$xk2 - 1.0}] [expr {$ystackK - 2}] $cx0 [expr {$ystackK + 2}]
rect m6 [expr {$cx0 + 3*$cpx}] [expr {$ystackK - 2}] [expr {$xk1 + 1.0}] [expr {$ystackK + 2}]
stack $xk2 $ystackK 1
stack $xk1 $ystackK 1
rect m5 [expr {$xv - 0.5}] [expr {$ystackV - 2}] $cx0 [expr {$ystackV + 2}]
stack $xv $ystackV 0

# ---------------------------------------------------------------- trunks
# net -> the channels it joins; a port runs on to the bottom edge and is labelled there
set trunks [dict create \
    VSS {K G1 NPN S G2} VDDA {P} PD {G1 G2} BST {G1 G2} NTB {G1 G2} NT {G1 G2} \
    BSTB {G1} PTB {G1} PT {G1} VHC {NPN} S2 {NPN S} T2 {P NPN S} K2 {K NPN} \
    K1 {K NPN} T1 {P NPN S} S1 {NPN S} B {NPN S} N {NPN S} BX {NPN}]
set ports {S1 S2 K1 K2 B BX PT NT PTB NTB BST BSTB VHC PD VDDA VSS}
set ends [dict create K2 $ystackK K1 $ystackK VSS $ystackV]
dict for {net chs} $trunks {
    set x [dict get $xtrunk $net]
    set ys {}
    foreach ch $chs {
        lappend ys [dict get $ytrack $ch $net]
        pin $ch $net $x [lindex $ys end] 0.3
    }
    if {[dict exists $ends $net]} { lappend ys [dict get $ends $net] }
    if {$net in $ports} { lappend ys 0 }
    vbar $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    if {$net in $ports} {
        box values [q [expr {$x - 0.15}]]um 0um [q [expr {$x + 0.15}]]um 0.3um
        label $net c m2
        port make
    }
}

# ---------------------------------------------------------------- tracks and stubs
set errs {}
dict for {ch list} $pins {
    set span [dict create]
    foreach p $list {
        lassign $p net x y w
        if {![dict exists $ytrack $ch $net]} { lappend errs "no track for $net in channel $ch"; continue }
        set yt [dict get $ytrack $ch $net]
        if {abs($y - $yt) > 0.01} { vbar $net $x $y [expr {$yt + ($y > $yt ? -0.2 : 0.2)}] $w }
        via1 $x $yt $w
        dict lappend span $net $x
    }
    lassign [dict get $chan $ch] tracks ts
    foreach t $tracks {
        set segs {}
        foreach n $t {
            set net [string trimright $n *]
            if {![dict exists $span $net]} { lappend errs "$ch: track $net unused"; continue }
            set tap [expr {$n ne $net}]
            set a [expr {[tcl::mathfunc::min {*}[dict get $span $net]] - 0.2}]
            set b [expr {[tcl::mathfunc::max {*}[dict get $span $net]] + 0.2}]
            if {$tap} { set a [expr {min($a, $x0 + 1.5)}]; set b [expr {max($b, $x1 - 1.5)}] }
            set yt [dict get $ytrack $ch $net]
            set h [track_h $t]
            rect m1 $a [expr {$yt - $h/2}] $b [expr {$yt + $h/2}]
            foreach {sa sb sn} $segs { if {$a < $sb + $ts && $b > $sa - $ts} { lappend errs "$ch: $net and $sn share a track" } }
            lappend segs $a $b $net
            if {$tap} {
                # substrate or well tie under the track, over the core
                set ta [expr {$x0 + 1.5}]; set tb [expr {$x1 - 1.5}]
                lassign [expr {$net eq "VDDA" ? {nsd nsc} : {psd psc}}] td tc
                rect $td $ta [expr {$yt - 0.36}] $tb [expr {$yt + 0.36}]
                rect $tc [expr {$ta + 0.1}] [expr {$yt - 0.15}] [expr {$tb - 0.1}] [expr {$yt + 0.15}]
                rect m1 $ta [expr {$yt - $h/2}] $tb [expr {$yt + $h/2}]
            }
        }
    }
}
# Metal2 verticals of different nets 0.21 apart at least
set n [llength $m2v]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $m2v $i] na xa1 ya1 xa2 ya2
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $m2v $j] nb xb1 yb1 xb2 yb2
        if {$na ne $nb && $xa1 < $xb2 + 0.21 && $xb1 < $xa2 + 0.21 && $ya1 < $yb2 + 0.21 && $yb1 < $ya2 + 0.21} {
            lappend errs [format "Metal2 of %s and %s clash at x %.2f, y %.2f" $na $nb $xa1 $ya1]
        }
    }
}
if {[llength $errs]} {
    puts "biquad_core.tcl: [llength $errs] problems:\n[join [lrange $errs 0 30] \n]"
    exit 1
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "biquad_core: %.1f x %.1f um, %.0f um^2" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] [expr {($bx2 - $bx1) * ($by2 - $by1)}]]
gds write [file join $out biquad_core.gds]
quit -noprompt
