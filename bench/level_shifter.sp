* level_shifter: one shifter, VDDL to VDDA, with EN and VDDL switched off and back
.option abstol=1e-15 gmin=1e-15
.csparam vdda_p={vdd}
.csparam ha={vdd/2}
.csparam hl={vdd_logic/2}
VA VDDA 0 {vdd}
VL VDDL 0 pwl(0 {vdd_logic} 90u {vdd_logic} 91u 0 120u 0 121u {vdd_logic})
VE EN 0 pwl(0 {vdd} 70u {vdd} 70.01u 0 130u 0 130.01u {vdd})
VI IN 0 pwl(0 0 20u 0 20.01u {vdd_logic} 40u {vdd_logic} 40.01u 0
+ 60u 0 60.01u {vdd_logic} 90u {vdd_logic} 90.01u 0 125u 0 125.01u {vdd_logic})
XLS IN EN OUT OUTB VDDA VDDL 0 level_shifter
* gate load of the switches it drives
CL1 OUT 0 50f
CL2 OUTB 0 50f
.control
set num_threads=1
tran 2n 150u
* delays, IN to OUT at half swing
meas tran dr trig v(IN) val=$&hl rise=1 targ v(OUT) val=$&ha rise=1
meas tran df trig v(IN) val=$&hl fall=1 targ v(OUT) val=$&ha fall=1
let delay_rise_us = dr*1e6
let delay_fall_us = df*1e6
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
* levels: a high level as its drop below VDDA, a low level as its magnitude
meas tran oh find v(OUT) at=39u
meas tran obl find v(OUTB) at=39u
meas tran ol find v(OUT) at=59u
meas tran obh find v(OUTB) at=59u
meas tran enl find v(OUT) at=89u
meas tran enlb find v(OUTB) at=89u
meas tran v0 find v(OUT) at=119u
meas tran v0b find v(OUTB) at=119u
meas tran enr find v(OUT) at=149u
meas tran enrb find v(OUTB) at=149u
let out_high_drop_v = abs(vdda_p - oh)
let out_low_v = abs(ol)
let outb_high_drop_v = abs(vdda_p - obh)
let outb_low_v = abs(obl)
let en_low_out_v = abs(enl)
let en_low_outb_drop_v = abs(vdda_p - enlb)
let vddl0_out_v = abs(v0)
let vddl0_outb_drop_v = abs(vdda_p - v0b)
let en_rise_out_drop_v = abs(vdda_p - enr)
let en_rise_outb_v = abs(enrb)
echo "out_high_drop_v = $&out_high_drop_v"
echo "out_low_v = $&out_low_v"
echo "outb_high_drop_v = $&outb_high_drop_v"
echo "outb_low_v = $&outb_low_v"
echo "en_low_out_v = $&en_low_out_v"
echo "en_low_outb_drop_v = $&en_low_outb_drop_v"
echo "vddl0_out_v = $&vddl0_out_v"
echo "vddl0_outb_drop_v = $&vddl0_outb_drop_v"
echo "en_rise_out_drop_v = $&en_rise_out_drop_v"
echo "en_rise_outb_v = $&en_rise_outb_v"
* static supply currents, last 5 us of each hold: IN 0, IN 1, IN 0, EN 0, VDDL 0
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
