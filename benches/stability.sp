* cdu loop gains by Tian's method, every loop and mux state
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
* Starting guesses for the operating point, rounded from the ones at tt and at
* 1.08 V (between ss_cold and sf_hot). Each cell starts from a stored 0, as a
* cell holds data; from no guess the cells of rows 1 to 15 went to their
* metastable point. Lines that a mux or precharge state connects or leaves
* floating get no guess. With the guesses each op takes 40 to 110 Newton
* iterations instead of 200 to 500 of gmin stepping, except at fs_cold, where
* it still steps gmin. The guesses are released after the first pass, so the
* solution is the circuit's own.
.if (vdd < 1.14)
.nodeset v(dl)=0.86 v(dlb)=0.86 v(vpre)=0.86
.nodeset v(d_rgc_p)=0.32 v(l_rgc_p)=0.32 v(d_rgc_n)=0.32 v(l_rgc_n)=0.32
.nodeset v(d_shunt_p)=0.54 v(l_shunt_p)=0.54 v(d_shunt_n)=0.54 v(l_shunt_n)=0.54
.nodeset v(d_vpre_rgc)=0.31 v(l_vpre_rgc)=0.31 v(d_vpre_shunt)=0.49 v(l_vpre_shunt)=0.49
.nodeset v(d_vzref)=0.38 v(l_vzref)=0.38 v(ibias)=0.40 v(vbn)=0.41 v(vbp)=0.50
.nodeset v(vzref)=0.60 v(z)=0.64 v(zb)=0.64
.else
.nodeset v(dl)=0.97 v(dlb)=0.97 v(vpre)=0.97
.nodeset v(d_rgc_p)=0.49 v(l_rgc_p)=0.49 v(d_rgc_n)=0.49 v(l_rgc_n)=0.49
.nodeset v(d_shunt_p)=0.71 v(l_shunt_p)=0.71 v(d_shunt_n)=0.71 v(l_shunt_n)=0.71
.nodeset v(d_vpre_rgc)=0.47 v(l_vpre_rgc)=0.47 v(d_vpre_shunt)=0.68 v(l_vpre_shunt)=0.68
.nodeset v(d_vzref)=0.34 v(l_vzref)=0.34 v(ibias)=0.39 v(vbn)=0.39 v(vbp)=0.66
.nodeset v(vzref)=0.66 v(z)=0.67 v(zb)=0.67
.endif
.include $ROOT/benches/cell_guesses.spice
xcdu dl dlb z zb vpre vzref ibias zrst vbn vbp vdd 0 d_rgc_p l_rgc_p d_rgc_n l_rgc_n d_shunt_p l_shunt_p d_shunt_n l_shunt_n
+ d_vpre_rgc l_vpre_rgc d_vpre_shunt l_vpre_shunt d_vzref l_vzref cdu

* Tian probes, driver side d_ and load side l_ of each break
vt_rgc_p d_rgc_p l_rgc_p dc 0 ac 0
it_rgc_p 0 l_rgc_p dc 0 ac 0
vt_rgc_n d_rgc_n l_rgc_n dc 0 ac 0
it_rgc_n 0 l_rgc_n dc 0 ac 0
vt_shunt_p d_shunt_p l_shunt_p dc 0 ac 0
it_shunt_p 0 l_shunt_p dc 0 ac 0
vt_shunt_n d_shunt_n l_shunt_n dc 0 ac 0
it_shunt_n 0 l_shunt_n dc 0 ac 0
vt_vpre_rgc d_vpre_rgc l_vpre_rgc dc 0 ac 0
it_vpre_rgc 0 l_vpre_rgc dc 0 ac 0
vt_vpre_shunt d_vpre_shunt l_vpre_shunt dc 0 ac 0
it_vpre_shunt 0 l_vpre_shunt dc 0 ac 0
vt_vzref d_vzref l_vzref dc 0 ac 0
it_vzref 0 l_vzref dc 0 ac 0

.option klu
.control
set noaskquit
* the RGC loop gains of the read states go to loop_LOOP_STATE.txt for the datasheet plot
set wr_singlescale
set wr_vecnames
op
let vddv = v(vdd)
set vddval = "$&vddv"
setplot const
let pmrgc = 999
let pmmin = 999

* read wl0
set state = read_wl0
alter vwl0 dc = 0
alter vsel_n0 dc = 0
alter vtsel_n dc = $vddval
alter vdwl dc = 0
alter vpre_n dc = $vddval
foreach loop rgc_p rgc_n
  alter vt_$loop ac = 1
  ac dec 10 1meg 5g
  alter vt_$loop ac = 0
  let tv = -v(d_$loop)/v(l_$loop)
  set p1 = $curplot
  alter it_$loop ac = 1
  ac dec 10 1meg 5g
  alter it_$loop ac = 0
  let ti = -i(vt_$loop)/(i(vt_$loop) + 1)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let n = length(mag)
  let cr = ((mag[0,n-2] - 1)*(mag[1,n-1] - 1)) le 0
  let la = log10(mag[0,n-2])
  let lb = log10(mag[1,n-1])
  let phx = ph[0,n-2] + (ph[1,n-1] - ph[0,n-2])*la/(la - lb + 1e-12)
  let pm = vecmin(cr*(180 + phx) + (1 - cr)*999)
  let fc = vecmax(cr*frequency[1,n-1])
  echo loop $loop $state pm "$&pm" fc "$&fc"
  wrdata loop_{$loop}_{$state}.txt mag ph
  if pm < const.pmrgc
    let const.pmrgc = pm
  end
  destroy $p1
  destroy
end
foreach loop shunt_p shunt_n vpre_rgc vpre_shunt vzref
  alter vt_$loop ac = 1
  ac dec 10 1meg 5g
  alter vt_$loop ac = 0
  let tv = -v(d_$loop)/v(l_$loop)
  set p1 = $curplot
  alter it_$loop ac = 1
  ac dec 10 1meg 5g
  alter it_$loop ac = 0
  let ti = -i(vt_$loop)/(i(vt_$loop) + 1)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let n = length(mag)
  let cr = ((mag[0,n-2] - 1)*(mag[1,n-1] - 1)) le 0
  let la = log10(mag[0,n-2])
  let lb = log10(mag[1,n-1])
  let phx = ph[0,n-2] + (ph[1,n-1] - ph[0,n-2])*la/(la - lb + 1e-12)
  let pm = vecmin(cr*(180 + phx) + (1 - cr)*999)
  let fc = vecmax(cr*frequency[1,n-1])
  echo loop $loop $state pm "$&pm" fc "$&fc"
  if pm < const.pmmin
    let const.pmmin = pm
  end
  destroy $p1
  destroy
end

* read wl1
set state = read_wl1
alter vwl0 dc = $vddval
alter vsel_n0 dc = 0
alter vtsel_n dc = $vddval
alter vdwl dc = 0
alter vpre_n dc = $vddval
foreach loop rgc_p rgc_n
  alter vt_$loop ac = 1
  ac dec 10 1meg 5g
  alter vt_$loop ac = 0
  let tv = -v(d_$loop)/v(l_$loop)
  set p1 = $curplot
  alter it_$loop ac = 1
  ac dec 10 1meg 5g
  alter it_$loop ac = 0
  let ti = -i(vt_$loop)/(i(vt_$loop) + 1)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let n = length(mag)
  let cr = ((mag[0,n-2] - 1)*(mag[1,n-1] - 1)) le 0
  let la = log10(mag[0,n-2])
  let lb = log10(mag[1,n-1])
  let phx = ph[0,n-2] + (ph[1,n-1] - ph[0,n-2])*la/(la - lb + 1e-12)
  let pm = vecmin(cr*(180 + phx) + (1 - cr)*999)
  let fc = vecmax(cr*frequency[1,n-1])
  echo loop $loop $state pm "$&pm" fc "$&fc"
  wrdata loop_{$loop}_{$state}.txt mag ph
  if pm < const.pmrgc
    let const.pmrgc = pm
  end
  destroy $p1
  destroy
end
foreach loop shunt_p shunt_n vpre_rgc vpre_shunt vzref
  alter vt_$loop ac = 1
  ac dec 10 1meg 5g
  alter vt_$loop ac = 0
  let tv = -v(d_$loop)/v(l_$loop)
  set p1 = $curplot
  alter it_$loop ac = 1
  ac dec 10 1meg 5g
  alter it_$loop ac = 0
  let ti = -i(vt_$loop)/(i(vt_$loop) + 1)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let n = length(mag)
  let cr = ((mag[0,n-2] - 1)*(mag[1,n-1] - 1)) le 0
  let la = log10(mag[0,n-2])
  let lb = log10(mag[1,n-1])
  let phx = ph[0,n-2] + (ph[1,n-1] - ph[0,n-2])*la/(la - lb + 1e-12)
  let pm = vecmin(cr*(180 + phx) + (1 - cr)*999)
  let fc = vecmax(cr*frequency[1,n-1])
  echo loop $loop $state pm "$&pm" fc "$&fc"
  if pm < const.pmmin
    let const.pmmin = pm
  end
  destroy $p1
  destroy
end

* test dwl0
set state = test_dwl0
alter vwl0 dc = 0
alter vsel_n0 dc = $vddval
alter vtsel_n dc = 0
alter vdwl dc = 0
alter vpre_n dc = $vddval
foreach loop rgc_p rgc_n
  alter vt_$loop ac = 1
  ac dec 10 1meg 5g
  alter vt_$loop ac = 0
  let tv = -v(d_$loop)/v(l_$loop)
  set p1 = $curplot
  alter it_$loop ac = 1
  ac dec 10 1meg 5g
  alter it_$loop ac = 0
  let ti = -i(vt_$loop)/(i(vt_$loop) + 1)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let n = length(mag)
  let cr = ((mag[0,n-2] - 1)*(mag[1,n-1] - 1)) le 0
  let la = log10(mag[0,n-2])
  let lb = log10(mag[1,n-1])
  let phx = ph[0,n-2] + (ph[1,n-1] - ph[0,n-2])*la/(la - lb + 1e-12)
  let pm = vecmin(cr*(180 + phx) + (1 - cr)*999)
  let fc = vecmax(cr*frequency[1,n-1])
  echo loop $loop $state pm "$&pm" fc "$&fc"
  if pm < const.pmrgc
    let const.pmrgc = pm
  end
  destroy $p1
  destroy
end
foreach loop shunt_p shunt_n vpre_rgc vpre_shunt vzref
  alter vt_$loop ac = 1
  ac dec 10 1meg 5g
  alter vt_$loop ac = 0
  let tv = -v(d_$loop)/v(l_$loop)
  set p1 = $curplot
  alter it_$loop ac = 1
  ac dec 10 1meg 5g
  alter it_$loop ac = 0
  let ti = -i(vt_$loop)/(i(vt_$loop) + 1)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let n = length(mag)
  let cr = ((mag[0,n-2] - 1)*(mag[1,n-1] - 1)) le 0
  let la = log10(mag[0,n-2])
  let lb = log10(mag[1,n-1])
  let phx = ph[0,n-2] + (ph[1,n-1] - ph[0,n-2])*la/(la - lb + 1e-12)
  let pm = vecmin(cr*(180 + phx) + (1 - cr)*999)
  let fc = vecmax(cr*frequency[1,n-1])
  echo loop $loop $state pm "$&pm" fc "$&fc"
  if pm < const.pmmin
    let const.pmmin = pm
  end
  destroy $p1
  destroy
end

* test dwl1
set state = test_dwl1
alter vwl0 dc = 0
alter vsel_n0 dc = $vddval
alter vtsel_n dc = 0
alter vdwl dc = $vddval
alter vpre_n dc = $vddval
foreach loop rgc_p rgc_n
  alter vt_$loop ac = 1
  ac dec 10 1meg 5g
  alter vt_$loop ac = 0
  let tv = -v(d_$loop)/v(l_$loop)
  set p1 = $curplot
  alter it_$loop ac = 1
  ac dec 10 1meg 5g
  alter it_$loop ac = 0
  let ti = -i(vt_$loop)/(i(vt_$loop) + 1)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let n = length(mag)
  let cr = ((mag[0,n-2] - 1)*(mag[1,n-1] - 1)) le 0
  let la = log10(mag[0,n-2])
  let lb = log10(mag[1,n-1])
  let phx = ph[0,n-2] + (ph[1,n-1] - ph[0,n-2])*la/(la - lb + 1e-12)
  let pm = vecmin(cr*(180 + phx) + (1 - cr)*999)
  let fc = vecmax(cr*frequency[1,n-1])
  echo loop $loop $state pm "$&pm" fc "$&fc"
  if pm < const.pmrgc
    let const.pmrgc = pm
  end
  destroy $p1
  destroy
end
foreach loop shunt_p shunt_n vpre_rgc vpre_shunt vzref
  alter vt_$loop ac = 1
  ac dec 10 1meg 5g
  alter vt_$loop ac = 0
  let tv = -v(d_$loop)/v(l_$loop)
  set p1 = $curplot
  alter it_$loop ac = 1
  ac dec 10 1meg 5g
  alter it_$loop ac = 0
  let ti = -i(vt_$loop)/(i(vt_$loop) + 1)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let n = length(mag)
  let cr = ((mag[0,n-2] - 1)*(mag[1,n-1] - 1)) le 0
  let la = log10(mag[0,n-2])
  let lb = log10(mag[1,n-1])
  let phx = ph[0,n-2] + (ph[1,n-1] - ph[0,n-2])*la/(la - lb + 1e-12)
  let pm = vecmin(cr*(180 + phx) + (1 - cr)*999)
  let fc = vecmax(cr*frequency[1,n-1])
  echo loop $loop $state pm "$&pm" fc "$&fc"
  if pm < const.pmmin
    let const.pmmin = pm
  end
  destroy $p1
  destroy
end

* muxoff
set state = muxoff
alter vwl0 dc = 0
alter vsel_n0 dc = $vddval
alter vtsel_n dc = $vddval
alter vdwl dc = 0
alter vpre_n dc = 0
foreach loop rgc_p rgc_n
  alter vt_$loop ac = 1
  ac dec 10 1meg 5g
  alter vt_$loop ac = 0
  let tv = -v(d_$loop)/v(l_$loop)
  set p1 = $curplot
  alter it_$loop ac = 1
  ac dec 10 1meg 5g
  alter it_$loop ac = 0
  let ti = -i(vt_$loop)/(i(vt_$loop) + 1)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let n = length(mag)
  let cr = ((mag[0,n-2] - 1)*(mag[1,n-1] - 1)) le 0
  let la = log10(mag[0,n-2])
  let lb = log10(mag[1,n-1])
  let phx = ph[0,n-2] + (ph[1,n-1] - ph[0,n-2])*la/(la - lb + 1e-12)
  let pm = vecmin(cr*(180 + phx) + (1 - cr)*999)
  let fc = vecmax(cr*frequency[1,n-1])
  echo loop $loop $state pm "$&pm" fc "$&fc"
  if pm < const.pmrgc
    let const.pmrgc = pm
  end
  destroy $p1
  destroy
end
foreach loop shunt_p shunt_n vpre_rgc vpre_shunt vzref
  alter vt_$loop ac = 1
  ac dec 10 1meg 5g
  alter vt_$loop ac = 0
  let tv = -v(d_$loop)/v(l_$loop)
  set p1 = $curplot
  alter it_$loop ac = 1
  ac dec 10 1meg 5g
  alter it_$loop ac = 0
  let ti = -i(vt_$loop)/(i(vt_$loop) + 1)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let n = length(mag)
  let cr = ((mag[0,n-2] - 1)*(mag[1,n-1] - 1)) le 0
  let la = log10(mag[0,n-2])
  let lb = log10(mag[1,n-1])
  let phx = ph[0,n-2] + (ph[1,n-1] - ph[0,n-2])*la/(la - lb + 1e-12)
  let pm = vecmin(cr*(180 + phx) + (1 - cr)*999)
  let fc = vecmax(cr*frequency[1,n-1])
  echo loop $loop $state pm "$&pm" fc "$&fc"
  if pm < const.pmmin
    let const.pmmin = pm
  end
  destroy $p1
  destroy
end

setplot const
echo pm_rgc_deg = "$&pmrgc"
echo pm_min_deg = "$&pmmin"
.endc
.end
