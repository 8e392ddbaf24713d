* odeph_peak delay follower loop gain, broken at VDN

.param vdd=3.0
.param hi=1
* gmin at the default 1e-12 S swamps nanoamp nodes and the operating point falls into the off state.
* rshunt puts 10 fS from every node to ground, so that Newton converges at ss, where the idle
* VMID boost stack and the pseudo-resistor's inner nodes carry only femtoamperes. The block
* bench at ss gave 88.21 deg with it and 88.23 deg from a transient operating point without.
.options method=gear reltol=1e-4 gmin=1e-15 itl1=2000 rshunt=1e14

* storage and bias
vstore vst 0 {vdd}
xref vst 0 vbp vbn por odeph_ref

* piezo at rest; RST at 0.6 of the supply leaves the reset switch a few gigaohm on, which gives ATT a
* DC level, while the long-reset detector stays off
rpa pa 0 1
rpb pb 0 1
vrst rstsrc 0 {0.6*vdd}
rrst rstsrc rst 1k
vrange rangesrc 0 {hi*vdd}
rrange rangesrc range 1k

* injection closes the loop at DC, 20 mV below VD so the comparator rests disarmed and off its metastable point
x1 pa pb range rst vbp vbn vdn vd pk vst 0 odeph_peak
vinj vdn vd dc -20m ac 1
cpk pk 0 20f

.control
op
let bias_ok = v(vbn) gt 0.3
let track_ok = abs(v(vd) - v(x1.att)) lt 0.05
* ATT's DC level rests on femtoampere paths and lands anywhere within abstol, so only its headroom is checked
let cm_ok = (v(x1.att) gt 0.7) * (v(x1.att) lt (v(vst) - 0.8))
let running = bias_ok * track_ok * cm_ok
if running
  ac dec 20 0.01 1meg
  let loop = -v(vd)/v(vdn)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac ugf_hz when mag=0 fall=1
  meas ac phase_ugf find phase when mag=0 fall=1
  let pm_deg = 180 + phase_ugf - 360*floor((phase_ugf + 180)/360)
  let tau_ms = 1e3/(2*pi*ugf_hz)
  print pm_deg ugf_hz tau_ms
else
  echo operating point is not the running state, no figures
end
.endc

.end
