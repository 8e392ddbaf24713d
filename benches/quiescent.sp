* ODEPH quiescent: whole harvester, no vibration, storage current after settling
.param vdd=3.0 hi=1
.param cpz=20n
* trtol=1, because with 2 the high-range run at tt crossed the reference's POR release inside a
* 20 us step and stopped on a NaN iterate at 1.04 ms
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol=1 klu
.include spice/odeph.spice
.include benches/parts.spice
Vrange rangesel 0 {hi}

* piezo at rest
Cpz pa pb {cpz}

* storage
Vst vst 0 pwl(0 0 0.5u {vdd})

.save v(vst) i(vst)
.tran 20u 30m uic
.meas tran ist avg i(vst) from=20m to=30m
.meas tran iq_na param='-ist*1e9'
.end
