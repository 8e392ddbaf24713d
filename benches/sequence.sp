* odeph_ctrl: POR, a transfer in each phase, a below-ground swap and an abort
.param vdd=3.0
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol=2

* storage ramps up under POR, so no operating point is needed for the latches
vst vst 0 pwl(0 0 0.5u {vdd})
x1 pk zc lx bga bgb por sa sb ga gb sn zen rst vst 0 odeph_ctrl

* inputs through 1 kohm; PK edges take 50 ns, and PK rests mid-rail for 1 us on its first
* rising and first falling edge
vpor por_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vpk pk_src 0 pwl(0 0 1.5u 0 1.525u {vdd/2} 2.5u {vdd/2} 2.525u {vdd} 3u {vdd} 3.025u {vdd/2} 4u {vdd/2} 4.025u 0
+ 7.5u 0 7.55u {vdd} 8u {vdd} 8.05u 0
+ 12.5u 0 12.55u {vdd} 13u {vdd} 13.05u 0)
vzc zc_src 0 pwl(0 0 4.15u 0 4.152u {vdd} 6.2u {vdd} 6.202u 0
+ 8.15u 0 8.152u {vdd} 10.2u {vdd} 10.202u 0)
vlx lx_src 0 pwl(0 0 6.22u 0 6.222u {vdd} 6.57u {vdd} 6.572u 0
+ 10.22u 0 10.222u {vdd} 10.57u {vdd} 10.572u 0)
* a below-ground flag on the rising terminal during energize (phase B) must be ignored
vbgb bgb_src 0 pwl(0 0 9u 0 9.002u {vdd} 9.3u {vdd} 9.302u 0)
* the released terminal below ground in the wait step (phase A) swaps the phase
vbga bga_src 0 pwl(0 0 11.5u 0 11.502u {vdd} 11.8u {vdd} 11.802u 0)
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

.tran 50n 14.5u uic
.save v(pk) v(zc) v(sa) v(sb) v(ga) v(gb) v(sn) v(zen) v(rst) v(vst) v(por) i(vst)

.control
run
let vhalf = v(vst)[length(v(vst))-1]/2
let points = length(time)
print points

* PK through a third of VST to ZEN, and the energize step of the phase A transfer
let vthird = vhalf*2/3
meas tran pk_fall when v(pk)=$&vthird fall=1
meas tran zen_on when v(zen)=$&vhalf rise=1
meas tran zen_off when v(zen)=$&vhalf fall=1
let t_start_ns = (zen_on - pk_fall)*1e9
let t_energize_us = (zen_off - zen_on)*1e6
print t_start_ns
print t_energize_us

* de-energize from ZC falling to SN back on, then the empty step to RST falling
meas tran zc_fall when v(zc)=$&vhalf fall=1
meas tran sn_off when v(sn)=$&vhalf fall=1
meas tran sn_on when v(sn)=$&vhalf rise=1 td=$&sn_off
meas tran rst_off when v(rst)=$&vhalf fall=1 td=$&sn_on
let t_zc_sn_ns = (sn_off - zc_fall)*1e9
let t_deenergize_ns = (sn_on - sn_off)*1e9
let t_empty_ns = (rst_off - sn_on)*1e9
print t_zc_sn_ns
print t_deenergize_ns
print t_empty_ns

* SN stays on through the end step of the phase A transfer
let end_from = sn_on + 20n
let end_to = rst_off + 100n
meas tran sn_end_min min v(sn) from=$&end_from to=$&end_to
let sn_end_min_v = sn_end_min
print sn_end_min_v

* abort: the third energize step ends at the blanking
meas tran abort_on when v(zen)=$&vhalf rise=3
meas tran abort_off when v(zen)=$&vhalf fall=3
let t_abort_ns = (abort_off - abort_on)*1e9
print t_abort_ns

* phase changes (GA or GB falling) and RST pulses after POR
meas tran por_off when v(por)=$&vhalf fall=1
let after = time gt (por_off + 100n)
let gah = (v(ga) gt vhalf)*after
let gbh = (v(gb) gt vhalf)*after
let rsth = (v(rst) gt vhalf)*after
let ga_falls = mean((gah[0,points-2] - gah[1,points-1]) gt 0.5)*(points-1)
let gb_falls = mean((gbh[0,points-2] - gbh[1,points-1]) gt 0.5)*(points-1)
let n_phase = ga_falls + gb_falls
let n_rst = mean((rsth[1,points-1] - rsth[0,points-2]) gt 0.5)*(points-1)
print n_phase
print n_rst

* POR state just before release: phase A wait with RST on
meas tran sa_por find v(sa) at=0.95u
meas tran sb_por find v(sb) at=0.95u
meas tran ga_por find v(ga) at=0.95u
meas tran gb_por find v(gb) at=0.95u
meas tran sn_por find v(sn) at=0.95u
meas tran zen_por find v(zen) at=0.95u
meas tran rst_por find v(rst) at=0.95u
let por_ok = (sa_por lt vhalf)*(sb_por gt vhalf)*(ga_por lt vhalf)*(gb_por gt vhalf)*(sn_por gt vhalf)*(zen_por lt vhalf)*(rst_por gt vhalf)
print por_ok

* SA and SB never high together; SA waits for SB at energize
let both = (v(sa) gt vhalf)*(v(sb) gt vhalf)
meas tran overlap integ both from=0 to=14.5u
let overlap_sasb_ns = overlap*1e9
meas tran sb_fall when v(sb)=$&vhalf fall=1
meas tran sa_rise when v(sa)=$&vhalf rise=1
let t_bbm_ns = (sa_rise - sb_fall)*1e9
print overlap_sasb_ns
print t_bbm_ns

* end state: phase B wait after the swap and the abort
meas tran sa_end find v(sa) at=14.4u
meas tran sb_end find v(sb) at=14.4u
meas tran ga_end find v(ga) at=14.4u
meas tran gb_end find v(gb) at=14.4u
meas tran sn_end find v(sn) at=14.4u
meas tran rst_end find v(rst) at=14.4u
let end_ok = (sa_end gt vhalf)*(sb_end lt vhalf)*(ga_end gt vhalf)*(gb_end lt vhalf)*(sn_end gt vhalf)*(rst_end lt vhalf)
print end_ok

* supply current: leakage in the last wait, and the extra drawn while PK sits mid-rail
meas tran idle avg i(vst) from=14u to=14.4u
meas tran pk_mid_rise avg i(vst) from=1.8u to=2.4u
meas tran pk_mid_fall avg i(vst) from=3.3u to=3.9u
let idle_na = -idle*1e9
let pk_mid_rise_ua = (idle - pk_mid_rise)*1e6
let pk_mid_fall_ua = (idle - pk_mid_fall)*1e6
print idle_na
print pk_mid_rise_ua
print pk_mid_fall_ua

let seq_ok = (t_start_ns lt 50)*(zen_on gt 4u)*(abs(t_energize_us - 2.17) lt 0.1)*(t_deenergize_ns gt 350)*(t_deenergize_ns lt 420)*(t_empty_ns gt 50)*(t_empty_ns lt 200)*(sn_end_min_v gt 1.9*vhalf)*(t_abort_ns gt 150)*(t_abort_ns lt 500)*(abs(n_phase - 3) lt 0.5)*(abs(n_rst - 2) lt 0.5)*por_ok*(overlap_sasb_ns eq 0)*(t_bbm_ns gt 0)*end_ok
print seq_ok
quit
.endc
.end
