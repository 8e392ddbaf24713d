v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by xschem/entry/place.py from xschem/entry/odeph_peak.dev; edit the device list, not this file} -200 -120 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=PA}
C {ipin.sym} -200 40 0 0 {name=p1 lab=PB}
C {ipin.sym} -200 80 0 0 {name=p2 lab=RANGE}
C {ipin.sym} -200 120 0 0 {name=p3 lab=RST}
C {ipin.sym} -200 160 0 0 {name=p4 lab=VBP}
C {ipin.sym} -200 200 0 0 {name=p5 lab=VBN}
C {ipin.sym} -200 240 0 0 {name=p6 lab=VDN}
C {opin.sym} -200 280 0 0 {name=p7 lab=VD}
C {opin.sym} -200 320 0 0 {name=p8 lab=PK}
C {iopin.sym} -200 360 0 0 {name=p9 lab=VST}
C {iopin.sym} -200 400 0 0 {name=p10 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA w=35u l=35u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=PA}
T {1.84 pF, sets k near 0.47} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CB w=35u l=35u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l2 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=PB}
T {equal to CA for both polarities} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CG w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l4 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 840 30 0 0 {name=l5 sig_type=std_logic lab=GND}
T {trims k with the input gates} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MVP w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l6 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1240 0 0 1 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 -30 0 0 {name=l8 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 0 0 0 {name=l9 sig_type=std_logic lab=VST}
T {I_REF/2, settles 11 pF in about 0.6 ms} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MVN1 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l10 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1660 0 0 1 {name=l11 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1700 30 0 0 {name=l12 sig_type=std_logic lab=MVS}
C {lab_pin.sym} 1700 0 0 0 {name=l13 sig_type=std_logic lab=GND}
T {two VGS, about 1.1 V at tt} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MVN2 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l14 sig_type=std_logic lab=MVS}
C {lab_pin.sym} -20 160 0 1 {name=l15 sig_type=std_logic lab=MVS}
C {lab_pin.sym} 20 190 0 0 {name=l16 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 160 0 0 {name=l17 sig_type=std_logic lab=GND}
T {two VGS, about 1.1 V at tt} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 160 0 0 {name=MVB w=10u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l18 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 400 160 0 1 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 130 0 0 {name=l20 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 160 0 0 {name=l21 sig_type=std_logic lab=VST}
T {10 I_REF, charges VMID during power-on reset} 480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=MVS w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l22 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 820 160 0 1 {name=l23 sig_type=std_logic lab=RST}
C {lab_pin.sym} 860 190 0 0 {name=l24 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 860 160 0 0 {name=l25 sig_type=std_logic lab=GND}
T {boost only while RST} 900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 160 0 0 {name=CVM w=25u l=25u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 130 0 0 {name=l26 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1260 190 0 0 {name=l27 sig_type=std_logic lab=GND}
T {0.94 pF holds VMID through resets} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 160 0 0 {name=MRA w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 0 {name=l28 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 1660 160 0 1 {name=l29 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1700 190 0 0 {name=l30 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1700 160 0 0 {name=l31 sig_type=std_logic lab=GND}
T {settles 4 pF within the reset} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MRD w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l32 sig_type=std_logic lab=VD}
C {lab_pin.sym} -20 320 0 1 {name=l33 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 350 0 0 {name=l34 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 20 320 0 0 {name=l35 sig_type=std_logic lab=GND}
T {same for the delayed copy} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MR1 w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 0 {name=l36 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 400 320 0 1 {name=l37 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 440 290 0 0 {name=l38 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 440 320 0 0 {name=l39 sig_type=std_logic lab=PR1}
T {min W for low leakage} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=MR2 w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 0 {name=l40 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 820 320 0 1 {name=l41 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 860 290 0 0 {name=l42 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 860 320 0 0 {name=l43 sig_type=std_logic lab=PR1}
T {pair shares one well} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=MR3 w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 0 {name=l44 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 1240 320 0 1 {name=l45 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 1280 290 0 0 {name=l46 sig_type=std_logic lab=PR3}
C {lab_pin.sym} 1280 320 0 0 {name=l47 sig_type=std_logic lab=PR3}
T {second pair halves the drop} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=MR4 w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l48 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 1660 320 0 1 {name=l49 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 1700 290 0 0 {name=l50 sig_type=std_logic lab=PR3}
C {lab_pin.sym} 1700 320 0 0 {name=l51 sig_type=std_logic lab=PR3}
T {pair shares one well} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MFH w=1u l=22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l52 sig_type=std_logic lab=FT}
C {lab_pin.sym} -20 480 0 1 {name=l53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 510 0 0 {name=l54 sig_type=std_logic lab=FHS}
C {lab_pin.sym} 20 480 0 0 {name=l55 sig_type=std_logic lab=GND}
T {0.45 I_REF, high range only} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 480 0 0 {name=MFS w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l56 sig_type=std_logic lab=FHS}
C {lab_pin.sym} 400 480 0 1 {name=l57 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 440 510 0 0 {name=l58 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 480 0 0 {name=l59 sig_type=std_logic lab=GND}
T {range switch} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=MFL w=1u l=200u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 0 {name=l60 sig_type=std_logic lab=FT}
C {lab_pin.sym} 820 480 0 1 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 510 0 0 {name=l62 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 480 0 0 {name=l63 sig_type=std_logic lab=GND}
T {0.05 I_REF, always on} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 480 0 0 {name=MF1 w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l64 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1240 480 0 1 {name=l65 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 1280 510 0 0 {name=l66 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1280 480 0 0 {name=l67 sig_type=std_logic lab=GND}
T {100 um2 for offset} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 480 0 0 {name=MF2 w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l68 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1660 480 0 1 {name=l69 sig_type=std_logic lab=VDN}
C {lab_pin.sym} 1700 510 0 0 {name=l70 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1700 480 0 0 {name=l71 sig_type=std_logic lab=GND}
T {100 um2, common centroid with MF1} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MFPA w=4u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l72 sig_type=std_logic lab=FA}
C {lab_pin.sym} -20 640 0 1 {name=l73 sig_type=std_logic lab=FA}
C {lab_pin.sym} 20 610 0 0 {name=l74 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 640 0 0 {name=l75 sig_type=std_logic lab=VST}
T {80 um2 mirror for offset} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=MFPO w=4u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l76 sig_type=std_logic lab=VD}
C {lab_pin.sym} 400 640 0 1 {name=l77 sig_type=std_logic lab=FA}
C {lab_pin.sym} 440 610 0 0 {name=l78 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 640 0 0 {name=l79 sig_type=std_logic lab=VST}
T {80 um2 mirror for offset} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 640 0 0 {name=CF w=64u l=64u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l80 sig_type=std_logic lab=VD}
C {lab_pin.sym} 840 670 0 0 {name=l81 sig_type=std_logic lab=GND}
T {6.1 pF, tau 0.33 ms with the high-range tail} 900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=MCT w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l82 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1240 640 0 1 {name=l83 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 670 0 0 {name=l84 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 640 0 0 {name=l85 sig_type=std_logic lab=GND}
T {I_REF tail while disarmed} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=MCTB w=4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l86 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1660 640 0 1 {name=l87 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 670 0 0 {name=l88 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 1700 640 0 0 {name=l89 sig_type=std_logic lab=GND}
T {4 I_REF more while armed, fast falling decision} 1740 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MCTS w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l90 sig_type=std_logic lab=CTB}
C {lab_pin.sym} -20 800 0 1 {name=l91 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 830 0 0 {name=l92 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 800 0 0 {name=l93 sig_type=std_logic lab=GND}
T {boost switch, off when PK rests} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=MC1 w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l94 sig_type=std_logic lab=KA}
C {lab_pin.sym} 400 800 0 1 {name=l95 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 440 830 0 0 {name=l96 sig_type=std_logic lab=CT}
C {lab_pin.sym} 440 800 0 0 {name=l97 sig_type=std_logic lab=GND}
T {100 um2, common centroid} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MC2 w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l98 sig_type=std_logic lab=KB}
C {lab_pin.sym} 820 800 0 1 {name=l99 sig_type=std_logic lab=VD}
C {lab_pin.sym} 860 830 0 0 {name=l100 sig_type=std_logic lab=CT}
C {lab_pin.sym} 860 800 0 0 {name=l101 sig_type=std_logic lab=GND}
T {100 um2, common centroid} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=MC2X w=1.2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l102 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1240 800 0 1 {name=l103 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1280 830 0 0 {name=l104 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1280 800 0 0 {name=l105 sig_type=std_logic lab=GND}
T {+12 % on the V_D side, trips 4 mV early against the decision delay} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=MC3 w=4u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l106 sig_type=std_logic lab=KA}
C {lab_pin.sym} 1660 800 0 1 {name=l107 sig_type=std_logic lab=KA}
C {lab_pin.sym} 1700 770 0 0 {name=l108 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 800 0 0 {name=l109 sig_type=std_logic lab=VST}
T {load, 64 um2 for offset} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MC6 w=4u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l110 sig_type=std_logic lab=KB}
C {lab_pin.sym} -20 960 0 1 {name=l111 sig_type=std_logic lab=KA}
C {lab_pin.sym} 20 930 0 0 {name=l112 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 960 0 0 {name=l113 sig_type=std_logic lab=VST}
T {ratio 1, falling trip at zero} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=MC4 w=4u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 0 {name=l114 sig_type=std_logic lab=KB}
C {lab_pin.sym} 400 960 0 1 {name=l115 sig_type=std_logic lab=KB}
C {lab_pin.sym} 440 930 0 0 {name=l116 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 960 0 0 {name=l117 sig_type=std_logic lab=VST}
T {load, 64 um2 for offset} 480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=MC7 w=4.12u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 0 {name=l118 sig_type=std_logic lab=KA}
C {lab_pin.sym} 820 960 0 1 {name=l119 sig_type=std_logic lab=KB}
C {lab_pin.sym} 860 930 0 0 {name=l120 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 960 0 0 {name=l121 sig_type=std_logic lab=VST}
T {ratio 1.03, about 1 mV of hysteresis} 900 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 960 0 0 {name=MOP1 w=16u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 990 0 0 {name=l122 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1240 960 0 1 {name=l123 sig_type=std_logic lab=KA}
C {lab_pin.sym} 1280 930 0 0 {name=l124 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 960 0 0 {name=l125 sig_type=std_logic lab=VST}
T {four times the load, so O1 rises as soon as the latch arms} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 960 0 0 {name=MON1 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l126 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1660 960 0 1 {name=l127 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 990 0 0 {name=l128 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 960 0 0 {name=l129 sig_type=std_logic lab=GND}
T {I_REF sink, idle when PK rests} 1740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=MO2P w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l130 sig_type=std_logic lab=O2}
C {lab_pin.sym} -20 1120 0 1 {name=l131 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 1090 0 0 {name=l132 sig_type=std_logic lab=O2S}
C {lab_pin.sym} 20 1120 0 0 {name=l133 sig_type=std_logic lab=VST}
T {switch} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1120 0 0 {name=MO2PS w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1150 0 0 {name=l134 sig_type=std_logic lab=O2S}
C {lab_pin.sym} 400 1120 0 1 {name=l135 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 1090 0 0 {name=l136 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1120 0 0 {name=l137 sig_type=std_logic lab=VST}
T {4 I_REF limit} 480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1120 0 0 {name=MO2N w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1090 0 0 {name=l138 sig_type=std_logic lab=O2}
C {lab_pin.sym} 820 1120 0 1 {name=l139 sig_type=std_logic lab=O1}
C {lab_pin.sym} 860 1150 0 0 {name=l140 sig_type=std_logic lab=O2N}
C {lab_pin.sym} 860 1120 0 0 {name=l141 sig_type=std_logic lab=GND}
T {switch} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1120 0 0 {name=MO2NS w=4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1090 0 0 {name=l142 sig_type=std_logic lab=O2N}
C {lab_pin.sym} 1240 1120 0 1 {name=l143 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 1150 0 0 {name=l144 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 1120 0 0 {name=l145 sig_type=std_logic lab=GND}
T {4 I_REF limit} 1320 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1120 0 0 {name=MPKP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1150 0 0 {name=l146 sig_type=std_logic lab=PK}
C {lab_pin.sym} 1660 1120 0 1 {name=l147 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1700 1090 0 0 {name=l148 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 1120 0 0 {name=l149 sig_type=std_logic lab=VST}
T {PK driver} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MPKN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l150 sig_type=std_logic lab=PK}
C {lab_pin.sym} -20 1280 0 1 {name=l151 sig_type=std_logic lab=O2}
C {lab_pin.sym} 20 1310 0 0 {name=l152 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1280 0 0 {name=l153 sig_type=std_logic lab=GND}
T {PK driver} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1280 0 0 {name=CWPA C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 1250 0 0 {name=l154 sig_type=std_logic lab=PA}
C {lab_pin.sym} 420 1310 0 0 {name=l155 sig_type=std_logic lab=GND}
T {PA route} 480 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1280 0 0 {name=CWPB C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 1250 0 0 {name=l156 sig_type=std_logic lab=PB}
C {lab_pin.sym} 840 1310 0 0 {name=l157 sig_type=std_logic lab=GND}
T {PB route} 900 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1280 0 0 {name=CWRG C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 1250 0 0 {name=l158 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1260 1310 0 0 {name=l159 sig_type=std_logic lab=GND}
T {RANGE route} 1320 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1280 0 0 {name=CWRS C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 1250 0 0 {name=l160 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1680 1310 0 0 {name=l161 sig_type=std_logic lab=GND}
T {RST route} 1740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=CWBP C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l162 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 1470 0 0 {name=l163 sig_type=std_logic lab=GND}
T {VBP route} 60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1440 0 0 {name=CWBN C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l164 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 1470 0 0 {name=l165 sig_type=std_logic lab=GND}
T {VBN route} 480 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1440 0 0 {name=CWVD C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 1410 0 0 {name=l166 sig_type=std_logic lab=VD}
C {lab_pin.sym} 840 1470 0 0 {name=l167 sig_type=std_logic lab=GND}
T {VD route} 900 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1440 0 0 {name=CWVN C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 1410 0 0 {name=l168 sig_type=std_logic lab=VDN}
C {lab_pin.sym} 1260 1470 0 0 {name=l169 sig_type=std_logic lab=GND}
T {VDN route} 1320 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1440 0 0 {name=CWPK C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 1410 0 0 {name=l170 sig_type=std_logic lab=PK}
C {lab_pin.sym} 1680 1470 0 0 {name=l171 sig_type=std_logic lab=GND}
T {PK route} 1740 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CWVST C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l172 sig_type=std_logic lab=VST}
C {lab_pin.sym} 0 1630 0 0 {name=l173 sig_type=std_logic lab=GND}
T {supply rail} 60 1580 0 0 0.2 0.2 {}
