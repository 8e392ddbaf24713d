* ODEPH range change: RANGE switched low and back while a 100 Hz vibration runs
.param vdd=3.0 amp=0.7 hi=1
.param twopi=6.283185307179586 freq=100 cpz=20n settle=3m
.param ipk={amp*twopi*freq*cpz/2}
.param tlow={settle + 1.3/freq}
.param thigh={settle + 2.8/freq}
.param tstop={settle + 4.15/freq}
* trtol=1: with the default, the run stopped on a NaN iterate 7.9 ms after RANGE went low
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol=1 klu
.include spice/odeph.spice
.include benches/parts.spice

* RANGE from its starting value to the other one and back, each in the middle of a half cycle
Vrange rangesel 0 pwl(0 {hi} {tlow} {hi} {tlow + 1u} {1 - hi} {thigh} {1 - hi} {thigh + 1u} {hi})

* piezo
Cpz pa pb {cpz}
Ipz pb pz sin(0 {ipk} {freq} {settle} 0 0)
Vsrc pz pa 0

* storage
Vst vst 0 pwl(0 0 0.5u {vdd})

.save v(pa) v(pb) i(vsrc) v(lin) v(lx) v(vst) v(xdut.zen)
.tran {1m/freq} {tstop} uic
.control
run

* energize pulses over the run
let vhalf = v(vst)[length(v(vst)) - 1]/2
let on = v(xdut.zen) gt vhalf
let points = length(on)
let rises = on[1,points-1] - on[0,points-2]
let transfers = mean(rises gt 0.5)*(points - 1)
print transfers

set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(pa) v(pb) i(vsrc) v(lin) v(lx) v(vst)
quit
.endc
.end
