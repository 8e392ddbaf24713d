* ODEPH startup: storage ramp from 0 to vdd in 1 ms with the vibration running
.param vdd=2.5 amp=0.7 hi=1
.param twopi=6.283185307179586 freq={10 + 90*hi} cpz=20n
.param ipk={amp*twopi*freq*cpz/2}
* two cycles from the end of the ramp, the row's bound, and the transfer that ends it
.param tstop={1m + 2.05/freq}
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol=2 klu
.include spice/odeph.spice
.include benches/parts.spice
Vrange rangesel 0 {hi}

* piezo, running from the start
Cpz pa pb {cpz}
Ipz pb pz sin(0 {ipk} {freq} 0 0 0)
Vsrc pz pa 0

* storage ramp
Vst vst 0 pwl(0 0 1m {vdd})

.save v(pa) v(pb) i(vsrc) v(vst) i(vst) v(xdut.zen)
.tran {1m/freq} {tstop} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pa) v(pb) i(vsrc) v(vst) i(vst) v(xdut.zen)
quit
.endc
.end
