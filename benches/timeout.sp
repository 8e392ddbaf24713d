* odeph_ctrl: energize and empty timeouts with ZC stuck high and LX never rising
.param vdd=3.0
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol=2

* storage ramps up under POR, so no operating point is needed for the latches
vst vst 0 pwl(0 0 0.5u {vdd})
x1 pk zc lx bga bgb por sa sb ga gb sn zen rst vst 0 odeph_ctrl

* failed ZCD: ZC rises after energize starts and never falls
vpor por_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vpk pk_src 0 pwl(0 0 1.5u 0 1.55u {vdd} 2u {vdd} 2.05u 0)
vzc zc_src 0 pwl(0 0 2.15u 0 2.152u {vdd})
rpor por_src por 1k
rpk pk_src pk 1k
rzc zc_src zc 1k
rlx lx 0 1k
rbga bga 0 1k
rbgb bgb 0 1k

csa sa 0 50f
csb sb 0 50f
cga ga 0 50f
cgb gb 0 50f
csn sn 0 50f
czen zen 0 50f
crst rst 0 50f

.tran 10n 20u uic
.save v(zen) v(sn) v(rst) v(vst)

.control
run
let vhalf = v(vst)[length(v(vst))-1]/2
meas tran zen_on when v(zen)=$&vhalf rise=1
meas tran zen_off when v(zen)=$&vhalf fall=1
let t_timeout_us = (zen_off - zen_on)*1e6
print t_timeout_us
meas tran sn_off when v(sn)=$&vhalf fall=1
meas tran sn_on when v(sn)=$&vhalf rise=1 td=$&sn_off
let t_empty_timeout_us = (sn_on - sn_off)*1e6
print t_empty_timeout_us
meas tran rst_off when v(rst)=$&vhalf fall=1 td=$&sn_on
let t_end_ns = (rst_off - sn_on)*1e9
print t_end_ns
quit
.endc
.end
