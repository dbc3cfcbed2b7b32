* colctl output loads on the column group
.include $ROOT/spice/array.spice
.include $ROOT/spice/columns.spice
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/colgroup.spice
.options klu reltol=1e-3

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
iibias vddb ibias {ibias}

xcg 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_n sel_n0 sel_n1 sel_n2 sel_n3 tsel_n dwl wsel0 wsel1 wsel2 wsel3 dinq zrst saei
+ 0 0 0 vdd 0 vdd 0 dout ibias vdd 0 colgroup

* Each control net is switched alone by an ideal source, 2 ns a net in the
* order of the list below, first edge at 0.5 ns and second at 1.5 ns of its
* slot; the others rest in precharge (PRE_N, DWL, WSEL, DINQ and SAEI low,
* the selects and ZRST high).
vpre_n pre_n 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0)
vsel_n0 sel_n0 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd})
vsel_n1 sel_n1 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0 5.5n 0 5.55n {vdd})
vsel_n2 sel_n2 0 pwl(0 {vdd} 6.5n {vdd} 6.55n 0 7.5n 0 7.55n {vdd})
vsel_n3 sel_n3 0 pwl(0 {vdd} 8.5n {vdd} 8.55n 0 9.5n 0 9.55n {vdd})
vtsel_n tsel_n 0 pwl(0 {vdd} 10.5n {vdd} 10.55n 0 11.5n 0 11.55n {vdd})
vdwl dwl 0 pwl(0 0 12.5n 0 12.55n {vdd} 13.5n {vdd} 13.55n 0)
vwsel0 wsel0 0 pwl(0 0 14.5n 0 14.55n {vdd} 15.5n {vdd} 15.55n 0)
vwsel1 wsel1 0 pwl(0 0 16.5n 0 16.55n {vdd} 17.5n {vdd} 17.55n 0)
vwsel2 wsel2 0 pwl(0 0 18.5n 0 18.55n {vdd} 19.5n {vdd} 19.55n 0)
vwsel3 wsel3 0 pwl(0 0 20.5n 0 20.55n {vdd} 21.5n {vdd} 21.55n 0)
vdinq dinq 0 pwl(0 0 22.5n 0 22.55n {vdd} 23.5n {vdd} 23.55n 0)
vzrst zrst 0 pwl(0 {vdd} 24.5n {vdd} 24.55n 0 25.5n 0 25.55n {vdd})
vsaei saei 0 pwl(0 0 26.5n 0 26.55n {vdd} 27.5n {vdd} 27.55n 0)

.tran 5p 28n
.control
run
let supply = v(vdd)[0]
let start = 0
foreach net pre_n sel_n0 sel_n1 sel_n2 sel_n3 tsel_n dwl wsel0 wsel1 wsel2 wsel3 dinq zrst saei
  let middle = start + 1n
  let stop = start + 2n
  meas tran q_first integ i(v$net) from=$&start to=$&middle
  meas tran q_second integ i(v$net) from=$&middle to=$&stop
  let c_ff = max(abs(q_first), abs(q_second)) / supply * 1e15
  let c_first_ff = abs(q_first) / supply * 1e15
  let c_second_ff = abs(q_second) / supply * 1e15
  echo "load_$net first edge $&c_first_ff fF, second edge $&c_second_ff fF"
  echo "c_{$net}_ff = $&c_ff"
  let start = stop
end
.endc
.end
