v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1200 -400 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 1200 -360 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 1200 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 1200 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 0.15u L 0.3u: weak pull-up, so the long access device still writes (0.39 ns at sf_hot)} 240 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=M2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 0.15u L 0.3u: as M1} 560 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 lab=Q}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l7 lab=QB}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -200 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.4u: holds Q under 50 mV in a read} 880 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l9 lab=Q}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -200 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.4u: as M3} 1200 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -230 0 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 1180 -170 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M5 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.15u L 0.8u: 12.7 uA into VCL at sf_hot, 22 uA at tt} 240 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 30 0 0 {name=l17 lab=BL}
C {devices/lab_pin.sym} 180 60 0 0 {name=l18 lab=WL}
C {devices/lab_pin.sym} 220 90 0 0 {name=l19 lab=Q}
C {devices/lab_pin.sym} 220 60 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=M6 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 0.15u L 0.8u: as M5} 560 -18 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 30 0 0 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 500 60 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 540 90 0 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 540 60 0 0 {name=l24 lab=VSS}
