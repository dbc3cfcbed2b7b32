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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1 l=0.13u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 12u: written bitline within 6 mV of the VPRE pin} 240 -296 0 0 0.2 0.2 {}
T {1.5 ns after PRE_N at ss_cold} 240 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=VPRE}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=BL}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=M2 l=0.13u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 12u: as M1} 560 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l5 lab=VPRE}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=M3 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 4u: BL - BLB within 0.7 mV after 1.5 ns at ss_cold} 880 -278 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l11 lab=BLB}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l12 lab=VDD}
