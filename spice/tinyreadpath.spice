* tinyreadpath top level: column group, its control logic and the trim controller
* SL and SLB set the data of the 112 rows that the row loads stand for.

.subckt tinyreadpath VDD VSS IBIAS CLK RST_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 COL0 COL1 WE DIN SAE TM FUSE_IN0 FUSE_IN1 FUSE_IN2 FUSE_IN3 SL SLB
+ DOUT FUSE0 FUSE1 FUSE2 FUSE3 DONE
xctl CLK COL0 COL1 WE TM DIN SAE PRE_N SEL_N0 SEL_N1 SEL_N2 SEL_N3 TSEL_N DWL
+ WSEL0 WSEL1 WSEL2 WSEL3 ZRST SAEI DINQ VDD VSS colctl
xtrim CLK RST_N TM DOUT FUSE_IN0 FUSE_IN1 FUSE_IN2 FUSE_IN3 TRIM0 TRIM1 TRIM2 TRIM3 HALF
+ FUSE0 FUSE1 FUSE2 FUSE3 DONE VDD VSS trim_ctrl
xcg WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SEL_N0 SEL_N1 SEL_N2 SEL_N3 TSEL_N DWL WSEL0 WSEL1 WSEL2 WSEL3 DINQ ZRST SAEI
+ TRIM0 TRIM1 TRIM2 TRIM3 HALF SL SLB DOUT IBIAS VDD VSS colgroup
.ends
