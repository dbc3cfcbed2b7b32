* cdu input impedance at P and N, read, test-mode and mux-off states
.include $ROOT/benches/cdu_fixture.spice
.control
set noaskquit
* |Z| at P and N of each state go to rin_STATE.txt for the datasheet plot
set wr_singlescale
set wr_vecnames
op
let vddv = v(vdd)
set vddval = "$&vddv"
setplot const
let rinmax = 0

* read_wl0
alter vwl0 dc = 0
alter vsel_n0 dc = 0
alter vtsel_n dc = $vddval
alter vdwl dc = 0
alter vpre_n dc = $vddval
alter ip ac = 1
ac dec 10 1k 100meg
alter ip ac = 0
let z = abs(v(p)/i(vsp))
let zmax = vecmax(z)
let zlow = z[0]
echo input p read_wl0 max "$&zmax" at 1 kHz "$&zlow"
if zmax > const.rinmax
  let const.rinmax = zmax
end
set pplot = $curplot
alter in ac = 1
ac dec 10 1k 100meg
alter in ac = 0
let z = abs(v(n)/i(vsn))
let zmax = vecmax(z)
let zlow = z[0]
echo input n read_wl0 max "$&zmax" at 1 kHz "$&zlow"
if zmax > const.rinmax
  let const.rinmax = zmax
end
let zp = {$pplot}.z
let zn = z
wrdata rin_read_wl0.txt zp zn
destroy $pplot
destroy

* read_wl1
alter vwl0 dc = $vddval
alter vsel_n0 dc = 0
alter vtsel_n dc = $vddval
alter vdwl dc = 0
alter vpre_n dc = $vddval
alter ip ac = 1
ac dec 10 1k 100meg
alter ip ac = 0
let z = abs(v(p)/i(vsp))
let zmax = vecmax(z)
let zlow = z[0]
echo input p read_wl1 max "$&zmax" at 1 kHz "$&zlow"
if zmax > const.rinmax
  let const.rinmax = zmax
end
set pplot = $curplot
alter in ac = 1
ac dec 10 1k 100meg
alter in ac = 0
let z = abs(v(n)/i(vsn))
let zmax = vecmax(z)
let zlow = z[0]
echo input n read_wl1 max "$&zmax" at 1 kHz "$&zlow"
if zmax > const.rinmax
  let const.rinmax = zmax
end
let zp = {$pplot}.z
let zn = z
wrdata rin_read_wl1.txt zp zn
destroy $pplot
destroy

* test_dwl0
alter vwl0 dc = 0
alter vsel_n0 dc = $vddval
alter vtsel_n dc = 0
alter vdwl dc = 0
alter vpre_n dc = $vddval
alter ip ac = 1
ac dec 10 1k 100meg
alter ip ac = 0
let z = abs(v(p)/i(vsp))
let zmax = vecmax(z)
let zlow = z[0]
echo input p test_dwl0 max "$&zmax" at 1 kHz "$&zlow"
if zmax > const.rinmax
  let const.rinmax = zmax
end
set pplot = $curplot
alter in ac = 1
ac dec 10 1k 100meg
alter in ac = 0
let z = abs(v(n)/i(vsn))
let zmax = vecmax(z)
let zlow = z[0]
echo input n test_dwl0 max "$&zmax" at 1 kHz "$&zlow"
if zmax > const.rinmax
  let const.rinmax = zmax
end
let zp = {$pplot}.z
let zn = z
wrdata rin_test_dwl0.txt zp zn
destroy $pplot
destroy

* test_dwl1
alter vwl0 dc = 0
alter vsel_n0 dc = $vddval
alter vtsel_n dc = 0
alter vdwl dc = $vddval
alter vpre_n dc = $vddval
alter ip ac = 1
ac dec 10 1k 100meg
alter ip ac = 0
let z = abs(v(p)/i(vsp))
let zmax = vecmax(z)
let zlow = z[0]
echo input p test_dwl1 max "$&zmax" at 1 kHz "$&zlow"
if zmax > const.rinmax
  let const.rinmax = zmax
end
set pplot = $curplot
alter in ac = 1
ac dec 10 1k 100meg
alter in ac = 0
let z = abs(v(n)/i(vsn))
let zmax = vecmax(z)
let zlow = z[0]
echo input n test_dwl1 max "$&zmax" at 1 kHz "$&zlow"
if zmax > const.rinmax
  let const.rinmax = zmax
end
let zp = {$pplot}.z
let zn = z
wrdata rin_test_dwl1.txt zp zn
destroy $pplot
destroy

* muxoff
alter vwl0 dc = 0
alter vsel_n0 dc = $vddval
alter vtsel_n dc = $vddval
alter vdwl dc = 0
alter vpre_n dc = 0
alter ip ac = 1
ac dec 10 1k 100meg
alter ip ac = 0
let z = abs(v(p)/i(vsp))
let zmax = vecmax(z)
let zlow = z[0]
echo input p muxoff max "$&zmax" at 1 kHz "$&zlow"
if zmax > const.rinmax
  let const.rinmax = zmax
end
set pplot = $curplot
alter in ac = 1
ac dec 10 1k 100meg
alter in ac = 0
let z = abs(v(n)/i(vsn))
let zmax = vecmax(z)
let zlow = z[0]
echo input n muxoff max "$&zmax" at 1 kHz "$&zlow"
if zmax > const.rinmax
  let const.rinmax = zmax
end
let zp = {$pplot}.z
let zn = z
wrdata rin_muxoff.txt zp zn
destroy $pplot
destroy

setplot const
echo rin_max_ohm = "$&rinmax"
.endc
.end
