* level_shifter_tb -- one corner per run
*
* corner.inc (written by mk/blocks.mk into the run folder) holds the
* model .lib line, .temp and .param vdda / vddl for the corner, e.g.
*   .lib cornerMOShv.lib mos_tt
*   .temp 27
*   .param vdda=1.5 vddl=1.2
*
* Sequence (us): 0 IN=0 EN=1 | 20 IN rises | 40 IN falls | 60 IN rises |
* 70 EN falls | 90 IN falls, VDDL falls to 0 V in 1 us | 120 VDDL back |
* 125 IN rises | 130 EN rises (the wake-up order: OUT must follow IN once
* EN is high) | 150 end.
* Static currents are averaged over the last 5 us of each hold, after
* every node has settled; the largest of the five holds is reported.
* Prints: name = number.

.include corner.inc
.include level_shifter.sp

.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15
.csparam vdda_p={vdda}
.csparam vddl_p={vddl}
.csparam ha={vdda/2}
.csparam hl={vddl/2}

VA  VDDA 0 {vdda}
VL  VDDL 0 pwl(0 {vddl} 90u {vddl} 91u 0 120u 0 121u {vddl})
VE  EN   0 pwl(0 {vdda} 70u {vdda} 70.01u 0 130u 0 130.01u {vdda})
VI  IN   0 pwl(0 0 20u 0 20.01u {vddl} 40u {vddl} 40.01u 0
+             60u 0 60.01u {vddl} 90u {vddl} 90.01u 0 125u 0 125.01u {vddl})

XLS IN EN OUT OUTB VDDA VDDL 0 level_shifter
* load: gate load of the switches it drives
CL1 OUT  0 50f
CL2 OUTB 0 50f

.control
set num_threads=1
tran 2n 150u

* waveforms for the datasheet plot (run folder only)
set wr_singlescale
set wr_vecnames
wrdata level_shifter_wave.txt v(IN) v(EN) v(OUT) v(OUTB) v(VDDL)

echo "vdda_v = $&vdda_p"
echo "vddl_v = $&vddl_p"

meas tran dr trig v(IN) val=$&hl rise=1 targ v(OUT) val=$&ha rise=1
meas tran df trig v(IN) val=$&hl fall=1 targ v(OUT) val=$&ha fall=1
let delay_rise_us = dr*1e6
let delay_fall_us = df*1e6
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"

meas tran oh  find v(OUT)  at=39u
meas tran obl find v(OUTB) at=39u
meas tran ol  find v(OUT)  at=59u
meas tran obh find v(OUTB) at=59u
echo "out_high_v = $&oh"
echo "out_low_v = $&ol"
echo "outb_high_v = $&obh"
echo "outb_low_v = $&obl"

meas tran enl  find v(OUT)  at=89u
meas tran enlb find v(OUTB) at=89u
meas tran v0   find v(OUT)  at=119u
meas tran v0b  find v(OUTB) at=119u
echo "en_low_out_v = $&enl"
echo "en_low_outb_v = $&enlb"
echo "vddl0_out_v = $&v0"
echo "vddl0_outb_v = $&v0b"
meas tran enr  find v(OUT)  at=149u
meas tran enrb find v(OUTB) at=149u
echo "en_rise_out_v = $&enr"
echo "en_rise_outb_v = $&enrb"

* static holds: IN=0, IN=1, IN=0, EN=0 with IN=1, VDDL=0
meas tran a1 avg i(VA) from=15u to=20u
meas tran a2 avg i(VA) from=35u to=40u
meas tran a3 avg i(VA) from=55u to=60u
meas tran a4 avg i(VA) from=85u to=90u
meas tran a5 avg i(VA) from=115u to=120u
meas tran l1 avg i(VL) from=15u to=20u
meas tran l2 avg i(VL) from=35u to=40u
meas tran l3 avg i(VL) from=55u to=60u
meas tran l4 avg i(VL) from=85u to=90u
let ia = vector(5)
let ia[0] = abs(a1)
let ia[1] = abs(a2)
let ia[2] = abs(a3)
let ia[3] = abs(a4)
let ia[4] = abs(a5)
let il = vector(4)
let il[0] = abs(l1)
let il[1] = abs(l2)
let il[2] = abs(l3)
let il[3] = abs(l4)
let i_vdda_static_pa = maximum(ia)*1e12
let i_vddl_static_pa = maximum(il)*1e12
echo "i_vdda_static_pa = $&i_vdda_static_pa"
echo "i_vddl_static_pa = $&i_vddl_static_pa"
.endc
.end
