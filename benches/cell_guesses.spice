* Starting guesses of the 64 cells: each holds a stored 0
.nodeset v(xcols.xarray.xcell_0_0.q)=0 v(xcols.xarray.xcell_0_0.qb)=1.2 v(xcols.xarray.xcell_0_1.q)=0 v(xcols.xarray.xcell_0_1.qb)=1.2 v(xcols.xarray.xcell_0_2.q)=0 v(xcols.xarray.xcell_0_2.qb)=1.2 v(xcols.xarray.xcell_0_3.q)=0 v(xcols.xarray.xcell_0_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_1_0.q)=0 v(xcols.xarray.xcell_1_0.qb)=1.2 v(xcols.xarray.xcell_1_1.q)=0 v(xcols.xarray.xcell_1_1.qb)=1.2 v(xcols.xarray.xcell_1_2.q)=0 v(xcols.xarray.xcell_1_2.qb)=1.2 v(xcols.xarray.xcell_1_3.q)=0 v(xcols.xarray.xcell_1_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_2_0.q)=0 v(xcols.xarray.xcell_2_0.qb)=1.2 v(xcols.xarray.xcell_2_1.q)=0 v(xcols.xarray.xcell_2_1.qb)=1.2 v(xcols.xarray.xcell_2_2.q)=0 v(xcols.xarray.xcell_2_2.qb)=1.2 v(xcols.xarray.xcell_2_3.q)=0 v(xcols.xarray.xcell_2_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_3_0.q)=0 v(xcols.xarray.xcell_3_0.qb)=1.2 v(xcols.xarray.xcell_3_1.q)=0 v(xcols.xarray.xcell_3_1.qb)=1.2 v(xcols.xarray.xcell_3_2.q)=0 v(xcols.xarray.xcell_3_2.qb)=1.2 v(xcols.xarray.xcell_3_3.q)=0 v(xcols.xarray.xcell_3_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_4_0.q)=0 v(xcols.xarray.xcell_4_0.qb)=1.2 v(xcols.xarray.xcell_4_1.q)=0 v(xcols.xarray.xcell_4_1.qb)=1.2 v(xcols.xarray.xcell_4_2.q)=0 v(xcols.xarray.xcell_4_2.qb)=1.2 v(xcols.xarray.xcell_4_3.q)=0 v(xcols.xarray.xcell_4_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_5_0.q)=0 v(xcols.xarray.xcell_5_0.qb)=1.2 v(xcols.xarray.xcell_5_1.q)=0 v(xcols.xarray.xcell_5_1.qb)=1.2 v(xcols.xarray.xcell_5_2.q)=0 v(xcols.xarray.xcell_5_2.qb)=1.2 v(xcols.xarray.xcell_5_3.q)=0 v(xcols.xarray.xcell_5_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_6_0.q)=0 v(xcols.xarray.xcell_6_0.qb)=1.2 v(xcols.xarray.xcell_6_1.q)=0 v(xcols.xarray.xcell_6_1.qb)=1.2 v(xcols.xarray.xcell_6_2.q)=0 v(xcols.xarray.xcell_6_2.qb)=1.2 v(xcols.xarray.xcell_6_3.q)=0 v(xcols.xarray.xcell_6_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_7_0.q)=0 v(xcols.xarray.xcell_7_0.qb)=1.2 v(xcols.xarray.xcell_7_1.q)=0 v(xcols.xarray.xcell_7_1.qb)=1.2 v(xcols.xarray.xcell_7_2.q)=0 v(xcols.xarray.xcell_7_2.qb)=1.2 v(xcols.xarray.xcell_7_3.q)=0 v(xcols.xarray.xcell_7_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_8_0.q)=0 v(xcols.xarray.xcell_8_0.qb)=1.2 v(xcols.xarray.xcell_8_1.q)=0 v(xcols.xarray.xcell_8_1.qb)=1.2 v(xcols.xarray.xcell_8_2.q)=0 v(xcols.xarray.xcell_8_2.qb)=1.2 v(xcols.xarray.xcell_8_3.q)=0 v(xcols.xarray.xcell_8_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_9_0.q)=0 v(xcols.xarray.xcell_9_0.qb)=1.2 v(xcols.xarray.xcell_9_1.q)=0 v(xcols.xarray.xcell_9_1.qb)=1.2 v(xcols.xarray.xcell_9_2.q)=0 v(xcols.xarray.xcell_9_2.qb)=1.2 v(xcols.xarray.xcell_9_3.q)=0 v(xcols.xarray.xcell_9_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_10_0.q)=0 v(xcols.xarray.xcell_10_0.qb)=1.2 v(xcols.xarray.xcell_10_1.q)=0 v(xcols.xarray.xcell_10_1.qb)=1.2 v(xcols.xarray.xcell_10_2.q)=0 v(xcols.xarray.xcell_10_2.qb)=1.2 v(xcols.xarray.xcell_10_3.q)=0 v(xcols.xarray.xcell_10_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_11_0.q)=0 v(xcols.xarray.xcell_11_0.qb)=1.2 v(xcols.xarray.xcell_11_1.q)=0 v(xcols.xarray.xcell_11_1.qb)=1.2 v(xcols.xarray.xcell_11_2.q)=0 v(xcols.xarray.xcell_11_2.qb)=1.2 v(xcols.xarray.xcell_11_3.q)=0 v(xcols.xarray.xcell_11_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_12_0.q)=0 v(xcols.xarray.xcell_12_0.qb)=1.2 v(xcols.xarray.xcell_12_1.q)=0 v(xcols.xarray.xcell_12_1.qb)=1.2 v(xcols.xarray.xcell_12_2.q)=0 v(xcols.xarray.xcell_12_2.qb)=1.2 v(xcols.xarray.xcell_12_3.q)=0 v(xcols.xarray.xcell_12_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_13_0.q)=0 v(xcols.xarray.xcell_13_0.qb)=1.2 v(xcols.xarray.xcell_13_1.q)=0 v(xcols.xarray.xcell_13_1.qb)=1.2 v(xcols.xarray.xcell_13_2.q)=0 v(xcols.xarray.xcell_13_2.qb)=1.2 v(xcols.xarray.xcell_13_3.q)=0 v(xcols.xarray.xcell_13_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_14_0.q)=0 v(xcols.xarray.xcell_14_0.qb)=1.2 v(xcols.xarray.xcell_14_1.q)=0 v(xcols.xarray.xcell_14_1.qb)=1.2 v(xcols.xarray.xcell_14_2.q)=0 v(xcols.xarray.xcell_14_2.qb)=1.2 v(xcols.xarray.xcell_14_3.q)=0 v(xcols.xarray.xcell_14_3.qb)=1.2
.nodeset v(xcols.xarray.xcell_15_0.q)=0 v(xcols.xarray.xcell_15_0.qb)=1.2 v(xcols.xarray.xcell_15_1.q)=0 v(xcols.xarray.xcell_15_1.qb)=1.2 v(xcols.xarray.xcell_15_2.q)=0 v(xcols.xarray.xcell_15_2.qb)=1.2 v(xcols.xarray.xcell_15_3.q)=0 v(xcols.xarray.xcell_15_3.qb)=1.2
