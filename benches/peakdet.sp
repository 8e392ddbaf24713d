* odeph_peak peak capture on a piezo half cycle

.param vdd=3.0
.param amp=0.35
.param hi=1
.param fvib='hi > 0.5 ? 100 : 10'
.param cpz=20n
.param phase0=0.61
.param tsettle=3m
.param ipk='amp*2*3.14159265*fvib*cpz/(1+cos(phase0))'
.param tpeak='tsettle + (3.14159265-phase0)/(2*3.14159265*fvib)'
.param tstop='tpeak + 0.25/fvib'
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-16 trtol=2

* storage and bias, VBP and VBN from the reference so the delay tracks R and C
vstore vst 0 {vdd}
xref vst 0 vbp vbn por odeph_ref

* piezo, PB held by the clamp
* the source starts 0.61 rad past its zero crossing and is sized so the half cycle still peaks at amp
cpiezo pa pb {cpz}
rclamp pb 0 1
rbleed pa 0 100g
bpiezo pb pa i='time > tsettle ? ipk*sin(2*3.14159265*fvib*(time-tsettle) + phase0) : 0'

* controls through a source impedance
vrst rstsrc 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle+10n} 0)
rrst rstsrc rst 1k
vrange rangesrc 0 {hi*vdd}
rrange rangesrc range 1k

x1 pa pb range rst vbp vbn vd vd pk vst 0 odeph_peak
cpk pk 0 20f

.tran 2u {tstop} 0 {0.5m/fvib}
.save v(pa) v(pk) v(vd) v(x1.att)

* measures start just after the reset at tsettle; arm_mv and dv_max_mv give the arming margin
.meas tran tarm when v(pk)=1.2 rise=1 from=3.01m
.meas tran tfall when v(pk)=1.2 fall=1 from=3.01m
.meas tran vcap find v(pa) when v(pk)=1.2 fall=1 from=3.01m
.meas tran vatt find v(x1.att) when v(pk)=1.2 fall=1 from=3.01m
.meas tran vdel find v(vd) when v(pk)=1.2 fall=1 from=3.01m
.meas tran vatt_arm find v(x1.att) when v(pk)=1.2 rise=1 from=3.01m
.meas tran vdel_arm find v(vd) when v(pk)=1.2 rise=1 from=3.01m
.meas tran dv_max max par('v(x1.att) - v(vd)') from=3.01m to={tpeak}
.meas tran capture_pct param='100*vcap/amp'
.meas tran arm_mv param='(vatt_arm-vdel_arm)*1e3'
.meas tran dv_max_mv param='dv_max*1e3'
.meas tran dpk_mv param='(vatt-vdel)*1e3'
.end
