* ODEPH pause: vibration stops for 20 ms and resumes in either polarity
.param vdd=3.0 amp=0.7 hi=1 resume=1
.param twopi=6.283185307179586 freq={10 + 90*hi} cpz=20n settle=3m
.param ipk={amp*twopi*freq*cpz/2}
.param tpause={settle + 1.5/freq}
.param trestart={tpause + 20m}
.param tstop={trestart + 1.15/freq}
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol=2 klu
.include spice/odeph.spice
.include benches/parts.spice
Vrange rangesel 0 {hi}

* Piezo: one and a half cycles, a pause at a current zero with the terminals left where they
* were, then the source resumes with the sign of resume.
Cpz pa pb {cpz}
Bpz pb pz i=ipk*sin(twopi*freq*(time - settle))*(u(time - settle) - u(time - tpause))
+ + {resume}*ipk*sin(twopi*freq*(time - trestart))*u(time - trestart)
Vsrc pz pa 0

* storage
Vst vst 0 pwl(0 0 0.5u {vdd})

.save v(pa) v(pb) i(vsrc) v(lin) v(lx) v(vst) v(xdut.zen)
.tran {1m/freq} {tstop} uic

* first transfer after the restart
.meas tran t_first when v(xdut.zen)='vdd/2' rise=1 from={trestart}
.meas tran first_ms param='(t_first - trestart)*1000'

.control
run
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(pa) v(pb) i(vsrc) v(lin) v(lx) v(vst)
quit
.endc
.end
