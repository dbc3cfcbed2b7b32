* Sense core: column mux, dummy pair, CDU, trim DAC and latch
* Each CDU loop leaves the cell as a pin pair (driver, load) that is joined
* here, so the stability bench can open one loop at a time.

.subckt sense_core BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ TSEL_N DWL PRE_N ZRST SAE TRIM0 TRIM1 TRIM2 TRIM3 HALF DOUT VPRE IBIAS VDD VSS
xmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL_N0 SEL_N1 SEL_N2 SEL_N3 DBL DBLB TSEL_N DL DLB VDD colmux

* replica bitlines: the dummy stacks with their precharge copy and row loads
xdummy DBL DBLB DWL PRE_N VPRE VDD VSS dummy_pair
xdload DBL DBLB VDD VDD VDD VSS rowload

xcdu DL DLB Z ZB VPRE VZREF IBIAS ZRST VBN VBP VDD VSS
+ GP GP GN GN AP AP AN AN GR GR AR AR GZ GZ cdu
xtrim Z ZB TRIM0 TRIM1 TRIM2 TRIM3 HALF VBN VBP VDD VSS trim_dac
xlatch Z ZB SAE DOUT DOUTB VDD VSS sa_latch

* wire loads: mux to CDU about 60 um, CDU to latch about 30 um of Metal2
xwdl DL VSS cparasitic c=15f
xwdlb DLB VSS cparasitic c=15f
xwz Z VSS cparasitic c=8f
xwzb ZB VSS cparasitic c=8f
.ends
