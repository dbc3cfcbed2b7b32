v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=DOUT}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=DOUTB}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
T {NMOS-input StrongARM with a set-reset stage driven equally from both sides} -400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=18u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 18u: tail, regeneration starts sooner; 20 mV in 0.3 ns at ss_cold} 60 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 12u: gm at 0.6 V common mode, kept so Z sees the same load} 560 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=XP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 12u: matches M1} 1060 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=XN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 2.4u: NMOS regeneration, the faster half of the loop; wider against the drawn wiring} 1560 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=OUTM}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=XP}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 2.4u: matches M3} 60 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=OUTM}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=XN}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 1.2u: PMOS regeneration, less load than 1.5u for the same delay} 560 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 270 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 480 300 0 0 {name=l22 lab=OUTP}
C {devices/lab_pin.sym} 520 330 0 1 {name=l23 lab=OUTM}
C {devices/lab_pin.sym} 520 300 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 1.2u: matches M5} 1060 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l26 lab=OUTM}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l27 lab=OUTP}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 1u: OUTM, and XP through M3, back at their reset level before the next strobe at ss_cold, so no decision leans on the last} 1560 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l30 lab=SAE}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l31 lab=OUTM}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 1u: matches M7} 60 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=SAE}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 3u: DOUT rise into 10 fF and the drawn wiring, as strong as M11} 560 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 570 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 480 600 0 0 {name=l38 lab=OUTM}
C {devices/lab_pin.sym} 520 630 0 1 {name=l39 lab=DOUT}
C {devices/lab_pin.sym} 520 600 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 2u: DOUT fall, as strong as M9} 1060 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l41 lab=DOUT}
C {devices/lab_pin.sym} 980 600 0 0 {name=l42 lab=R}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 3u: mirror of M9} 1560 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l46 lab=OUTP}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l47 lab=DOUTB}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 2u: mirror of M11} 60 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 lab=DOUTB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 lab=S}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 2u over 0.15u: trips high, so S rises as soon as OUTM falls, and drives M15} 560 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 870 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 480 900 0 0 {name=l54 lab=OUTM}
C {devices/lab_pin.sym} 520 930 0 1 {name=l55 lab=S}
C {devices/lab_pin.sym} 520 900 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.15u: only holds S low in reset} 1060 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l57 lab=S}
C {devices/lab_pin.sym} 980 900 0 0 {name=l58 lab=OUTM}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 2u: mirror of M17} 1560 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l62 lab=OUTP}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l63 lab=R}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.15u: mirror of M18} 60 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 lab=R}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=OUTP}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 0.15u: keeper, weak so M11 and M15 win quickly} 560 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l70 lab=DOUTB}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l71 lab=DOUT}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.15u: keeper, weak so M9 and M13 win quickly} 1060 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l73 lab=DOUT}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l74 lab=DOUTB}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 0.15u: mirror of M10} 1560 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l78 lab=DOUT}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l79 lab=DOUTB}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.15u: mirror of M12} 60 1430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l81 lab=DOUTB}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l82 lab=DOUT}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l84 lab=VSS}
