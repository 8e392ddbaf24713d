v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by xschem/entry/place.py from xschem/entry/odeph_switch.dev; edit the device list, not this file} -200 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=PA}
C {iopin.sym} -200 40 0 0 {name=p1 lab=PB}
C {iopin.sym} -200 80 0 0 {name=p2 lab=LIN}
C {iopin.sym} -200 120 0 0 {name=p3 lab=LX}
C {ipin.sym} -200 160 0 0 {name=p4 lab=SA}
C {ipin.sym} -200 200 0 0 {name=p5 lab=SB}
C {ipin.sym} -200 240 0 0 {name=p6 lab=GA}
C {ipin.sym} -200 280 0 0 {name=p7 lab=GB}
C {ipin.sym} -200 320 0 0 {name=p8 lab=SN}
C {ipin.sym} -200 360 0 0 {name=p9 lab=VBP}
C {ipin.sym} -200 400 0 0 {name=p10 lab=VBN}
C {opin.sym} -200 440 0 0 {name=p11 lab=BGA}
C {opin.sym} -200 480 0 0 {name=p12 lab=BGB}
C {iopin.sym} -200 520 0 0 {name=p13 lab=VST}
C {iopin.sym} -200 560 0 0 {name=p14 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSAP1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=sa_command}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VST}
T {NAND of SA and sb_low, light input load} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MSAP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l4 sig_type=std_logic lab=sa_command}
C {lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=sb_low}
C {lab_pin.sym} 440 -30 0 0 {name=l6 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=VST}
T {NAND of SA and sb_low} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MSAN1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l8 sig_type=std_logic lab=sa_command}
C {lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=SA}
C {lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=sa_stack}
C {lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=GND}
T {stack of 2} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MSAN2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l12 sig_type=std_logic lab=sa_stack}
C {lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=sb_low}
C {lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=GND}
T {stack of 2} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MSAP3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l16 sig_type=std_logic lab=sa_gate}
C {lab_pin.sym} 1660 0 0 1 {name=l17 sig_type=std_logic lab=sa_command}
C {lab_pin.sym} 1700 -30 0 0 {name=l18 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 0 0 0 {name=l19 sig_type=std_logic lab=VST}
T {SA on within a few ns of SB's gate falling} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MSAN3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l20 sig_type=std_logic lab=sa_gate}
C {lab_pin.sym} -20 160 0 1 {name=l21 sig_type=std_logic lab=sa_command}
C {lab_pin.sym} 20 190 0 0 {name=l22 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 160 0 0 {name=l23 sig_type=std_logic lab=GND}
T {weak, about 20 ns from VST to threshold} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 160 0 0 {name=MSADP w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l24 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 400 160 0 1 {name=l25 sig_type=std_logic lab=sa_gate}
C {lab_pin.sym} 440 130 0 0 {name=l26 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 160 0 0 {name=l27 sig_type=std_logic lab=VST}
T {reads SA's gate, trips near 0.3 V} 480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=MSADN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l28 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 820 160 0 1 {name=l29 sig_type=std_logic lab=sa_gate}
C {lab_pin.sym} 860 190 0 0 {name=l30 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 160 0 0 {name=l31 sig_type=std_logic lab=GND}
T {reads SA's gate, trips near 0.3 V} 900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 160 0 0 {name=MSAS1 w=16u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l32 sig_type=std_logic lab=sa_gate}
C {lab_pin.sym} 1240 160 0 1 {name=l33 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 1280 190 0 0 {name=l34 sig_type=std_logic lab=sa_snap}
C {lab_pin.sym} 1280 160 0 0 {name=l35 sig_type=std_logic lab=GND}
T {snaps the gate to ground once under threshold} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 160 0 0 {name=MSAS2 w=16u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 0 {name=l36 sig_type=std_logic lab=sa_snap}
C {lab_pin.sym} 1660 160 0 1 {name=l37 sig_type=std_logic lab=sa_command}
C {lab_pin.sym} 1700 190 0 0 {name=l38 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 160 0 0 {name=l39 sig_type=std_logic lab=GND}
T {only while SA is commanded off} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MSA w=1700u l=0.45u ng=170 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l40 sig_type=std_logic lab=PA}
C {lab_pin.sym} -20 320 0 1 {name=l41 sig_type=std_logic lab=sa_gate}
C {lab_pin.sym} 20 350 0 0 {name=l42 sig_type=std_logic lab=LIN}
C {lab_pin.sym} 20 320 0 0 {name=l43 sig_type=std_logic lab=GND}
T {1.7 mm for 1 ohm at ss, source up to 1.2 V} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MSBP1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 0 {name=l44 sig_type=std_logic lab=sb_command}
C {lab_pin.sym} 400 320 0 1 {name=l45 sig_type=std_logic lab=SB}
C {lab_pin.sym} 440 290 0 0 {name=l46 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 320 0 0 {name=l47 sig_type=std_logic lab=VST}
T {NAND of SB and sa_low, light input load} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=MSBP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 0 {name=l48 sig_type=std_logic lab=sb_command}
C {lab_pin.sym} 820 320 0 1 {name=l49 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 860 290 0 0 {name=l50 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 320 0 0 {name=l51 sig_type=std_logic lab=VST}
T {NAND of SB and sa_low} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=MSBN1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l52 sig_type=std_logic lab=sb_command}
C {lab_pin.sym} 1240 320 0 1 {name=l53 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1280 350 0 0 {name=l54 sig_type=std_logic lab=sb_stack}
C {lab_pin.sym} 1280 320 0 0 {name=l55 sig_type=std_logic lab=GND}
T {stack of 2} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 320 0 0 {name=MSBN2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l56 sig_type=std_logic lab=sb_stack}
C {lab_pin.sym} 1660 320 0 1 {name=l57 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 1700 350 0 0 {name=l58 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 320 0 0 {name=l59 sig_type=std_logic lab=GND}
T {stack of 2} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MSBP3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l60 sig_type=std_logic lab=sb_gate}
C {lab_pin.sym} -20 480 0 1 {name=l61 sig_type=std_logic lab=sb_command}
C {lab_pin.sym} 20 450 0 0 {name=l62 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 480 0 0 {name=l63 sig_type=std_logic lab=VST}
T {SB on within a few ns of SA's gate falling} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 480 0 0 {name=MSBN3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l64 sig_type=std_logic lab=sb_gate}
C {lab_pin.sym} 400 480 0 1 {name=l65 sig_type=std_logic lab=sb_command}
C {lab_pin.sym} 440 510 0 0 {name=l66 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 480 0 0 {name=l67 sig_type=std_logic lab=GND}
T {weak, about 20 ns from VST to threshold} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 480 0 0 {name=MSBDP w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l68 sig_type=std_logic lab=sb_low}
C {lab_pin.sym} 820 480 0 1 {name=l69 sig_type=std_logic lab=sb_gate}
C {lab_pin.sym} 860 450 0 0 {name=l70 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 480 0 0 {name=l71 sig_type=std_logic lab=VST}
T {reads SB's gate, trips near 0.3 V} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 480 0 0 {name=MSBDN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l72 sig_type=std_logic lab=sb_low}
C {lab_pin.sym} 1240 480 0 1 {name=l73 sig_type=std_logic lab=sb_gate}
C {lab_pin.sym} 1280 510 0 0 {name=l74 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 480 0 0 {name=l75 sig_type=std_logic lab=GND}
T {reads SB's gate, trips near 0.3 V} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 480 0 0 {name=MSBS1 w=16u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l76 sig_type=std_logic lab=sb_gate}
C {lab_pin.sym} 1660 480 0 1 {name=l77 sig_type=std_logic lab=sb_low}
C {lab_pin.sym} 1700 510 0 0 {name=l78 sig_type=std_logic lab=sb_snap}
C {lab_pin.sym} 1700 480 0 0 {name=l79 sig_type=std_logic lab=GND}
T {snaps the gate to ground once under threshold} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MSBS2 w=16u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l80 sig_type=std_logic lab=sb_snap}
C {lab_pin.sym} -20 640 0 1 {name=l81 sig_type=std_logic lab=sb_command}
C {lab_pin.sym} 20 670 0 0 {name=l82 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 640 0 0 {name=l83 sig_type=std_logic lab=GND}
T {only while SB is commanded off} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=MSB w=1700u l=0.45u ng=170 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l84 sig_type=std_logic lab=PB}
C {lab_pin.sym} 400 640 0 1 {name=l85 sig_type=std_logic lab=sb_gate}
C {lab_pin.sym} 440 670 0 0 {name=l86 sig_type=std_logic lab=LIN}
C {lab_pin.sym} 440 640 0 0 {name=l87 sig_type=std_logic lab=GND}
T {1.7 mm for 1 ohm at ss, source up to 1.2 V} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 640 0 0 {name=CLIN w=44u l=44u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l88 sig_type=std_logic lab=LIN}
C {lab_pin.sym} 840 670 0 0 {name=l89 sig_type=std_logic lab=GND}
T {about 3 pF, LIN within -70 mV at every corner} 900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=MGAP1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l90 sig_type=std_logic lab=ga_stage1}
C {lab_pin.sym} 1240 640 0 1 {name=l91 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1280 610 0 0 {name=l92 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 640 0 0 {name=l93 sig_type=std_logic lab=VST}
T {2u/0.45u, small input load} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=MGAN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l94 sig_type=std_logic lab=ga_stage1}
C {lab_pin.sym} 1660 640 0 1 {name=l95 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1700 670 0 0 {name=l96 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 640 0 0 {name=l97 sig_type=std_logic lab=GND}
T {1u/0.45u, small input load} 1740 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MGAP2 w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l98 sig_type=std_logic lab=ga_stage2}
C {lab_pin.sym} -20 800 0 1 {name=l99 sig_type=std_logic lab=ga_stage1}
C {lab_pin.sym} 20 770 0 0 {name=l100 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 800 0 0 {name=l101 sig_type=std_logic lab=VST}
T {taper 4} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=MGAN2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l102 sig_type=std_logic lab=ga_stage2}
C {lab_pin.sym} 400 800 0 1 {name=l103 sig_type=std_logic lab=ga_stage1}
C {lab_pin.sym} 440 830 0 0 {name=l104 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 800 0 0 {name=l105 sig_type=std_logic lab=GND}
T {taper 4} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=MGAP3 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l106 sig_type=std_logic lab=ga_stage3}
C {lab_pin.sym} 820 800 0 1 {name=l107 sig_type=std_logic lab=ga_stage2}
C {lab_pin.sym} 860 770 0 0 {name=l108 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 800 0 0 {name=l109 sig_type=std_logic lab=VST}
T {taper 2} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=MGAN3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l110 sig_type=std_logic lab=ga_stage3}
C {lab_pin.sym} 1240 800 0 1 {name=l111 sig_type=std_logic lab=ga_stage2}
C {lab_pin.sym} 1280 830 0 0 {name=l112 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 800 0 0 {name=l113 sig_type=std_logic lab=GND}
T {taper 2} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=MGAP4 w=16u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l114 sig_type=std_logic lab=ga_gate}
C {lab_pin.sym} 1660 800 0 1 {name=l115 sig_type=std_logic lab=ga_stage3}
C {lab_pin.sym} 1700 770 0 0 {name=l116 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 800 0 0 {name=l117 sig_type=std_logic lab=VST}
T {a few ns into about 4 pF, the clamp needs no faster edge} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MGAN4 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l118 sig_type=std_logic lab=ga_gate}
C {lab_pin.sym} -20 960 0 1 {name=l119 sig_type=std_logic lab=ga_stage3}
C {lab_pin.sym} 20 990 0 0 {name=l120 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 960 0 0 {name=l121 sig_type=std_logic lab=GND}
T {a few ns into about 4 pF} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 960 0 0 {name=MGA w=1700u l=0.45u ng=170 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 930 0 0 {name=l122 sig_type=std_logic lab=PA}
C {lab_pin.sym} 400 960 0 1 {name=l123 sig_type=std_logic lab=ga_gate}
C {lab_pin.sym} 440 990 0 0 {name=l124 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 960 0 0 {name=l125 sig_type=std_logic lab=GND}
T {1.7 mm, carries the return current} 480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=MGBP1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 0 {name=l126 sig_type=std_logic lab=gb_stage1}
C {lab_pin.sym} 820 960 0 1 {name=l127 sig_type=std_logic lab=GB}
C {lab_pin.sym} 860 930 0 0 {name=l128 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 960 0 0 {name=l129 sig_type=std_logic lab=VST}
T {2u/0.45u, small input load} 900 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 960 0 0 {name=MGBN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l130 sig_type=std_logic lab=gb_stage1}
C {lab_pin.sym} 1240 960 0 1 {name=l131 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1280 990 0 0 {name=l132 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 960 0 0 {name=l133 sig_type=std_logic lab=GND}
T {1u/0.45u, small input load} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 960 0 0 {name=MGBP2 w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 990 0 0 {name=l134 sig_type=std_logic lab=gb_stage2}
C {lab_pin.sym} 1660 960 0 1 {name=l135 sig_type=std_logic lab=gb_stage1}
C {lab_pin.sym} 1700 930 0 0 {name=l136 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 960 0 0 {name=l137 sig_type=std_logic lab=VST}
T {taper 4} 1740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MGBN2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l138 sig_type=std_logic lab=gb_stage2}
C {lab_pin.sym} -20 1120 0 1 {name=l139 sig_type=std_logic lab=gb_stage1}
C {lab_pin.sym} 20 1150 0 0 {name=l140 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1120 0 0 {name=l141 sig_type=std_logic lab=GND}
T {taper 4} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1120 0 0 {name=MGBP3 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1150 0 0 {name=l142 sig_type=std_logic lab=gb_stage3}
C {lab_pin.sym} 400 1120 0 1 {name=l143 sig_type=std_logic lab=gb_stage2}
C {lab_pin.sym} 440 1090 0 0 {name=l144 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1120 0 0 {name=l145 sig_type=std_logic lab=VST}
T {taper 2} 480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1120 0 0 {name=MGBN3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1090 0 0 {name=l146 sig_type=std_logic lab=gb_stage3}
C {lab_pin.sym} 820 1120 0 1 {name=l147 sig_type=std_logic lab=gb_stage2}
C {lab_pin.sym} 860 1150 0 0 {name=l148 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1120 0 0 {name=l149 sig_type=std_logic lab=GND}
T {taper 2} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1120 0 0 {name=MGBP4 w=16u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1150 0 0 {name=l150 sig_type=std_logic lab=gb_gate}
C {lab_pin.sym} 1240 1120 0 1 {name=l151 sig_type=std_logic lab=gb_stage3}
C {lab_pin.sym} 1280 1090 0 0 {name=l152 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 1120 0 0 {name=l153 sig_type=std_logic lab=VST}
T {a few ns into about 4 pF, the clamp needs no faster edge} 1320 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1120 0 0 {name=MGBN4 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 0 {name=l154 sig_type=std_logic lab=gb_gate}
C {lab_pin.sym} 1660 1120 0 1 {name=l155 sig_type=std_logic lab=gb_stage3}
C {lab_pin.sym} 1700 1150 0 0 {name=l156 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1120 0 0 {name=l157 sig_type=std_logic lab=GND}
T {a few ns into about 4 pF} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MGB w=1700u l=0.45u ng=170 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l158 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 1280 0 1 {name=l159 sig_type=std_logic lab=gb_gate}
C {lab_pin.sym} 20 1310 0 0 {name=l160 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1280 0 0 {name=l161 sig_type=std_logic lab=GND}
T {1.7 mm for 1 ohm at ss in the loop} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=MSNP1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1310 0 0 {name=l162 sig_type=std_logic lab=sn_stage1}
C {lab_pin.sym} 400 1280 0 1 {name=l163 sig_type=std_logic lab=SN}
C {lab_pin.sym} 440 1250 0 0 {name=l164 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1280 0 0 {name=l165 sig_type=std_logic lab=VST}
T {2u/0.45u, small input load} 480 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1280 0 0 {name=MSNN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 0 {name=l166 sig_type=std_logic lab=sn_stage1}
C {lab_pin.sym} 820 1280 0 1 {name=l167 sig_type=std_logic lab=SN}
C {lab_pin.sym} 860 1310 0 0 {name=l168 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1280 0 0 {name=l169 sig_type=std_logic lab=GND}
T {1u/0.45u, small input load} 900 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1280 0 0 {name=MSNP2 w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1310 0 0 {name=l170 sig_type=std_logic lab=sn_stage2}
C {lab_pin.sym} 1240 1280 0 1 {name=l171 sig_type=std_logic lab=sn_stage1}
C {lab_pin.sym} 1280 1250 0 0 {name=l172 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 1280 0 0 {name=l173 sig_type=std_logic lab=VST}
T {taper 4} 1320 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=MSNN2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 0 {name=l174 sig_type=std_logic lab=sn_stage2}
C {lab_pin.sym} 1660 1280 0 1 {name=l175 sig_type=std_logic lab=sn_stage1}
C {lab_pin.sym} 1700 1310 0 0 {name=l176 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1280 0 0 {name=l177 sig_type=std_logic lab=GND}
T {taper 4} 1740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MSNP3 w=32u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l178 sig_type=std_logic lab=sn_stage3}
C {lab_pin.sym} -20 1440 0 1 {name=l179 sig_type=std_logic lab=sn_stage2}
C {lab_pin.sym} 20 1410 0 0 {name=l180 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 1440 0 0 {name=l181 sig_type=std_logic lab=VST}
T {taper 4} 60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1440 0 0 {name=MSNN3 w=16u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1410 0 0 {name=l182 sig_type=std_logic lab=sn_stage3}
C {lab_pin.sym} 400 1440 0 1 {name=l183 sig_type=std_logic lab=sn_stage2}
C {lab_pin.sym} 440 1470 0 0 {name=l184 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 1440 0 0 {name=l185 sig_type=std_logic lab=GND}
T {taper 4} 480 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1440 0 0 {name=MSNP4 w=32u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 0 {name=l186 sig_type=std_logic lab=sn_gate}
C {lab_pin.sym} 820 1440 0 1 {name=l187 sig_type=std_logic lab=sn_stage3}
C {lab_pin.sym} 860 1410 0 0 {name=l188 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 1440 0 0 {name=l189 sig_type=std_logic lab=VST}
T {closes over a few ns, so LX is not discharged in one step} 900 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1440 0 0 {name=MSNN4 w=64u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 0 {name=l190 sig_type=std_logic lab=sn_gate}
C {lab_pin.sym} 1240 1440 0 1 {name=l191 sig_type=std_logic lab=sn_stage3}
C {lab_pin.sym} 1280 1470 0 0 {name=l192 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 1440 0 0 {name=l193 sig_type=std_logic lab=GND}
T {off in under 5 ns} 1320 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1440 0 0 {name=MSN w=1700u l=0.45u ng=170 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 0 {name=l194 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1660 1440 0 1 {name=l195 sig_type=std_logic lab=sn_gate}
C {lab_pin.sym} 1700 1470 0 0 {name=l196 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1440 0 0 {name=l197 sig_type=std_logic lab=GND}
T {1.7 mm for 1 ohm at ss in the loop} 1740 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MBGAN1 w=1u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l198 sig_type=std_logic lab=sensea_drain}
C {lab_pin.sym} -20 1600 0 1 {name=l199 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1630 0 0 {name=l200 sig_type=std_logic lab=PA}
C {lab_pin.sym} 20 1600 0 0 {name=l201 sig_type=std_logic lab=GND}
T {common gate at VBN, I_REF/8 at PA = 0} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MBGAP1 w=1u l=36u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 0 {name=l202 sig_type=std_logic lab=sensea_drain}
C {lab_pin.sym} 400 1600 0 1 {name=l203 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 1570 0 0 {name=l204 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1600 0 0 {name=l205 sig_type=std_logic lab=VST}
T {load about I_REF/3.6, trips near -30 mV} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MBGAP2 w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1630 0 0 {name=l206 sig_type=std_logic lab=sensea_up}
C {lab_pin.sym} 820 1600 0 1 {name=l207 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 1570 0 0 {name=l208 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 1600 0 0 {name=l209 sig_type=std_logic lab=VST}
T {I_REF limit, no crowbar} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=MBGAP3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 0 {name=l210 sig_type=std_logic lab=BGA}
C {lab_pin.sym} 1240 1600 0 1 {name=l211 sig_type=std_logic lab=sensea_drain}
C {lab_pin.sym} 1280 1570 0 0 {name=l212 sig_type=std_logic lab=sensea_up}
C {lab_pin.sym} 1280 1600 0 0 {name=l213 sig_type=std_logic lab=VST}
T {starved inverter} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=MBGAN3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l214 sig_type=std_logic lab=BGA}
C {lab_pin.sym} 1660 1600 0 1 {name=l215 sig_type=std_logic lab=sensea_drain}
C {lab_pin.sym} 1700 1630 0 0 {name=l216 sig_type=std_logic lab=sensea_down}
C {lab_pin.sym} 1700 1600 0 0 {name=l217 sig_type=std_logic lab=GND}
T {starved inverter} 1740 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MBGAN2 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l218 sig_type=std_logic lab=sensea_down}
C {lab_pin.sym} -20 1760 0 1 {name=l219 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1790 0 0 {name=l220 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1760 0 0 {name=l221 sig_type=std_logic lab=GND}
T {I_REF limit, no crowbar} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1760 0 0 {name=MBGBN1 w=1u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1730 0 0 {name=l222 sig_type=std_logic lab=senseb_drain}
C {lab_pin.sym} 400 1760 0 1 {name=l223 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 1790 0 0 {name=l224 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 1760 0 0 {name=l225 sig_type=std_logic lab=GND}
T {common gate at VBN, I_REF/8 at PB = 0} 480 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1760 0 0 {name=MBGBP1 w=1u l=36u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l226 sig_type=std_logic lab=senseb_drain}
C {lab_pin.sym} 820 1760 0 1 {name=l227 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 1730 0 0 {name=l228 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 1760 0 0 {name=l229 sig_type=std_logic lab=VST}
T {load about I_REF/3.6, trips near -30 mV} 900 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1760 0 0 {name=MBGBP2 w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l230 sig_type=std_logic lab=senseb_up}
C {lab_pin.sym} 1240 1760 0 1 {name=l231 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 1730 0 0 {name=l232 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 1760 0 0 {name=l233 sig_type=std_logic lab=VST}
T {I_REF limit, no crowbar} 1320 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1760 0 0 {name=MBGBP3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 0 {name=l234 sig_type=std_logic lab=BGB}
C {lab_pin.sym} 1660 1760 0 1 {name=l235 sig_type=std_logic lab=senseb_drain}
C {lab_pin.sym} 1700 1730 0 0 {name=l236 sig_type=std_logic lab=senseb_up}
C {lab_pin.sym} 1700 1760 0 0 {name=l237 sig_type=std_logic lab=VST}
T {starved inverter} 1740 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1920 0 0 {name=MBGBN3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l238 sig_type=std_logic lab=BGB}
C {lab_pin.sym} -20 1920 0 1 {name=l239 sig_type=std_logic lab=senseb_drain}
C {lab_pin.sym} 20 1950 0 0 {name=l240 sig_type=std_logic lab=senseb_down}
C {lab_pin.sym} 20 1920 0 0 {name=l241 sig_type=std_logic lab=GND}
T {starved inverter} 60 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1920 0 0 {name=MBGBN2 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1890 0 0 {name=l242 sig_type=std_logic lab=senseb_down}
C {lab_pin.sym} 400 1920 0 1 {name=l243 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 1950 0 0 {name=l244 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 1920 0 0 {name=l245 sig_type=std_logic lab=GND}
T {I_REF limit, no crowbar} 480 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1920 0 0 {name=CWPA C=100f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 1890 0 0 {name=l246 sig_type=std_logic lab=PA}
C {lab_pin.sym} 840 1950 0 0 {name=l247 sig_type=std_logic lab=GND}
T {estimated wire load} 900 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1920 0 0 {name=CWPB C=100f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 0 {name=l248 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1260 1950 0 0 {name=l249 sig_type=std_logic lab=GND}
T {estimated wire load} 1320 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1920 0 0 {name=CWLIN C=200f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 1890 0 0 {name=l250 sig_type=std_logic lab=LIN}
C {lab_pin.sym} 1680 1950 0 0 {name=l251 sig_type=std_logic lab=GND}
T {estimated wire load} 1740 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=CWLX C=200f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l252 sig_type=std_logic lab=LX}
C {lab_pin.sym} 0 2110 0 0 {name=l253 sig_type=std_logic lab=GND}
T {estimated wire load} 60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2080 0 0 {name=CWVST C=500f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l254 sig_type=std_logic lab=VST}
C {lab_pin.sym} 420 2110 0 0 {name=l255 sig_type=std_logic lab=GND}
T {estimated wire load} 480 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2080 0 0 {name=CWBGA C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 2050 0 0 {name=l256 sig_type=std_logic lab=BGA}
C {lab_pin.sym} 840 2110 0 0 {name=l257 sig_type=std_logic lab=GND}
T {estimated wire load} 900 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2080 0 0 {name=CWBGB C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 0 {name=l258 sig_type=std_logic lab=BGB}
C {lab_pin.sym} 1260 2110 0 0 {name=l259 sig_type=std_logic lab=GND}
T {estimated wire load} 1320 2060 0 0 0.2 0.2 {}
