* ODEPH peak: whole harvester, one half cycle, closure voltage over the true peak
.param vdd=3.0 amp=0.35 hi=1
.param twopi=6.283185307179586 freq={10 + 90*hi} cpz=20n settle=3m

* The source starts 0.61 rad after its zero crossing with the piezo at zero, as in continuous
* running with a late closure, and is sized so that the peak it reaches is still amp.
.param lag=0.61
.param ipk={amp*twopi*freq*cpz/(1 + cos(lag))}
.param tpeak={settle + (twopi/2 - lag)/(twopi*freq)}
.param tstop={tpeak + 0.25/freq}
.param apnp=100p ppnp=400u
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14
.include spice/odeph.spice
.include benches/parts.spice

* piezo
Cpz pa pb {cpz}
Bpz pb pz i=u(time - settle)*ipk*sin(twopi*freq*(time - settle) + lag)
Vsrc pz pa 0

* storage
Vst vst 0 pwl(0 0 0.5u {vdd})

.save v(pa) v(pb) i(vsrc) v(vst) i(vst) v(xdut.zen) v(xdut.pk) v(xdut.vd) v(xdut.xpeak.att)
.tran {1m/freq} {tstop} uic

* comparator overdrive at the detected peak
.meas tran t_pkfall when v(xdut.pk)='vdd/2' fall=1 from={settle}
.meas tran dpk find par('v(xdut.xpeak.att)-v(xdut.vd)') at=t_pkfall
.meas tran dpk_mv param='dpk*1000'

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pa) v(pb) i(vsrc) v(vst) i(vst) v(xdut.zen)
quit
.endc
.end
