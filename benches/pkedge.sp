* odeph_peak PK edges: supply energy per edge, armed current, edge time, sequencer input as load

.param vdd=3.0 amp=0.35 hi=1
.param twopi=6.283185307179586 freq={10 + 90*hi} cpz=20n settle=6m lag=0.61
.param ipk={amp*twopi*freq*cpz/(1 + cos(lag))}
.param tpeak={settle + (twopi/2 - lag)/(twopi*freq)}
.param tstop={tpeak + 0.12/freq}
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-16 trtol=2

* storage, one source for odeph_peak and one for the sequencer input so each charge shows
vstore vst 0 {vdd}
vpeak vst vstpeak 0
vload vst vstload 0
xref vst 0 vbp vbn por odeph_ref

* piezo as in peakdet, PB held by its clamp
cpiezo pa pb {cpz}
rclamp pb 0 1
rbleed pa 0 100g
bpiezo pb pa i='time > settle ? ipk*sin(twopi*freq*(time - settle) + lag) : 0'

* reset released 5 ms before the source starts, so that its hold has ended and the rest current
* can be taken first
vrst rstsrc 0 pwl(0 {vdd} {settle - 5m} {vdd} {settle - 5m + 10n} 0)
rrst rstsrc rst 1k
vrange rangesrc 0 {hi*vdd}
rrange rangesrc range 1k

x1 pa pb range rst vbp vbn vd vd pk vstpeak 0 odeph_peak

* sequencer input: its Schmitt trigger on PK and the inverter after it, plus 5 fF of wire
xn1 pklo pk 0 0 sg13_hv_nmos w=1u l=1u
xn2 pkb pk pklo 0 sg13_hv_nmos w=1u l=1u
xn3 vstload pkb pklo 0 sg13_hv_nmos w=1u l=0.45u
xp1 pkhi pk vstload vstload sg13_hv_pmos w=2u l=1u
xp2 pkb pk pkhi vstload sg13_hv_pmos w=2u l=1u
xp3 0 pkb pkhi vstload sg13_hv_pmos w=2u l=0.45u
xn4 pks pkb 0 0 sg13_hv_nmos w=0.5u l=0.45u
xp4 pks pkb vstload vstload sg13_hv_pmos w=1u l=0.45u
cwire pk 0 5f

vset pset 0 {settle}
vfreq pfreq 0 {freq}

.tran 2u {tstop} 0 {0.5m/freq}
.save v(pk) v(vst) i(vpeak) i(vload) v(pset) v(pfreq)

.control
run
let begin = v(pset)[0]
let window = 1m/sqrt(v(pfreq)[0])
let vdd = 0
meas tran vdd find v(vst) at=$&begin
let vhalf = vdd/2
let vlo = 0.1*vdd
let vhi = 0.9*vdd
let supply = i(vpeak)
let load = i(vload)

* rest current, before the source starts
let rest_from = begin - 0.5m
meas tran irest avg supply from=$&rest_from to=$&begin

* edge instants at the sequencer's threshold region
meas tran t_up when v(pk)=$&vhalf rise=1 from=$&begin
meas tran t_down when v(pk)=$&vhalf fall=1 from=$&t_up

* edge times, 10 to 90 percent
let up_from = t_up - 1u
let down_from = t_down - 1u
meas tran pk_rise trig v(pk) val=$&vlo rise=1 from=$&up_from targ v(pk) val=$&vhi rise=1 from=$&up_from
meas tran pk_fall trig v(pk) val=$&vhi fall=1 from=$&down_from targ v(pk) val=$&vlo fall=1 from=$&down_from
let pk_rise_ns = pk_rise*1e9
let pk_fall_ns = pk_fall*1e9

* energy beyond the current on either side, over two windows around each edge
let a1 = t_up - 3*window
let a2 = t_up - window
let a3 = t_up + window
let a4 = t_up + 3*window
meas tran up_pre avg supply from=$&a1 to=$&a2
meas tran up_post avg supply from=$&a3 to=$&a4
meas tran up_q integ supply from=$&a2 to=$&a3
meas tran up_load integ load from=$&a2 to=$&a3
let b1 = t_down - 3*window
let b2 = t_down - window
let b3 = t_down + window
let b4 = t_down + 3*window
meas tran down_pre avg supply from=$&b1 to=$&b2
meas tran down_post avg supply from=$&b3 to=$&b4
meas tran down_q integ supply from=$&b2 to=$&b3
meas tran down_load integ load from=$&b2 to=$&b3
let e_rise_pj = 1e12*vdd*(up_q - (up_pre + up_post)*window)
let e_fall_pj = 1e12*vdd*(down_q - (down_pre + down_post)*window)
let e_load_rise_pj = 1e12*vdd*up_load
let e_load_fall_pj = 1e12*vdd*down_load

* armed current over rest, which includes the follower's own charging current
let c1 = t_up + window
let c2 = t_down - window
meas tran iarmed avg supply from=$&c1 to=$&c2
let iq_rest_na = irest*1e9
let armed_na = (iarmed - irest)*1e9

* simulator effort: time points within 1 us of each edge
let near_up = (time gt (t_up - 1u)) and (time lt (t_up + 1u))
let near_down = (time gt (t_down - 1u)) and (time lt (t_down + 1u))
let points_rise = mean(near_up)*length(near_up)
let points_fall = mean(near_down)*length(near_down)

print e_rise_pj e_fall_pj armed_na iq_rest_na pk_rise_ns pk_fall_ns points_rise points_fall e_load_rise_pj e_load_fall_pj
.endc
.end
