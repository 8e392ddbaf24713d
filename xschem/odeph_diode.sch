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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mmain w=750u l=0.45u ng=75 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=LX}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=gmain}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VST}
T {750u, off at the first decision near 2 mA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=Mtail w=250u l=0.45u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l4 sig_type=std_logic lab=LX}
C {lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=gtail}
C {lab_pin.sym} 440 -30 0 0 {name=l6 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=VST}
T {250u, four times the drop for the last decision} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=Mrep1 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l8 sig_type=std_logic lab=LX}
C {lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 -30 0 0 {name=l10 sig_type=std_logic lab=rep}
C {lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=VST}
T {one pass finger, gate low like the pass device} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=Mrep2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 -30 0 0 {name=l14 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=VST}
T {second finger, trip at 50 times the bias on the tail} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=Mbypass w=20u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l16 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1660 0 0 1 {name=l17 sig_type=std_logic lab=tail_enable}
C {lab_pin.sym} 1700 -30 0 0 {name=l18 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1700 0 0 0 {name=l19 sig_type=std_logic lab=VST}
T {shorts the replica until the first turn-on, fast tap edge} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=Rstart w=0.5u l=160u b=0 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l20 sig_type=std_logic lab=LX}
C {lab_pin.sym} 0 190 0 0 {name=l21 sig_type=std_logic lab=bias_gate}
T {430 kohm, about 3 uA into Mvt} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=Mvt w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l22 sig_type=std_logic lab=bias_gate}
C {lab_pin.sym} 400 160 0 1 {name=l23 sig_type=std_logic lab=bias_ref}
C {lab_pin.sym} 440 190 0 0 {name=l24 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 160 0 0 {name=l25 sig_type=std_logic lab=GND}
T {wide, VGS near threshold whatever the supply} 480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=Mfollow w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l26 sig_type=std_logic lab=bias_pd}
C {lab_pin.sym} 820 160 0 1 {name=l27 sig_type=std_logic lab=bias_gate}
C {lab_pin.sym} 860 190 0 0 {name=l28 sig_type=std_logic lab=bias_ref}
C {lab_pin.sym} 860 160 0 0 {name=l29 sig_type=std_logic lab=GND}
T {puts VGS of Mvt across Rref} 900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 160 0 0 {name=Rref w=1u l=112u b=0 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 1260 130 0 0 {name=l30 sig_type=std_logic lab=bias_ref}
C {lab_pin.sym} 1260 190 0 0 {name=l31 sig_type=std_logic lab=GND}
T {160 kohm, 4 uA, sets the trip} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 160 0 0 {name=Mpd w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 0 {name=l32 sig_type=std_logic lab=bias_pd}
C {lab_pin.sym} 1660 160 0 1 {name=l33 sig_type=std_logic lab=bias_pd}
C {lab_pin.sym} 1700 130 0 0 {name=l34 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1700 160 0 0 {name=l35 sig_type=std_logic lab=LX}
T {mirror input} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=Mpm w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l36 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 320 0 1 {name=l37 sig_type=std_logic lab=bias_pd}
C {lab_pin.sym} 20 290 0 0 {name=l38 sig_type=std_logic lab=LX}
C {lab_pin.sym} 20 320 0 0 {name=l39 sig_type=std_logic lab=LX}
T {1 to 4, 16 uA} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 320 0 0 {name=Mbias w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l40 sig_type=std_logic lab=bias}
C {lab_pin.sym} 400 320 0 1 {name=l41 sig_type=std_logic lab=bias}
C {lab_pin.sym} 440 350 0 0 {name=l42 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 320 0 0 {name=l43 sig_type=std_logic lab=GND}
T {equal to the sinks} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 320 0 0 {name=Riso w=1u l=22u b=0 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l44 sig_type=std_logic lab=bias}
C {lab_pin.sym} 840 350 0 0 {name=l45 sig_type=std_logic lab=bias_out}
T {30 kohm, the kick on Msink2 settles in about 15 ns} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 320 0 0 {name=Ckick w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l46 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1260 350 0 0 {name=l47 sig_type=std_logic lab=bias_out}
T {lifts Msink2 with the LX edge, turn-on in 3 to 4 ns} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 320 0 0 {name=Ckick_start w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l48 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1680 350 0 0 {name=l49 sig_type=std_logic lab=bias_gate}
T {starts the bias loop with the LX edge} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=Msense w=40u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l50 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 480 0 1 {name=l51 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 450 0 0 {name=l52 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 480 0 0 {name=l53 sig_type=std_logic lab=tap}
T {own well on tap, 40 um2 for offset} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 480 0 0 {name=Mref w=40u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=l54 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 400 480 0 1 {name=l55 sig_type=std_logic lab=sense}
C {lab_pin.sym} 440 450 0 0 {name=l56 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 480 0 0 {name=l57 sig_type=std_logic lab=VST}
T {equal to Msense} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 480 0 0 {name=Mcas w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l58 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 820 480 0 1 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 450 0 0 {name=l60 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 860 480 0 0 {name=l61 sig_type=std_logic lab=VST}
T {cascode, keeps the drain of Mref off cmp} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 480 0 0 {name=Msink1 w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l62 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1240 480 0 1 {name=l63 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1280 510 0 0 {name=l64 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 480 0 0 {name=l65 sig_type=std_logic lab=GND}
T {64 um2 for offset} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 480 0 0 {name=Msink2 w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l66 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1660 480 0 1 {name=l67 sig_type=std_logic lab=bias_out}
C {lab_pin.sym} 1700 510 0 0 {name=l68 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 480 0 0 {name=l69 sig_type=std_logic lab=GND}
T {equal to Msink1} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=Mon_p1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l70 sig_type=std_logic lab=on_up}
C {lab_pin.sym} -20 640 0 1 {name=l71 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 20 610 0 0 {name=l72 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 640 0 0 {name=l73 sig_type=std_logic lab=VST}
T {weak P} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=Mon_p2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l74 sig_type=std_logic lab=schmitt}
C {lab_pin.sym} 400 640 0 1 {name=l75 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 440 610 0 0 {name=l76 sig_type=std_logic lab=on_up}
C {lab_pin.sym} 440 640 0 0 {name=l77 sig_type=std_logic lab=VST}
T {weak P} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=Mon_pf w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=l78 sig_type=std_logic lab=on_up}
C {lab_pin.sym} 820 640 0 1 {name=l79 sig_type=std_logic lab=schmitt}
C {lab_pin.sym} 860 610 0 0 {name=l80 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 640 0 0 {name=l81 sig_type=std_logic lab=VST}
T {long, lowers the falling trip a little} 900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=Mon_n w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l82 sig_type=std_logic lab=schmitt}
C {lab_pin.sym} 1240 640 0 1 {name=l83 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1280 670 0 0 {name=l84 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 640 0 0 {name=l85 sig_type=std_logic lab=GND}
T {strong N, rising trip near 1 V} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=Monb_n w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l86 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1660 640 0 1 {name=l87 sig_type=std_logic lab=schmitt}
C {lab_pin.sym} 1700 670 0 0 {name=l88 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 640 0 0 {name=l89 sig_type=std_logic lab=GND}
T {small load on the Schmitt} 1740 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Monb_p w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l90 sig_type=std_logic lab=onb}
C {lab_pin.sym} -20 800 0 1 {name=l91 sig_type=std_logic lab=schmitt}
C {lab_pin.sym} 20 770 0 0 {name=l92 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 800 0 0 {name=l93 sig_type=std_logic lab=VST}
T {P twice N} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=Mon_bn w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l94 sig_type=std_logic lab=on}
C {lab_pin.sym} 400 800 0 1 {name=l95 sig_type=std_logic lab=onb}
C {lab_pin.sym} 440 830 0 0 {name=l96 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 800 0 0 {name=l97 sig_type=std_logic lab=GND}
T {drives the latches and the NAND} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=Mon_bp w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l98 sig_type=std_logic lab=on}
C {lab_pin.sym} 820 800 0 1 {name=l99 sig_type=std_logic lab=onb}
C {lab_pin.sym} 860 770 0 0 {name=l100 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 800 0 0 {name=l101 sig_type=std_logic lab=VST}
T {P twice N} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=Mhold w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l102 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1240 800 0 1 {name=l103 sig_type=std_logic lab=tail_doneb}
C {lab_pin.sym} 1280 770 0 0 {name=l104 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 800 0 0 {name=l105 sig_type=std_logic lab=VST}
T {overrides the 16 uA sink} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=Me1 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l106 sig_type=std_logic lab=tail_enable}
C {lab_pin.sym} 1660 800 0 1 {name=l107 sig_type=std_logic lab=tail_enableb}
C {lab_pin.sym} 1700 770 0 0 {name=l108 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 800 0 0 {name=l109 sig_type=std_logic lab=VST}
T {drives the tail's output stage, 1 ns turn-on} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=Me2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l110 sig_type=std_logic lab=tail_enable}
C {lab_pin.sym} -20 960 0 1 {name=l111 sig_type=std_logic lab=tail_enableb}
C {lab_pin.sym} 20 990 0 0 {name=l112 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 960 0 0 {name=l113 sig_type=std_logic lab=GND}
T {the tail's turn-off edge} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=Me3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 0 {name=l114 sig_type=std_logic lab=tail_enableb}
C {lab_pin.sym} 400 960 0 1 {name=l115 sig_type=std_logic lab=tail_enable}
C {lab_pin.sym} 440 930 0 0 {name=l116 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 960 0 0 {name=l117 sig_type=std_logic lab=VST}
T {weak, the set takes it down} 480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 960 0 0 {name=Me4 w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l118 sig_type=std_logic lab=tail_enableb}
C {lab_pin.sym} 820 960 0 1 {name=l119 sig_type=std_logic lab=tail_enable}
C {lab_pin.sym} 860 990 0 0 {name=l120 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 960 0 0 {name=l121 sig_type=std_logic lab=GND}
T {weak, the clears take it up} 900 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 960 0 0 {name=Me5 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l122 sig_type=std_logic lab=tail_enableb}
C {lab_pin.sym} 1240 960 0 1 {name=l123 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 990 0 0 {name=l124 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 960 0 0 {name=l125 sig_type=std_logic lab=GND}
T {set on the first turn-on} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 960 0 0 {name=Me6 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 990 0 0 {name=l126 sig_type=std_logic lab=tail_enableb}
C {lab_pin.sym} 1660 960 0 1 {name=l127 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1700 930 0 0 {name=l128 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 960 0 0 {name=l129 sig_type=std_logic lab=VST}
T {clear, wide because it holds the tail off while LX is low} 1740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=Me7 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l130 sig_type=std_logic lab=tail_enableb}
C {lab_pin.sym} -20 1120 0 1 {name=l131 sig_type=std_logic lab=tail_doneb}
C {lab_pin.sym} 20 1090 0 0 {name=l132 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 1120 0 0 {name=l133 sig_type=std_logic lab=VST}
T {clear at the last turn-off} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1120 0 0 {name=Md1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1150 0 0 {name=l134 sig_type=std_logic lab=main_done}
C {lab_pin.sym} 400 1120 0 1 {name=l135 sig_type=std_logic lab=main_doneb}
C {lab_pin.sym} 440 1090 0 0 {name=l136 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 1120 0 0 {name=l137 sig_type=std_logic lab=VST}
T {output inverter} 480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1120 0 0 {name=Md2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1090 0 0 {name=l138 sig_type=std_logic lab=main_done}
C {lab_pin.sym} 820 1120 0 1 {name=l139 sig_type=std_logic lab=main_doneb}
C {lab_pin.sym} 860 1150 0 0 {name=l140 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1120 0 0 {name=l141 sig_type=std_logic lab=GND}
T {output inverter} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1120 0 0 {name=Md3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1150 0 0 {name=l142 sig_type=std_logic lab=main_doneb}
C {lab_pin.sym} 1240 1120 0 1 {name=l143 sig_type=std_logic lab=main_done}
C {lab_pin.sym} 1280 1090 0 0 {name=l144 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 1120 0 0 {name=l145 sig_type=std_logic lab=VST}
T {weak, the set takes it down} 1320 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1120 0 0 {name=Md4 w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 0 {name=l146 sig_type=std_logic lab=main_doneb}
C {lab_pin.sym} 1660 1120 0 1 {name=l147 sig_type=std_logic lab=main_done}
C {lab_pin.sym} 1700 1150 0 0 {name=l148 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1120 0 0 {name=l149 sig_type=std_logic lab=GND}
T {weak, the clear takes it up} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=Md5 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l150 sig_type=std_logic lab=main_doneb}
C {lab_pin.sym} -20 1280 0 1 {name=l151 sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 1310 0 0 {name=l152 sig_type=std_logic lab=main_done_s}
C {lab_pin.sym} 20 1280 0 0 {name=l153 sig_type=std_logic lab=GND}
T {set on the turn-off after the first turn-on} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1280 0 0 {name=Md6 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 0 {name=l154 sig_type=std_logic lab=main_done_s}
C {lab_pin.sym} 400 1280 0 1 {name=l155 sig_type=std_logic lab=tail_enable}
C {lab_pin.sym} 440 1310 0 0 {name=l156 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 1280 0 0 {name=l157 sig_type=std_logic lab=GND}
T {set stack} 480 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=Md7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1310 0 0 {name=l158 sig_type=std_logic lab=main_doneb}
C {lab_pin.sym} 820 1280 0 1 {name=l159 sig_type=std_logic lab=LX}
C {lab_pin.sym} 860 1250 0 0 {name=l160 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 1280 0 0 {name=l161 sig_type=std_logic lab=VST}
T {clear} 900 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1280 0 0 {name=Ms1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1310 0 0 {name=l162 sig_type=std_logic lab=tail_armed}
C {lab_pin.sym} 1240 1280 0 1 {name=l163 sig_type=std_logic lab=tail_armedb}
C {lab_pin.sym} 1280 1250 0 0 {name=l164 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 1280 0 0 {name=l165 sig_type=std_logic lab=VST}
T {output inverter} 1320 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=Ms2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 0 {name=l166 sig_type=std_logic lab=tail_armed}
C {lab_pin.sym} 1660 1280 0 1 {name=l167 sig_type=std_logic lab=tail_armedb}
C {lab_pin.sym} 1700 1310 0 0 {name=l168 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1280 0 0 {name=l169 sig_type=std_logic lab=GND}
T {output inverter} 1740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=Ms3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l170 sig_type=std_logic lab=tail_armedb}
C {lab_pin.sym} -20 1440 0 1 {name=l171 sig_type=std_logic lab=tail_armed}
C {lab_pin.sym} 20 1410 0 0 {name=l172 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 1440 0 0 {name=l173 sig_type=std_logic lab=VST}
T {weak, the set takes it down} 60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1440 0 0 {name=Ms4 w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1410 0 0 {name=l174 sig_type=std_logic lab=tail_armedb}
C {lab_pin.sym} 400 1440 0 1 {name=l175 sig_type=std_logic lab=tail_armed}
C {lab_pin.sym} 440 1470 0 0 {name=l176 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 1440 0 0 {name=l177 sig_type=std_logic lab=GND}
T {weak, the clear takes it up} 480 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1440 0 0 {name=Ms5 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1410 0 0 {name=l178 sig_type=std_logic lab=tail_armedb}
C {lab_pin.sym} 820 1440 0 1 {name=l179 sig_type=std_logic lab=on}
C {lab_pin.sym} 860 1470 0 0 {name=l180 sig_type=std_logic lab=tail_armed_s}
C {lab_pin.sym} 860 1440 0 0 {name=l181 sig_type=std_logic lab=GND}
T {set on turn-on with the main segment off} 900 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1440 0 0 {name=Ms6 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 0 {name=l182 sig_type=std_logic lab=tail_armed_s}
C {lab_pin.sym} 1240 1440 0 1 {name=l183 sig_type=std_logic lab=main_done}
C {lab_pin.sym} 1280 1470 0 0 {name=l184 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 1440 0 0 {name=l185 sig_type=std_logic lab=GND}
T {set stack} 1320 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1440 0 0 {name=Ms7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 0 {name=l186 sig_type=std_logic lab=tail_armedb}
C {lab_pin.sym} 1660 1440 0 1 {name=l187 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1700 1410 0 0 {name=l188 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 1440 0 0 {name=l189 sig_type=std_logic lab=VST}
T {clear} 1740 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=Rlate w=0.5u l=50u b=0 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l190 sig_type=std_logic lab=main_done}
C {lab_pin.sym} 0 1630 0 0 {name=l191 sig_type=std_logic lab=main_done_late}
T {about 140 kohm} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1600 0 0 {name=Clate w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l192 sig_type=std_logic lab=main_done_late}
C {lab_pin.sym} 420 1630 0 0 {name=l193 sig_type=std_logic lab=GND}
T {about 100 fF, sets near 1.2 V after 7 to 10 ns} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=Ms8 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l194 sig_type=std_logic lab=tail_armedb}
C {lab_pin.sym} 820 1600 0 1 {name=l195 sig_type=std_logic lab=main_done_late}
C {lab_pin.sym} 860 1630 0 0 {name=l196 sig_type=std_logic lab=tail_armed_s}
C {lab_pin.sym} 860 1600 0 0 {name=l197 sig_type=std_logic lab=GND}
T {timed set, through Ms6 because main_done_late outlasts the clear by tens of ns} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=Mv1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 0 {name=l198 sig_type=std_logic lab=tail_doneb}
C {lab_pin.sym} 1240 1600 0 1 {name=l199 sig_type=std_logic lab=tail_done}
C {lab_pin.sym} 1280 1570 0 0 {name=l200 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1280 1600 0 0 {name=l201 sig_type=std_logic lab=VST}
T {weak, the set takes it down} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=Mv2 w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l202 sig_type=std_logic lab=tail_doneb}
C {lab_pin.sym} 1660 1600 0 1 {name=l203 sig_type=std_logic lab=tail_done}
C {lab_pin.sym} 1700 1630 0 0 {name=l204 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1600 0 0 {name=l205 sig_type=std_logic lab=GND}
T {weak, the clear takes it up} 1740 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=Mv3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l206 sig_type=std_logic lab=tail_done}
C {lab_pin.sym} -20 1760 0 1 {name=l207 sig_type=std_logic lab=tail_doneb}
C {lab_pin.sym} 20 1730 0 0 {name=l208 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 1760 0 0 {name=l209 sig_type=std_logic lab=VST}
T {feedback inverter} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1760 0 0 {name=Mv4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1730 0 0 {name=l210 sig_type=std_logic lab=tail_done}
C {lab_pin.sym} 400 1760 0 1 {name=l211 sig_type=std_logic lab=tail_doneb}
C {lab_pin.sym} 440 1790 0 0 {name=l212 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 1760 0 0 {name=l213 sig_type=std_logic lab=GND}
T {feedback inverter} 480 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1760 0 0 {name=Mv5 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1730 0 0 {name=l214 sig_type=std_logic lab=tail_doneb}
C {lab_pin.sym} 820 1760 0 1 {name=l215 sig_type=std_logic lab=onb}
C {lab_pin.sym} 860 1790 0 0 {name=l216 sig_type=std_logic lab=tail_done_s}
C {lab_pin.sym} 860 1760 0 0 {name=l217 sig_type=std_logic lab=GND}
T {set on the last turn-off, clears tail_enable and holds cmp} 900 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1760 0 0 {name=Mv6 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 0 {name=l218 sig_type=std_logic lab=tail_done_s}
C {lab_pin.sym} 1240 1760 0 1 {name=l219 sig_type=std_logic lab=tail_armed}
C {lab_pin.sym} 1280 1790 0 0 {name=l220 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 1760 0 0 {name=l221 sig_type=std_logic lab=GND}
T {set stack} 1320 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1760 0 0 {name=Mv7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 0 {name=l222 sig_type=std_logic lab=tail_doneb}
C {lab_pin.sym} 1660 1760 0 1 {name=l223 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1700 1730 0 0 {name=l224 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 1760 0 0 {name=l225 sig_type=std_logic lab=VST}
T {clear} 1740 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1920 0 0 {name=Mg1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l226 sig_type=std_logic lab=main_buffer}
C {lab_pin.sym} -20 1920 0 1 {name=l227 sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 1950 0 0 {name=l228 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1920 0 0 {name=l229 sig_type=std_logic lab=GND}
T {NOR of onb and main_done} 60 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1920 0 0 {name=Mg2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1890 0 0 {name=l230 sig_type=std_logic lab=main_buffer}
C {lab_pin.sym} 400 1920 0 1 {name=l231 sig_type=std_logic lab=main_done}
C {lab_pin.sym} 440 1950 0 0 {name=l232 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 1920 0 0 {name=l233 sig_type=std_logic lab=GND}
T {NOR pull-down} 480 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1920 0 0 {name=Mg3 w=12u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1950 0 0 {name=l234 sig_type=std_logic lab=main_buffer_s}
C {lab_pin.sym} 820 1920 0 1 {name=l235 sig_type=std_logic lab=main_done}
C {lab_pin.sym} 860 1890 0 0 {name=l236 sig_type=std_logic lab=VST}
C {lab_pin.sym} 860 1920 0 0 {name=l237 sig_type=std_logic lab=VST}
T {NOR pull-up} 900 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1920 0 0 {name=Mg4 w=12u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1950 0 0 {name=l238 sig_type=std_logic lab=main_buffer}
C {lab_pin.sym} 1240 1920 0 1 {name=l239 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1280 1890 0 0 {name=l240 sig_type=std_logic lab=main_buffer_s}
C {lab_pin.sym} 1280 1920 0 0 {name=l241 sig_type=std_logic lab=VST}
T {NOR pull-up, next to the output for the turn-on edge} 1320 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1920 0 0 {name=Mg7 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 0 {name=l242 sig_type=std_logic lab=gmain}
C {lab_pin.sym} 1660 1920 0 1 {name=l243 sig_type=std_logic lab=main_buffer}
C {lab_pin.sym} 1700 1950 0 0 {name=l244 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 1920 0 0 {name=l245 sig_type=std_logic lab=GND}
T {1 ns edge into the 750u gate} 1740 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=Mg8 w=16u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l246 sig_type=std_logic lab=gmain}
C {lab_pin.sym} -20 2080 0 1 {name=l247 sig_type=std_logic lab=main_buffer}
C {lab_pin.sym} 20 2050 0 0 {name=l248 sig_type=std_logic lab=VST}
C {lab_pin.sym} 20 2080 0 0 {name=l249 sig_type=std_logic lab=VST}
T {turn-off over a few ns, the tail segment takes the current} 60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2080 0 0 {name=Mknee w=20u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2110 0 0 {name=l250 sig_type=std_logic lab=knee}
C {lab_pin.sym} 400 2080 0 1 {name=l251 sig_type=std_logic lab=knee}
C {lab_pin.sym} 440 2050 0 0 {name=l252 sig_type=std_logic lab=VST}
C {lab_pin.sym} 440 2080 0 0 {name=l253 sig_type=std_logic lab=VST}
T {diode, sets the hold level} 480 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2080 0 0 {name=Mknee_sink w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 0 {name=l254 sig_type=std_logic lab=knee}
C {lab_pin.sym} 820 2080 0 1 {name=l255 sig_type=std_logic lab=bias}
C {lab_pin.sym} 860 2110 0 0 {name=l256 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 2080 0 0 {name=l257 sig_type=std_logic lab=GND}
T {an eighth of Mbias, about 2 uA while LX is high} 900 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2080 0 0 {name=Cknee w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 0 {name=l258 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1260 2110 0 0 {name=l259 sig_type=std_logic lab=knee_kick}
T {about 100 fF against the kick device's gate} 1320 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 2080 0 0 {name=Rknee w=0.5u l=80u b=0 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 1680 2050 0 0 {name=l260 sig_type=std_logic lab=knee_kick}
C {lab_pin.sym} 1680 2110 0 0 {name=l261 sig_type=std_logic lab=GND}
T {about 200 kohm, the kick outlasts the slowest turn-on} 1740 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2240 0 0 {name=Mknee_kick w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l262 sig_type=std_logic lab=knee}
C {lab_pin.sym} -20 2240 0 1 {name=l263 sig_type=std_logic lab=knee_kick}
C {lab_pin.sym} 20 2270 0 0 {name=l264 sig_type=std_logic lab=knee_kick_s}
C {lab_pin.sym} 20 2240 0 0 {name=l265 sig_type=std_logic lab=GND}
T {pulls the hold level down during the kick} 60 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2240 0 0 {name=Mknee_arm w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2210 0 0 {name=l266 sig_type=std_logic lab=knee_kick_s}
C {lab_pin.sym} 400 2240 0 1 {name=l267 sig_type=std_logic lab=gtail}
C {lab_pin.sym} 440 2270 0 0 {name=l268 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 2240 0 0 {name=l269 sig_type=std_logic lab=GND}
T {ends the kick once the tail gate is driven low, since from there it only burns current} 480 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2240 0 0 {name=Mh9 w=16u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2210 0 0 {name=l270 sig_type=std_logic lab=gtail}
C {lab_pin.sym} 820 2240 0 1 {name=l271 sig_type=std_logic lab=tail_enable}
C {lab_pin.sym} 860 2270 0 0 {name=l272 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 2240 0 0 {name=l273 sig_type=std_logic lab=GND}
T {1 ns turn-on edge into the 250u gate} 900 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2240 0 0 {name=Mh10 w=32u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2270 0 0 {name=l274 sig_type=std_logic lab=gtail}
C {lab_pin.sym} 1240 2240 0 1 {name=l275 sig_type=std_logic lab=tail_enable}
C {lab_pin.sym} 1280 2210 0 0 {name=l276 sig_type=std_logic lab=knee}
C {lab_pin.sym} 1280 2240 0 0 {name=l277 sig_type=std_logic lab=knee}
T {fast turn-off to the hold level, own well on knee against the body effect} 1320 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2240 0 0 {name=Mh11 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2270 0 0 {name=l278 sig_type=std_logic lab=gtail}
C {lab_pin.sym} 1660 2240 0 1 {name=l279 sig_type=std_logic lab=LX}
C {lab_pin.sym} 1700 2210 0 0 {name=l280 sig_type=std_logic lab=VST}
C {lab_pin.sym} 1700 2240 0 0 {name=l281 sig_type=std_logic lab=VST}
T {full off once LX falls below VST by a threshold} 1740 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=Cwlx C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l282 sig_type=std_logic lab=LX}
C {lab_pin.sym} 0 2430 0 0 {name=l283 sig_type=std_logic lab=GND}
T {LX wiring} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2400 0 0 {name=Cwclr C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l284 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 420 2430 0 0 {name=l285 sig_type=std_logic lab=GND}
T {CLR wiring} 480 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2400 0 0 {name=Cwvst C=100f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 2370 0 0 {name=l286 sig_type=std_logic lab=VST}
C {lab_pin.sym} 840 2430 0 0 {name=l287 sig_type=std_logic lab=GND}
T {supply wiring} 900 2380 0 0 0.2 0.2 {}
