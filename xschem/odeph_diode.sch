v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by xschem/entry/place.py from xschem/entry/odeph_diode.dev; edit the device list, not this file} -200 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=LX}
C {ipin.sym} -200 40 0 0 {name=p1 lab=CLR}
C {iopin.sym} -200 80 0 0 {name=p2 lab=VST}
C {iopin.sym} -200 120 0 0 {name=p3 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpass w=1000u l=0.45u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=LX}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VST}
T {1000u, 5.6 ohm at tt and 7.5 ohm at ss, well on VST} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=Msense w=40u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l4 sig_type=std_logic lab=sense}
C {lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} 440 -30 0 0 {name=l6 sig_type=std_logic lab=LX}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=LX}
T {40u/1u, own well on LX, pairs with Mref} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=Rbias w=0.5u l=6u b=0 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l8 sig_type=std_logic lab=sense}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=bias}
T {bias from LX, short for a turn-on within 5 ns at ss} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=Mmirror w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1240 0 0 1 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 0 0 0 {name=l13 sig_type=std_logic lab=GND}
T {10u/1u mirror input, area for offset} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=Mref w=46u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l14 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1660 0 0 1 {name=l15 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1700 -30 0 0 {name=l16 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 0 0 0 {name=l17 sig_type=std_logic lab=VST}
T {46u/1u, wider than Msense to raise the turn-off trip} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=Msink w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l18 sig_type=std_logic lab=cmp}
C {lab_pin.sym} -20 160 0 1 {name=l19 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 190 0 0 {name=l20 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 160 0 0 {name=l21 sig_type=std_logic lab=GND}
T {10u/1u mirror output} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=Mn1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l22 sig_type=std_logic lab=on}
C {lab_pin.sym} 400 160 0 1 {name=l23 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 440 190 0 0 {name=l24 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 160 0 0 {name=l25 sig_type=std_logic lab=GND}
T {on request} 480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 160 0 0 {name=Mp1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l26 sig_type=std_logic lab=on}
C {lab_pin.sym} 820 160 0 1 {name=l27 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 860 130 0 0 {name=l28 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 160 0 0 {name=l29 sig_type=std_logic lab=VST}
T {2u/0.45u, P twice N} 900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 160 0 0 {name=Mp2 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l30 sig_type=std_logic lab=armed_s1}
C {lab_pin.sym} 1240 160 0 1 {name=l31 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1280 130 0 0 {name=l32 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 160 0 0 {name=l33 sig_type=std_logic lab=VST}
T {armed at the first turn-on} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 160 0 0 {name=Mp3 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 0 {name=l34 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1660 160 0 1 {name=l35 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 1700 130 0 0 {name=l36 sig_type=std_logic lab=armed_s1}
C {lab_pin.sym} 1700 160 0 0 {name=l37 sig_type=std_logic lab=VST}
T {3u/0.45u, stack of 2} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=Mn2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l38 sig_type=std_logic lab=armed}
C {lab_pin.sym} -20 320 0 1 {name=l39 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 20 350 0 0 {name=l40 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 320 0 0 {name=l41 sig_type=std_logic lab=GND}
T {0.5u/0.45u NOR pull-down} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 320 0 0 {name=Mn3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l42 sig_type=std_logic lab=armed}
C {lab_pin.sym} 400 320 0 1 {name=l43 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 440 350 0 0 {name=l44 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 320 0 0 {name=l45 sig_type=std_logic lab=GND}
T {0.5u/0.45u NOR pull-down} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=Mp4 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 0 {name=l46 sig_type=std_logic lab=armedb_s1}
C {lab_pin.sym} 820 320 0 1 {name=l47 sig_type=std_logic lab=on}
C {lab_pin.sym} 860 290 0 0 {name=l48 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 320 0 0 {name=l49 sig_type=std_logic lab=VST}
T {3u/0.45u, stack of 2} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=Mp5 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 0 {name=l50 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 1240 320 0 1 {name=l51 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1280 290 0 0 {name=l52 sig_type=std_logic lab=armedb_s1}
C {lab_pin.sym} 1280 320 0 0 {name=l53 sig_type=std_logic lab=VST}
T {3u/0.45u, stack of 2} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 320 0 0 {name=Mn4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l54 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 1660 320 0 1 {name=l55 sig_type=std_logic lab=on}
C {lab_pin.sym} 1700 350 0 0 {name=l56 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 320 0 0 {name=l57 sig_type=std_logic lab=GND}
T {0.5u/0.45u NOR pull-down} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=Mn5 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l58 sig_type=std_logic lab=armedb}
C {lab_pin.sym} -20 480 0 1 {name=l59 sig_type=std_logic lab=armed}
C {lab_pin.sym} 20 510 0 0 {name=l60 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 480 0 0 {name=l61 sig_type=std_logic lab=GND}
T {0.5u/0.45u NOR pull-down} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 480 0 0 {name=Mp6 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=l62 sig_type=std_logic lab=release_s1}
C {lab_pin.sym} 400 480 0 1 {name=l63 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 440 450 0 0 {name=l64 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 480 0 0 {name=l65 sig_type=std_logic lab=VST}
T {3u/0.45u, stack of 2} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 480 0 0 {name=Mp7 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l66 sig_type=std_logic lab=release}
C {lab_pin.sym} 820 480 0 1 {name=l67 sig_type=std_logic lab=on}
C {lab_pin.sym} 860 450 0 0 {name=l68 sig_type=std_logic lab=release_s1}
C {lab_pin.sym} 860 480 0 0 {name=l69 sig_type=std_logic lab=VST}
T {3u/0.45u, stack of 2} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 480 0 0 {name=Mn6 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l70 sig_type=std_logic lab=release}
C {lab_pin.sym} 1240 480 0 1 {name=l71 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 1280 510 0 0 {name=l72 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 480 0 0 {name=l73 sig_type=std_logic lab=GND}
T {0.5u/0.45u NOR pull-down} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 480 0 0 {name=Mn7 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l74 sig_type=std_logic lab=release}
C {lab_pin.sym} 1660 480 0 1 {name=l75 sig_type=std_logic lab=on}
C {lab_pin.sym} 1700 510 0 0 {name=l76 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 480 0 0 {name=l77 sig_type=std_logic lab=GND}
T {0.5u/0.45u NOR pull-down} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=Mp8 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l78 sig_type=std_logic lab=done_s1}
C {lab_pin.sym} -20 640 0 1 {name=l79 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 20 610 0 0 {name=l80 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 640 0 0 {name=l81 sig_type=std_logic lab=VST}
T {set at the first turn-off decision} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=Mp9 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l82 sig_type=std_logic lab=done}
C {lab_pin.sym} 400 640 0 1 {name=l83 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 440 610 0 0 {name=l84 sig_type=std_logic lab=done_s1}
C {lab_pin.sym} 440 640 0 0 {name=l85 sig_type=std_logic lab=VST}
T {3u/0.45u, stack of 2} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=Mn8 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l86 sig_type=std_logic lab=done}
C {lab_pin.sym} 820 640 0 1 {name=l87 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 860 670 0 0 {name=l88 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 640 0 0 {name=l89 sig_type=std_logic lab=GND}
T {0.5u/0.45u NOR pull-down} 900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=Mn9 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l90 sig_type=std_logic lab=done}
C {lab_pin.sym} 1240 640 0 1 {name=l91 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 1280 670 0 0 {name=l92 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 640 0 0 {name=l93 sig_type=std_logic lab=GND}
T {0.5u/0.45u NOR pull-down} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 640 0 0 {name=Mp10 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l94 sig_type=std_logic lab=doneb_s1}
C {lab_pin.sym} 1660 640 0 1 {name=l95 sig_type=std_logic lab=release}
C {lab_pin.sym} 1700 610 0 0 {name=l96 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 640 0 0 {name=l97 sig_type=std_logic lab=VST}
T {3u/0.45u, stack of 2} 1740 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Mp11 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l98 sig_type=std_logic lab=doneb}
C {lab_pin.sym} -20 800 0 1 {name=l99 sig_type=std_logic lab=done}
C {lab_pin.sym} 20 770 0 0 {name=l100 sig_type=std_logic lab=doneb_s1}
C {lab_pin.sym} 20 800 0 0 {name=l101 sig_type=std_logic lab=VST}
T {3u/0.45u, stack of 2} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=Mn10 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l102 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 400 800 0 1 {name=l103 sig_type=std_logic lab=release}
C {lab_pin.sym} 440 830 0 0 {name=l104 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 800 0 0 {name=l105 sig_type=std_logic lab=GND}
T {0.5u/0.45u NOR pull-down} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=Mn11 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l106 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 820 800 0 1 {name=l107 sig_type=std_logic lab=done}
C {lab_pin.sym} 860 830 0 0 {name=l108 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 800 0 0 {name=l109 sig_type=std_logic lab=GND}
T {0.5u/0.45u NOR pull-down} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=Mn12 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l110 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 1240 800 0 1 {name=l111 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 830 0 0 {name=l112 sig_type=std_logic lab=drive1_s1}
C {lab_pin.sym} 1280 800 0 0 {name=l113 sig_type=std_logic lab=GND}
T {gate enable} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=Mn13 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l114 sig_type=std_logic lab=drive1_s1}
C {lab_pin.sym} 1660 800 0 1 {name=l115 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 1700 830 0 0 {name=l116 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 800 0 0 {name=l117 sig_type=std_logic lab=GND}
T {4u/0.45u NAND stack} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=Mp12 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l118 sig_type=std_logic lab=drive1}
C {lab_pin.sym} -20 960 0 1 {name=l119 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 930 0 0 {name=l120 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 960 0 0 {name=l121 sig_type=std_logic lab=VST}
T {4u/0.45u NAND pull-up} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=Mp13 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 0 {name=l122 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 400 960 0 1 {name=l123 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 440 930 0 0 {name=l124 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 960 0 0 {name=l125 sig_type=std_logic lab=VST}
T {4u/0.45u NAND pull-up} 480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 960 0 0 {name=Mn14 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l126 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 820 960 0 1 {name=l127 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 860 990 0 0 {name=l128 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 960 0 0 {name=l129 sig_type=std_logic lab=GND}
T {taper of four} 900 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 960 0 0 {name=Mp14 w=16u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 990 0 0 {name=l130 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1240 960 0 1 {name=l131 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 1280 930 0 0 {name=l132 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 960 0 0 {name=l133 sig_type=std_logic lab=VST}
T {16u/0.45u, P twice N} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 960 0 0 {name=Mn15 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l134 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1660 960 0 1 {name=l135 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1700 990 0 0 {name=l136 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 960 0 0 {name=l137 sig_type=std_logic lab=GND}
T {40u/80u for a 1 ns gate edge} 1740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=Mp15 w=80u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l138 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 1120 0 1 {name=l139 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 20 1090 0 0 {name=l140 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 1120 0 0 {name=l141 sig_type=std_logic lab=VST}
T {80u/0.45u, P twice N} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1120 0 0 {name=Cwlx C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 1090 0 0 {name=l142 sig_type=std_logic lab=LX}
C {lab_pin.sym} 420 1150 0 0 {name=l143 sig_type=std_logic lab=GND}
T {LX wiring} 480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1120 0 0 {name=Cwclr C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 1090 0 0 {name=l144 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 840 1150 0 0 {name=l145 sig_type=std_logic lab=GND}
T {CLR wiring} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1120 0 0 {name=Cwvst C=100f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 1090 0 0 {name=l146 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1260 1150 0 0 {name=l147 sig_type=std_logic lab=GND}
T {supply wiring} 1320 1100 0 0 0.2 0.2 {}
