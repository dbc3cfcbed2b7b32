* cdu input impedance at P and N with modelled column loads, read, test-mode and mux-off states

* supplies: the IP on vdd, bias and control levels on the bench supply
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
iibias vddb ibias {ibias}

* control levels through 1 kohm; the state is chosen by alter in the control block
vsel_n0 sel_n0_s 0 0
rsel_n0 sel_n0_s sel_n0 1k
vsel_nx sel_nx_s 0 {vdd}
rsel_nx sel_nx_s sel_nx 1k
vtsel_n tsel_n_s 0 {vdd}
rtsel_n tsel_n_s tsel_n 1k
vzrst zrst_s 0 {vdd}
rzrst zrst_s zrst 1k

* Column loads. Each bitline carries the row load's 120 fF of wire and about 80 fF of
* access-device junctions; a read draws a 20 uA cell current from one side only.
.param cbl = 200f
xcbl0 bl0 0 cparasitic c={cbl}
xcblb0 blb0 0 cparasitic c={cbl}
xcbl1 bl1 0 cparasitic c={cbl}
xcblb1 blb1 0 cparasitic c={cbl}
xcbl2 bl2 0 cparasitic c={cbl}
xcblb2 blb2 0 cparasitic c={cbl}
xcbl3 bl3 0 cparasitic c={cbl}
xcblb3 blb3 0 cparasitic c={cbl}
xcdbl dbl 0 cparasitic c={cbl}
xcdblb dblb 0 cparasitic c={cbl}
icell0 bl0 0 dc 0
icellb0 blb0 0 dc 0
idcell dbl 0 dc 0
idcellb dblb 0 dc 0

* the real mux between the bitlines and the cdu
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel_n0 sel_nx sel_nx sel_nx dbl dblb tsel_n dl dlb vdd colmux

* wire loads of the column group
xwdl dl 0 cparasitic c=20f
xwdlb dlb 0 cparasitic c=20f
xwz z 0 cparasitic c=15f
xwzb zb 0 cparasitic c=15f

* cdu under test, Z and ZB held at VZREF by the reset
vsp dl p 0
vsn dlb n 0
ip 0 dl dc 0 ac 0
in 0 dlb dc 0 ac 0
xcdu p n z zb vpre vzref ibias zrst vbn vbp vdd 0 bo_p bo_p bo_n bo_n a_p a_p a_n a_n bo_r bo_r a_r a_r bo_z bo_z cdu

.option klu
.control
set noaskquit
op
let vddv = v(vdd)
set vddval = "$&vddv"
setplot const
let rinmax = 0
let states = 0

* read with the cell current on BL, then on BLB, then the dummy column in test mode, then mux off
foreach state 1 2 3 4 5
  alter icell0 dc = 0
  alter icellb0 dc = 0
  alter idcell dc = 0
  alter idcellb dc = 0
  alter vsel_n0 dc = $vddval
  alter vtsel_n dc = $vddval
  set name = muxoff
  if $state = 1
    set name = read_bl
    alter vsel_n0 dc = 0
    alter icell0 dc = 20u
  end
  if $state = 2
    set name = read_blb
    alter vsel_n0 dc = 0
    alter icellb0 dc = 20u
  end
  if $state = 3
    set name = test_dbl
    alter vtsel_n dc = 0
    alter idcell dc = 20u
  end
  if $state = 4
    set name = test_dblb
    alter vtsel_n dc = 0
    alter idcellb dc = 20u
  end
  foreach side 1 2
    if $side = 1
      alter ip ac = 1
    else
      alter in ac = 1
    end
    ac dec 10 1 100meg
    alter ip ac = 0
    alter in ac = 0
    if $side = 1
      let z = abs(v(p)/i(vsp))
      set input = p
    else
      let z = abs(v(n)/i(vsn))
      set input = n
    end
    let zmax = vecmax(z)
    let zlow = z[0]
    echo input $input $name max "$&zmax" at 1 Hz "$&zlow"
    if zmax > const.rinmax
      let const.rinmax = zmax
    end
    let const.states = const.states + 1
    destroy
  end
end

setplot const
if states < 10
  echo rin_cdu: only "$&states" of 10 state and input runs finished
  quit 1
end
echo rin_max_ohm = "$&rinmax"
.endc
.end
