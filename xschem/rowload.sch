v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1200 -400 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 1200 -360 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 1200 -320 0 0 {name=p3 lab=SL}
C {devices/iopin.sym} 1200 -280 0 0 {name=p4 lab=SLB}
C {devices/iopin.sym} 1200 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 1200 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1 l=0.8u w=16.8u ng=112 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 16.8u L 0.8u ng 112: 112 off access devices} 240 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=SL}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M2 l=0.8u w=16.8u ng=112 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 16.8u L 0.8u ng 112: as M1} 560 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l7 lab=SLB}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 -200 0 0 {name=C1 model=cparasitic C=120f spiceprefix=X}
T {C 120f: 150 fF bitline budget less 30 fF of simulated device load} 880 -314 0 0 0.2 0.2 {}
T {Metal2 alone is 128 rows x 1.6 um x 0.3 fF/um = 61 fF} 880 -296 0 0 0.2 0.2 {}
T {the other 59 fF is margin for contacts and coupling} 880 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -230 0 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 840 -170 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 -200 0 0 {name=C2 model=cparasitic C=120f spiceprefix=X}
T {as C1} 1200 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 -230 0 0 {name=l11 lab=BLB}
C {devices/lab_pin.sym} 1160 -170 0 0 {name=l12 lab=VSS}
