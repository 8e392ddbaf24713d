* odeph_peak comparator trip points and hysteresis, slow ramp of ATT - VD

.param vdd=3.0 hi=1
.param release=1m start=3m slope=1 low=-5m high=9m
.param tturn={start + (high - low)/slope}
.param tstop={tturn + (high - low)/slope}
* trtol at 2, as in the harvester decks, let one mismatch sample stop with "timestep too small" on
* the reference's npn13G2 at its falling trip; 1 passes it
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-16 trtol=1

* storage and bias
vstore vst 0 {vdd}
vload vst vstload 0
xref vst 0 vbp vbn por odeph_ref

* piezo at rest, reset released after power-up
rpa pa 0 1
rpb pb 0 1
vrst rstsrc 0 pwl(0 {vdd} {release} {vdd} {release + 10n} 0)
rrst rstsrc rst 1k
vrange rangesrc 0 {hi*vdd}
rrange rangesrc range 1k

* VD is held at ATT minus a slow triangle through 1k, so ATT - VD is the triangle itself;
* the follower then only feeds its output current into the source
vtri tri 0 pwl(0 {low} {start} {low} {tturn} {high} {tstop} {low})
bvd vdsrc 0 v = v(x1.att) - v(tri)
rvd vdsrc vd 1k

x1 pa pb range rst vbp vbn vd vd pk vst 0 odeph_peak

* sequencer input as load
xn1 pklo pk 0 0 sg13_hv_nmos w=1u l=1u
xn2 pkb pk pklo 0 sg13_hv_nmos w=1u l=1u
xn3 vstload pkb pklo 0 sg13_hv_nmos w=1u l=0.45u
xp1 pkhi pk vstload vstload sg13_hv_pmos w=2u l=1u
xp2 pkb pk pkhi vstload sg13_hv_pmos w=2u l=1u
xp3 0 pkb pkhi vstload sg13_hv_pmos w=2u l=0.45u
xn4 pks pkb 0 0 sg13_hv_nmos w=0.5u l=0.45u
xp4 pks pkb vstload vstload sg13_hv_pmos w=1u l=0.45u
cwire pk 0 5f

.tran 5u {tstop} 0 20u
.save v(pk) v(tri) v(x1.att) v(vd)

* trips as ATT - VD at the sequencer's threshold, once after the ramp starts
.meas tran trip_rise find v(tri) when v(pk)='vdd/2' rise=1 from={start}
.meas tran trip_fall find v(tri) when v(pk)='vdd/2' fall=1 from={tturn}
.meas tran trip_rise_mv param='trip_rise*1e3'
.meas tran trip_fall_mv param='trip_fall*1e3'
.meas tran hyst_mv param='(trip_rise - trip_fall)*1e3'
.end
