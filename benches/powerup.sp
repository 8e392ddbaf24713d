* ODEPH powerup: whole harvester, storage stepped from 0 to vdd in 0.5 us, no vibration
.param vdd=3.0 hi=1
.param cpz=20n
* ngspice's default tolerances stop this deck during the storage step at tt and ss and within
* 0.15 ms at ff, so it keeps the tolerances of the other whole-harvester decks.
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol=2
.include spice/odeph.spice
.include benches/parts.spice
Vrange rangesel 0 {hi}

* piezo at rest
Cpz pa pb {cpz}

* storage step
Vst vst 0 pwl(0 0 0.5u {vdd})

.save v(vst) v(xdut.por)
.tran 10u 3m uic

.control
run

* a second fall of POR would show as a gap between the first and the last
meas tran tfirst when v(xdut.por)=1.2 fall=1
meas tran tlast when v(xdut.por)=1.2 fall=last
let por_release_ms = tlast*1e3
let por_glitch_us = (tlast - tfirst)*1e6
print por_release_ms por_glitch_us
quit
.endc

.end
