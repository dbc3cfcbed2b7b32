v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1200 -400 0 0 {name=p1 lab=DBL}
C {devices/iopin.sym} 1200 -360 0 0 {name=p2 lab=DBLB}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=DWL}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=PRE_N}
C {devices/iopin.sym} 1200 -240 0 0 {name=p5 lab=VPRE}
C {devices/iopin.sym} 1200 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 1200 -160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1 l=2.8u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.8u L 2.8u: DWL edge charge matches a word-line start at tt} 240 -296 0 0 0.2 0.2 {}
T {sigma dI of the pair about 0.08 uA with M2} 240 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=DBL}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=DWL}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=MID}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M2 l=8.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.8u L 8.3u: 11.3 uA with M1, half a cell current} 560 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l5 lab=MID}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -200 0 0 {name=M3 l=2.8u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.8u L 2.8u: as M1} 880 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l9 lab=DBLB}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l10 lab=DWL}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l11 lab=MIDB}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -200 0 0 {name=M4 l=8.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.8u L 8.3u: as M2} 1200 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -230 0 0 {name=l13 lab=MIDB}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1180 -170 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M5 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: copy of the column precharge} 240 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 30 0 0 {name=l17 lab=VPRE}
C {devices/lab_pin.sym} 180 60 0 0 {name=l18 lab=PRE_N}
C {devices/lab_pin.sym} 220 90 0 0 {name=l19 lab=DBL}
C {devices/lab_pin.sym} 220 60 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 60 0 0 {name=M6 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: as M5} 560 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 30 0 0 {name=l21 lab=VPRE}
C {devices/lab_pin.sym} 500 60 0 0 {name=l22 lab=PRE_N}
C {devices/lab_pin.sym} 540 90 0 0 {name=l23 lab=DBLB}
C {devices/lab_pin.sym} 540 60 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 2u: copy of the column equaliser} 880 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 30 0 0 {name=l25 lab=DBL}
C {devices/lab_pin.sym} 820 60 0 0 {name=l26 lab=PRE_N}
C {devices/lab_pin.sym} 860 90 0 0 {name=l27 lab=DBLB}
C {devices/lab_pin.sym} 860 60 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of the column PRE inverter} 240 242 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 350 0 0 {name=l101 lab=PRE}
C {devices/lab_pin.sym} 180 320 0 0 {name=l102 lab=PRE_N}
C {devices/lab_pin.sym} 220 290 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 220 320 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M9 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M8} 560 242 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 290 0 0 {name=l105 lab=PRE}
C {devices/lab_pin.sym} 500 320 0 0 {name=l106 lab=PRE_N}
C {devices/lab_pin.sym} 540 350 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 540 320 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=M10 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 4u: release dummy as in the column precharge} 880 242 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 290 0 0 {name=l109 lab=DBL}
C {devices/lab_pin.sym} 820 320 0 0 {name=l110 lab=PRE}
C {devices/lab_pin.sym} 860 350 0 0 {name=l111 lab=DBL}
C {devices/lab_pin.sym} 860 320 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 320 0 0 {name=M11 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 4u: as M10, on DBLB} 1200 242 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 290 0 0 {name=l113 lab=DBLB}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l114 lab=PRE}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l115 lab=DBLB}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l116 lab=VDD}
