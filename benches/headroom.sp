* Saturation margin of the CDU and DAC current devices, read and test states,
* word line low and high. It reads each device's operating point by its
* schematic name, so it runs on the schematic (signoff sim --schematic, make
* headroom): an extracted cell's devices are renumbered.
.include $ROOT/benches/cdu_fixture.spice
.control
set noaskquit
op
let vddv = v(vdd)
set vddval = "$&vddv"
setplot const
* Saturation margin of every CDU and DAC current device in the read and test
* states. Switches, inverters, diodes and the triode device of the cascode bias
* are left out.
set ncdu = ( mb0 mb1 mb4 mb8 mb10 mtp mxp mrp mldp mlop mip mtn mxn mrn mldn mlon min mtr mxr mrr mldr mlor mir mopc mop monc mon mtz mxz mrz mldz mloz mzs )
set pcdu = ( mb2 mb3 mb7 mb9 msop msdp mcop mcdp mfp msp mson msdn mcon mcdn mfn msn msor msdr mcor mcdr mfr msr mcp1 mkp1 mcp2 mkp2 mcn1 mkn1 mcn2 mkn2 msoz msdz mcoz mcdz mzb )
set ndac = ( mkz mkb )
* DAC units that conduct at the fixture's code 8 with HALF low; the other copy
* of each bit has the same size and bias, with its drain on the other side
set pdac = ( muz3 mub0 mub1 mub2 mhz mhc )
let satmv = 999
set satdev = none
compose state_wl values 0 1 0 0
compose state_sel values 0 0 1 1
compose state_dwl values 0 0 0 1
let state = 0
repeat 4
  let level = $vddval * const.state_wl[const.state]
  alter vwl0 dc = $&level
  let level = $vddval * const.state_sel[const.state]
  alter vsel_n0 dc = $&level
  let level = $vddval * (1 - const.state_sel[const.state])
  alter vtsel_n dc = $&level
  let level = $vddval * const.state_dwl[const.state]
  alter vdwl dc = $&level
  alter vpre_n dc = $vddval
  op
  foreach dev $ncdu
    let margin = 1000*(abs(@n.xcdu.x{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xcdu.x{$dev}.nsg13_lv_nmos[vdss]))
    if margin < const.satmv
      let const.satmv = margin
      set satdev = "cdu $dev in state $&const.state"
    end
  end
  foreach dev $pcdu
    let margin = 1000*(abs(@n.xcdu.x{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xcdu.x{$dev}.nsg13_lv_pmos[vdss]))
    if margin < const.satmv
      let const.satmv = margin
      set satdev = "cdu $dev in state $&const.state"
    end
  end
  foreach dev $ndac
    let margin = 1000*(abs(@n.xdac.x{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdac.x{$dev}.nsg13_lv_nmos[vdss]))
    if margin < const.satmv
      let const.satmv = margin
      set satdev = "trim_dac $dev in state $&const.state"
    end
  end
  foreach dev $pdac
    let margin = 1000*(abs(@n.xdac.x{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdac.x{$dev}.nsg13_lv_pmos[vdss]))
    if margin < const.satmv
      let const.satmv = margin
      set satdev = "trim_dac $dev in state $&const.state"
    end
  end
  destroy
  let const.state = const.state + 1
end

setplot const
echo sat_margin_mv = "$&satmv"
echo least saturation margin: $satdev (0 read_wl0, 1 read_wl1, 2 test_dwl0, 3 test_dwl1)
.endc
.end
