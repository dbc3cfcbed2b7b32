# Model bench: block runs, the column model in Icarus, one transistor read

source [file join [file dirname [info script]] model.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

proc run_ngspice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

if {[catch {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set vdd $env(SIGNOFF_VDD)
    # ngspice reads the .spiceinit of its working folder
    cd $env(SIGNOFF_DIR)

    # CDU, Z, DAC and colctl
    write_file cdu.sp [model::cdu_deck $root $header $netlist]
    run_ngspice cdu.sp
    set table [measure::read_table cdu.txt]
    set current [model::cell_current $table]

    write_file gain.sp [model::gain_deck $root $header $netlist $vdd $current]
    set log [run_ngspice gain.sp]
    set gain [model::gain $log $current]
    lassign [model::dac_steps $log] step half_step
    lassign [model::cdu_parameters $table $vdd $gain $step $half_step] parameters bench

    # latch at the Z capacitance and the common mode of Z at the strobe
    write_file latch.sp [model::latch_deck $root $header $netlist $vdd \
        [dict get $parameters Z_CAPACITANCE] [dict get $bench LATCH_COMMON]]
    lassign [model::latch_parameters [run_ngspice latch.sp] latch.txt $vdd] offset rise fall tau
    dict set parameters LATCH_OFFSET $offset
    dict set parameters LATCH_RISE $rise
    dict set parameters LATCH_FALL $fall
    dict set parameters LATCH_TAU $tau

    # the model's parameters, and the same reads as the transistor bench
    set overrides [lmap {name value} $parameters {format ".%s(%.6g)" $name $value}]
    write_file parameters.svh [join [list \
        "// Column model parameters from the model bench's block runs" \
        "`define MODEL_PARAMETERS [join $overrides {, }]" \
        "`define WORD_DELAY [format %.6g [dict get $bench WORD_DELAY]]" \
        "`define STROBE_DELAY [format %.6g [dict get $bench STROBE_DELAY]]"] "\n"]
    if {[catch {exec iverilog -g2012 -I . -o model_read.vvp {*}[lsort [glob $root/model/*.sv]] \
        $root/benches/model/read_cycles.sv $root/benches/model/read.sv >& iverilog.log} message]} {
        error "iverilog failed: $message (see iverilog.log)"
    }
    if {[catch {exec vvp -n model_read.vvp > model.log 2>@1} message]} {
        error "vvp failed: $message (see model.log)"
    }
    set model_reads [model::model_reads [read [set channel [open model.log]]]]
    close $channel

    # one read on the transistors
    set channel [open $root/benches/model_read.sp]
    set deck [read $channel]
    close $channel
    set deck [string map [list {$ROOT} $root] $deck]
    set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set deck [regsub {\n} $deck "\n.include $header\n.include $netlist\n.include $stdcells\n"]
    write_file model_read.sp $deck
    run_ngspice model_read.sp
    set transistor_reads [measure::access_times [measure::read_table model_read.txt] $vdd]

    dict for {name value} $parameters {
        puts [format "parameter %s %.6g" $name $value]
    }
    puts [format "fit error %.3f mV" [dict get $bench FIT_ERROR_MV]]
    lassign [model::compare $model_reads $transistor_reads] lines error worst
    foreach line $lines {
        puts $line
    }
    puts [format "read_current_ua = %.3f" [expr {[dict get $parameters READ_CURRENT] * 1e6}]]
    puts [format "t_access_ns = %.4f" $worst]
    puts [format "access_error_pct = %.3f" $error]
} message]} {
    puts stderr "model bench: $message"
    exit 1
}
