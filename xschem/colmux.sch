v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1200 -400 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 1200 -360 0 0 {name=p2 lab=BL1}
C {devices/iopin.sym} 1200 -320 0 0 {name=p3 lab=BL2}
C {devices/iopin.sym} 1200 -280 0 0 {name=p4 lab=BL3}
C {devices/iopin.sym} 1200 -240 0 0 {name=p5 lab=BLB0}
C {devices/iopin.sym} 1200 -200 0 0 {name=p6 lab=BLB1}
C {devices/iopin.sym} 1200 -160 0 0 {name=p7 lab=BLB2}
C {devices/iopin.sym} 1200 -120 0 0 {name=p8 lab=BLB3}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=SEL_N0}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=SEL_N1}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=SEL_N2}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=SEL_N3}
C {devices/iopin.sym} 1200 80 0 0 {name=p13 lab=DBL}
C {devices/iopin.sym} 1200 120 0 0 {name=p14 lab=DBLB}
C {devices/ipin.sym} -400 160 0 0 {name=p15 lab=TSEL_N}
C {devices/iopin.sym} 1200 200 0 0 {name=p16 lab=DL}
C {devices/iopin.sym} 1200 240 0 0 {name=p17 lab=DLB}
C {devices/iopin.sym} 1200 280 0 0 {name=p18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: 0.9 kohm at ss_cold, 0.8 kohm at fs_cold} 240 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=BL0}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=SEL_N0}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=DL}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=M2 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: as M1} 560 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l5 lab=BLB0}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 lab=SEL_N0}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l7 lab=DLB}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=M3 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: as M1} 880 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l9 lab=BL1}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l10 lab=SEL_N1}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l11 lab=DL}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -200 0 0 {name=M4 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: as M1} 1200 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -230 0 0 {name=l13 lab=BLB1}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l14 lab=SEL_N1}
C {devices/lab_pin.sym} 1180 -170 0 0 {name=l15 lab=DLB}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M5 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: as M1} 240 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 30 0 0 {name=l17 lab=BL2}
C {devices/lab_pin.sym} 180 60 0 0 {name=l18 lab=SEL_N2}
C {devices/lab_pin.sym} 220 90 0 0 {name=l19 lab=DL}
C {devices/lab_pin.sym} 220 60 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 60 0 0 {name=M6 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: as M1} 560 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 30 0 0 {name=l21 lab=BLB2}
C {devices/lab_pin.sym} 500 60 0 0 {name=l22 lab=SEL_N2}
C {devices/lab_pin.sym} 540 90 0 0 {name=l23 lab=DLB}
C {devices/lab_pin.sym} 540 60 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 0 0 {name=M7 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: as M1} 880 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 30 0 0 {name=l25 lab=BL3}
C {devices/lab_pin.sym} 820 60 0 0 {name=l26 lab=SEL_N3}
C {devices/lab_pin.sym} 860 90 0 0 {name=l27 lab=DL}
C {devices/lab_pin.sym} 860 60 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 60 0 0 {name=M8 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: as M1} 1200 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l29 lab=BLB3}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l30 lab=SEL_N3}
C {devices/lab_pin.sym} 1180 90 0 0 {name=l31 lab=DLB}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=M9 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: same device as a column input} 240 242 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 290 0 0 {name=l33 lab=DBL}
C {devices/lab_pin.sym} 180 320 0 0 {name=l34 lab=TSEL_N}
C {devices/lab_pin.sym} 220 350 0 0 {name=l35 lab=DL}
C {devices/lab_pin.sym} 220 320 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=M10 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: as M9} 560 242 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 290 0 0 {name=l37 lab=DBLB}
C {devices/lab_pin.sym} 500 320 0 0 {name=l38 lab=TSEL_N}
C {devices/lab_pin.sym} 540 350 0 0 {name=l39 lab=DLB}
C {devices/lab_pin.sym} 540 320 0 0 {name=l40 lab=VDD}
