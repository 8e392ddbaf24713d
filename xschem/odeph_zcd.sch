v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by xschem/entry/place.py from xschem/entry/odeph_zcd.dev; edit the device list, not this file} -200 -120 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=LIN}
C {ipin.sym} -200 40 0 0 {name=p1 lab=LX}
C {ipin.sym} -200 80 0 0 {name=p2 lab=ZEN}
C {opin.sym} -200 120 0 0 {name=p3 lab=ZC}
C {iopin.sym} -200 160 0 0 {name=p4 lab=VST}
C {iopin.sym} -200 200 0 0 {name=p5 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MENP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=enable_bar}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=ZEN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VST}
T {minimum inverter} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MENN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l4 sig_type=std_logic lab=enable_bar}
C {lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=ZEN}
C {lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=GND}
T {minimum inverter} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MBS w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l8 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=enable_bar}
C {lab_pin.sym} 860 -30 0 0 {name=l10 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=VST}
T {power switch, under 0.5 nA off} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 0 0 0 {name=RB w=0.5u l=120u b=0 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l12 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} 1260 30 0 0 {name=l13 sig_type=std_logic lab=bias}
T {about 350 kohm, 7 uA at tt} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MBD w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l14 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1660 0 0 1 {name=l15 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1700 30 0 0 {name=l16 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 0 0 0 {name=l17 sig_type=std_logic lab=GND}
T {diode, same W/L as the inputs} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MBL w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l18 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 160 0 1 {name=l19 sig_type=std_logic lab=enable_bar}
C {lab_pin.sym} 20 190 0 0 {name=l20 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 160 0 0 {name=l21 sig_type=std_logic lab=GND}
T {holds the gates low while ZEN is low} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=MCGA w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 400 160 0 1 {name=l23 sig_type=std_logic lab=bias}
C {lab_pin.sym} 440 190 0 0 {name=l24 sig_type=std_logic lab=LIN}
C {lab_pin.sym} 440 160 0 0 {name=l25 sig_type=std_logic lab=GND}
T {20 um2 each for offset} 480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=MCGB w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l26 sig_type=std_logic lab=compare}
C {lab_pin.sym} 820 160 0 1 {name=l27 sig_type=std_logic lab=bias}
C {lab_pin.sym} 860 190 0 0 {name=l28 sig_type=std_logic lab=LX}
C {lab_pin.sym} 860 160 0 0 {name=l29 sig_type=std_logic lab=GND}
T {20 um2 each for offset} 900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 160 0 0 {name=MLA w=8u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1240 160 0 1 {name=l31 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1280 130 0 0 {name=l32 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 160 0 0 {name=l33 sig_type=std_logic lab=VST}
T {long load, low offset weight} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 160 0 0 {name=MLB w=8u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 0 {name=l34 sig_type=std_logic lab=compare}
C {lab_pin.sym} 1660 160 0 1 {name=l35 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1700 130 0 0 {name=l36 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 160 0 0 {name=l37 sig_type=std_logic lab=VST}
T {long load, low offset weight} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MOFF w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l38 sig_type=std_logic lab=compare}
C {lab_pin.sym} -20 320 0 1 {name=l39 sig_type=std_logic lab=ZEN}
C {lab_pin.sym} 20 290 0 0 {name=l40 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 320 0 0 {name=l41 sig_type=std_logic lab=VST}
T {parks the output high while ZEN is low} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MNORP1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 0 {name=l42 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 400 320 0 1 {name=l43 sig_type=std_logic lab=enable_bar}
C {lab_pin.sym} 440 290 0 0 {name=l44 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 320 0 0 {name=l45 sig_type=std_logic lab=VST}
T {NOR pull-up} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=MNORP2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 0 {name=l46 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 820 320 0 1 {name=l47 sig_type=std_logic lab=compare}
C {lab_pin.sym} 860 290 0 0 {name=l48 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 860 320 0 0 {name=l49 sig_type=std_logic lab=VST}
T {NOR pull-up} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=MNORN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l50 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 1240 320 0 1 {name=l51 sig_type=std_logic lab=compare}
C {lab_pin.sym} 1280 350 0 0 {name=l52 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 320 0 0 {name=l53 sig_type=std_logic lab=GND}
T {NOR pull-down, light load on compare} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 320 0 0 {name=MNORN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l54 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 1660 320 0 1 {name=l55 sig_type=std_logic lab=enable_bar}
C {lab_pin.sym} 1700 350 0 0 {name=l56 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 320 0 0 {name=l57 sig_type=std_logic lab=GND}
T {NOR pull-down} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MBUFP1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l58 sig_type=std_logic lab=output_bar}
C {lab_pin.sym} -20 480 0 1 {name=l59 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 20 450 0 0 {name=l60 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 480 0 0 {name=l61 sig_type=std_logic lab=VST}
T {buffer} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 480 0 0 {name=MBUFN1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l62 sig_type=std_logic lab=output_bar}
C {lab_pin.sym} 400 480 0 1 {name=l63 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 440 510 0 0 {name=l64 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 480 0 0 {name=l65 sig_type=std_logic lab=GND}
T {buffer} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 480 0 0 {name=MBUFP2 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l66 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 820 480 0 1 {name=l67 sig_type=std_logic lab=output_bar}
C {lab_pin.sym} 860 450 0 0 {name=l68 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 480 0 0 {name=l69 sig_type=std_logic lab=VST}
T {drives the sequencer input and wire} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 480 0 0 {name=MBUFN2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l70 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 1240 480 0 1 {name=l71 sig_type=std_logic lab=output_bar}
C {lab_pin.sym} 1280 510 0 0 {name=l72 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 480 0 0 {name=l73 sig_type=std_logic lab=GND}
T {drives the sequencer input and wire} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 480 0 0 {name=CWLIN C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l74 sig_type=std_logic lab=LIN}
C {lab_pin.sym} 1680 510 0 0 {name=l75 sig_type=std_logic lab=GND}
T {estimated wire load} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CWLX C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l76 sig_type=std_logic lab=LX}
C {lab_pin.sym} 0 670 0 0 {name=l77 sig_type=std_logic lab=GND}
T {estimated wire load} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 640 0 0 {name=CWZC C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l78 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 420 670 0 0 {name=l79 sig_type=std_logic lab=GND}
T {estimated wire load} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 640 0 0 {name=CWVST C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l80 sig_type=std_logic lab=VST}
C {lab_pin.sym} 840 670 0 0 {name=l81 sig_type=std_logic lab=GND}
T {estimated wire load} 900 620 0 0 0.2 0.2 {}
