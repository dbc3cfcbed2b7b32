* CDU and trim DAC with column 0 to 3, the mux and the dummy pair, control
* levels through 1 kohm: the fixture of the rin and headroom benches, which
* choose the state with alter in their control blocks
.include $ROOT/spice/array.spice
.include $ROOT/spice/columns.spice

* supplies: the IP on vdd, bias and control levels on the bench supply
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
iibias vddb ibias {ibias}

* control levels through 1 kohm; the state is chosen by alter in the control block
vpre_n pre_n_s 0 {vdd}
rpre_n pre_n_s pre_n 1k
vsel_n0 sel_n0_s 0 0
rsel_n0 sel_n0_s sel_n0 1k
vsel_n1 sel_n1_s 0 {vdd}
rsel_n1 sel_n1_s sel_n1 1k
vsel_n2 sel_n2_s 0 {vdd}
rsel_n2 sel_n2_s sel_n2 1k
vsel_n3 sel_n3_s 0 {vdd}
rsel_n3 sel_n3_s sel_n3 1k
vtsel_n tsel_n_s 0 {vdd}
rtsel_n tsel_n_s tsel_n 1k
vdwl dwl_s 0 0
rdwl dwl_s dwl 1k
vzrst zrst_s 0 {vdd}
rzrst zrst_s zrst 1k
vwl0 wl0_s 0 0
rwl0 wl0_s wl0 1k
vwlx wlx_s 0 0
rwlx wlx_s wlx 1k
vwsel wsel_s 0 0
rwsel wsel_s wsel 1k
vdin din_s 0 0
rdin din_s din 1k
vsl sl_s 0 {vdd}
rsl sl_s sl 1k
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 0
rtrim2 trim2_s trim2 1k
vtrim3 trim3_s 0 {vdd}
rtrim3 trim3_s trim3 1k
vhalf half_s 0 0
rhalf half_s half 1k

* column 0 to 3 with the cells on WL0; the other word lines stay low
xcols bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx
+ pre_n vpre wsel wsel wsel wsel din sl sl vdd 0 columns
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel_n0 sel_n1 sel_n2 sel_n3 dbl dblb tsel_n dl dlb vdd colmux
xdummy dbl dblb dwl pre_n vpre vdd 0 dummy_pair
xdrowload dbl dblb sl sl vdd 0 rowload

* wire loads of the column group
xwdl dl 0 cparasitic c=20f
xwdlb dlb 0 cparasitic c=20f
xwz z 0 cparasitic c=15f
xwzb zb 0 cparasitic c=15f

* sense core leaves under test
vsp dl p 0
vsn dlb n 0
ip 0 dl dc 0 ac 0
in 0 dlb dc 0 ac 0
xcdu p n z zb vpre vzref ibias zrst vbn vbp vdd 0 bo_p bo_p bo_n bo_n a_p a_p a_n a_n bo_r bo_r a_r a_r bo_z bo_z cdu
xdac z zb trim0 trim1 trim2 trim3 half vbn vbp vdd 0 trim_dac

* Row 0 holds Q = 0, so its read draws the cell current from BL0 into P. The operating point
* leaves a symmetric cell at its metastable point, so 200 kohm pulls each Q low and QB high.
rhold0 xcols.xarray.xcell_0_0.q 0 200k
rholdb0 xcols.xarray.xcell_0_0.qb vdd 200k
rhold1 xcols.xarray.xcell_0_1.q 0 200k
rholdb1 xcols.xarray.xcell_0_1.qb vdd 200k
rhold2 xcols.xarray.xcell_0_2.q 0 200k
rholdb2 xcols.xarray.xcell_0_2.qb vdd 200k
rhold3 xcols.xarray.xcell_0_3.q 0 200k
rholdb3 xcols.xarray.xcell_0_3.qb vdd 200k

* Starting guesses for the operating point, the same as in the stability
* bench. Each cell starts from a stored 0; lines that a mux or precharge state
* connects or leaves floating get no guess. The guesses are released after
* the first pass, so the solution is the circuit's own.
.if (vdd < 1.14)
.nodeset v(dl)=0.86 v(dlb)=0.86 v(vpre)=0.86 v(vzref)=0.60 v(z)=0.64 v(zb)=0.64
.nodeset v(bo_p)=0.32 v(bo_n)=0.32 v(a_p)=0.54 v(a_n)=0.54 v(bo_r)=0.31 v(a_r)=0.49
.nodeset v(bo_z)=0.38 v(ibias)=0.40 v(vbn)=0.41 v(vbp)=0.50
.else
.nodeset v(dl)=0.97 v(dlb)=0.97 v(vpre)=0.97 v(vzref)=0.66 v(z)=0.67 v(zb)=0.67
.nodeset v(bo_p)=0.49 v(bo_n)=0.49 v(a_p)=0.71 v(a_n)=0.71 v(bo_r)=0.47 v(a_r)=0.68
.nodeset v(bo_z)=0.34 v(ibias)=0.39 v(vbn)=0.39 v(vbp)=0.66
.endif
.include $ROOT/benches/cell_guesses.spice

.option klu
