* ODEPH peak: capture path alone, one half cycle, closure voltage over the true peak
.param vdd=3.0 amp=0.35 hi=1
.param twopi=6.283185307179586 freq={10 + 90*hi} cpz=20n settle=3m
.param edge=10u

* The source starts 0.61 rad after its zero crossing with the piezo at zero, as in continuous
* running with a late closure, and is sized so that the peak it reaches is still amp.
.param lag=0.61
.param ipk={amp*twopi*freq*cpz/(1 + cos(lag))}
.param tzero={settle + (twopi/2 - lag)/(twopi*freq)}
.param tstop={tzero + 0.15/freq}
* trtol=1 tightens the step control. With the default, the step grows to a few microseconds
* while the reference's release node or PK crawls towards its snap, and the step that crosses
* the snap ends in NaN on every node, from which no shorter step recovers.
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol=1

* Closure is set by the reference, the peak detector, the sequencer and SA's driver. The
* energy path is left out: with ZC held low by the current-peak detector's parked output, the
* energize aborts after its blanking, once the closure has been taken.
.subckt capture PA PB LIN LX VST GND RANGE
xref VST GND VBP VBN POR odeph_ref
xpeak PA PB RANGE RST VBP VBN VD VD PK VST GND odeph_peak
xsw PA PB LIN LX SA SB GA GB SN VBP VBN BGA BGB VST GND odeph_switch
xctrl PK ZC LX BGA BGB POR SA SB GA GB SN ZEN RST VST GND odeph_ctrl
rzc ZC GND 1k
.ends capture

* RANGE follows the storage through a tie resistor
Erange rangeset 0 vst 0 {hi}
Rrange rangeset range 10k

xdut pa pb lin lx vst 0 range capture

* piezo, its current brought in over a 10 us edge
Cpz pa pb {cpz}
Bpz pb pz i=ipk*sin(twopi*freq*(time - settle) + lag)*min(1, max(0, (time - settle)/edge))
Vsrc pz pa 0

* storage step
Vst vst 0 pwl(0 0 0.5u {vdd})

* Once the source has passed its zero crossing, the unloaded piezo has peaked, so the run can
* stop at the closure. An earlier closure runs on to tstop, past the source's zero. The measure
* takes the closure where ZEN passes VST/2, so the run stops soon after, at 0.6 VST.
Bdone done 0 v=u(time - tzero)*u(v(xdut.zen) - 0.6*v(vst))

* Step guard for the peak decision. On the low range N1 of the detector's first output stage
* creeps up for milliseconds after the true peak and then snaps, and a step that spans the snap
* ends in NaN. The guard capacitor follows an exponential of N1 once the source crosses zero, so
* its truncation error keeps each step to about 7 mV of N1. It only reads N1.
Bguard guard 0 v=1 + (exp(min(v(xdut.xpeak.n1), 1.5)/0.05) - 1)*0.5*(1 + tanh((time - tzero)/0.1m))
Cguard guard 0 1p ic=1

.save v(pa) v(pb) i(vsrc) v(vst) i(vst) v(xdut.zen) v(xdut.pk) v(xdut.vd) v(xdut.xpeak.att) v(pset) v(done)
* The high range takes steps of up to 50 us where nothing switches, the low range keeps 100 us
.tran {1m/freq} {tstop} 0 {(1 + 4*hi)*1m/freq} uic

* settling time as a node, for the measure in the control block
vset pset 0 {settle}

.control
stop when v(done) > 0.5
run

* comparator overdrive at the detected peak
let begin = v(pset)[0]
let vhalf = v(vst)[length(v(vst)) - 1]/2
let t_pkfall = 0
meas tran t_pkfall when v(xdut.pk)=$&vhalf fall=1 from=$&begin
if t_pkfall > 0
  let overdrive = v(xdut.xpeak.att) - v(xdut.vd)
  meas tran dpk find overdrive when v(xdut.pk)=$&vhalf fall=1 from=$&begin
  let dpk_mv = dpk*1000
  print dpk_mv
end

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pa) v(pb) i(vsrc) v(vst) i(vst) v(xdut.zen)
quit
.endc
.end
