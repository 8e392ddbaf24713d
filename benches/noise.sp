* odeph_peak comparator input-referred noise at the arming point, estimate from .noise

.param vdd=3.0 hi=1
.options method=gear reltol=1e-4 gmin=1e-15 itl1=2000 chgtol=1e-16

* storage and bias
vstore vst 0 {vdd}
xref vst 0 vbp vbn por odeph_ref

* piezo at rest; RST at 0.7 of the supply leaves the reset switch on, which gives ATT a DC
* level and its kT/C noise, while the long-reset detector stays off
rpa pa 0 1
rpb pb 0 1
vrst rstsrc 0 {0.7*vdd}
rrst rstsrc rst 1k
vrange rangesrc 0 {hi*vdd}
rrange rangesrc range 1k

* VD is ATT minus the input, so ATT - VD is the input itself and the follower's noise stays
* out. The input sits at the comparator's rising trip (the hyst bench gives it per corner).
.param trip=3m
vin vinp 0 dc {trip} ac 1
bvd vdsrc 0 v = v(x1.att) - v(vinp)
rvd vdsrc vd 1k

x1 pa pb range rst vbp vbn vd vd pk vst 0 odeph_peak
cpk pk 0 35f

* Z is held at half the supply and its current is read, so the decision node's current noise
* is referred to the input by the comparator's transconductance at the arming point
vz x1.z 0 {vdd/2}
hz zout 0 vz 1e9

.control
* a start-up from zero when Newton does not converge; VD needs no settling here
optran 1 1 1 100u 30m 0
op
print i(vz) v(x1.n1)

* transconductance into Z, in A/V as V/V through the 1 V/nA readout
ac lin 1 10 10
let gain = abs(v(zout))
set gainv = "$&gain"
let gm_ns = gain
print gm_ns

* Z integrates this current for tens of microseconds before it trips, so noise is counted
* from 10 Hz, below which it only moves the trip slowly, to 10 kHz. ngspice gives the
* integrated output noise as an rms voltage.
noise v(zout) vin dec 20 10 10k
let noise_uv = 1e6*onoise_total/$gainv
print noise_uv
.endc
.endc
.end
