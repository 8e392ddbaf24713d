* odeph_peak ATT leak: PA held high after the reset, ATT droop toward VMID
.param vdd=3.3 amp=1.2 hi=0
.param tsettle=3m
.param catt=3.78p
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14

* storage and bias
vstore vst 0 {vdd}
xref vst 0 vbp vbn por odeph_ref

* PA steps to amp after the reset and stays, PB held by its clamp
vpa pasrc 0 pwl(0 0 {tsettle+0.1m} 0 {tsettle+0.2m} {amp})
rpa pasrc pa 1
rpb pb 0 1
vrst rstsrc 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle+10n} 0)
rrst rstsrc rst 1k
vrange rangesrc 0 {hi*vdd}
rrange rangesrc range 1k

x1 pa pb range rst vbp vbn vd vd pk vst 0 odeph_peak
cpk pk 0 20f

.tran 20u {tsettle+45m} 0 200u
.save v(x1.att) v(x1.vmid) v(pa)

* ATT's lift over VMID, and the charge it loses in 40 ms (catt is CA + CB + CG)
.meas tran vatt1 find v(x1.att) at={tsettle+5m}
.meas tran vatt2 find v(x1.att) at={tsettle+45m}
.meas tran vmid find v(x1.vmid) at={tsettle+45m}
.meas tran lift_mv param='(vatt1 - vmid)*1000'
.meas tran leak_pa param='abs(catt*(vatt1 - vatt2)/40m)*1e12'
.end
