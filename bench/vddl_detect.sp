* vddl_detect: VDDL ramps, steps and slow ramps with VDDA up, then VDDA off and back
.option abstol=1e-15 gmin=1e-15
.param vref_r={min(1.14, vdd_logic-1m)}
.csparam vdda_p={vdd}
.csparam vddl_p={vdd_logic}
.csparam ha={vdd/2}
.csparam hl={vdd_logic/2}
.csparam vref_r={vref_r}
* VDDA off at 21.2 ms for 0.2 ms, back in 100 us
VA VDDA 0 pwl(0 {vdd} 21.2m {vdd} 21.21m 0 21.4m 0 21.5m {vdd})
* VDDL: 100 us ramp, hold, step to 1.14 V, off, slow ramps up and down (10 ms), back
VL VDDL 0 pwl(0 0 10u 0 110u {vdd_logic} 400u {vdd_logic} 401u 1.14 500u 1.14 501u 0
+ 700u 0 10.7m {vdd_logic} 20.7m 0 21m 0 21.01m {vdd_logic})
XDET VDDL EN ENB POR_N VDDA 0 vddl_detect
* EN inputs of seven shifters and the logic
CL1 EN 0 20f
CL2 ENB 0 5f
CL3 POR_N 0 20f
.control
set num_threads=1
tran 100n 21.7m
* EN's rise after VDDL reaches 1.14 V (0 when EN is up first), EN's fall after VDDL falls through 0.5 V
meas tran t_vr when v(VDDL)=$&vref_r rise=1
meas tran t_er when v(EN)=$&ha rise=1
meas tran t_vf when v(VDDL)=0.5 fall=1
meas tran t_ef when v(EN)=$&ha fall=1
let en_rise_us = (t_er - t_vr)*1e6
if en_rise_us < 0
  let en_rise_us = 0
end
let en_fall_us = (t_ef - t_vf)*1e6
echo "en_rise_us = $&en_rise_us"
echo "en_fall_us = $&en_fall_us"
* trip points on the slow ramps
meas tran t_tr when v(EN)=$&ha rise=2
meas tran t_tf when v(EN)=$&ha fall=2
meas tran v_tr find v(VDDL) at=t_tr
meas tran v_tf find v(VDDL) at=t_tf
let trip_rise_v = v_tr
let trip_fall_v = v_tf
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
* POR_N never rises before EN (ramp, slow ramp, VDDL back)
let ok = 1
meas tran e1 when v(EN)=$&ha rise=1
meas tran e2 when v(EN)=$&ha rise=2
meas tran e3 when v(EN)=$&ha rise=3
meas tran p1 when v(POR_N)=$&hl rise=1
meas tran p2 when v(POR_N)=$&hl rise=2
meas tran p3 when v(POR_N)=$&hl rise=3
if p1 < e1
  let ok = 0
end
if p2 < e2
  let ok = 0
end
if p3 < e3
  let ok = 0
end
let por_after_en = ok
echo "por_after_en = $&por_after_en"
* POR_N low before the first EN rise and while VDDA is off
meas tran por_lo max v(POR_N) from=0 to=t_er
meas tran por_lo_min min v(POR_N) from=0 to=t_er
meas tran por_a0 max v(POR_N) from=21.25m to=21.4m
meas tran por_a0_min min v(POR_N) from=21.25m to=21.4m
let por_low_v = max(abs(por_lo), abs(por_lo_min))
let por_vdda0_v = max(abs(por_a0), abs(por_a0_min))
echo "por_low_v = $&por_low_v"
echo "por_vdda0_v = $&por_vdda0_v"
* VDDA last: the VDDA level at which POR_N is released
meas tran v_pr find v(VDDA) when v(POR_N)=$&hl rise=4
let por_vdda_rise_v = v_pr
echo "por_vdda_rise_v = $&por_vdda_rise_v"
* static levels: a high level as its drop below its rail, a low level as its magnitude
meas tran en_on find v(EN) at=399u
meas tran enb_on find v(ENB) at=399u
meas tran por_on find v(POR_N) at=399u
meas tran en_off find v(EN) at=699u
meas tran enb_off find v(ENB) at=699u
meas tran por_off find v(POR_N) at=699u
let en_on_drop_v = abs(vdda_p - en_on)
let enb_on_v = abs(enb_on)
let por_on_drop_v = abs(vddl_p - por_on)
let en_off_v = abs(en_off)
let enb_off_drop_v = abs(vdda_p - enb_off)
let por_off_v = abs(por_off)
echo "en_on_drop_v = $&en_on_drop_v"
echo "enb_on_v = $&enb_on_v"
echo "por_on_drop_v = $&por_on_drop_v"
echo "en_off_v = $&en_off_v"
echo "enb_off_drop_v = $&enb_off_drop_v"
echo "por_off_v = $&por_off_v"
* static currents, last 50 us of each hold
meas tran a_on avg i(VA) from=350u to=400u
meas tran a_lo avg i(VA) from=450u to=500u
meas tran a_off avg i(VA) from=650u to=700u
meas tran l_on avg i(VL) from=350u to=400u
meas tran l_lo avg i(VL) from=450u to=500u
let i_vdda_on_pa = abs(a_on)*1e12
let i_vdda_on_lo_pa = abs(a_lo)*1e12
let i_vdda_off_pa = abs(a_off)*1e12
let il = vector(2)
let il[0] = abs(l_on)
let il[1] = abs(l_lo)
let i_vddl_pa = maximum(il)*1e12
echo "i_vdda_on_pa = $&i_vdda_on_pa"
echo "i_vdda_on_lo_pa = $&i_vdda_on_lo_pa"
echo "i_vdda_off_pa = $&i_vdda_off_pa"
echo "i_vddl_pa = $&i_vddl_pa"
.endc
.end
