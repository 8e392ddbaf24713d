v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by xschem/entry/place.py from xschem/entry/odeph_ref.dev; edit the device list, not this file} -200 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VST}
C {iopin.sym} -200 40 0 0 {name=p1 lab=GND}
C {opin.sym} -200 80 0 0 {name=p2 lab=VBP}
C {opin.sym} -200 120 0 0 {name=p3 lab=VBN}
C {opin.sym} -200 160 0 0 {name=p4 lab=POR}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VST}
T {1u/10u, the unit that defines I_REF} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPM w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l4 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 -30 0 0 {name=l6 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=VST}
T {1u/10u, 1:1 with MPD} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MND w=4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l8 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=NQ1}
C {lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=GND}
T {4u/10u, weak inversion at 2.5 nA} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MNR w=4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=NER}
C {lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=GND}
T {equal to MND, sources track} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=RP w=0.5u l=100u b=67 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l16 sig_type=std_logic lab=NER}
C {lab_pin.sym} 1680 30 0 0 {name=l17 sig_type=std_logic lab=NQ8}
T {6.8 mm of 0.5u, 20 Mohm for 2.5 nA} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=Q1 Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l18 sig_type=std_logic lab=NQ1}
C {lab_pin.sym} -20 160 0 1 {name=l19 sig_type=std_logic lab=NQ1}
C {lab_pin.sym} 20 190 0 0 {name=l20 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 160 0 0 {name=l21 sig_type=std_logic lab=GND}
T {one unit, centre of the 3x3} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 160 0 0 {name=Q8A Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l22 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 400 160 0 1 {name=l23 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 440 190 0 0 {name=l24 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 160 0 0 {name=l25 sig_type=std_logic lab=GND}
T {ring of eight around Q1} 480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 160 0 0 {name=Q8B Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l26 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 820 160 0 1 {name=l27 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 860 190 0 0 {name=l28 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 160 0 0 {name=l29 sig_type=std_logic lab=GND}
T {ring} 900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 160 0 0 {name=Q8C Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l30 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 1240 160 0 1 {name=l31 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 1280 190 0 0 {name=l32 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 160 0 0 {name=l33 sig_type=std_logic lab=GND}
T {ring} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 160 0 0 {name=Q8D Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700 130 0 0 {name=l34 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 1660 160 0 1 {name=l35 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 1700 190 0 0 {name=l36 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 160 0 0 {name=l37 sig_type=std_logic lab=GND}
T {ring} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=Q8E Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l38 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} -20 320 0 1 {name=l39 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 20 350 0 0 {name=l40 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 320 0 0 {name=l41 sig_type=std_logic lab=GND}
T {ring} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 320 0 0 {name=Q8F Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l42 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 400 320 0 1 {name=l43 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 440 350 0 0 {name=l44 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 320 0 0 {name=l45 sig_type=std_logic lab=GND}
T {ring} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 320 0 0 {name=Q8G Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l46 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 820 320 0 1 {name=l47 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 860 350 0 0 {name=l48 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 320 0 0 {name=l49 sig_type=std_logic lab=GND}
T {ring} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 320 0 0 {name=Q8H Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l50 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 1240 320 0 1 {name=l51 sig_type=std_logic lab=NQ8}
C {lab_pin.sym} 1280 350 0 0 {name=l52 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 320 0 0 {name=l53 sig_type=std_logic lab=GND}
T {ring} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=MPN w=1u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1660 320 0 1 {name=l55 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 290 0 0 {name=l56 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 320 0 0 {name=l57 sig_type=std_logic lab=VST}
T {1u/40u, I_REF/4 saves 1.9 nA} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNB w=1u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 480 0 1 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 510 0 0 {name=l60 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 480 0 0 {name=l61 sig_type=std_logic lab=GND}
T {1u/40u, so 1u/10u sinks I_REF} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 480 0 0 {name=MPNS w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=l62 sig_type=std_logic lab=VBNB}
C {lab_pin.sym} 400 480 0 1 {name=l63 sig_type=std_logic lab=N2}
C {lab_pin.sym} 440 450 0 0 {name=l64 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 480 0 0 {name=l65 sig_type=std_logic lab=VST}
T {off at the POR release; on the VBN side it stopped the refstart run at ff} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 480 0 0 {name=MPNB w=2u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 480 0 1 {name=l67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 450 0 0 {name=l68 sig_type=std_logic lab=VBNB}
C {lab_pin.sym} 860 480 0 0 {name=l69 sig_type=std_logic lab=VST}
T {2 I_REF} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 480 0 0 {name=MNBB w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1240 480 0 1 {name=l71 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 510 0 0 {name=l72 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1280 480 0 0 {name=l73 sig_type=std_logic lab=GND}
T {2u/10u at 2 I_REF keeps VBN where MNB puts it} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 480 0 0 {name=MNBS w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l74 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1660 480 0 1 {name=l75 sig_type=std_logic lab=POR}
C {lab_pin.sym} 1700 510 0 0 {name=l76 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 480 0 0 {name=l77 sig_type=std_logic lab=GND}
T {off at the POR release} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MKICK w=0.45u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l78 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -20 640 0 1 {name=l79 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 610 0 0 {name=l80 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 640 0 0 {name=l81 sig_type=std_logic lab=VST}
T {weak kick into the diode side} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=MXUP w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l82 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 640 0 1 {name=l83 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 610 0 0 {name=l84 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 640 0 0 {name=l85 sig_type=std_logic lab=VST}
T {I_REF lifts X once the core runs} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 640 0 0 {name=CX w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l86 sig_type=std_logic lab=X}
C {lab_pin.sym} 840 670 0 0 {name=l87 sig_type=std_logic lab=GND}
T {150 fF holds X low through the ramp} 900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=MXIP w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l88 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1240 640 0 1 {name=l89 sig_type=std_logic lab=X}
C {lab_pin.sym} 1280 610 0 0 {name=l90 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 640 0 0 {name=l91 sig_type=std_logic lab=VST}
T {long L limits crowbar on slow X} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=MXIN w=0.45u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l92 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1660 640 0 1 {name=l93 sig_type=std_logic lab=X}
C {lab_pin.sym} 1700 670 0 0 {name=l94 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 640 0 0 {name=l95 sig_type=std_logic lab=GND}
T {long L limits crowbar on slow X} 1740 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MXFB w=0.45u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l96 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 800 0 1 {name=l97 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 770 0 0 {name=l98 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 800 0 0 {name=l99 sig_type=std_logic lab=VST}
T {snaps X to VST once XB falls} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 800 0 0 {name=QT Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l100 sig_type=std_logic lab=VST}
C {lab_pin.sym} 400 800 0 1 {name=l101 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 830 0 0 {name=l102 sig_type=std_logic lab=T0}
C {lab_pin.sym} 440 800 0 0 {name=l103 sig_type=std_logic lab=GND}
T {first VBE of the trip} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 800 0 0 {name=QT2 Nx="1 selft=0" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l104 sig_type=std_logic lab=T0}
C {lab_pin.sym} 820 800 0 1 {name=l105 sig_type=std_logic lab=T0}
C {lab_pin.sym} 860 830 0 0 {name=l106 sig_type=std_logic lab=T1}
C {lab_pin.sym} 860 800 0 0 {name=l107 sig_type=std_logic lab=GND}
T {second VBE of the trip} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=MPT w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l108 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1240 800 0 1 {name=l109 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1280 770 0 0 {name=l110 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1280 800 0 0 {name=l111 sig_type=std_logic lab=T1}
T {VSG term of the trip, own well} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=MZS w=1u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l112 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1660 800 0 1 {name=l113 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 830 0 0 {name=l114 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 800 0 0 {name=l115 sig_type=std_logic lab=GND}
T {I_REF/4 sink} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MWN w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l116 sig_type=std_logic lab=W}
C {lab_pin.sym} -20 960 0 1 {name=l117 sig_type=std_logic lab=Z}
C {lab_pin.sym} 20 990 0 0 {name=l118 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 960 0 0 {name=l119 sig_type=std_logic lab=GND}
T {VGS term of the trip} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=MWP w=1u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 0 {name=l120 sig_type=std_logic lab=W}
C {lab_pin.sym} 400 960 0 1 {name=l121 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 930 0 0 {name=l122 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 960 0 0 {name=l123 sig_type=std_logic lab=VST}
T {I_REF/4 pull-up} 480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=MCH w=1u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 0 {name=l124 sig_type=std_logic lab=CH}
C {lab_pin.sym} 820 960 0 1 {name=l125 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 930 0 0 {name=l126 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 960 0 0 {name=l127 sig_type=std_logic lab=VST}
T {I_REF/4 into CD} 900 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 960 0 0 {name=MEN w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 990 0 0 {name=l128 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1240 960 0 1 {name=l129 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1280 930 0 0 {name=l130 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1280 960 0 0 {name=l131 sig_type=std_logic lab=VST}
T {charges only after the kick is off} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 960 0 0 {name=MCLW w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l132 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1660 960 0 1 {name=l133 sig_type=std_logic lab=W}
C {lab_pin.sym} 1700 990 0 0 {name=l134 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 960 0 0 {name=l135 sig_type=std_logic lab=GND}
T {clears below the trip} 1740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MCLX w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l136 sig_type=std_logic lab=DL}
C {lab_pin.sym} -20 1120 0 1 {name=l137 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 1150 0 0 {name=l138 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1120 0 0 {name=l139 sig_type=std_logic lab=GND}
T {clears while the kick is on} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1120 0 0 {name=MDLF w=0.45u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1150 0 0 {name=l140 sig_type=std_logic lab=DL}
C {lab_pin.sym} 400 1120 0 1 {name=l141 sig_type=std_logic lab=N1}
C {lab_pin.sym} 440 1090 0 0 {name=l142 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1120 0 0 {name=l143 sig_type=std_logic lab=VST}
T {latches DL once N1 falls, weaker than the clears} 480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1120 0 0 {name=CD w=13u l=13u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 1090 0 0 {name=l144 sig_type=std_logic lab=DL}
C {lab_pin.sym} 840 1150 0 0 {name=l145 sig_type=std_logic lab=GND}
T {250 fF, about 1 ms at I_REF/4} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1120 0 0 {name=MI1P w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1150 0 0 {name=l146 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1240 1120 0 1 {name=l147 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1280 1090 0 0 {name=l148 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 1120 0 0 {name=l149 sig_type=std_logic lab=VST}
T {trips near VST - 0.6 V} 1320 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1120 0 0 {name=MI1N w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 0 {name=l150 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1660 1120 0 1 {name=l151 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1700 1150 0 0 {name=l152 sig_type=std_logic lab=N1S}
C {lab_pin.sym} 1700 1120 0 0 {name=l153 sig_type=std_logic lab=GND}
T {switch} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MI1S w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l154 sig_type=std_logic lab=N1S}
C {lab_pin.sym} -20 1280 0 1 {name=l155 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1310 0 0 {name=l156 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1280 0 0 {name=l157 sig_type=std_logic lab=GND}
T {2 I_REF limit} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=MKP w=0.45u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1310 0 0 {name=l158 sig_type=std_logic lab=K}
C {lab_pin.sym} 400 1280 0 1 {name=l159 sig_type=std_logic lab=N1}
C {lab_pin.sym} 440 1250 0 0 {name=l160 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1280 0 0 {name=l161 sig_type=std_logic lab=VST}
T {K rises once N1 is a VSG below VST} 480 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1280 0 0 {name=MKN w=0.45u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 0 {name=l162 sig_type=std_logic lab=K}
C {lab_pin.sym} 820 1280 0 1 {name=l163 sig_type=std_logic lab=N1}
C {lab_pin.sym} 860 1310 0 0 {name=l164 sig_type=std_logic lab=KS}
C {lab_pin.sym} 860 1280 0 0 {name=l165 sig_type=std_logic lab=GND}
T {switch} 900 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=MKS w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 0 {name=l166 sig_type=std_logic lab=KS}
C {lab_pin.sym} 1240 1280 0 1 {name=l167 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 1310 0 0 {name=l168 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 1280 0 0 {name=l169 sig_type=std_logic lab=GND}
T {I_REF limit sets the high trip of K} 1320 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=MN1K w=0.45u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 0 {name=l170 sig_type=std_logic lab=N1S}
C {lab_pin.sym} 1660 1280 0 1 {name=l171 sig_type=std_logic lab=K}
C {lab_pin.sym} 1700 1310 0 0 {name=l172 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1280 0 0 {name=l173 sig_type=std_logic lab=GND}
T {bypasses the limit once K rises, L 10u so that N2 does not dip} 1740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MSP1 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l174 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 1440 0 1 {name=l175 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 1410 0 0 {name=l176 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 1440 0 0 {name=l177 sig_type=std_logic lab=VST}
T {L 2u limits crowbar on slow N1} 60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1440 0 0 {name=MSP2 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 0 {name=l178 sig_type=std_logic lab=N2}
C {lab_pin.sym} 400 1440 0 1 {name=l179 sig_type=std_logic lab=N1}
C {lab_pin.sym} 440 1410 0 0 {name=l180 sig_type=std_logic lab=SP}
C {lab_pin.sym} 440 1440 0 0 {name=l181 sig_type=std_logic lab=VST}
T {stack} 480 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1440 0 0 {name=MSN2 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1410 0 0 {name=l182 sig_type=std_logic lab=N2}
C {lab_pin.sym} 820 1440 0 1 {name=l183 sig_type=std_logic lab=N1}
C {lab_pin.sym} 860 1470 0 0 {name=l184 sig_type=std_logic lab=SN}
C {lab_pin.sym} 860 1440 0 0 {name=l185 sig_type=std_logic lab=GND}
T {stack} 900 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1440 0 0 {name=MSN1 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 0 {name=l186 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1240 1440 0 1 {name=l187 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1280 1470 0 0 {name=l188 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 1440 0 0 {name=l189 sig_type=std_logic lab=GND}
T {L 2u limits crowbar on slow N1} 1320 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1440 0 0 {name=MSPF w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 0 {name=l190 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1660 1440 0 1 {name=l191 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1700 1410 0 0 {name=l192 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1440 0 0 {name=l193 sig_type=std_logic lab=VST}
T {hysteresis feedback} 1740 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MSNF w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l194 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 1600 0 1 {name=l195 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 1630 0 0 {name=l196 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 1600 0 0 {name=l197 sig_type=std_logic lab=GND}
T {hysteresis feedback} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MOP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 0 {name=l198 sig_type=std_logic lab=POR}
C {lab_pin.sym} 400 1600 0 1 {name=l199 sig_type=std_logic lab=N2}
C {lab_pin.sym} 440 1570 0 0 {name=l200 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1600 0 0 {name=l201 sig_type=std_logic lab=VST}
T {drives the sequencer input} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=MON w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l202 sig_type=std_logic lab=POR}
C {lab_pin.sym} 820 1600 0 1 {name=l203 sig_type=std_logic lab=N2}
C {lab_pin.sym} 860 1630 0 0 {name=l204 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1600 0 0 {name=l205 sig_type=std_logic lab=GND}
T {drives the sequencer input} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1600 0 0 {name=CWBP C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 0 {name=l206 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 1630 0 0 {name=l207 sig_type=std_logic lab=GND}
T {VBP route to the peak detector and senses} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1600 0 0 {name=CWBN C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 0 {name=l208 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1680 1630 0 0 {name=l209 sig_type=std_logic lab=GND}
T {VBN route} 1740 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=CWPOR C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l210 sig_type=std_logic lab=POR}
C {lab_pin.sym} 0 1790 0 0 {name=l211 sig_type=std_logic lab=GND}
T {POR route} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1760 0 0 {name=CWVST C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 1730 0 0 {name=l212 sig_type=std_logic lab=VST}
C {lab_pin.sym} 420 1790 0 0 {name=l213 sig_type=std_logic lab=GND}
T {supply rail} 480 1740 0 0 0.2 0.2 {}
