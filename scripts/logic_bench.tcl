# Logic bench and reset test of trim_ctrl in Icarus, on its RTL and its gates

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench_sources {benches/logic/logic_tb.sv model/cell_array.sv model/cdu.sv model/colctl_timing.sv
        model/column.sv model/sa_latch.sv model/trim_dac.sv model/z_nodes.sv rtl/colctl.sv}
    variable reset_sources {benches/logic/reset_tb.sv}
    variable designs {rtl rtl/trim_ctrl.sv gates build/logic/trim_ctrl.v}
}

proc logic::require_tools {} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
}

# the kit's Verilog models of its standard cells
proc logic::cell_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set models [list [file join $directory sg13g2_stdcell.v] [file join $directory sg13g2_udp.v]]
    foreach model $models {
        if {![file isfile $model]} {
            error "cell model $model does not exist"
        }
    }
    return $models
}

proc logic::compile {image top sources log} {
    foreach source $sources {
        if {![file isfile $source]} {
            error "$source does not exist"
        }
    }
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources >& $log}]} {
        error "iverilog could not compile $top (see $log)"
    }
    if {![file isfile $image]} {
        error "iverilog wrote no $image"
    }
}

proc logic::simulate {image log} {
    if {[catch {exec vvp -n $image >& $log}]} {
        error "vvp stopped with an error on $image (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# The count printed once as "NAME = N". A missing, repeated or garbled line
# is an error.
proc logic::figure {text name} {
    set lines [regexp -all -inline -line "^[string map {. \\.} $name]\\M.*$" $text]
    if {[llength $lines] == 0} {
        error "no '$name =' line"
    }
    if {[llength $lines] > 1} {
        error "'$name' is printed [llength $lines] times"
    }
    set line [string trimright [lindex $lines 0]]
    if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
        error "garbled line '$line'"
    }
    return [scan $value %d]
}

proc logic::main {} {
    variable root
    variable bench_sources
    variable reset_sources
    variable designs

    require_tools
    set models [cell_models]
    cd $root
    if {![file isfile build/logic/trim_ctrl.v]} {
        error "build/logic/trim_ctrl.v does not exist (make logic builds it)"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build logic bench]
    }
    file mkdir $directory

    set failures 0
    set unknown 0
    foreach {design netlist} $designs {
        foreach {top sources name} [list \
                logic_tb [concat $bench_sources [list $netlist] $models] failures \
                reset_tb [concat $reset_sources [list $netlist] $models] unknown_outputs] {
            set image [file join $directory $top.$design.vvp]
            compile $image $top $sources [file join $directory $top.$design.compile.log]
            set log [file join $directory $top.$design.log]
            set text [simulate $image $log]
            if {[catch {figure $text $name} count]} {
                error "$top on $netlist: $count (see $log)"
            }
            puts "$top on $netlist: $count $name"
            set lines [regexp -all -inline -line {^(?:FAIL|unknown:) .*$} $text]
            foreach line [lrange $lines 0 9] {
                puts "  $line"
            }
            if {[llength $lines] > 10} {
                puts "  ([llength $lines] lines in all)"
            }
            if {$name eq "failures"} {
                incr failures $count
            } else {
                incr unknown $count
            }
        }
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic bench: $message"
        exit 1
    }
}
