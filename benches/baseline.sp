* odeph_peak ATT baseline over repeated transfers, piezo and sequencer emulated at the bench

.param vdd=3.0 amp=1.2 hi=1 transfers=20
.param twopi=6.283185307179586 freq={10 + 90*hi} cpz=20n settle=3m late=0.3
.param period={1/freq}
.param ipk={amp*twopi*freq*cpz/(1 + cos(late))}
.param first={settle + (twopi/2 + late)/(twopi*freq)}
.param last={first + (transfers - 1)*period/2}
.param tstop={last + 20u}
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-16 trtol=2

* storage and bias
vstore vst 0 {vdd}
xref vst 0 vbp vbn por odeph_ref

* piezo from a zero crossing, so its first peak comes at half a period
cpiezo pa pb {cpz}
bpiezo pb pa i='time > settle ? ipk*sin(twopi*freq*(time - settle)) : 0'

* Each transfer, emulated 0.3 rad after the peak: the 20 nF is drained through 10 ohm for
* 2 us (energize and de-energize), then both terminals are clamped and RST is high for
* 0.5 us, and the terminal that rises next is released. The clamps alternate each transfer.
vdrain gdrain 0 pulse(0 0.1 {first} 10n 10n 2u {period/2})
bdrain pa pb i='v(pa, pb)*v(gdrain)'
vclampa gclampa 0 pulse(0 1 {first + 2u} 10n 10n {period/2 + 0.6u} {period})
vclampb gclampb 0 pulse(1 0 {first + 2.6u} 10n 10n {period/2 - 0.6u} {period})
bclampa pa 0 i='v(pa)*v(gclampa)'
bclampb pb 0 i='v(pb)*v(gclampb)'
rbleeda pa 0 100g
rbleedb pb 0 100g

* power-on reset, then one 0.5 us reset pulse per transfer, through 1k
vrst rstsrc 0 pwl(0 {vdd} {settle - 1m} {vdd} {settle - 1m + 10n} 0)
vrstx rstx rstsrc pulse(0 {vdd} {first + 2u} 10n 10n 0.5u {period/2})
rrst rstx rst 1k
vrange rangesrc 0 {hi*vdd}
rrange rangesrc range 1k

x1 pa pb range rst vbp vbn vd vd pk vst 0 odeph_peak
cpk pk 0 35f

.tran 5u {tstop} 0 20u
.save v(pa) v(pb) v(x1.att) v(x1.vmid) v(vd) v(pk)

* ATT just after a transfer's reset against VMID at rest before the first transfer
.meas tran vmid_rest find v(x1.vmid) at={settle}
.meas tran att_1 find v(x1.att) at={first + 5u}
.meas tran att_2 find v(x1.att) at={first + period/2 + 5u}
.meas tran att_5 find v(x1.att) at={first + 2*period + 5u}
.meas tran att_10 find v(x1.att) at={first + 4.5*period + 5u}
.meas tran att_last find v(x1.att) at={last + 5u}
.meas tran vmid_last find v(x1.vmid) at={last + 5u}
.meas tran base_1_mv param='(att_1 - vmid_rest)*1e3'
.meas tran base_2_mv param='(att_2 - vmid_rest)*1e3'
.meas tran base_5_mv param='(att_5 - vmid_rest)*1e3'
.meas tran base_10_mv param='(att_10 - vmid_rest)*1e3'
.meas tran baseline_mv param='(att_last - vmid_rest)*1e3'
.meas tran vmid_shift_mv param='(vmid_last - vmid_rest)*1e3'
.end
