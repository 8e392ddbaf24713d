* odeph_peak at rest from power-up: PK edges after the reset is released

.param vdd=3.0 hi=1
.param ramp=1m tstop=9m
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-16 trtol=2

* storage ramp from zero
vstore vst 0 pwl(0 0 {ramp} {vdd})
xref vst 0 vbp vbn por odeph_ref

* RST as the sequencer drives it: POR inverted, then the NAND with de-energize's inverse,
* which rests high between transfers
xpn porb por 0 0 sg13_hv_nmos w=0.5u l=0.45u
xpp porb por vst vst sg13_hv_pmos w=1u l=0.45u
xrn1 rst vst rstn 0 sg13_hv_nmos w=2u l=0.45u
xrn2 rstn porb 0 0 sg13_hv_nmos w=2u l=0.45u
xrp1 rst vst vst vst sg13_hv_pmos w=2u l=0.45u
xrp2 rst porb vst vst sg13_hv_pmos w=2u l=0.45u
cwpor por 0 5f
cwrst rst 0 5f

* piezo at rest, PB held by its clamp
cpiezo pa pb 20n
rclamp pb 0 1
rbleed pa 0 100g
vrange rangesrc 0 {hi*vdd}
rrange rangesrc range 1k

x1 pa pb range rst vbp vbn vd vd pk vst 0 odeph_peak

* sequencer input as load
xn1 pklo pk 0 0 sg13_hv_nmos w=1u l=1u
xn2 pkb pk pklo 0 sg13_hv_nmos w=1u l=1u
xn3 vst pkb pklo 0 sg13_hv_nmos w=1u l=0.45u
xp1 pkhi pk vst vst sg13_hv_pmos w=2u l=1u
xp2 pkb pk pkhi vst sg13_hv_pmos w=2u l=1u
xp3 0 pkb pkhi vst sg13_hv_pmos w=2u l=0.45u
xn4 pks pkb 0 0 sg13_hv_nmos w=0.5u l=0.45u
xp4 pks pkb vst vst sg13_hv_pmos w=1u l=0.45u
cwire pk 0 5f

.tran 5u {tstop} 0 20u uic
.save v(vst) v(rst) v(pk)

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vst) v(rst) v(pk)
.endc
.end
