* odeph_diode: reverse charge of the output diode over one de-energize
.param vdd=3.0 amp=0.7
.param ipk={amp*sqrt(20n/100u)}
.param trel=1.2u
* the ramp is raised by R*t/(2L) for the 5 ohm loop so that the current at release is close to ipk
.param vramp={100u*ipk/(trel-0.1u)*(1+5*(trel-0.1u)/200u)}
.options method=gear reltol=1e-4

* storage and the cell
vst vst 0 {vdd}
x1 lx clr vst 0 odeph_diode

* inductor, charged by a ramp while the SN stand-in holds LX, released at trel
vramp drive 0 pwl(0 0 0.1u 0 0.101u {vramp} {trel-0.001u} {vramp} {trel} 0)
rsw drive n1 1
vml n1 n2 0
rl n2 n3 2
l1 n3 lx 100u

* SN stand-in and LX load
vsn sngate_src 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
rsn sngate_src sngate 100
xsn lx sngate 0 0 sg13_hv_nmos w=400u l=0.45u ng=40
clx lx 0 2.6p

* ZEN stand-in on CLR
vclr clr_src 0 pwl(0 {vdd} {trel} {vdd} {trel+2n} 0)
rclr clr_src clr 1k

* substrate pnp of the pass device: emitter is the drain area of 1000 um at 0.19 um, collector the well
xsub nsub vst lx pnpMPA a=190p p=1040u ac=1100p pc=214u
vsub nsub 0 0

* parameters as node values for the measures
vptrel ptrel 0 {trel}

.tran 0.2n {trel+1.5u}
.save v(lx) v(vst) v(x1.gate) i(vml) i(vsub) v(ptrel) i(vst)

.control
run
let trel = v(ptrel)[0]
let vhalf = v(vst)[0]/2
let vfull = v(vst)[0]

meas tran ipk find i(vml) at=$&trel
meas tran tzero when i(vml)=0 fall=1 td=$&trel
meas tran qfwd integ i(vml) from=$&trel to=$&tzero
meas tran tback when v(lx)=$&vhalf fall=1 td=$&tzero
meas tran qrev integ i(vml) from=$&tzero to=$&tback
let reverse_pct = -100*qrev/qfwd
print reverse_pct

meas tran qsub integ i(vsub) from=$&trel to=$&tback
let qsub_pc = qsub*1e12
print qsub_pc

let dlx = v(lx) - v(vst)
meas tran dlxmax max dlx from=$&trel to=$&tback
let dlx_max_mv = dlxmax*1000
print dlx_max_mv

meas tran tlxup when v(lx)=$&vfull rise=1 td=$&trel
meas tran tgon when v(x1.gate)=$&vhalf fall=1 td=$&trel
let t_on_ns = (tgon - tlxup)*1e9
print t_on_ns

meas tran tgoff when v(x1.gate)=$&vhalf rise=1 td=$&tgon
meas tran ioff find i(vml) at=$&tgoff
let i_off_ma = ioff*1000
print i_off_ma

let gon = v(x1.gate) lt vhalf
let npts = length(gon)
let rises = gon[1,npts-1] - gon[0,npts-2]
let turn_ons = mean(rises gt 0.5)*(npts-1)
print turn_ons
meas tran idle avg i(vst) from=20n to=90n
let idle_na = -idle*1e9
print idle_na
let ipk_ma = ipk*1000
print ipk_ma
quit
.endc
.end
