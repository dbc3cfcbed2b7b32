* Column group: four columns of sixteen cells and the sense core

.subckt colgroup WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SEL_N0 SEL_N1 SEL_N2 SEL_N3 TSEL_N DWL WSEL0 WSEL1 WSEL2 WSEL3 DIN ZRST SAE
+ TRIM0 TRIM1 TRIM2 TRIM3 HALF SL SLB DOUT IBIAS VDD VSS
xcols BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N VPRE WSEL0 WSEL1 WSEL2 WSEL3 DIN SL SLB VDD VSS columns
xcore BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL_N0 SEL_N1 SEL_N2 SEL_N3 TSEL_N DWL PRE_N ZRST SAE
+ TRIM0 TRIM1 TRIM2 TRIM3 HALF DOUT VPRE IBIAS VDD VSS sense_core
.ends
