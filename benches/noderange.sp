* ODEPH node range: extremes of the pads and the inductor ends around transfers
.param vdd=3.0 amp=1.2 hi=1
.param twopi=6.283185307179586 freq={10 + 90*hi} cpz=20n settle=3m
.param ipk={amp*twopi*freq*cpz/2}
.param tstop={settle + 1.15/freq}
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol=2
.include spice/odeph.spice
.include benches/parts.spice

* piezo
Cpz pa pb {cpz}
Ipz pb pz sin(0 {ipk} {freq} {settle} 0 0)
Vsrc pz pa 0

* storage
Vst vst 0 pwl(0 0 0.5u {vdd})

.save v(pa) v(pb) v(lin) v(lx) v(vst) v(xdut.zen)
.tran {1m/freq} {tstop} uic

* windows from each energize to 50 us after
.meas tran t_a when v(xdut.zen)='vdd/2' rise=1
.meas tran t_b when v(xdut.zen)='vdd/2' rise=2
.meas tran pa_min_a min v(pa) from=t_a to='t_a + 50u'
.meas tran pb_min_a min v(pb) from=t_a to='t_a + 50u'
.meas tran lin_min_a min v(lin) from=t_a to='t_a + 50u'
.meas tran lin_max_a max v(lin) from=t_a to='t_a + 50u'
.meas tran lx_min_a min v(lx) from=t_a to='t_a + 50u'
.meas tran lx_max_a max par('v(lx) - v(vst)') from=t_a to='t_a + 50u'
.meas tran pa_min_b min v(pa) from=t_b to='t_b + 50u'
.meas tran pb_min_b min v(pb) from=t_b to='t_b + 50u'
.meas tran lin_min_b min v(lin) from=t_b to='t_b + 50u'
.meas tran lin_max_b max v(lin) from=t_b to='t_b + 50u'
.meas tran lx_min_b min v(lx) from=t_b to='t_b + 50u'
.meas tran lx_max_b max par('v(lx) - v(vst)') from=t_b to='t_b + 50u'
.meas tran node_min_mv param='1000*min(min(min(pa_min_a, pb_min_a), min(lin_min_a, lx_min_a)), min(min(pa_min_b, pb_min_b), min(lin_min_b, lx_min_b)))'
.meas tran lin_over_mv param='1000*(max(lin_max_a, lin_max_b) - vdd)'
.meas tran lx_over_mv param='1000*max(lx_max_a, lx_max_b)'
.end
