* vddl_detect_tb -- one corner per run
*
* corner.inc (written by mk/blocks.mk into the run folder) holds the
* model .lib line, .temp and .param vdda / vddl for the corner.
*
* VDDL sequence (us unless marked):
*   10-110     ramp 0 -> vddl (100 us)            en_rise_us, POR_N order
*   110-400    hold at vddl                       i_vdda_on_pa, i_vddl_pa
*   400-401    step to 1.14 V, hold to 500        i_vdda_on_lo_pa (VDDL at its
*              lowest while VDDA is at the corner's value)
*   500-501    fall to 0 V                        en_fall_us
*   501-700    hold at 0 V                        i_vdda_off_pa
*   0.7-10.7 ms slow ramp 0 -> vddl               trip_rise_v
*   10.7-20.7 ms slow ramp vddl -> 0              trip_fall_v
*   21.0 ms    VDDL back to vddl (10 us), then VDDA falls to 0 V
*              (21.2 ms, 10 us), held off to 21.4 ms, back in 100 us:
*              POR_N must stay low with VDDA off; the VDDA level at
*              which it is released is reported.
* Prints: name = number.

.include corner.inc
.include vddl_detect.sp

.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15
.param vref_r={min(1.14, vddl-1m)}
.csparam vdda_p={vdda}
.csparam vddl_p={vddl}
.csparam ha={vdda/2}
.csparam hl={vddl/2}
.csparam vref_r={vref_r}

VA  VDDA 0 pwl(0 {vdda} 21.2m {vdda} 21.21m 0 21.4m 0 21.5m {vdda})
VL  VDDL 0 pwl(0 0 10u 0 110u {vddl} 400u {vddl} 401u 1.14 500u 1.14 501u 0
+              700u 0 10.7m {vddl} 20.7m 0 21m 0 21.01m {vddl})

XDET VDDL EN ENB POR_N VDDA 0 vddl_detect
* load: the EN inputs of seven level shifters and the wake-up logic
CL1 EN    0 20f
CL2 ENB   0 5f
CL3 POR_N 0 20f

.control
set num_threads=1
tran 100n 21.7m

* waveforms for the datasheet plot (run folder only)
set wr_singlescale
set wr_vecnames
wrdata vddl_detect_wave.txt v(VDDL) v(EN) v(ENB) v(POR_N) v(VDDA)

echo "vdda_v = $&vdda_p"
echo "vddl_v = $&vddl_p"

* response: EN rise against VDDL reaching 1.14 V (or its top, if lower),
* EN fall against VDDL falling through 0.5 V
meas tran t_vr when v(VDDL)=$&vref_r rise=1
meas tran t_er when v(EN)=$&ha rise=1
meas tran t_vf when v(VDDL)=0.5 fall=1
meas tran t_ef when v(EN)=$&ha fall=1
let en_rise_us = (t_er - t_vr)*1e6
let en_fall_us = (t_ef - t_vf)*1e6
echo "en_rise_us = $&en_rise_us"
echo "en_fall_us = $&en_fall_us"

* trip points on the slow ramp (EN rise 2, EN fall 2)
meas tran t_tr when v(EN)=$&ha rise=2
meas tran t_tf when v(EN)=$&ha fall=2
meas tran trip_rise_v find v(VDDL) at=t_tr
meas tran trip_fall_v find v(VDDL) at=t_tf
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"

* POR_N never rises before EN, on the three rising edges with VDDA up
* (ramp, slow ramp, VDDL return)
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
* POR_N held low: before the first EN rise, and while VDDA is off
meas tran por_low_v max v(POR_N) from=0 to=t_er
meas tran por_vdda0_v max v(POR_N) from=21.25m to=21.4m
echo "por_low_v = $&por_low_v"
echo "por_vdda0_v = $&por_vdda0_v"
* VDDA last: the VDDA level at which POR_N is released (EN follows VDDA
* up in that order, so an EN threshold at half the final VDDA says little)
meas tran por_vdda_rise_v find v(VDDA) when v(POR_N)=$&hl rise=4
echo "por_vdda_rise_v = $&por_vdda_rise_v"

* static levels
meas tran en_on_v   find v(EN)    at=399u
meas tran enb_on_v  find v(ENB)   at=399u
meas tran por_on_v  find v(POR_N) at=399u
meas tran en_off_v  find v(EN)    at=699u
meas tran enb_off_v find v(ENB)   at=699u
meas tran por_off_v find v(POR_N) at=699u
echo "en_on_v = $&en_on_v"
echo "enb_on_v = $&enb_on_v"
echo "por_on_v = $&por_on_v"
echo "en_off_v = $&en_off_v"
echo "enb_off_v = $&enb_off_v"
echo "por_off_v = $&por_off_v"

* static currents, last 50 us of each hold
meas tran a_on  avg i(VA) from=350u to=400u
meas tran a_lo  avg i(VA) from=450u to=500u
meas tran a_off avg i(VA) from=650u to=700u
meas tran l_on  avg i(VL) from=350u to=400u
meas tran l_lo  avg i(VL) from=450u to=500u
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
