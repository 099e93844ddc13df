orcgain switch: on-resistance of the three switch leaves
*============================================================================
* switch.sp  on-resistance of the three switch leaves
*============================================================================
* Typed out by benches/gen/switch.py.

*----------------------------------------------------------------------------
* Supply and switch drive
*----------------------------------------------------------------------------
vdd      vdd   0  {vdd}
vvcmo    vcmo  0  0.8
* off 100 ns from a discharged bootstrap, on 2.3 us, off 250 ns, on 250 ns
von      ons   0  pwl(0 0 100n 0 101n {vdd} 2400n {vdd} 2401n 0 2650n 0 2651n {vdd})
vonb     onbs  0  pwl(0 {vdd} 100n {vdd} 101n 0 2400n 0 2401n {vdd} 2650n {vdd} 2651n 0)
ron      ons   on   100
ronb     onbs  onb  100

*----------------------------------------------------------------------------
* One switch per level, 10 mV across it
*----------------------------------------------------------------------------
* orcgain_swboot
va_boot030   a_boot030   0          0.30
vb_boot030   b_boot030   a_boot030   10m
xboot030     vdd 0 a_boot030   b_boot030   on onb orcgain_swboot
va_boot040   a_boot040   0          0.40
vb_boot040   b_boot040   a_boot040   10m
xboot040     vdd 0 a_boot040   b_boot040   on onb orcgain_swboot
va_boot050   a_boot050   0          0.50
vb_boot050   b_boot050   a_boot050   10m
xboot050     vdd 0 a_boot050   b_boot050   on onb orcgain_swboot
va_boot060   a_boot060   0          0.60
vb_boot060   b_boot060   a_boot060   10m
xboot060     vdd 0 a_boot060   b_boot060   on onb orcgain_swboot
va_boot070   a_boot070   0          0.70
vb_boot070   b_boot070   a_boot070   10m
xboot070     vdd 0 a_boot070   b_boot070   on onb orcgain_swboot
va_boot080   a_boot080   0          0.80
vb_boot080   b_boot080   a_boot080   10m
xboot080     vdd 0 a_boot080   b_boot080   on onb orcgain_swboot
va_boot090   a_boot090   0          0.90
vb_boot090   b_boot090   a_boot090   10m
xboot090     vdd 0 a_boot090   b_boot090   on onb orcgain_swboot
va_boot100   a_boot100   0          1.00
vb_boot100   b_boot100   a_boot100   10m
xboot100     vdd 0 a_boot100   b_boot100   on onb orcgain_swboot
va_boot110   a_boot110   0          1.10
vb_boot110   b_boot110   a_boot110   10m
xboot110     vdd 0 a_boot110   b_boot110   on onb orcgain_swboot
va_boot120   a_boot120   0          1.20
vb_boot120   b_boot120   a_boot120   10m
xboot120     vdd 0 a_boot120   b_boot120   on onb orcgain_swboot
va_boot130   a_boot130   0          1.30
vb_boot130   b_boot130   a_boot130   10m
xboot130     vdd 0 a_boot130   b_boot130   on onb orcgain_swboot
va_boot140   a_boot140   0          1.40
vb_boot140   b_boot140   a_boot140   10m
xboot140     vdd 0 a_boot140   b_boot140   on onb orcgain_swboot
va_boot150   a_boot150   0          1.50
vb_boot150   b_boot150   a_boot150   10m
xboot150     vdd 0 a_boot150   b_boot150   on onb orcgain_swboot

* orcgain_swreset
va_reset076  a_reset076  0          0.76
vb_reset076  b_reset076  a_reset076  10m
xreset076    vdd 0 a_reset076  b_reset076  on onb vcmo orcgain_swreset
va_reset078  a_reset078  0          0.78
vb_reset078  b_reset078  a_reset078  10m
xreset078    vdd 0 a_reset078  b_reset078  on onb vcmo orcgain_swreset
va_reset080  a_reset080  0          0.80
vb_reset080  b_reset080  a_reset080  10m
xreset080    vdd 0 a_reset080  b_reset080  on onb vcmo orcgain_swreset
va_reset082  a_reset082  0          0.82
vb_reset082  b_reset082  a_reset082  10m
xreset082    vdd 0 a_reset082  b_reset082  on onb vcmo orcgain_swreset
va_reset084  a_reset084  0          0.84
vb_reset084  b_reset084  a_reset084  10m
xreset084    vdd 0 a_reset084  b_reset084  on onb vcmo orcgain_swreset

* orcgain_swtg
va_tg040     a_tg040     0          0.40
vb_tg040     b_tg040     a_tg040     10m
xtg040       vdd 0 a_tg040     b_tg040     on onb orcgain_swtg
va_tg050     a_tg050     0          0.50
vb_tg050     b_tg050     a_tg050     10m
xtg050       vdd 0 a_tg050     b_tg050     on onb orcgain_swtg
va_tg060     a_tg060     0          0.60
vb_tg060     b_tg060     a_tg060     10m
xtg060       vdd 0 a_tg060     b_tg060     on onb orcgain_swtg
va_tg070     a_tg070     0          0.70
vb_tg070     b_tg070     a_tg070     10m
xtg070       vdd 0 a_tg070     b_tg070     on onb orcgain_swtg
va_tg080     a_tg080     0          0.80
vb_tg080     b_tg080     a_tg080     10m
xtg080       vdd 0 a_tg080     b_tg080     on onb orcgain_swtg

*----------------------------------------------------------------------------
* Switches held open, terminals at the ends of their ranges
*----------------------------------------------------------------------------
* Bodies on the rails keep every junction reverse biased, so only leakage flows.
va_offboot150080  a_offboot150080  0 1.50
vb_offboot150080  b_offboot150080  0 0.80
xoffboot150080    vdd 0 a_offboot150080  b_offboot150080  0 vdd orcgain_swboot
va_offboot030080  a_offboot030080  0 0.30
vb_offboot030080  b_offboot030080  0 0.80
xoffboot030080    vdd 0 a_offboot030080  b_offboot030080  0 vdd orcgain_swboot
va_offreset080120 a_offreset080120 0 0.80
vb_offreset080120 b_offreset080120 0 1.20
xoffreset080120   vdd 0 a_offreset080120 b_offreset080120 0 vdd vcmo orcgain_swreset
va_offreset080040 a_offreset080040 0 0.80
vb_offreset080040 b_offreset080040 0 0.40
xoffreset080040   vdd 0 a_offreset080040 b_offreset080040 0 vdd vcmo orcgain_swreset
va_offtg080150    a_offtg080150    0 0.80
vb_offtg080150    b_offtg080150    0 1.50
xofftg080150      vdd 0 a_offtg080150    b_offtg080150    0 vdd orcgain_swtg
va_offtg080030    a_offtg080030    0 0.80
vb_offtg080030    b_offtg080030    0 0.30
xofftg080030      vdd 0 a_offtg080030    b_offtg080030    0 vdd orcgain_swtg

.ic v(xboot030.boost)=0 v(xboot040.boost)=0 v(xboot050.boost)=0 v(xboot060.boost)=0 v(xboot070.boost)=0
.ic v(xboot080.boost)=0 v(xboot090.boost)=0 v(xboot100.boost)=0 v(xboot110.boost)=0 v(xboot120.boost)=0 v(xboot130.boost)=0 v(xboot140.boost)=0 v(xboot150.boost)=0

* Trapezoidal integration rings from step to step in the 10 mV branch currents
* and reads them up to 40% off, so Gear is used.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save i(vb_boot030) i(vb_boot040) i(vb_boot050) i(vb_boot060) i(vb_boot070) i(vb_boot080) i(vb_boot090) i(vb_boot100) i(vb_boot110) i(vb_boot120) i(vb_boot130) i(vb_boot140) i(vb_boot150) i(vb_reset076) i(vb_reset078) i(vb_reset080) i(vb_reset082) i(vb_reset084) i(vb_tg040) i(vb_tg050) i(vb_tg060) i(vb_tg070) i(vb_tg080) i(vb_offboot150080) i(vb_offboot030080) i(vb_offreset080120) i(vb_offreset080040) i(vb_offtg080150) i(vb_offtg080030)
tran 0.5n 2900n
wrdata switch.txt i(vb_boot030) i(vb_boot040) i(vb_boot050) i(vb_boot060) i(vb_boot070) i(vb_boot080) i(vb_boot090) i(vb_boot100) i(vb_boot110) i(vb_boot120) i(vb_boot130) i(vb_boot140) i(vb_boot150) i(vb_reset076) i(vb_reset078) i(vb_reset080) i(vb_reset082) i(vb_reset084) i(vb_tg040) i(vb_tg050) i(vb_tg060) i(vb_tg070) i(vb_tg080) i(vb_offboot150080) i(vb_offboot030080) i(vb_offreset080120) i(vb_offreset080040) i(vb_offtg080150) i(vb_offtg080030)
.endc

.end
