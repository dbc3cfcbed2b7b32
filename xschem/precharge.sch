v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1200 -400 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 1200 -360 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=PRE_N}
C {devices/iopin.sym} 1200 -280 0 0 {name=p4 lab=VPRE}
C {devices/iopin.sym} 1200 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 1200 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: a written bitline settles on the low-impedance VPRE} 240 -296 0 0 0.2 0.2 {}
T {well inside the precharge phase; small for a small release kick} 240 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=VPRE}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=BL}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=M2 l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 6u: as M1} 560 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l5 lab=VPRE}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 2u: BL - BLB under 1 mV at the end of precharge} 880 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l11 lab=BLB}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local PRE for the dummies, one gate behind PRE_N} 240 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 90 0 0 {name=l13 lab=PRE}
C {devices/lab_pin.sym} 180 60 0 0 {name=l14 lab=PRE_N}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 220 60 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=M5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.75u: PRE falls within 30 ps of PRE_N rising} 560 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 30 0 0 {name=l17 lab=PRE}
C {devices/lab_pin.sym} 500 60 0 0 {name=l18 lab=PRE_N}
C {devices/lab_pin.sym} 540 90 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 540 60 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 0 0 {name=M6 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 4u: half of M1 and of M3 shorted on BL} 880 -18 0 0 0.2 0.2 {}
T {takes back their channel charge at release} 880 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 30 0 0 {name=l21 lab=BL}
C {devices/lab_pin.sym} 820 60 0 0 {name=l22 lab=PRE}
C {devices/lab_pin.sym} 860 90 0 0 {name=l23 lab=BL}
C {devices/lab_pin.sym} 860 60 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 60 0 0 {name=M7 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 4u: as M6, on BLB} 1200 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l25 lab=BLB}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l26 lab=PRE}
C {devices/lab_pin.sym} 1180 90 0 0 {name=l27 lab=BLB}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l28 lab=VDD}
