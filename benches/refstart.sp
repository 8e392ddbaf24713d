* odeph_ref start-up and power-on reset

.param vdd=3.0
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14

* 1 ms ramp through the storage source resistance
* the measures below assume the 1 ms ramp and the 42 ms run
vstore store 0 pwl(0 0 1m {vdd})
rstore store vst 10
vref vst vstref 0
x1 vstref 0 vbp vbn por odeph_ref

* bias loads, 20 unit gates on each line
xloadp nload vbp vst vst sg13_hv_pmos w=1u l=10u m=19
xloadn nload vbn 0 0 sg13_hv_nmos w=1u l=10u m=20

* unit mirror output into a diode load
xunit iout vbp vst vst sg13_hv_pmos w=1u l=10u
vsense iout isink 0
xsink isink isink 0 0 sg13_hv_nmos w=1u l=10u

* sensed current in nA through a 10 us filter, so that nanosecond displacement spikes at the POR edge do not count
bfilter 0 ifilt i='i(vsense)*1e9'
rfilter ifilt 0 1
cfilter ifilt 0 10u

* next-stage load on POR
xporp porb por vst vst sg13_hv_pmos w=1u l=0.45u
xporn porb por 0 0 sg13_hv_nmos w=1u l=0.45u

* slow ramp copy for the trip voltage, about 35 mV/ms above 1.6 V
vslow slow 0 pwl(0 0 1m 1.6 41m {vdd})
rslow slow vsts 10
x2 vsts 0 vbps vbns pors odeph_ref
xloadps nloads vbps vsts vsts sg13_hv_pmos w=1u l=10u m=20
xloadns nloads vbns 0 0 sg13_hv_nmos w=1u l=10u m=20
xporps porbs pors vsts vsts sg13_hv_pmos w=1u l=0.45u
xporns porbs pors 0 0 sg13_hv_nmos w=1u l=0.45u

.tran 10u 42m
.save v(vst) v(por) i(vsense) v(ifilt) v(vsts) v(pors) i(vref)

.control
run
meas tran iref avg i(vsense) from=40m to=41m
meas tran iq avg i(vref) from=40m to=41m
meas tran tpor when v(por)=1.2 fall=last
meas tran por_trip_v find v(vsts) when v(pors)=1.2 fall=last
let iref_na = iref*1e9
let iq_ref_na = iq*1e9
let por_release_ms = (tpor - 1e-3)*1e3
let outside = abs(v(ifilt) - iref*1e9) gt (0.1*iref*1e9)
let tlast = vecmax(outside * time)
if tlast lt 1e-3
  let tlast = 1e-3
end
let startup_ms = (tlast - 1e-3)*1e3
print iref_na iq_ref_na startup_ms por_release_ms por_trip_v
quit
.endc

.end
