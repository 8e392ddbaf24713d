* odeph_diode: one de-energize into storage, loaded as in the harvester
.param vdd=3.0 amp=0.7
.param ipk={amp*sqrt(20n/100u)}
.param trel=1.2u
.param tramp=0.4u
.param tstop={trel + 1.3*100u*ipk/vdd + 0.15u}

* the ramp is raised by R*t/(2L) for the 3 ohm loop so that the current at release is close to ipk
.param vramp={100u*ipk/(trel-tramp)*(1+3*(trel-tramp)/200u)}
.options method=gear reltol=1e-4

* storage, a separate rail for the bench's own drivers, and the cell's own share in i(vcell)
vst vst 0 {vdd}
vaux aux 0 {vdd}
vcell vst vst_cell 0
x1 lx clr vst_cell 0 odeph_diode

* inductor, charged by a ramp at LIN while SN holds LX; LIN is grounded through SA and GA from trel.
* The cell idles with LX static up to tramp, where its idle current is taken.
vramp drive 0 pwl(0 0 {tramp} 0 {tramp+1n} {vramp} {trel-1n} {vramp} {trel} 0)
rsw drive n1 1
vml n1 n2 0
rl n2 n3 2
l1 n3 lx 100u

* SN as drawn in odeph_switch, with the last stage of its driver
vsn sn_src 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
rsn sn_src sn_in 200
xsnp sn_gate sn_in aux aux sg13_hv_pmos w=128u l=0.45u ng=16
xsnn sn_gate sn_in 0 0 sg13_hv_nmos w=64u l=0.45u ng=8
xsn lx sn_gate 0 0 sg13_hv_nmos w=1700u l=0.45u ng=170
xcsn lx 0 cparasitic C=200f

* ZCD input on LX, its bias held low outside ZEN
xzcd aux 0 lx 0 sg13_hv_nmos w=20u l=1u ng=4
xczcd lx 0 cparasitic C=20f

* ZEN on CLR, from the sequencer's output stage
vclr clr_src 0 pwl(0 {vdd} {trel} {vdd} {trel+2n} 0)
rclr clr_src clr 1k

* substrate pnp of the pass devices: emitter is the drain area of 1000 um at 0.19 um, collector the well
xsub nsub vst lx pnpMPA a=190p p=1040u ac=1100p pc=214u
vsub nsub 0 0

vptrel ptrel 0 {trel}

.tran 1n {tstop} 0 5n
.save v(lx) v(vst) v(x1.gmain) v(x1.gtail) i(vml) i(vsub) i(vst) i(vcell) v(ptrel)

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt i(vml) v(lx) v(vst) i(vst) i(vcell) i(vsub) v(x1.gmain) v(x1.gtail) v(ptrel)
quit
.endc
.end
