* odeph_ctrl: POR release, a transfer in each phase, a below-ground swap and an abort
.param vdd=3.0
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16

* storage ramps up under POR, so no operating point is needed for the latches
vst vst 0 pwl(0 0 0.5u {vdd})
x1 pk zc lx bga bgb por sa sb ga gb sn zen rst vst 0 odeph_ctrl

* inputs through 1 kohm with 2 ns edges
vpor por_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vpk pk_src 0 pwl(0 0 1.5u 0 1.502u {vdd} 2u {vdd} 2.002u 0
+ 5.5u 0 5.502u {vdd} 6u {vdd} 6.002u 0
+ 11.5u 0 11.502u {vdd} 12u {vdd} 12.002u 0)
vzc zc_src 0 pwl(0 0 2.1u 0 2.102u {vdd} 4.2u {vdd} 4.202u 0
+ 6.1u 0 6.102u {vdd} 8.2u {vdd} 8.202u 0)
vlx lx_src 0 pwl(0 0 4.22u 0 4.222u {vdd} 4.57u {vdd} 4.572u 0
+ 8.22u 0 8.222u {vdd} 8.57u {vdd} 8.572u 0)
vbga bga_src 0 pwl(0 0 10u 0 10.002u {vdd} 10.3u {vdd} 10.302u 0)
* released terminal dipping during energize (phase B) must be ignored
vbgb bgb_src 0 pwl(0 0 7u 0 7.002u {vdd} 7.3u {vdd} 7.302u 0)
rpor por_src por 1k
rpk pk_src pk 1k
rzc zc_src zc 1k
rlx lx_src lx 1k
rbga bga_src bga 1k
rbgb bgb_src bgb 1k

* loads of the switch drivers and the ZCD
csa sa 0 50f
csb sb 0 50f
cga ga 0 50f
cgb gb 0 50f
csn sn 0 50f
czen zen 0 50f
crst rst 0 50f

.tran 5n 14u uic
.save v(sa) v(sb) v(ga) v(gb) v(sn) v(zen) v(rst) v(vst) v(por) i(vst)

.control
run
let vhalf = v(vst)[length(v(vst))-1]/2

meas tran zen_on when v(zen)=$&vhalf rise=1
meas tran zen_off when v(zen)=$&vhalf fall=1
let t_energize_us = (zen_off - zen_on)*1e6
print t_energize_us

meas tran sn_off when v(sn)=$&vhalf fall=1
meas tran sn_on when v(sn)=$&vhalf rise=1 td=$&sn_off
let t_deenergize_ns = (sn_on - sn_off)*1e9
print t_deenergize_ns

meas tran abort_on when v(zen)=$&vhalf rise=3
meas tran abort_off when v(zen)=$&vhalf fall=3
let t_abort_ns = (abort_off - abort_on)*1e9
print t_abort_ns

meas tran por_off when v(por)=$&vhalf fall=1
let npts = length(time)
let after = time gt (por_off + 100n)
let gah = (v(ga) gt vhalf)*after
let gbh = (v(gb) gt vhalf)*after
let rsth = (v(rst) gt vhalf)*after
let ga_falls = mean((gah[0,npts-2] - gah[1,npts-1]) gt 0.5)*(npts-1)
let gb_falls = mean((gbh[0,npts-2] - gbh[1,npts-1]) gt 0.5)*(npts-1)
let n_phase = ga_falls + gb_falls
print n_phase
let n_rst = mean((rsth[1,npts-1] - rsth[0,npts-2]) gt 0.5)*(npts-1)
print n_rst

let both = (v(sa) gt vhalf)*(v(sb) gt vhalf)
meas tran overlap integ both from=0 to=14u
let overlap_sasb_ns = overlap*1e9
print overlap_sasb_ns

meas tran gap_sb_sa when v(sa)=$&vhalf rise=1
meas tran sb_fall when v(sb)=$&vhalf fall=1
let t_bbm_ns = (gap_sb_sa - sb_fall)*1e9
print t_bbm_ns

meas tran sa_end find v(sa) at=13.9u
meas tran sb_end find v(sb) at=13.9u
meas tran ga_end find v(ga) at=13.9u
meas tran gb_end find v(gb) at=13.9u
meas tran sn_end find v(sn) at=13.9u
meas tran rst_end find v(rst) at=13.9u
let end_ok = (sa_end gt vhalf)*(sb_end lt vhalf)*(ga_end gt vhalf)*(gb_end lt vhalf)*(sn_end gt vhalf)*(rst_end lt vhalf)
print end_ok

meas tran idle avg i(vst) from=13u to=13.9u
let idle_na = -idle*1e9
print idle_na

let seq_ok = (abs(t_energize_us - 2.2) lt 0.05)*(t_deenergize_ns gt 300)*(t_deenergize_ns lt 450)*(t_abort_ns gt 150)*(t_abort_ns lt 500)*(abs(n_phase - 3) lt 0.5)*(abs(n_rst - 4) lt 0.5)*(overlap_sasb_ns eq 0)*(t_bbm_ns gt 1)*end_ok
print seq_ok
quit
.endc
.end
