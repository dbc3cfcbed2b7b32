# Model bench: block decks, parameter fits and the model's access times

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval model {
    variable period 4e-9
    variable start 4e-9
    # SAE after CLK, as the read benches drive it
    variable strobe_delay 1.2e-9
    # the bench current starts where the row driver's word line crosses VDD/2
    variable word_delay 0.115e-9
    # CDU deck cycles, after one warm-up read of 1
    variable cycles {read0 read1 zero inject}
    # current into Z in the inject cycle
    variable inject 2e-6
    # latch deck: offset bisection range and steps, and the inputs beyond the
    # offset at which the delay is taken
    variable latch_range 0.02
    variable latch_steps 8
    variable latch_inputs {0.002 0.006 0.02}
    # time step of the tau fit, s
    variable fit_step 5e-12
    # grids of the CDU fit; a fit at a grid's edge fails
    variable delay_grid {0 25e-12 50e-12 75e-12 100e-12 125e-12 150e-12 175e-12 200e-12 225e-12
        250e-12 275e-12 300e-12 350e-12 400e-12 500e-12}
    variable input_grid {10e-12 25e-12 50e-12 75e-12 100e-12 150e-12 200e-12 250e-12 300e-12 400e-12 500e-12
        600e-12 800e-12 1e-9 1.5e-9 2e-9 3e-9}
    variable mirror_grid {50e-12 100e-12 150e-12 200e-12 250e-12 300e-12 350e-12 400e-12 450e-12 500e-12
        600e-12 700e-12 800e-12 1e-9 1.5e-9}
}

proc model::ns {seconds} {
    return [format %.6gn [expr {$seconds * 1e9}]]
}

proc model::cycle_start {index} {
    variable start
    variable period
    return [expr {$start + $index * $period}]
}

# Piecewise-linear source of one value per cycle, changing in mid-precharge
proc model::per_cycle {values} {
    variable period
    set points [list 0 [lindex $values 0]]
    set index 0
    foreach value [lrange $values 1 end] {
        incr index
        set at [expr {[cycle_start $index] - $period / 4}]
        lappend points [ns $at] [lindex $values [expr {$index - 1}]] [ns [expr {$at + 50e-12}]] $value
    }
    return "pwl([join $points { }])"
}

# Sense core with column 0, driven by colctl's transistors, bench currents on
# BL0 and BLB0 in place of the cells, and a cell held at VPRE on both bitlines.
# After a warm-up read of 1, cycles read a 0 and a 1, then take half a cell
# current on both lines, alone and with a current into Z.
proc model::cdu_deck {root header netlist} {
    variable period
    variable cycles
    variable strobe_delay
    variable word_delay
    variable inject

    set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set lines [list "* tinyreadpath model bench: CDU, Z, DAC and colctl" \
        ".include $header" ".include $netlist" ".include $stdcells" \
        ".include $root/build/logic/colctl.spice" ".include $root/benches/drivers.spice" \
        [trim::sense_path $root]]

    # one warm-up read of 1 ahead of the measured cycles
    set all [linsert $cycles 0 read1]
    set bl {}
    set blb {}
    foreach cycle $all {
        lappend bl [dict get {read0 1 read1 0 zero 0.5 inject 0.5} $cycle]
        lappend blb [dict get {read0 0 read1 1 zero 0.5 inject 0.5} $cycle]
    }
    set stop [cycle_start [llength $all]]
    set inject_start [expr {[cycle_start [lsearch $all inject]] + $word_delay}]

    lappend lines [string map [list @P@ [ns $period] @HP@ [ns [expr {$period / 2}]] \
        @SAE@ [ns [expr {[cycle_start 0] + $strobe_delay}]] @SW@ [ns [expr {$period / 2 - $strobe_delay}]] \
        @CLK@ [ns [cycle_start 0]] @WORD@ [ns [expr {[cycle_start 0] + $word_delay - 25e-12}]] \
        @WW@ [ns [expr {$period / 2 - $word_delay}]] \
        @BL@ [per_cycle $bl] @BLB@ [per_cycle $blb] \
        @INJ@ [ns $inject_start] @IW@ [ns [expr {$period / 2 - $word_delay}]] @IA@ $inject \
        @STOP@ [ns $stop]] {
* supplies and bias
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
iibias vddb ibias {ibias}

* Cell at the clamp level: both bitlines held at VPRE, word line high. Its
* state is set by .ic, because a nodeset let the operating point settle with
* the cell half flipped, drawing 3 uA and then nothing.
ecell cell_level 0 vpre 0 1
vcell cell_level cell_bl 0
vcellb cell_level cell_blb 0
xcell cell_bl cell_blb vdd vdd 0 bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* bench currents: the cell's current on BL0 or BLB0 while the word line is high
vword word 0 pulse(0 1 @WORD@ 50p 50p @WW@ @P@)
vbl_share bl_share 0 @BL@
vblb_share blb_share 0 @BLB@
bbl bl0 0 i = i(vcell) * v(bl_share) * v(word)
bblb blb0 0 i = i(vcell) * v(blb_share) * v(word)
iinject 0 xcore.z pulse(0 @IA@ @INJ@ 50p 50p @IW@ 1)

* colctl drives the phases; three more precharge cells load PRE_N
vclk clk_s 0 pulse(0 {vdd} @CLK@ 50p 50p @HP@ @P@)
vsae sae_s 0 pulse(0 {vdd} @SAE@ 50p 50p @SW@ @P@)
xdclk clk_s clk vddb 0 tb_driver
xdsae sae_s sae_in vddb 0 tb_driver
xctl clk 0 0 0 0 0 sae_in pre_n sel_n0 sel_n1 sel_n2 sel_n3 tsel_n dwl
+ wsel0 wsel1 wsel2 wsel3 zrst sae dinq vdd 0 colctl
xpre1 vpre vpre pre_n vpre vdd 0 precharge
xpre2 vpre vpre pre_n vpre vdd 0 precharge
xpre3 vpre vpre pre_n vpre vdd 0 precharge
xload dout vddb 0 tb_load

* the row driver's word line, for its delay from CLK
vwl wl_s 0 pulse(0 {vdd} @CLK@ 50p 50p @HP@ @P@)
xdwl wl_s wl vddb 0 tb_wordline

* trim code 8, as the read benches hold it
xbt0 trim0 0 vddb 0 sg13g2_buf_1
xbt1 trim1 0 vddb 0 sg13g2_buf_1
xbt2 trim2 0 vddb 0 sg13g2_buf_1
xbt3 trim3 vddb vddb 0 sg13g2_buf_1
xbh half 0 vddb 0 sg13g2_buf_1
}]
    lappend lines ".options reltol=1e-3" ".tran 10p [ns $stop] 0 50p" ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "let z = v(xcore.z)" "let zb = v(xcore.zb)" "let cell = abs(i(vcell))" \
        "wrdata cdu.txt clk sae_in wl pre_n sel_n0 zrst sae z zb vpre cell" ".endc" ".end"
    return [join $lines "\n"]
}

# DC gain of the CDU and the DAC's steps: the sense path with the mux input
# open and Z released, Z and ZB held at VZREF by sources, and the cell current
# on BLB0 and then on BL0 over half a cell current on both. The difference of
# the currents into Z over twice the input difference is the gain the model's
# Z integrates. Then, with half a cell current on both, the DAC at code 8, 9
# and 8 with HALF.
proc model::gain_deck {root header netlist supply current} {
    set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    # the phase nets are sources here, and a nodeset on a source's node stops KLU
    set path [regsub {\n\.nodeset v\(dout\)=0[^\n]*} [trim::sense_path $root] "\n.nodeset v(dout)=0 v(xcore.doutb)={vdd}"]
    set high [format %.4gu [expr {$current * 1.5e6}]]
    set low [format %.4gu [expr {$current * 0.5e6}]]
    set lines [list "* tinyreadpath model bench: CDU gain" \
        ".include $header" ".include $netlist" ".include $stdcells" ".include $root/benches/drivers.spice" $path]
    set middle [format %.4gu [expr {$current * 1e6}]]
    lappend lines [string map [list @HIGH@ $high @LOW@ $low @MID@ $middle @SUPPLY@ $supply] {
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
iibias vddb ibias {ibias}

* read state at mid-scale: precharge off, column 0 open, Z released
vpre_n pre_n 0 {vdd}
vsel_n0 sel_n0 0 0
vtsel_n tsel_n 0 {vdd}
vdwl dwl 0 0
vzrst zrst 0 0
vsae sae 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vhalf half 0 0
xload dout vddb 0 tb_load

* Z and ZB held at VZREF
ereference z_hold 0 xcore.vzref 0 1
vz z_hold xcore.z 0
vzb z_hold xcore.zb 0
ibl bl0 0 dc @LOW@
iblb blb0 0 dc @HIGH@
.control
let supply = @SUPPLY@
op
echo "gain_point 1 $&i(vz) $&i(vzb)"
alter ibl dc = @HIGH@
alter iblb dc = @LOW@
op
echo "gain_point 0 $&i(vz) $&i(vzb)"
alter ibl dc = @MID@
alter iblb dc = @MID@
op
echo "dac_point mid $&i(vz) $&i(vzb)"
alter vtrim0 dc = $&supply
op
echo "dac_point code9 $&i(vz) $&i(vzb)"
alter vtrim0 dc = 0
alter vhalf dc = $&supply
op
echo "dac_point half $&i(vz) $&i(vzb)"
.endc
.end}]
    return [join $lines "\n"]
}

# Gain from the gain deck's log: the change of the current into Z less that
# into ZB, over twice the change of the input difference
proc model::gain {log current} {
    set points [points $log gain_point]
    foreach point {0 1} {
        if {![dict exists $points $point]} {
            error "model: no gain point $point in the gain deck's log"
        }
    }
    # the input difference (BLB less BL) moves by twice the cell current, and
    # Z takes half the difference of the two sides
    return [expr {([dict get $points 1] - [dict get $points 0]) / (2.0 * 2.0 * $current)}]
}

# Steps of the DAC from the gain deck's log, as currents into Z: a code step
# and the step that HALF takes away
proc model::dac_steps {log} {
    set points [points $log dac_point]
    foreach point {mid code9 half} {
        if {![dict exists $points $point]} {
            error "model: no DAC point $point in the gain deck's log"
        }
    }
    set middle [dict get $points mid]
    return [list [expr {([dict get $points code9] - $middle) / 2}] [expr {($middle - [dict get $points half]) / 2}]]
}

# Lines "KIND NAME current_out_of_z current_out_of_zb" of a log, as a dict
# NAME -> current into Z less that into ZB. ngspice gives a source's current
# from its + node through it, so the current into Z is the negative.
proc model::points {log kind} {
    set points [dict create]
    foreach line [split $log "\n"] {
        if {[lindex $line 0] ne $kind} {
            continue
        }
        if {[llength $line] != 4 || ![measure::is_number [lindex $line 2]] || ![measure::is_number [lindex $line 3]]} {
            error "model: garbled line '$line'"
        }
        dict set points [lindex $line 1] [expr {[lindex $line 3] - [lindex $line 2]}]
    }
    return $points
}

# Least-squares slope of values against times between two instants
proc model::slope {times values from to} {
    set count 0
    set sum_t 0.0
    set sum_v 0.0
    set sum_tt 0.0
    set sum_tv 0.0
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        incr count
        set sum_t [expr {$sum_t + $time}]
        set sum_v [expr {$sum_v + $value}]
        set sum_tt [expr {$sum_tt + $time * $time}]
        set sum_tv [expr {$sum_tv + $time * $value}]
    }
    if {$count < 5} {
        error "model: fewer than five samples between $from and $to"
    }
    set denominator [expr {$count * $sum_tt - $sum_t * $sum_t}]
    return [expr {($count * $sum_tv - $sum_t * $sum_v) / $denominator}]
}

# First crossing of a column in a direction after a time
proc model::crossing_after {table name level direction after} {
    foreach time [measure::crossings [measure::column $table time] [measure::column $table $name] $level $direction] {
        if {$time > $after} {
            return $time
        }
    }
    error "model: $name never crosses [format %.3g $level] V ($direction) after [format %.4g $after] s"
}

# Charge into Z for a unit cell current that starts at word, as the model's
# CDU equations give it: the bitline holds the charge the cell draws until
# input_delay after the mux opens (precharge restores it before
# precharge_off), the input restores it with input_tau, and the copy and the
# mirror each follow with mirror_tau. Z integrates from release. Returns the charge at each of the times.
proc model::unit_response {times word precharge_off open release input_delay input_tau mirror_tau} {
    variable fit_step
    set charge 0.0
    set copy 0.0
    set mirror 0.0
    set integral 0.0
    set time [expr {min($word, $precharge_off) - $fit_step}]
    set result {}
    foreach at $times {
        while {$time < $at} {
            if {$time >= $word} {
                set charge [expr {$charge + $fit_step}]
            }
            if {$time < $precharge_off} {
                set charge 0.0
            }
            set input 0.0
            if {$time >= $open + $input_delay} {
                set input [expr {$charge / $input_tau}]
                set charge [expr {$charge - $input * $fit_step}]
            }
            set copy [expr {$copy + ($input - $copy) * $fit_step / $mirror_tau}]
            set mirror [expr {$mirror + ($copy - $mirror) * $fit_step / $mirror_tau}]
            if {$time >= $release} {
                set integral [expr {$integral + $mirror * $fit_step}]
            }
            set time [expr {$time + $fit_step}]
        }
        lappend result $integral
    }
    return $result
}

# Input delay and the input and mirror time constants that fit a waveform
# sampled at times (after release), for a fixed scale: the unit response
# times scale is the waveform in volts
proc model::fit_response {times values word precharge_off open release scale} {
    variable delay_grid
    variable input_grid
    variable mirror_grid
    set best {}
    foreach input_delay $delay_grid {
        foreach input_tau $input_grid {
            foreach mirror_tau $mirror_grid {
                set unit [unit_response $times $word $precharge_off $open $release $input_delay $input_tau $mirror_tau]
                set error 0.0
                foreach value $values response $unit {
                    set error [expr {$error + ($value - $scale * $response) ** 2}]
                }
                if {$best eq {} || $error < [lindex $best 0]} {
                    set best [list $error $input_delay $input_tau $mirror_tau]
                }
            }
        }
    }
    lassign $best error input_delay input_tau mirror_tau
    foreach name {delay input mirror} value [list $input_delay $input_tau $mirror_tau] {
        set grid [set ${name}_grid]
        if {($value == [lindex $grid 0] && $name ne "delay") || $value == [lindex $grid end]} {
            error "model: the CDU fit ends at the edge of its $name grid ([format %.3g $value] s)"
        }
    }
    return [list $input_delay $input_tau $mirror_tau [expr {sqrt($error / [llength $values])}]]
}

# Samples of one column in a window, with the time taken from a reference
proc model::window {table name from to {step 20e-12}} {
    set times {}
    set values {}
    set column_times [measure::column $table time]
    set column [measure::column $table $name]
    for {set at $from} {$at <= $to} {set at [expr {$at + $step}]} {
        lappend times $at
        lappend values [measure::value_at $column_times $column $at]
    }
    return [list $times $values]
}

# Read current of the cell held at VPRE in the CDU deck, taken at 1 ns,
# before the first cycle
proc model::cell_current {table} {
    set current [measure::value_at [measure::column $table time] [measure::column $table cell] 1e-9]
    if {$current < 1e-6} {
        error "model: the cell at the clamp level draws [format %.3g $current] A, so it did not hold its state"
    }
    return $current
}

# Parameters from the CDU deck's waveforms (a table of measure::read_table),
# as a dict of the model's names
proc model::cdu_parameters {table vdd gain step half_step} {
    variable cycles
    variable inject
    variable period
    set half [expr {$vdd / 2.0}]
    set times [measure::column $table time]
    set difference [lmap z [measure::column $table z] zb [measure::column $table zb] {expr {$z - $zb}}]
    dict set table difference $difference

    # per cycle: clock edges, phases and the slopes of Z - ZB and of Z
    set slopes [dict create]
    set edges [dict create]
    set index 0
    foreach cycle $cycles {
        incr index
        set begin [expr {[cycle_start $index] - $period / 4}]
        set clock [crossing_after $table clk $half rise $begin]
        set clock_fall [crossing_after $table clk $half fall $clock]
        set edge [dict create clock $clock clock_fall $clock_fall \
            word [crossing_after $table wl $half rise $begin] \
            precharge_off [crossing_after $table pre_n $half rise $begin] \
            open [crossing_after $table sel_n0 $half fall $begin] \
            release [crossing_after $table zrst $half fall $begin] \
            strobe_in [crossing_after $table sae_in $half rise $begin] \
            strobe [crossing_after $table sae $half rise $begin] \
            select_off [crossing_after $table sel_n0 $half rise $clock_fall] \
            reset_on [crossing_after $table zrst $half rise $clock_fall] \
            strobe_off [crossing_after $table sae $half fall $clock_fall] \
            precharge_on [crossing_after $table pre_n $half fall $clock_fall]]
        dict set edges $cycle $edge
        set from [expr {[dict get $edge release] + 0.3e-9}]
        set to [expr {[dict get $edge strobe] - 20e-12}]
        dict set slopes $cycle [slope $times $difference $from $to]
        dict set slopes z_$cycle [slope $times [measure::column $table z] $from $to]
    }

    set capacitance [expr {$inject / ([dict get $slopes z_inject] - [dict get $slopes z_zero])}]
    # The DAC's steps come from the operating points: their slopes here are a
    # few mV a ns against the settling of Z after release. The offset is taken
    # here, at the strobe, where the release and the common-mode drift of Z
    # add to the offset of the operating point.
    set offset [expr {[dict get $slopes zero] * $capacitance / 2 - 0.5 * $step}]

    # read of 1 less read of 0: twice the cell current, offset-free
    set read0 [dict get $edges read0]
    set read1 [dict get $edges read1]
    set shift [expr {[dict get $read1 clock] - [dict get $read0 clock]}]
    set release [dict get $read0 release]
    lassign [window $table difference $release [expr {[dict get $read0 strobe] - 20e-12}]] sample_times zero_values
    set values {}
    foreach at $sample_times value $zero_values {
        lappend values [expr {[measure::value_at $times $difference [expr {$at + $shift}]] - $value}]
    }
    set cell [cell_current $table]
    set scale [expr {4.0 * $gain * $cell / $capacitance}]
    lassign [fit_response $sample_times $values [dict get $read0 word] [dict get $read0 precharge_off] \
        [dict get $read0 open] $release $scale] input_delay input_tau mirror_tau fit_error
    set reference [expr {([measure::value_at $times [measure::column $table z] [expr {$release - 20e-12}]] + \
        [measure::value_at $times [measure::column $table zb] [expr {$release - 20e-12}]]) / 2}]

    set clock [dict get $read0 clock]
    set clock_fall [dict get $read0 clock_fall]
    set result [dict create \
        PRECHARGE_OFF [expr {([dict get $read0 precharge_off] - $clock) * 1e9}] \
        PRECHARGE_ON [expr {([dict get $read0 precharge_on] - $clock_fall) * 1e9}] \
        SELECT_ON [expr {([dict get $read0 open] - $clock) * 1e9}] \
        SELECT_OFF [expr {([dict get $read0 select_off] - $clock_fall) * 1e9}] \
        RESET_OFF [expr {($release - $clock) * 1e9}] \
        RESET_ON [expr {([dict get $read0 reset_on] - $clock_fall) * 1e9}] \
        STROBE_ON [expr {([dict get $read0 strobe] - [dict get $read0 strobe_in]) * 1e9}] \
        STROBE_OFF [expr {([dict get $read0 strobe_off] - $clock_fall) * 1e9}] \
        READ_CURRENT $cell GAIN $gain \
        INPUT_DELAY [expr {$input_delay * 1e9}] INPUT_TAU [expr {$input_tau * 1e9}] MIRROR_TAU [expr {$mirror_tau * 1e9}] \
        Z_CAPACITANCE $capacitance Z_REFERENCE $reference Z_OFFSET $offset \
        DAC_STEP $step HALF_STEP $half_step]
    # bench timing of the model's testbench: word line and strobe after CLK
    # the latch deck's common mode: that of Z and ZB at the strobe of the reads
    set common 0.0
    foreach cycle {read0 read1} {
        set at [dict get [dict get $edges $cycle] strobe]
        set common [expr {$common + ([measure::value_at $times [measure::column $table z] $at] + \
            [measure::value_at $times [measure::column $table zb] $at]) / 4}]
    }
    set bench [dict create FIT_ERROR_MV [expr {$fit_error * 1e3}] LATCH_COMMON $common WORD_DELAY [expr {([dict get $read0 word] - $clock) * 1e9}] \
        STROBE_DELAY [expr {([dict get $read0 strobe_in] - $clock) * 1e9}]]
    return [list $result $bench]
}

# Latch alone, its inputs at VZREF plus and minus half the difference, each
# through 2 kohm onto a Z capacitance, and its strobe through colctl's gates.
# Each trial has two strobes 4 ns apart, as in reads at 250 MHz: one that sets
# DOUT against the trial's sign and one with the trial's input. The offset is
# bisected first, then the delay is taken at the inputs beyond it. Strobes
# 1.5 ns apart left the latch's output nodes short of their precharge, and a
# 150 mV input then failed to flip DOUT.
proc model::latch_deck {root header netlist supply capacitance reference} {
    variable latch_range
    variable latch_steps
    variable latch_inputs
    set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set trials [expr {$latch_steps + 2 * [llength $latch_inputs]}]
    set lines [list "* tinyreadpath model bench: latch" \
        ".include $header" ".include $netlist" ".include $stdcells" ".include $root/benches/drivers.spice"]
    lappend lines [string map [list @CZ@ [format %.4gf [expr {$capacitance * 1e15}]] \
        @CM@ [format %.4f $reference] @STOP@ [ns [expr {$trials * 8e-9}]]] {
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* inputs
vcommon common 0 dc @CM@
vinput input 0 dc 0
binp inp_s 0 v = v(common) + v(input) / 2
binn inn_s 0 v = v(common) - v(input) / 2
rinp inp_s inp 2k
rinn inn_s inn 2k
cinp inp 0 @CZ@
cinn inn 0 @CZ@

* strobe as colctl gates it
vsae sae_s 0 pulse(0 {vdd} 1.2n 50p 50p 0.75n 4n)
xgate strobe_n sae_s vddb vddb vddb 0 sg13g2_nand3_1
xdriver sae strobe_n vdd 0 sg13g2_inv_4
xlatch inp inn sae dout doutb vdd 0 sa_latch
xload dout vddb 0 tb_load

.options reltol=1e-3
.tran 5p @STOP@ 0 20p
}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "let supply = $supply" \
        "let tstop = 0" "let trial_start = 0" \
        "let low = [expr {-$latch_range}]" "let high = $latch_range"
    # each trial: preset input, then the trial's input after the first strobe
    set trial 0
    for {set step 0} {$step < $latch_steps} {incr step} {
        lappend lines "let middle = (low + high) / 2"
        lappend lines {*}[latch_trial $trial "middle"]
        lappend lines "if decision" "let high = middle" "else" "let low = middle" "end"
        incr trial
    }
    lappend lines "let offset = (low + high) / 2" "echo \"latch_offset \$&offset\""
    foreach input $latch_inputs {
        foreach sign {1 -1} {
            lappend lines "let trial_input = offset + [expr {$sign * $input}]"
            lappend lines {*}[latch_trial $trial "trial_input"]
            lappend lines "echo \"latch_trial $trial \$&trial_input \$&decision\""
            incr trial
        }
    }
    lappend lines "wrdata latch.txt sae dout" ".endc" ".end"
    return [join $lines "\n"]
}

# Control lines of one latch trial at 8 ns a trial: the preset input against
# the trial's sign before the first strobe, the trial's input after it, and
# DOUT read after the second strobe
proc model::latch_trial {trial input} {
    set begin [expr {$trial * 8e-9}]
    return [list \
        "let preset = 0.03 - 0.06 * ($input gt 0)" "alter vinput dc = \$&preset" \
        "let tstop = [ns [expr {$begin + 2.8e-9}]]" "stop when time > \$&tstop" \
        [expr {$trial == 0 ? "run" : "resume"}] \
        "alter vinput dc = \$&$input" \
        "let tstop = [ns [expr {$begin + 7.6e-9}]]" "delete all" "stop when time > \$&tstop" "resume" \
        "let decision = v(dout)\[length(time) - 1\] gt supply / 2" "delete all"]
}

# Offset, delays at 10 mV and regeneration time constant from the latch deck's
# log and waveforms: delay = edge delay + tau ln(10 mV / input beyond offset)
proc model::latch_parameters {log path vdd} {
    set offset ""
    set trials {}
    foreach line [split $log "\n"] {
        switch -- [lindex $line 0] {
            latch_offset {
                if {[llength $line] != 2 || ![measure::is_number [lindex $line 1]]} {
                    error "model: garbled latch line '$line'"
                }
                set offset [lindex $line 1]
            }
            latch_trial {
                if {[llength $line] != 4 || ![string is integer -strict [lindex $line 1]] ||
                    ![measure::is_number [lindex $line 2]] || [lindex $line 3] ni {0 1}} {
                    error "model: garbled latch line '$line'"
                }
                lappend trials [lrange $line 1 end]
            }
        }
    }
    if {$offset eq "" || [llength $trials] < 4} {
        error "model: the latch deck's log holds no offset or fewer than four trials"
    }
    set table [measure::read_table $path]
    set half [expr {$vdd / 2.0}]

    # least squares of delay against ln(10 mV / input) with one intercept an edge
    set rows {}
    foreach trial $trials {
        lassign $trial index input decision
        set beyond [expr {$input - $offset}]
        if {($beyond > 0) != $decision} {
            error "model: the latch decided $decision at [format %.4g $beyond] V beyond its offset"
        }
        set begin [expr {$index * 8e-9 + 4.8e-9}]
        set strobe [crossing_after $table sae $half rise $begin]
        set edge [crossing_after $table dout $half [expr {$decision ? "rise" : "fall"}] $strobe]
        lappend rows [list $decision [expr {log(0.01 / abs($beyond))}] [expr {($edge - $strobe) * 1e9}]]
    }
    return [linsert [fit_delays $rows] 0 $offset]
}

# rows: {rise x delay}; delay = (rise ? a_rise : a_fall) + tau x. Returns
# {rise fall tau}, by the normal equations of the three unknowns.
proc model::fit_delays {rows} {
    foreach name {n1 n0 x1 x0 y1 y0 xx xy} {
        set $name 0.0
    }
    foreach row $rows {
        lassign $row rise x y
        set suffix [expr {$rise ? 1 : 0}]
        set n$suffix [expr {[set n$suffix] + 1}]
        set x$suffix [expr {[set x$suffix] + $x}]
        set y$suffix [expr {[set y$suffix] + $y}]
        set xx [expr {$xx + $x * $x}]
        set xy [expr {$xy + $x * $y}]
    }
    if {$n1 < 2 || $n0 < 2} {
        error "model: the latch fit needs two trials of each edge"
    }
    # eliminate the two intercepts: a = (y - tau x) / n for each edge
    set denominator [expr {$xx - $x1 * $x1 / $n1 - $x0 * $x0 / $n0}]
    if {abs($denominator) < 1e-12} {
        error "model: the latch trials do not spread in input"
    }
    set tau [expr {($xy - $x1 * $y1 / $n1 - $x0 * $y0 / $n0) / $denominator}]
    return [list [expr {($y1 - $tau * $x1) / $n1}] [expr {($y0 - $tau * $x0) / $n0}] $tau]
}

# Reads of the model's log: dict read index -> {dout access_ns}. A read that
# ends with the wrong DOUT fails.
proc model::model_reads {log} {
    set reads [dict create]
    foreach line [split $log "\n"] {
        switch -- [lindex $line 0] {
            read {
                if {[llength $line] != 4 || ![string is integer -strict [lindex $line 1]] ||
                    [lindex $line 2] ni {0 1} || ![measure::is_number [lindex $line 3]]} {
                    error "model: garbled read line '$line'"
                }
                dict set reads [lindex $line 1] [lrange $line 2 3]
            }
            wrong {
                error "model: read [lindex $line 1] of the model ended with DOUT [lindex $line 2]"
            }
        }
    }
    if {![dict size $reads]} {
        error "model: no read of the model changed DOUT"
    }
    return $reads
}

# Per-read comparison of the model with the transistor reads ({start
# expected seconds}, cycle starts every period from start). The first read
# follows start-up, where DOUT holds whatever the operating point gave it, so
# it is left out. Returns the report lines, the largest error in percent and
# the model's worst access.
proc model::compare {model_reads transistor_reads} {
    variable start
    variable period
    set lines {}
    set error 0.0
    set worst 0.0
    set seen {}
    dict unset model_reads 0
    foreach read $transistor_reads {
        lassign $read begin expected seconds
        set index [expr {int(round(($begin - $start) / $period))}]
        if {$index == 0} {
            continue
        }
        if {![dict exists $model_reads $index]} {
            error "model: read $index changed DOUT on the transistors but not in the model"
        }
        lassign [dict get $model_reads $index] dout model_ns
        if {$dout != $expected} {
            error "model: read $index gave DOUT $dout in the model, $expected expected"
        }
        set transistor_ns [expr {$seconds * 1e9}]
        set difference [expr {100.0 * abs($model_ns - $transistor_ns) / $transistor_ns}]
        lappend lines [format "read %d of %d: model %.4f ns, transistors %.4f ns, %.2f %%" \
            $index $expected $model_ns $transistor_ns $difference]
        set error [expr {max($error, $difference)}]
        set worst [expr {max($worst, $model_ns)}]
        lappend seen $index
    }
    foreach index [dict keys $model_reads] {
        if {$index ni $seen} {
            error "model: read $index changed DOUT in the model but not on the transistors"
        }
    }
    if {![llength $seen]} {
        error "model: no read after the first changed DOUT on the transistors"
    }
    return [list $lines $error $worst]
}

# Parameter lines of a model bench's log, as a dict of the model's names
proc model::parameters_of_log {log} {
    set result [dict create]
    foreach line [split $log "\n"] {
        if {[lindex $line 0] ne "parameter"} {
            continue
        }
        if {[llength $line] != 3 || ![measure::is_number [lindex $line 2]]} {
            error "model: garbled parameter line '$line'"
        }
        dict set result [lindex $line 1] [lindex $line 2]
    }
    foreach name {READ_CURRENT GAIN DAC_STEP LATCH_TAU} {
        if {![dict exists $result $name]} {
            error "model: no parameter $name in the model bench's log"
        }
    }
    return $result
}
