ODEPH energize and de-energize of one phase A transfer, odeph_switch with odeph_zcd
.param vdd=3.0 amp=0.7 iref=2.5n
.param tsb=100n tsa=102n blank=300n tenergize=2.3u tdump=1u
.param tga={tsa+tenergize} tempty={tsa+tenergize+tdump} tgb={tsa+tenergize+tdump+100n} tstop={tsa+tenergize+tdump+400n}
.options method=gear reltol=1e-4

* storage, with a zero-volt probe on each cell's supply
vst vst 0 {vdd}
vsupsw vst vst_switch 0
vsupzcd vst vst_zcd 0
vsupsense vst vst_sense 0
vhalf half 0 {vdd/2}

* bias stand-in for odeph_ref
* Pass iref for the corner (1.7n at ss, 4.2n at ff), because the runner sets only the models, temperature and vdd.
ibiasp vbp 0 {iref}
xbiasp vbp vbp vst vst sg13_hv_pmos w=1u l=10u
ibiasn vst vbn {iref}
xbiasn vbn vbn 0 0 sg13_hv_nmos w=1u l=10u

* piezo capacitance precharged to amp, and the inductor
cpiezo pa pb 20n
.ic v(pa)={amp}
vil lin lin_probe 0
lout lin_probe lout_mid 100u
rout lout_mid lx 2

* output diode stand-in, diode-connected PMOS from LX into storage
* Its well sits on VST, so the p+/n-well diode conducts beside the channel as in the real output PMOS.
xdiode vst vst lx vst sg13_hv_pmos w=800u l=0.45u ng=80

* commands through 1 kohm, 1 ns edges; SA follows SB by one gate delay as from odeph_ctrl
* GA closes and ZEN falls a fixed tenergize after SA, just after the zero crossing at every corner.
vcsa csa 0 pwl(0 0 {tsa} 0 {tsa+1n} {vdd})
rcsa csa sa 1k
vcsb csb 0 pwl(0 {vdd} {tsb} {vdd} {tsb+1n} 0)
rcsb csb sb 1k
vcga cga 0 pwl(0 0 {tga} 0 {tga+1n} {vdd})
rcga cga ga 1k
vcgb cgb 0 pwl(0 {vdd} {tgb} {vdd} {tgb+1n} 0)
rcgb cgb gb 1k
vczen czen 0 pwl(0 0 {tsa} 0 {tsa+1n} {vdd} {tga} {vdd} {tga+1n} 0)
rczen czen zen 1k

* sequencer stand-in: SN opens once ZC falls after blanking, and closes again at the empty step
vcarm carm 0 pwl(0 0 {tsa+blank} 0 {tsa+blank+1n} {vdd} {tempty} {vdd} {tempty+1n} 0)
rcarm carm armed 1k
xseqp1 zc_bar zc vst vst sg13_hv_pmos w=2u l=0.45u
xseqn1 zc_bar zc 0 0 sg13_hv_nmos w=1u l=0.45u
xseqp2 sn zc_bar vst vst sg13_hv_pmos w=2u l=0.45u
xseqp3 sn armed vst vst sg13_hv_pmos w=2u l=0.45u
xseqn2 sn zc_bar seq_mid 0 sg13_hv_nmos w=2u l=0.45u
xseqn3 seq_mid armed 0 0 sg13_hv_nmos w=2u l=0.45u

* cells under test
xsw pa pb lin lx sa sb ga gb sn vbp vbn bga bgb vst_switch 0 odeph_switch
xzcd lin lx zen zc vst_zcd 0 odeph_zcd
cbga bga 0 20f
cbgb bgb 0 20f

* second switch cell for the below-ground senses, all switches open, terminals ramped slowly
vpa2 pa2_source 0 pwl(0 0 0.4m 0 2m -70m 2.4m -70m)
rpa2 pa2_source pa2 1k
vpb2 pb2_source 0 pwl(0 0 0.4m 0 2m -70m 2.4m -70m)
rpb2 pb2_source pb2 1k
xsense pa2 pb2 0 0 0 0 0 0 0 vbp vbn bga2 bgb2 vst_sense 0 odeph_switch
cbga2 bga2 0 20f
cbgb2 bgb2 0 20f

.tran 1n 2.4m 0 0.5u
.save v(lin_low) v(pa) v(pb) v(lin) v(lx) v(zc) v(sn) v(zen) v(half) v(xsw.sn_gate) v(xsw.sa_gate) v(xsw.sb_gate) v(xsw.ga_gate)
.save i(vil) i(vsupsw) i(vsupzcd) i(vsupsense) v(pa2) v(pb2) v(bga2) v(bgb2)

* ZCD start-up after ZEN rises
.meas tran tzc_up when v(zc)=v(half) rise=1
.meas tran zc_up_ns param='(tzc_up-tsa)*1e9'

* zero crossing of the inductor pins to SN gate off
.meas tran tcross when v(lin)=v(lx) fall=1 td=400n
.meas tran tsnoff when v(xsw.sn_gate)=v(half) fall=1 td=400n
.meas tran t_zcd_ns param='(tsnoff-tcross)*1e9'

* LIN while SB hands over to SA: lowest value, and time spent under -50 mV
blow lin_low 0 v='v(lin) < -0.05 ? 1 : 0'
.meas tran lin_min min v(lin) from={tsb} to={tsa+300n}
.meas tran lin_min_mv param='lin_min*1e3'
.meas tran lin_low_time integ v(lin_low) from={tsb} to={tsa+300n}
.meas tran lin_low_ns param='lin_low_time*1e9'

* break-before-make of SB and SA at their gates, and SN turn-off
.meas tran tsb_off when v(xsw.sb_gate)=0.5 fall=1
.meas tran tsa_on when v(xsw.sa_gate)=0.5 rise=1
.meas tran break_ns param='(tsa_on-tsb_off)*1e9'
.meas tran tsn_command when v(sn)=v(half) fall=1 td=400n
.meas tran tsn_gate when v(xsw.sn_gate)=0.5 fall=1 td=400n
.meas tran sn_off_ns param='(tsn_gate-tsn_command)*1e9'

* residual on the piezo when SN opens
.meas tran vresidual find par('v(pa)-v(pb)') when v(xsw.sn_gate)=v(half) fall=1 td=400n
.meas tran residual_pct param='100*vresidual/amp'

* loop resistance from the switch drops at the zero crossing
.meas tran iloop find i(vil) when v(lin)=v(lx) fall=1 td=400n
.meas tran vsa find par('v(pa)-v(lin)') when v(lin)=v(lx) fall=1 td=400n
.meas tran vsn find v(lx) when v(lin)=v(lx) fall=1 td=400n
.meas tran vgb find v(pb) when v(lin)=v(lx) fall=1 td=400n
.meas tran r_sa_ohm param='vsa/iloop'
.meas tran r_sn_ohm param='vsn/iloop'
.meas tran r_gb_ohm param='-vgb/iloop'
.meas tran r_loop_ohm param='(vsa+vsn-vgb)/iloop'
.meas tran ipeak max i(vil) from=400n to={tga}
.meas tran ipeak_ma param='ipeak*1e3'

* supply energy over the whole transfer
.meas tran qgate integ i(vsupsw) from=0 to={tstop}
.meas tran qzcd integ i(vsupzcd) from=0 to={tstop}
.meas tran egate_pj param='vdd*qgate*1e12'
.meas tran ezcd_pj param='vdd*qzcd*1e12'

* ZCD supply with ZEN low
.meas tran izcd_off avg i(vsupzcd) from=0.2m to=0.4m
.meas tran izcd_off_na param='izcd_off*1e9'

* below-ground senses
.meas tran isense avg i(vsupsense) from=0.2m to=0.4m
.meas tran iq_sense_na param='isense*1e9'
.meas tran vtrip_a find v(pa2) when v(bga2)=v(half) rise=1 td=0.4m
.meas tran vtrip_b find v(pb2) when v(bgb2)=v(half) rise=1 td=0.4m
.meas tran bga_trip_mv param='vtrip_a*1e3'
.meas tran bgb_trip_mv param='vtrip_b*1e3'
.end
