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
T {I_REF/2} 1320 -20 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 420 160 0 0 {name=MVB w=1u l=20u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l18 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 400 160 0 1 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 130 0 0 {name=l20 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 160 0 0 {name=l21 sig_type=std_logic lab=VST}
T {20 copies of MVP charge VMID and ATT after power-up} 480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=MVB1 w=1u l=10u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l22 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 820 160 0 1 {name=l23 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 860 190 0 0 {name=l24 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 860 160 0 0 {name=l25 sig_type=std_logic lab=GND}
T {20 copies of MVN1 at 20 times its current, so VBS lands on VMID} 900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 160 0 0 {name=MVB2 w=1u l=10u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l26 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 1240 160 0 1 {name=l27 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 1280 190 0 0 {name=l28 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1280 160 0 0 {name=l29 sig_type=std_logic lab=GND}
T {20 copies of MVN2} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 160 0 0 {name=MVBS w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 0 {name=l30 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1660 160 0 1 {name=l31 sig_type=std_logic lab=RSTL}
C {lab_pin.sym} 1700 190 0 0 {name=l32 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 160 0 0 {name=l33 sig_type=std_logic lab=GND}
T {cuts the boost stack after the reset, drops under a millivolt} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MVS w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l34 sig_type=std_logic lab=VBS}
C {lab_pin.sym} -20 320 0 1 {name=l35 sig_type=std_logic lab=RSTL}
C {lab_pin.sym} 20 350 0 0 {name=l36 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 20 320 0 0 {name=l37 sig_type=std_logic lab=GND}
T {long resets only, so a transfer never moves VMID} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=CVM w=25u l=25u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l38 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 420 350 0 0 {name=l39 sig_type=std_logic lab=GND}
T {0.94 pF holds VMID through resets} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=MLP w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 0 {name=l40 sig_type=std_logic lab=RLB}
C {lab_pin.sym} 820 320 0 1 {name=l41 sig_type=std_logic lab=RST}
C {lab_pin.sym} 860 290 0 0 {name=l42 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 320 0 0 {name=l43 sig_type=std_logic lab=VST}
T {clears at once when RST falls} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=MLN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l44 sig_type=std_logic lab=RLB}
C {lab_pin.sym} 1240 320 0 1 {name=l45 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1280 350 0 0 {name=l46 sig_type=std_logic lab=RLS}
C {lab_pin.sym} 1280 320 0 0 {name=l47 sig_type=std_logic lab=GND}
T {switch} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 320 0 0 {name=MLS w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l48 sig_type=std_logic lab=RLS}
C {lab_pin.sym} 1660 320 0 1 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 350 0 0 {name=l50 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 320 0 0 {name=l51 sig_type=std_logic lab=GND}
T {I_REF into CRL} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CRL w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l52 sig_type=std_logic lab=RLB}
C {lab_pin.sym} 0 510 0 0 {name=l53 sig_type=std_logic lab=GND}
T {150 fF, about 60 us at tt against a transfer reset of at most 3.5 us} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 480 0 0 {name=MLIP w=0.45u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=l54 sig_type=std_logic lab=RSTL}
C {lab_pin.sym} 400 480 0 1 {name=l55 sig_type=std_logic lab=RLB}
C {lab_pin.sym} 440 450 0 0 {name=l56 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 480 0 0 {name=l57 sig_type=std_logic lab=VST}
T {long L, RLB crosses slowly once per power-up} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=MLIN w=0.45u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 0 {name=l58 sig_type=std_logic lab=RSTL}
C {lab_pin.sym} 820 480 0 1 {name=l59 sig_type=std_logic lab=RLB}
C {lab_pin.sym} 860 510 0 0 {name=l60 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 480 0 0 {name=l61 sig_type=std_logic lab=GND}
T {long L, RLB crosses slowly once per power-up} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 480 0 0 {name=MDN w=0.45u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l62 sig_type=std_logic lab=RHB}
C {lab_pin.sym} 1240 480 0 1 {name=l63 sig_type=std_logic lab=RSTL}
C {lab_pin.sym} 1280 510 0 0 {name=l64 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 480 0 0 {name=l65 sig_type=std_logic lab=GND}
T {clears at once while RSTL is high} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 480 0 0 {name=MDP w=0.45u l=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 510 0 0 {name=l66 sig_type=std_logic lab=RHB}
C {lab_pin.sym} 1660 480 0 1 {name=l67 sig_type=std_logic lab=BPO}
C {lab_pin.sym} 1700 450 0 0 {name=l68 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 480 0 0 {name=l69 sig_type=std_logic lab=VST}
T {about I_REF/4 from the output-stage bias, so the hold cannot end before that bias exists} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CRH w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l70 sig_type=std_logic lab=RHB}
C {lab_pin.sym} 0 670 0 0 {name=l71 sig_type=std_logic lab=GND}
T {150 fF, RSTD falls about 0.6 ms after RSTL at tt once the bias has settled} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=MDIP w=0.45u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l72 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 400 640 0 1 {name=l73 sig_type=std_logic lab=RHB}
C {lab_pin.sym} 440 610 0 0 {name=l74 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 640 0 0 {name=l75 sig_type=std_logic lab=VST}
T {long L, RHB crosses slowly once per power-up} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=MDIN w=0.45u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l76 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 820 640 0 1 {name=l77 sig_type=std_logic lab=RHB}
C {lab_pin.sym} 860 670 0 0 {name=l78 sig_type=std_logic lab=RDS}
C {lab_pin.sym} 860 640 0 0 {name=l79 sig_type=std_logic lab=GND}
T {long L, RHB crosses slowly once per power-up} 900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=MDIS w=1u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l80 sig_type=std_logic lab=RDS}
C {lab_pin.sym} 1240 640 0 1 {name=l81 sig_type=std_logic lab=BNO}
C {lab_pin.sym} 1280 670 0 0 {name=l82 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 640 0 0 {name=l83 sig_type=std_logic lab=GND}
T {I_REF/4 limits crowbar while RHB crosses} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=MRA w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l84 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 1660 640 0 1 {name=l85 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1700 670 0 0 {name=l86 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1700 640 0 0 {name=l87 sig_type=std_logic lab=GND}
T {settles 4 pF within the reset} 1740 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MR1 w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l88 sig_type=std_logic lab=VMID}
C {lab_pin.sym} -20 800 0 1 {name=l89 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 20 770 0 0 {name=l90 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 20 800 0 0 {name=l91 sig_type=std_logic lab=PR1}
T {min W for low leakage} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=MR2 w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l92 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 400 800 0 1 {name=l93 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 440 770 0 0 {name=l94 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 440 800 0 0 {name=l95 sig_type=std_logic lab=PR1}
T {pair shares one well} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=MR3 w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l96 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 820 800 0 1 {name=l97 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 860 770 0 0 {name=l98 sig_type=std_logic lab=PR3}
C {lab_pin.sym} 860 800 0 0 {name=l99 sig_type=std_logic lab=PR3}
T {second pair halves the drop} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=MR4 w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l100 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 1240 800 0 1 {name=l101 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 1280 770 0 0 {name=l102 sig_type=std_logic lab=PR3}
C {lab_pin.sym} 1280 800 0 0 {name=l103 sig_type=std_logic lab=PR3}
T {pair shares one well} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=MFH w=1u l=22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l104 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1660 800 0 1 {name=l105 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 830 0 0 {name=l106 sig_type=std_logic lab=FHS}
C {lab_pin.sym} 1700 800 0 0 {name=l107 sig_type=std_logic lab=GND}
T {0.45 I_REF, high range only} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MFS w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l108 sig_type=std_logic lab=FHS}
C {lab_pin.sym} -20 960 0 1 {name=l109 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 990 0 0 {name=l110 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 960 0 0 {name=l111 sig_type=std_logic lab=GND}
T {range switch} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 960 0 0 {name=MFL w=1u l=200u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 930 0 0 {name=l112 sig_type=std_logic lab=FT}
C {lab_pin.sym} 400 960 0 1 {name=l113 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 990 0 0 {name=l114 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 960 0 0 {name=l115 sig_type=std_logic lab=GND}
T {0.05 I_REF, always on} 480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 960 0 0 {name=MFB w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l116 sig_type=std_logic lab=FT}
C {lab_pin.sym} 820 960 0 1 {name=l117 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 990 0 0 {name=l118 sig_type=std_logic lab=FBS}
C {lab_pin.sym} 860 960 0 0 {name=l119 sig_type=std_logic lab=GND}
T {10 I_REF brings VD up to ATT after power-up, within the hold} 900 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 960 0 0 {name=MFBS w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l120 sig_type=std_logic lab=FBS}
C {lab_pin.sym} 1240 960 0 1 {name=l121 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 1280 990 0 0 {name=l122 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 960 0 0 {name=l123 sig_type=std_logic lab=GND}
T {long resets and their hold only} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 960 0 0 {name=MF1 w=12u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l124 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1660 960 0 1 {name=l125 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 1700 990 0 0 {name=l126 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1700 960 0 0 {name=l127 sig_type=std_logic lab=GND}
T {144 um2 for offset} 1740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MF2 w=12u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l128 sig_type=std_logic lab=VD}
C {lab_pin.sym} -20 1120 0 1 {name=l129 sig_type=std_logic lab=VDN}
C {lab_pin.sym} 20 1150 0 0 {name=l130 sig_type=std_logic lab=FT}
C {lab_pin.sym} 20 1120 0 0 {name=l131 sig_type=std_logic lab=GND}
T {144 um2, common centroid with MF1} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1120 0 0 {name=MFPA w=6u l=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1150 0 0 {name=l132 sig_type=std_logic lab=FA}
C {lab_pin.sym} 400 1120 0 1 {name=l133 sig_type=std_logic lab=FA}
C {lab_pin.sym} 440 1090 0 0 {name=l134 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1120 0 0 {name=l135 sig_type=std_logic lab=VST}
T {180 um2 mirror for offset} 480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1120 0 0 {name=MFPO w=6u l=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1150 0 0 {name=l136 sig_type=std_logic lab=VD}
C {lab_pin.sym} 820 1120 0 1 {name=l137 sig_type=std_logic lab=FA}
C {lab_pin.sym} 860 1090 0 0 {name=l138 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 1120 0 0 {name=l139 sig_type=std_logic lab=VST}
T {180 um2 mirror for offset} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1120 0 0 {name=CF w=64u l=64u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 1090 0 0 {name=l140 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1260 1150 0 0 {name=l141 sig_type=std_logic lab=GND}
T {6.1 pF, tau 0.33 ms with the high-range tail} 1320 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1120 0 0 {name=MCT w=4u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 0 {name=l142 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1660 1120 0 1 {name=l143 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 1150 0 0 {name=l144 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1120 0 0 {name=l145 sig_type=std_logic lab=GND}
T {I_REF, 160 um2 so the trip ratio holds} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MC1 w=12u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l146 sig_type=std_logic lab=KA}
C {lab_pin.sym} -20 1280 0 1 {name=l147 sig_type=std_logic lab=ATT}
C {lab_pin.sym} 20 1310 0 0 {name=l148 sig_type=std_logic lab=CT}
C {lab_pin.sym} 20 1280 0 0 {name=l149 sig_type=std_logic lab=GND}
T {144 um2, common centroid} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1280 0 0 {name=MC2 w=12u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 0 {name=l150 sig_type=std_logic lab=KB}
C {lab_pin.sym} 400 1280 0 1 {name=l151 sig_type=std_logic lab=VD}
C {lab_pin.sym} 440 1310 0 0 {name=l152 sig_type=std_logic lab=CT}
C {lab_pin.sym} 440 1280 0 0 {name=l153 sig_type=std_logic lab=GND}
T {144 um2, common centroid} 480 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=MC4 w=6u l=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1310 0 0 {name=l154 sig_type=std_logic lab=KB}
C {lab_pin.sym} 820 1280 0 1 {name=l155 sig_type=std_logic lab=KB}
C {lab_pin.sym} 860 1250 0 0 {name=l156 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 1280 0 0 {name=l157 sig_type=std_logic lab=VST}
T {mirror input, 144 um2 for offset} 900 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1280 0 0 {name=MC3 w=5.4u l=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1310 0 0 {name=l158 sig_type=std_logic lab=KA}
C {lab_pin.sym} 1240 1280 0 1 {name=l159 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1280 1250 0 0 {name=l160 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 1280 0 0 {name=l161 sig_type=std_logic lab=VST}
T {0.9 of MC4, leaves a twentieth of the tail in MC5 at zero difference} 1320 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1280 0 0 {name=MC5 w=0.5u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1310 0 0 {name=l162 sig_type=std_logic lab=KA}
C {lab_pin.sym} 1660 1280 0 1 {name=l163 sig_type=std_logic lab=KA}
C {lab_pin.sym} 1700 1250 0 0 {name=l164 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 1280 0 0 {name=l165 sig_type=std_logic lab=VST}
T {takes what MC3 leaves, so KA never rails while armed} 1740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MZP w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l166 sig_type=std_logic lab=ZY}
C {lab_pin.sym} -20 1440 0 1 {name=l167 sig_type=std_logic lab=KA}
C {lab_pin.sym} 20 1410 0 0 {name=l168 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 1440 0 0 {name=l169 sig_type=std_logic lab=VST}
T {8 times MC5} 60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1440 0 0 {name=MZD w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 0 {name=l170 sig_type=std_logic lab=Z}
C {lab_pin.sym} 400 1440 0 1 {name=l171 sig_type=std_logic lab=Z}
C {lab_pin.sym} 440 1410 0 0 {name=l172 sig_type=std_logic lab=ZY}
C {lab_pin.sym} 440 1440 0 0 {name=l173 sig_type=std_logic lab=ZY}
T {holds Z a diode below VST while armed, so Z needs only a tenth of a volt to reach MS1P} 480 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1440 0 0 {name=MZN w=1.44u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1410 0 0 {name=l174 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 1440 0 1 {name=l175 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 1470 0 0 {name=l176 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1440 0 0 {name=l177 sig_type=std_logic lab=GND}
T {matches 8 times MC5 at zero difference, so Z turns there} 900 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1440 0 0 {name=MZR w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 0 {name=l178 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1240 1440 0 1 {name=l179 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 1280 1470 0 0 {name=l180 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 1440 0 0 {name=l181 sig_type=std_logic lab=GND}
T {holds PK low through a long reset and its hold, so the first edge after it is a rise} 1320 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1440 0 0 {name=MHS w=0.45u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 0 {name=l182 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1660 1440 0 1 {name=l183 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1700 1470 0 0 {name=l184 sig_type=std_logic lab=HS}
C {lab_pin.sym} 1700 1440 0 0 {name=l185 sig_type=std_logic lab=GND}
T {on while N1 is high} 1740 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MHN w=0.5u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l186 sig_type=std_logic lab=HS}
C {lab_pin.sym} -20 1600 0 1 {name=l187 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1630 0 0 {name=l188 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1600 0 0 {name=l189 sig_type=std_logic lab=GND}
T {I_REF/4} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MHPS w=0.5u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 0 {name=l190 sig_type=std_logic lab=HP}
C {lab_pin.sym} 400 1600 0 1 {name=l191 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 1570 0 0 {name=l192 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1600 0 0 {name=l193 sig_type=std_logic lab=VST}
T {I_REF/8 into Z while armed} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MHP w=0.45u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1630 0 0 {name=l194 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 1600 0 1 {name=l195 sig_type=std_logic lab=N1}
C {lab_pin.sym} 860 1570 0 0 {name=l196 sig_type=std_logic lab=HP}
C {lab_pin.sym} 860 1600 0 0 {name=l197 sig_type=std_logic lab=VST}
T {on while N1 is low} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=MTS w=0.45u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 0 {name=l198 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1240 1600 0 1 {name=l199 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1280 1630 0 0 {name=l200 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1280 1600 0 0 {name=l201 sig_type=std_logic lab=GND}
T {on while N4 is high, late in both edges so it never opposes them} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=MTN w=0.45u l=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l202 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1660 1600 0 1 {name=l203 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 1630 0 0 {name=l204 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1600 0 0 {name=l205 sig_type=std_logic lab=GND}
T {about 0.25 I_REF, of which about I_REF/6 cancels MHPS} 1740 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MOBP w=1u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l206 sig_type=std_logic lab=BNO}
C {lab_pin.sym} -20 1760 0 1 {name=l207 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1730 0 0 {name=l208 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 1760 0 0 {name=l209 sig_type=std_logic lab=VST}
T {I_REF/8 into the local diode} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1760 0 0 {name=MOBN w=1u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1730 0 0 {name=l210 sig_type=std_logic lab=BNO}
C {lab_pin.sym} 400 1760 0 1 {name=l211 sig_type=std_logic lab=BNO}
C {lab_pin.sym} 440 1790 0 0 {name=l212 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 1760 0 0 {name=l213 sig_type=std_logic lab=GND}
T {current density of VBN's diode, so BNO sits at VBN} 480 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1760 0 0 {name=COBN w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 1730 0 0 {name=l214 sig_type=std_logic lab=BNO}
C {lab_pin.sym} 840 1790 0 0 {name=l215 sig_type=std_logic lab=GND}
T {0.3 pF takes the starver kicks} 900 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1760 0 0 {name=MOPN w=1u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 0 {name=l216 sig_type=std_logic lab=BPO}
C {lab_pin.sym} 1240 1760 0 1 {name=l217 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 1790 0 0 {name=l218 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 1760 0 0 {name=l219 sig_type=std_logic lab=GND}
T {I_REF/8 out of the local diode} 1320 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1760 0 0 {name=MOPP w=1u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 0 {name=l220 sig_type=std_logic lab=BPO}
C {lab_pin.sym} 1660 1760 0 1 {name=l221 sig_type=std_logic lab=BPO}
C {lab_pin.sym} 1700 1730 0 0 {name=l222 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 1760 0 0 {name=l223 sig_type=std_logic lab=VST}
T {current density of VBP's diode, so BPO sits at VBP} 1740 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=COBP w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l224 sig_type=std_logic lab=BPO}
C {lab_pin.sym} 0 1950 0 0 {name=l225 sig_type=std_logic lab=VST}
T {0.3 pF takes the starver kicks} 60 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1920 0 0 {name=MRN3 w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1950 0 0 {name=l226 sig_type=std_logic lab=N3}
C {lab_pin.sym} 400 1920 0 1 {name=l227 sig_type=std_logic lab=RHB}
C {lab_pin.sym} 440 1890 0 0 {name=l228 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1920 0 0 {name=l229 sig_type=std_logic lab=VST}
T {holds the chain disarmed through a long reset, while BPO is still settling after power-up} 480 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1920 0 0 {name=MS1P w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1950 0 0 {name=l230 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 1920 0 1 {name=l231 sig_type=std_logic lab=Z}
C {lab_pin.sym} 860 1890 0 0 {name=l232 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 1920 0 0 {name=l233 sig_type=std_logic lab=VST}
T {trips about 0.1 V below the armed level of Z} 900 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1920 0 0 {name=MS1N w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 0 {name=l234 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1240 1920 0 1 {name=l235 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1280 1950 0 0 {name=l236 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1280 1920 0 0 {name=l237 sig_type=std_logic lab=GND}
T {switch} 1320 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1920 0 0 {name=MS1S w=1u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 0 {name=l238 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1660 1920 0 1 {name=l239 sig_type=std_logic lab=BNO}
C {lab_pin.sym} 1700 1950 0 0 {name=l240 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1920 0 0 {name=l241 sig_type=std_logic lab=GND}
T {I_REF/4 limits crowbar while Z arms slowly} 1740 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MS2PS w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l242 sig_type=std_logic lab=P2}
C {lab_pin.sym} -20 2080 0 1 {name=l243 sig_type=std_logic lab=BPO}
C {lab_pin.sym} 20 2050 0 0 {name=l244 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 2080 0 0 {name=l245 sig_type=std_logic lab=VST}
T {I_REF/2, N1 can be slow at the peak} 60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2080 0 0 {name=MS2P w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2110 0 0 {name=l246 sig_type=std_logic lab=N2}
C {lab_pin.sym} 400 2080 0 1 {name=l247 sig_type=std_logic lab=N1}
C {lab_pin.sym} 440 2050 0 0 {name=l248 sig_type=std_logic lab=P2}
C {lab_pin.sym} 440 2080 0 0 {name=l249 sig_type=std_logic lab=VST}
T {switch} 480 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2080 0 0 {name=MS2N w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 0 {name=l250 sig_type=std_logic lab=N2}
C {lab_pin.sym} 820 2080 0 1 {name=l251 sig_type=std_logic lab=N1}
C {lab_pin.sym} 860 2110 0 0 {name=l252 sig_type=std_logic lab=S2}
C {lab_pin.sym} 860 2080 0 0 {name=l253 sig_type=std_logic lab=GND}
T {switch} 900 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2080 0 0 {name=MS2S w=1u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 0 {name=l254 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1240 2080 0 1 {name=l255 sig_type=std_logic lab=BNO}
C {lab_pin.sym} 1280 2110 0 0 {name=l256 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 2080 0 0 {name=l257 sig_type=std_logic lab=GND}
T {I_REF/2, N1 can be slow at the peak} 1320 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2080 0 0 {name=MS3PS w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2110 0 0 {name=l258 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1660 2080 0 1 {name=l259 sig_type=std_logic lab=BPO}
C {lab_pin.sym} 1700 2050 0 0 {name=l260 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 2080 0 0 {name=l261 sig_type=std_logic lab=VST}
T {about 10 I_REF} 1740 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=MS3P w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l262 sig_type=std_logic lab=N3}
C {lab_pin.sym} -20 2240 0 1 {name=l263 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 2210 0 0 {name=l264 sig_type=std_logic lab=P3}
C {lab_pin.sym} 20 2240 0 0 {name=l265 sig_type=std_logic lab=VST}
T {switch} 60 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2240 0 0 {name=MS3N w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2210 0 0 {name=l266 sig_type=std_logic lab=N3}
C {lab_pin.sym} 400 2240 0 1 {name=l267 sig_type=std_logic lab=N2}
C {lab_pin.sym} 440 2270 0 0 {name=l268 sig_type=std_logic lab=S3}
C {lab_pin.sym} 440 2240 0 0 {name=l269 sig_type=std_logic lab=GND}
T {switch} 480 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2240 0 0 {name=MS3S w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2210 0 0 {name=l270 sig_type=std_logic lab=S3}
C {lab_pin.sym} 820 2240 0 1 {name=l271 sig_type=std_logic lab=BNO}
C {lab_pin.sym} 860 2270 0 0 {name=l272 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 2240 0 0 {name=l273 sig_type=std_logic lab=GND}
T {about 10 I_REF} 900 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2240 0 0 {name=MS4PS w=3.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2270 0 0 {name=l274 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1240 2240 0 1 {name=l275 sig_type=std_logic lab=BPO}
C {lab_pin.sym} 1280 2210 0 0 {name=l276 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 2240 0 0 {name=l277 sig_type=std_logic lab=VST}
T {about 80 I_REF} 1320 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2240 0 0 {name=MS4P w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2270 0 0 {name=l278 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1660 2240 0 1 {name=l279 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1700 2210 0 0 {name=l280 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1700 2240 0 0 {name=l281 sig_type=std_logic lab=VST}
T {switch} 1740 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MS4N w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l282 sig_type=std_logic lab=N4}
C {lab_pin.sym} -20 2400 0 1 {name=l283 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 2430 0 0 {name=l284 sig_type=std_logic lab=S4}
C {lab_pin.sym} 20 2400 0 0 {name=l285 sig_type=std_logic lab=GND}
T {switch} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2400 0 0 {name=MS4S w=3.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 0 {name=l286 sig_type=std_logic lab=S4}
C {lab_pin.sym} 400 2400 0 1 {name=l287 sig_type=std_logic lab=BNO}
C {lab_pin.sym} 440 2430 0 0 {name=l288 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 2400 0 0 {name=l289 sig_type=std_logic lab=GND}
T {about 80 I_REF} 480 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2400 0 0 {name=MS5PS w=0.45u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2430 0 0 {name=l290 sig_type=std_logic lab=P5}
C {lab_pin.sym} 820 2400 0 1 {name=l291 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 2370 0 0 {name=l292 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 2400 0 0 {name=l293 sig_type=std_logic lab=VST}
T {about 1 uA from the rails} 900 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2400 0 0 {name=MS5P w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2430 0 0 {name=l294 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1240 2400 0 1 {name=l295 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1280 2370 0 0 {name=l296 sig_type=std_logic lab=P5}
C {lab_pin.sym} 1280 2400 0 0 {name=l297 sig_type=std_logic lab=VST}
T {switch} 1320 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2400 0 0 {name=MS5N w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 0 {name=l298 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1660 2400 0 1 {name=l299 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1700 2430 0 0 {name=l300 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1700 2400 0 0 {name=l301 sig_type=std_logic lab=GND}
T {switch} 1740 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2560 0 0 {name=MS5S w=0.45u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l302 sig_type=std_logic lab=S5}
C {lab_pin.sym} -20 2560 0 1 {name=l303 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 2590 0 0 {name=l304 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 2560 0 0 {name=l305 sig_type=std_logic lab=GND}
T {about 1 uA from the rails} 60 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2560 0 0 {name=MPKLP w=0.45u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2590 0 0 {name=l306 sig_type=std_logic lab=P6}
C {lab_pin.sym} 400 2560 0 1 {name=l307 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 2530 0 0 {name=l308 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 2560 0 0 {name=l309 sig_type=std_logic lab=VST}
T {tens of uA, limits crowbar in the driver} 480 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2560 0 0 {name=MPKP w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2590 0 0 {name=l310 sig_type=std_logic lab=PK}
C {lab_pin.sym} 820 2560 0 1 {name=l311 sig_type=std_logic lab=N5}
C {lab_pin.sym} 860 2530 0 0 {name=l312 sig_type=std_logic lab=P6}
C {lab_pin.sym} 860 2560 0 0 {name=l313 sig_type=std_logic lab=VST}
T {minimum gate for a fast input} 900 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2560 0 0 {name=MPKN w=0.45u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2530 0 0 {name=l314 sig_type=std_logic lab=PK}
C {lab_pin.sym} 1240 2560 0 1 {name=l315 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1280 2590 0 0 {name=l316 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1280 2560 0 0 {name=l317 sig_type=std_logic lab=GND}
T {minimum gate for a fast input} 1320 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2560 0 0 {name=MPKLN w=0.45u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2530 0 0 {name=l318 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1660 2560 0 1 {name=l319 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 2590 0 0 {name=l320 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 2560 0 0 {name=l321 sig_type=std_logic lab=GND}
T {tens of uA, limits crowbar in the driver} 1740 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2720 0 0 {name=CWPA C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2690 0 0 {name=l322 sig_type=std_logic lab=PA}
C {lab_pin.sym} 0 2750 0 0 {name=l323 sig_type=std_logic lab=GND}
T {PA route} 60 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2720 0 0 {name=CWPB C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 2690 0 0 {name=l324 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 2750 0 0 {name=l325 sig_type=std_logic lab=GND}
T {PB route} 480 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2720 0 0 {name=CWRG C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 2690 0 0 {name=l326 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 840 2750 0 0 {name=l327 sig_type=std_logic lab=GND}
T {RANGE route} 900 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2720 0 0 {name=CWRS C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 2690 0 0 {name=l328 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1260 2750 0 0 {name=l329 sig_type=std_logic lab=GND}
T {RST route} 1320 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2720 0 0 {name=CWBP C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 2690 0 0 {name=l330 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1680 2750 0 0 {name=l331 sig_type=std_logic lab=GND}
T {VBP route} 1740 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2880 0 0 {name=CWBN C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l332 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 2910 0 0 {name=l333 sig_type=std_logic lab=GND}
T {VBN route} 60 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2880 0 0 {name=CWVD C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 2850 0 0 {name=l334 sig_type=std_logic lab=VD}
C {lab_pin.sym} 420 2910 0 0 {name=l335 sig_type=std_logic lab=GND}
T {VD route} 480 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2880 0 0 {name=CWVN C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 2850 0 0 {name=l336 sig_type=std_logic lab=VDN}
C {lab_pin.sym} 840 2910 0 0 {name=l337 sig_type=std_logic lab=GND}
T {VDN route} 900 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2880 0 0 {name=CWPK C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 2850 0 0 {name=l338 sig_type=std_logic lab=PK}
C {lab_pin.sym} 1260 2910 0 0 {name=l339 sig_type=std_logic lab=GND}
T {PK route} 1320 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2880 0 0 {name=CWZ C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 2850 0 0 {name=l340 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1680 2910 0 0 {name=l341 sig_type=std_logic lab=GND}
T {Z route} 1740 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3040 0 0 {name=CWRD C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3010 0 0 {name=l342 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 0 3070 0 0 {name=l343 sig_type=std_logic lab=GND}
T {RSTD route} 60 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3040 0 0 {name=CWN1 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 3010 0 0 {name=l344 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 3070 0 0 {name=l345 sig_type=std_logic lab=GND}
T {N1 route} 480 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3040 0 0 {name=CWN2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 3010 0 0 {name=l346 sig_type=std_logic lab=N2}
C {lab_pin.sym} 840 3070 0 0 {name=l347 sig_type=std_logic lab=GND}
T {N2 route} 900 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3040 0 0 {name=CWN3 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 3010 0 0 {name=l348 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1260 3070 0 0 {name=l349 sig_type=std_logic lab=GND}
T {N3 route} 1320 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3040 0 0 {name=CWN4 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 3010 0 0 {name=l350 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1680 3070 0 0 {name=l351 sig_type=std_logic lab=GND}
T {N4 route} 1740 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=CWN5 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l352 sig_type=std_logic lab=N5}
C {lab_pin.sym} 0 3230 0 0 {name=l353 sig_type=std_logic lab=GND}
T {N5 route} 60 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3200 0 0 {name=CWVST C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l354 sig_type=std_logic lab=VST}
C {lab_pin.sym} 420 3230 0 0 {name=l355 sig_type=std_logic lab=GND}
T {supply rail} 480 3180 0 0 0.2 0.2 {}
