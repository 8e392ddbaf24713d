* ODEPH transfer: whole harvester, one half cycle of each polarity
.param vdd=3.0 amp=0.7 hi=1
* 5 ms of rest, so that the quiescent taken just before the source starts comes after the
* peak detector's hold at slow, which ends near 2.8 ms
.param twopi=6.283185307179586 freq={10 + 90*hi} cpz=20n settle=5m
.param ipk={amp*twopi*freq*cpz/2}
.param tstop={settle + 1.15/freq}
* trtol=1 below 0.5 V: with 2, the run at ss and 0.35 V stopped in its first transfer on a NaN
* iterate; the other amplitudes run through with 2, and 1 costs about a quarter more points
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol={amp < 0.5 ? 1 : 2} klu
.include spice/odeph.spice
.include benches/parts.spice
Vrange rangesel 0 {hi}

* piezo
Cpz pa pb {cpz}
Ipz pb pz sin(0 {ipk} {freq} {settle} 0 0)
Vsrc pz pa 0

* storage
Vst vst 0 pwl(0 0 0.5u {vdd})

.save v(pa) v(pb) i(vsrc) v(vst) i(vst) v(xdut.zen) i(lind) v(lx) i(vsub) v(pset)
.tran {1m/freq} {tstop} uic

* settling time as a node, for the measures in the control block
vset pset 0 {settle}

.control
run

* substrate loss and LX overshoot of the output diode
let begin = v(pset)[0]
meas tran qsub integ i(vsub) from=$&begin
let qsub_pc = qsub*1e12
let overshoot = v(lx) - v(vst)
meas tran dlx_max max overshoot from=$&begin
let dlx_max_mv = dlx_max*1000
print qsub_pc dlx_max_mv

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pa) v(pb) i(vsrc) v(vst) i(vst) v(xdut.zen) i(lind)
quit
.endc
.end
