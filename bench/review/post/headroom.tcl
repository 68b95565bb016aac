source [file join [file dirname [file normalize [info script]]] .. .. .. scripts oprow.tcl]
lassign $argv dir temp
set devs {c1_mcn c2_mcn i1_msk i2_msk m_mn1 m_mn2 c1_msh c2_msh ex_ma1 ex_mb1 ex_mb2
          bi_mo1p bi_mo1a bi_mo1b bi_mo2 bi_mo3 bi_mba bi_mbb bi_mka bi_mkb bi_mnpt
          bi_mnpb bi_mpnb}
set bound 0.1
if {[catch {
    set vds [oprow::load [file join $dir headroom_vds.dat] $devs]
    set vdss [oprow::load [file join $dir headroom_vdss.dat] $devs]
    set nodes [oprow::load [file join $dir headroom_nodes.dat] {vk1 vk2 vsup vh vhc}]
    set vt4 [expr {4.0 * 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set least ""
    set nlow 0
    set nvdss 0
    foreach d $devs {
        set v [dict get $vds $d]
        if {$least eq "" || $v < $least} { set least $v; set ld $d }
        if {$v < $bound} { incr nlow; puts stderr "headroom.tcl: $d below $bound V ($v V)" }
        if {$v < [dict get $vdss $d]} {
            incr nvdss
            puts stderr "headroom.tcl: $d below its vdss ([dict get $vdss $d] V): $v V"
        }
    }
} msg]} {
    puts stderr "headroom.tcl: error: $msg"
    exit 1
}
foreach d $devs { puts [format "vds_%s_v = %.4f" $d [dict get $vds $d]] }
puts [format "vds_min_v = %.4f" $least]
puts stderr "headroom.tcl: the least |VDS| is at $ld"
puts [format "four_vt_v = %.4f" $vt4]
puts "n_below_0p1v = $nlow"
puts "n_below_vdss = $nvdss"
puts [format "vk1_v = %.4f" [dict get $nodes vk1]]
puts [format "vk2_v = %.4f" [dict get $nodes vk2]]
puts [format "vh_v = %.4f" [dict get $nodes vh]]
puts [format "vhc_v = %.4f" [dict get $nodes vhc]]
