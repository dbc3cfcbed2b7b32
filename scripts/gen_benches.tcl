# Types out the whole-circuit benches: benches/access.sp, op_point.sp,
# checkerboard.sp, current.sp, solid_read.sp, model_read.sp and selftrim.sp
# Usage: tclsh scripts/gen_benches.tcl

set root [file dirname [file dirname [file normalize [info script]]]]

set period 4e-9
set start 4e-9
set edge 50e-12
set sae_delay 1.2e-9
set input_lag 0.3e-9
set reset_end 1e-9

# Six digits, since four merged the 50 ps edges after 100 ns into steps of
# zero length
proc ns {seconds} {
    return [format %.6gn [expr {$seconds * 1e9}]]
}

# Piecewise-linear level list: changes is a list of {time level}, level 0/1/expr
proc pwl {changes} {
    global edge
    set points [list 0 [level [lindex $changes 0 1]]]
    set previous [lindex $changes 0 1]
    foreach change [lrange $changes 1 end] {
        lassign $change time value
        if {$value eq $previous} {
            continue
        }
        lappend points [ns $time] [level $previous] [ns [expr {$time + $edge}]] [level $value]
        set previous $value
    }
    if {[llength $points] == 2} {
        return "dc [lindex $points 1]"
    }
    return "pwl([join $points { }])"
}

proc level {value} {
    switch -- $value {
        0 {return 0}
        1 {return {{vdd}}}
        default {return "{vdd*($value)}"}
    }
}

# Cycles are dicts: op (read, write, test, idle), row, col, din, expect
proc stimulus {cycles} {
    global period start input_lag sae_delay reset_end
    set clk {{0 0}}
    set sae {{0 0}}
    set wordlines [dict create]
    for {set row 0} {$row < 16} {incr row} {
        dict set wordlines $row {{0 0}}
    }
    # The latched inputs rest low at the operating point and take the first
    # cycle's values 0.3 ns later, so every deck starts from the state of
    # benches/op_guesses.spice.
    set inputs [dict create col0 {{0 0}} col1 {{0 0}} we {{0 0}} din {{0 0}} tm {{0 0}} exp {} rd {} c0 {} sl {} slb {}]

    set index 0
    foreach cycle $cycles {
        set rise [expr {$start + $index * $period}]
        set fall [expr {$rise + $period / 2}]
        # inputs of this cycle settle during the previous access phase
        set change [expr {$index == 0 ? $input_lag : $rise - $period + $input_lag}]
        set op [dict get $cycle op]
        set col [dict get $cycle col]
        set expect [expr {[dict exists $cycle expect] ? [dict get $cycle expect] : 0}]
        set din [expr {[dict exists $cycle din] ? [dict get $cycle din] : 0}]
        set read [expr {$op eq "read" ? 1 : 0}]
        set sense [expr {$op in {read test} ? 1 : 0}]
        dict lappend inputs col0 [list $change [expr {$col & 1}]]
        dict lappend inputs col1 [list $change [expr {($col >> 1) & 1}]]
        dict lappend inputs we [list $change [expr {$op eq "write" ? 1 : 0}]]
        dict lappend inputs din [list $change $din]
        dict lappend inputs tm [list $change [expr {$op eq "test" ? 1 : 0}]]
        dict lappend inputs exp [list $change $expect]
        dict lappend inputs rd [list $change $read]
        dict lappend inputs c0 [list $change [expr {$read && $col == 0}]]
        # Rest-of-array storage nodes leak onto the bitline a read leaves
        # quiet. They change in the precharge before the cycle, since a
        # change at the input time would help the read in progress for most
        # of its window.
        set stored [expr {$index == 0 ? 0 : $rise - $period / 2 + $input_lag}]
        if {[string is integer $expect]} {
            dict lappend inputs sl [list $stored [expr {$expect ? 0 : 1}]]
            dict lappend inputs slb [list $stored [expr {$expect ? 1 : 0}]]
        } else {
            dict lappend inputs sl [list $stored "1-($expect)"]
            dict lappend inputs slb [list $stored $expect]
        }

        lappend clk [list $rise 1] [list $fall 0]
        if {$op in {read write}} {
            set row [dict get $cycle row]
            dict lappend wordlines $row [list $rise 1] [list $fall 0]
        }
        if {$sense} {
            lappend sae [list [expr {$rise + $sae_delay}] 1] [list $fall 0]
        }
        incr index
    }

    set lines {}
    lappend lines "* stimulus: ideal edges into the bench's own standard-cell drivers"
    lappend lines "vclk_s clk_s 0 [pwl $clk]"
    lappend lines "vsae_s sae_s 0 [pwl $sae]"
    # Power-on reset: trim_ctrl's flops leave the operating point in any
    # state, and the first read comes before the first falling edge of CLK.
    lappend lines "vrst_n_s rst_n_s 0 [pwl [list {0 0} [list $reset_end 1]]]"
    foreach name {col0 col1 we din tm sl slb} {
        lappend lines "v${name}_s ${name}_s 0 [pwl [dict get $inputs $name]]"
    }
    for {set row 0} {$row < 16} {incr row} {
        lappend lines "vwl${row}_s wl${row}_s 0 [pwl [dict get $wordlines $row]]"
    }
    lappend lines "* expected DOUT and the flags of reads and of column-0 reads, for the measurement only"
    lappend lines "vexpected expected 0 [pwl [dict get $inputs exp]]"
    lappend lines "vreading reading 0 [pwl [dict get $inputs rd]]"
    lappend lines "vcolumn0 column0 0 [pwl [dict get $inputs c0]]"
    return [join $lines "\n"]
}

# The top level on one supply, or split by block (colctl, trim_ctrl, columns
# and sense core, wired as in spice/tinyreadpath.spice and spice/colgroup.spice)
# so that the current bench can measure each block's share. code is the
# FUSE_IN code and note the deck's comment on it.
proc fixture {code note {split 0}} {
    set wordlines [join [lmap row {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set _ wl$row}] " "]
    if {!$split} {
        set dut [string map [list @WL@ $wordlines] {* supplies: the IP alone on vdd, drivers and bias on the bench supply
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
iibias vddb ibias {ibias}

* top level under test
xtop vdd 0 ibias clk rst_n @WL@ col0 col1 we din sae tm
+ fuse_in0 fuse_in1 fuse_in2 fuse_in3 sl slb dout fuse0 fuse1 fuse2 fuse3 done tinyreadpath
}]
    } else {
        set dut [string map [list @WL@ $wordlines] {* supplies: each block of the IP on its own source, drivers and bias on the bench supply
vdd_colctl vdd_colctl 0 {vdd}
vdd_trim_ctrl vdd_trim_ctrl 0 {vdd}
vdd_columns vdd_columns 0 {vdd}
vdd_sense_core vdd_sense_core 0 {vdd}
vbench vddb 0 {vdd}
iibias vddb ibias {ibias}

* top level under test, as the top level and the column group wire it
xctl clk col0 col1 we tm din sae pre_n sel_n0 sel_n1 sel_n2 sel_n3 tsel_n dwl
+ wsel0 wsel1 wsel2 wsel3 zrst saei dinq vdd_colctl 0 colctl
xtrim clk rst_n tm dout fuse_in0 fuse_in1 fuse_in2 fuse_in3 trim0 trim1 trim2 trim3 half
+ fuse0 fuse1 fuse2 fuse3 done vdd_trim_ctrl 0 trim_ctrl
xcols bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 @WL@
+ pre_n vpre wsel0 wsel1 wsel2 wsel3 dinq sl slb vdd_columns 0 columns
xcore bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel_n0 sel_n1 sel_n2 sel_n3 tsel_n dwl pre_n zrst saei
+ trim0 trim1 trim2 trim3 half dout vpre ibias vdd_sense_core 0 sense_core
}]
    }
    return "$dut\n[drivers $code $note]"
}

proc drivers {code note} {
    set lines [list "* input drivers"]
    foreach name {clk rst_n sae col0 col1 we din tm sl slb} {
        lappend lines "xd$name ${name}_s $name vddb 0 tb_driver"
    }
    lappend lines "* $note"
    foreach bit {0 1 2 3} {
        set level [expr {($code >> $bit) & 1 ? "vddb" : "0"}]
        lappend lines "xdfuse_in$bit $level fuse_in$bit vddb 0 tb_driver"
    }
    lappend lines "* outputs"
    foreach name {dout fuse0 fuse1 fuse2 fuse3 done} {
        lappend lines "xload_$name $name vddb 0 tb_load"
    }
    return "[join $lines \n]\n"
}

proc wordline_drivers {} {
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        lappend lines "xdwl$row wl${row}_s wl$row vddb 0 tb_wordline"
    }
    return [join $lines "\n"]
}

# .ic of every cell: rows is a dict row -> list of four levels (0, 1 or expr)
proc presets {levels {array xtop.xcg.xcols.xarray}} {
    set lines {}
    dict for {row values} $levels {
        set col 0
        foreach value $values {
            set cell "$array.xcell_${row}_$col"
            switch -- $value {
                0 {set q 0; set qb {{vdd}}}
                1 {set q {{vdd}}; set qb 0}
                default {set q "{vdd*($value)}"; set qb "{vdd*(1-($value))}"}
            }
            lappend lines ".ic v($cell.q)=$q v($cell.qb)=$qb"
            incr col
        }
    }
    return [join $lines "\n"]
}

# guesses: include the operating-point guesses of the top level (xtop). They
# hold at the read benches' code, with the inputs at rest at the op; with
# another code (model_read, selftrim) or the split supplies (current) the op
# still stepped gmin.
proc header {title {options klu} {guesses 1}} {
    set lines [list "* tinyreadpath $title bench" "* Generated by scripts/gen_benches.tcl; edit the generator, not this file."]
    set files {spice/array.spice spice/columns.spice spice/sense_core.spice spice/colgroup.spice build/logic/colctl.spice
        build/logic/trim_ctrl.spice spice/tinyreadpath.spice benches/drivers.spice}
    # Without guesses the op steps gmin, about 580 iterations and a tenth of
    # an access run; with them it converges directly (doc/ci_time.rst).
    # They are released after the first pass, so the solution is the
    # circuit's own.
    if {$guesses} {
        lappend files benches/op_guesses.spice
    }
    foreach file $files {
        lappend lines ".include \$ROOT/$file"
    }
    # The default sparse solver spent three quarters of the run factoring the
    # matrix; KLU takes the same time steps in a fifth of the time.
    lappend lines ".options $options"
    return [join $lines "\n"]
}

proc write_deck {name text} {
    global root
    set channel [open [file join $root benches $name.sp] w]
    puts $channel $text
    close $channel
}

# waveforms for scripts/measure.tcl: the selected word line is the sum of all
proc waveforms {file {lines {}}} {
    set text "let wl = [join [lmap row {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set _ wl$row}] { + }]"
    set names {wl reading column0 expected dout}
    foreach line $lines {
        append text "\nlet $line = v(xtop.xcg.${line}0)"
        lappend names $line
    }
    return "$text\nwrdata $file [join $names { }]"
}

proc stop_time {cycles} {
    global start period
    return [ns [expr {$start + [llength $cycles] * $period}]]
}

# access: first reads after reads with no write between them, on a
# checkerboard in rows 0 to 7 (row r of column c holds (r + c) mod 2): columns
# 0 and 2 each read rows 0, 2, 4, 1, 3, 5, 6 and 7, then column 0 reads a 1
# right after a 1 from column 3 and from column 1. Then, on column 0 with the
# other columns holding the opposite data (rows 8 to 15), a 0 after those four
# reads of 1 and three more reads of 0, a 1 after the four reads of 0, and
# each value right after a write of the other value to another row.
set cycles {}
foreach col {0 2} {
    foreach row {0 2 4 1 3 5 6 7} {
        lappend cycles [dict create op read row $row col $col expect [expr {($row + $col) % 2}]]
    }
}
foreach {col row} {3 0 0 1 1 2 0 3} {
    lappend cycles [dict create op read row $row col $col expect [expr {($row + $col) % 2}]]
}
foreach row {8 10 12 14 9} {
    lappend cycles [dict create op read row $row col 0 expect [expr {$row % 2}]]
}
lappend cycles [dict create op write row 11 col 0 din 1] [dict create op read row 8 col 0 expect 0]
lappend cycles [dict create op write row 13 col 0 din 0] [dict create op read row 9 col 0 expect 1]
set access_levels [dict create]
for {set row 0} {$row < 16} {incr row} {
    if {$row < 8} {
        dict set access_levels $row [lmap col {0 1 2 3} {expr {($row + $col) % 2}}]
    } else {
        dict set access_levels $row [expr {$row % 2 ? {1 0 0 0} : {0 1 1 1}}]
    }
}
set read_levels [dict create]
for {set row 0} {$row < 16} {incr row} {
    dict set read_levels $row [list [expr {$row == 0 ? 1 : ($row == 1 ? 0 : $row % 2)}] [expr {($row + 1) % 2}] [expr {$row % 2}] [expr {($row + 1) % 2}]]
}

# bitlines of every column, the CDU inputs, the column-0 select and the strobe
set probes {}
foreach column {1 2 3} {
    lappend probes "let bl$column = v(xtop.xcg.bl$column)" "let blb$column = v(xtop.xcg.blb$column)"
}
lappend probes "let dl = v(xtop.xcg.xcore.dl)" "let dlb = v(xtop.xcg.xcore.dlb)" \
    "let sel_n0 = v(xtop.sel_n0)" "let saei = v(xtop.saei)" \
    "let z = v(xtop.xcg.xcore.z)" "let zb = v(xtop.xcg.xcore.zb)"
set access_waveforms [string map [list "wrdata access.txt" "[join $probes "\n"]\nwrdata access.txt"] [waveforms access.txt {bl blb}]]
append access_waveforms " bl1 bl2 bl3 blb1 blb2 blb3 dl dlb sel_n0 saei z zb"
# The read benches spend their time in the device models (about 6.7 ms an
# iteration at ss_cold, 3.6 iterations a time step), not in the time step
# itself. ngspice's default reltol and a 200 ps cap take a third of the
# iterations and read the same bits and access times within 1 % (doc/ci_time.rst).
# Trapezoidal integration with a truncation tolerance of 14 rejects fewer
# steps than gear: a quarter less time again with trim_ctrl's cells in, the
# same 80 bits and the access time within 0.2 % (doc/ci_time.rst).
set read_options "klu reltol=1e-3 method=trap trtol=14"

# FUSE_IN of the read benches
set read_code 4
set read_note "fused code 4, where the matched part's trim search ends (trim bench, --samples 0, tt)"

# A deck of reads that writes its waveforms for the access measurement
proc write_read_deck {name cycles levels waveforms {code {}} {note {}}} {
    global read_options read_code read_note
    if {$code eq {}} {
        set code $read_code
        set note $read_note
    }
    write_deck $name [join [list [header $name $read_options [expr {$code == $read_code}]] [fixture $code $note] [wordline_drivers] [stimulus $cycles] [presets $levels] "
.tran 200p [stop_time $cycles]
.control
set wr_singlescale
set wr_vecnames
run
$waveforms
.endc
.end"] "\n"]
}
write_read_deck access $cycles $access_levels $access_waveforms
set access_cycles $cycles

# solid_read (outside CI, make solid-read): 100 reads of 1 from row 0, then
# one read of 0 from row 1, the other columns opposite (R2). The access
# measurement reports each read, the last one included.
set cycles {}
for {set index 0} {$index < 100} {incr index} {
    lappend cycles [dict create op read row 0 col 0 expect 1]
}
lappend cycles [dict create op read row 1 col 0 expect 0]
set solid_waveforms [string map [list access.txt solid_read.txt] $access_waveforms]
set solid_levels [dict merge $read_levels [dict create 0 {1 0 0 0} 1 {0 1 1 1}]]
write_read_deck solid_read $cycles $solid_levels $solid_waveforms

# op_point (make guesses): the access deck up to its first time points,
# written as ASCII; the first point is the operating point from which
# scripts/gen_guesses.tcl types out benches/op_guesses.spice
write_deck op_point [join [list [header op_point $read_options 0] [fixture $read_code $read_note] [wordline_drivers] \
    [stimulus $access_cycles] [presets $access_levels] "
.tran 200p 10p
.control
run
set filetype=ascii
write op_point.raw
.endc
.end"] "\n"]

# checkerboard: column 0 written and read row by row, the other columns hold
# the opposite data; the second run (inv=1) is the inverse pattern
set cycles {}
for {set row 0} {$row < 16} {incr row} {
    set data [expr {$row % 2 ? "1-inv" : "inv"}]
    lappend cycles [dict create op write row $row col 0 din $data]
}
for {set row 0} {$row < 16} {incr row} {
    set data [expr {$row % 2 ? "1-inv" : "inv"}]
    lappend cycles [dict create op read row $row col 0 expect $data]
}
set levels [dict create]
set held {}
for {set row 0} {$row < 16} {incr row} {
    set opposite [expr {$row % 2 ? "inv" : "1-inv"}]
    dict set levels $row [list $opposite $opposite $opposite $opposite]
    for {set col 1} {$col < 4} {incr col} {
        lappend held [list $row $col [expr {$row % 2}]]
    }
}
set checks {}
foreach run {1 2} {
    set inv [expr {$run - 1}]
    if {$run == 2} {
        lappend checks "alterparam inv=1" "reset"
    }
    lappend checks "run" [waveforms reads$run.txt] "let last = length(time) - 1"
    foreach cell $held {
        lassign $cell row col odd
        set expected [expr {$odd ? $inv : 1 - $inv}]
        lappend checks "let q = v(xtop.xcg.xcols.xarray.xcell_${row}_$col.q)\[last\]" \
            "echo held r${run}_q_${row}_$col \$&q $expected"
    }
}
# ngspice caps its internal step at the print step; 200 ps leaves the edges
# to its error control
write_deck checkerboard [join [list [header checkerboard $read_options] ".param inv=0" [fixture $read_code $read_note] [wordline_drivers] [stimulus $cycles] [presets $levels] "
.tran 200p [stop_time $cycles]
.control
set wr_singlescale
set wr_vecnames
[join $checks "\n"]
.endc
.end"] "\n"]

# current: four warm-up reads, then eight reads averaged, in total and by block;
# the read benches' tolerance moved the average by 0.1 % (503.8 against 503.3 uA),
# and a 200 ps cap on the step instead of 20 ps by 0.03 % (doc/ci_time.rst)
set cycles {}
for {set index 0} {$index < 12} {incr index} {
    set expect [expr {$index % 2}]
    lappend cycles [dict create op read row [expr {$expect ? 0 : 1}] col 0 expect $expect]
}
set from [ns [expr {$start + 4 * $period}]]
set to [ns [expr {$start + 12 * $period}]]
set blocks {colctl trim_ctrl columns sense_core}
set averages {}
foreach block $blocks {
    lappend averages "meas tran idd_$block avg i(vdd_$block) from=$from to=$to" \
        "let idd_${block}_ua = -idd_$block * 1e6" \
        "echo \"idd_${block}_ua = \$&idd_${block}_ua\""
}
lappend averages "let idd_avg_ua = [join [lmap block $blocks {set _ idd_${block}_ua}] { + }]" \
    "echo \"idd_avg_ua = \$&idd_avg_ua\""
write_deck current [join [list [header current $read_options 0] [fixture $read_code $read_note 1] [wordline_drivers] [stimulus $cycles] [presets $read_levels xcols.xarray] "
.tran 200p [stop_time $cycles]
.control
run
[join $averages "\n"]
.endc
.end"] "\n"]

# model_read: the transistor read of the model bench, column 0 read as 0, 1
# and 0, each after a read of the other value except the first; the model
# bench includes the kit header and its netlist ahead of this deck
set cycles {}
foreach expect {0 1 0} {
    lappend cycles [dict create op read row [expr {$expect ? 0 : 1}] col 0 expect $expect]
}
set model_probes [list "let sel_n0 = v(xtop.sel_n0)" "let zrst = v(xtop.zrst)" "let saei = v(xtop.saei)" \
    "let z = v(xtop.xcg.xcore.z)" "let zb = v(xtop.xcg.xcore.zb)"]
set model_waveforms [string map [list "wrdata model_read.txt" "[join $model_probes "\n"]\nwrdata model_read.txt"] [waveforms model_read.txt]]
append model_waveforms " sel_n0 zrst saei z zb"
# The model's side of the comparison (benches/model/read.sv) holds TRIM at 8
write_read_deck model_read $cycles $read_levels $model_waveforms 8 "mid-scale code 8, as the model's reads hold TRIM"

# selftrim: test reads on the dummy pair until trim_ctrl has searched, one
# cycle to start the search and four decisions. FUSE_IN holds 11, whose every
# bit differs from the 4 that the matched part's search finds, so TRIM can't
# end at the right code by passing FUSE_IN through.
set cycles {}
for {set index 0} {$index < 5} {incr index} {
    lappend cycles [dict create op test col 0]
}
set selftrim_probes [lmap name {trim0 trim1 trim2 trim3 half} {set _ "let $name = v(xtop.$name)"}]
write_deck selftrim [join [list [header selftrim $read_options 0] \
    [fixture 11 "fused code 11, unlike the code that the search should find"] [wordline_drivers] \
    [stimulus $cycles] [presets $read_levels] "
.tran 200p [stop_time $cycles]
.control
set wr_singlescale
set wr_vecnames
run
[join $selftrim_probes "\n"]
wrdata selftrim.txt clk trim0 trim1 trim2 trim3 half done fuse0 fuse1 fuse2 fuse3 dout
.endc
.end"] "\n"]
