# Tests of scripts/model.tcl
package require tcltest
namespace import tcltest::*
tcltest::configure -verbose e {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test slope-known {slope of a line, outside samples ignored} -body {
    set times {0 1 2 3 4 5 6 7 8 9}
    set values [lmap time $times {expr {$time < 2 ? 100 : 3.0 * $time - 1.0}}]
    model::slope $times $values 2 9
} -result 3.0

test slope-few {fewer than five samples fail} -body {
    model::slope {0 1 2 3} {0 1 2 3} 0 3
} -returnCodes error -match glob -result {model: fewer than five samples*}

test unit-response-fast {with fast stages the charge into Z grows as the time} -body {
    set charge [lindex [model::unit_response {1e-9} 0 0 0 0 0 10e-12 10e-12] 0]
    near $charge 0.98e-9 0.03e-9
} -result 1

test unit-response-delay {nothing reaches Z before the input delay, all of it after} -body {
    set before [model::unit_response {0.4e-9 1e-9} 0 0 0 0 0.5e-9 10e-12 10e-12]
    list [near [lindex $before 0] 0 1e-15] [near [lindex $before 1] 0.98e-9 0.03e-9]
} -result {1 1}

test unit-response-release {Z integrates only after release} -body {
    set charge [lindex [model::unit_response {1e-9} 0 0 0 0.5e-9 0 10e-12 10e-12] 0]
    near $charge 0.5e-9 0.03e-9
} -result 1

# rows of the latch fit from a known law: rise 0.25, fall 0.30, tau 0.04
proc latch_rows {order} {
    set rows {}
    foreach input {0.002 0.006 0.02} {
        foreach rise $order {
            set base [expr {$rise ? 0.25 : 0.30}]
            set x [expr {log(0.01 / $input)}]
            lappend rows [list $rise $x [expr {$base + 0.04 * $x}]]
        }
    }
    return $rows
}

test fit-delays-known {edge delays and tau of a known law, both orders of the edges} -body {
    set result {}
    foreach order {{1 0} {0 1}} {
        lappend result [lmap value [model::fit_delays [latch_rows $order]] {format %.4f $value}]
    }
    set result
} -result {{0.2500 0.3000 0.0400} {0.2500 0.3000 0.0400}}

test fit-delays-one-edge {one edge alone can't be fitted} -body {
    model::fit_delays [lsearch -all -inline -index 0 [latch_rows {1 0}] 1]
} -returnCodes error -result {model: the latch fit needs two trials of each edge}

test gain-known {gain from two operating points} -body {
    # currents out of Z and ZB through the holding sources: Z takes 4.4 uA
    # more and ZB 4.4 uA less when the cell's 10 uA moves to BLB
    set log "chatter\ngain_point 1 -4.4e-06 4.4e-06\ngain_point 0 4.4e-06 -4.4e-06\n"
    format %.3f [model::gain $log 10e-6]
} -result 0.440

test gain-sign {swapping the points swaps the sign} -body {
    set log "gain_point 0 -4.4e-06 4.4e-06\ngain_point 1 4.4e-06 -4.4e-06\n"
    format %.3f [model::gain $log 10e-6]
} -result -0.440

test gain-missing {a missing point fails} -body {
    model::gain "gain_point 1 -4.4e-06 4.4e-06" 10e-6
} -returnCodes error -result {model: no gain point 0 in the gain deck's log}

test gain-garbled {a garbled point fails} -body {
    model::gain "gain_point 1 nan 4.4e-06\ngain_point 0 1e-6 1e-6" 10e-6
} -returnCodes error -match glob -result {model: garbled line*}

test dac-steps {code step and HALF step from the operating points} -body {
    set log "dac_point mid -1.0e-06 -0.8e-06\ndac_point code9 -1.2e-06 -0.6e-06\ndac_point half -0.9e-06 -0.9e-06"
    lmap value [model::dac_steps $log] {format %.3g $value}
} -result {2e-07 1e-07}

test dac-steps-missing {a missing DAC point fails} -body {
    model::dac_steps "dac_point mid 0 0\ndac_point half 0 0"
} -returnCodes error -result {model: no DAC point code9 in the gain deck's log}

test compare-first-read {the first read is left out} -body {
    lassign [model::compare [dict create 0 {0 9.9} 1 {1 1.5}] {{4e-9 0 1.5e-9} {8e-9 1 1.5e-9}}] lines error
    list [llength $lines] [format %.3f $error]
} -result {1 0.000}

test latch-garbled {a garbled latch line fails} -body {
    model::latch_parameters "latch_offset 0.001\nlatch_trial 8 0.003" /nonexistent 1.2
} -returnCodes error -match glob -result {model: garbled latch line*}

test latch-no-offset {a log without the offset fails} -body {
    model::latch_parameters "latch_trial 8 0.003 1" /nonexistent 1.2
} -returnCodes error -match glob -result {model: the latch deck's log holds no offset*}

test model-reads {reads of the model's log} -body {
    model::model_reads "VCD info\nread 1 1 1.5440\nread 2 0 1.5789\n"
} -result {1 {1 1.5440} 2 {0 1.5789}}

test model-reads-wrong {a wrong read of the model fails} -body {
    model::model_reads "read 1 1 1.5440\nwrong 2 1\n"
} -returnCodes error -result {model: read 2 of the model ended with DOUT 1}

test model-reads-garbled {a garbled read line fails} -body {
    model::model_reads "read 1 1 fast\n"
} -returnCodes error -match glob -result {model: garbled read line*}

test model-reads-none {a log without reads fails} -body {
    model::model_reads "VCD info\n"
} -returnCodes error -result {model: no read of the model changed DOUT}

test compare-known {the largest error of the reads, either read the worse} -body {
    set result {}
    foreach model_ns {{1.60 1.50} {1.50 1.60}} {
        set reads [dict create 1 [list 1 [lindex $model_ns 0]] 2 [list 0 [lindex $model_ns 1]]]
        lassign [model::compare $reads {{8e-9 1 1.5e-9} {12e-9 0 1.5e-9}}] lines error worst
        lappend result [format %.3f $error] [format %.2f $worst]
    }
    set result
} -result {6.667 1.60 6.667 1.60}

test compare-missing {a read that changes DOUT on one side only fails} -body {
    model::compare [dict create 1 {1 1.5}] {{8e-9 1 1.5e-9} {12e-9 0 1.5e-9}}
} -returnCodes error -result {model: read 2 changed DOUT on the transistors but not in the model}

test compare-extra {a read that changes DOUT in the model only fails} -body {
    model::compare [dict create 1 {1 1.5} 3 {1 1.5}] {{8e-9 1 1.5e-9}}
} -returnCodes error -result {model: read 3 changed DOUT in the model but not on the transistors}

test compare-value {a read with the other value fails} -body {
    model::compare [dict create 1 {0 1.5}] {{8e-9 1 1.5e-9}}
} -returnCodes error -result {model: read 1 gave DOUT 0 in the model, 1 expected}

test cell-current {the cell current at 1 ns, before the first cycle} -body {
    model::cell_current [dict create time {0 1e-9 2e-9} cell {21e-6 22e-6 5e-6}]
} -result 2.2e-5

test cell-current-flipped {a cell that draws no current fails} -body {
    model::cell_current [dict create time {0 1e-9 2e-9} cell {1e-8 1e-8 1e-8}]
} -returnCodes error -match glob -result {model: the cell at the clamp level draws 1e-08 A*}

test parameters-of-log {parameters of a model bench log} -body {
    model::parameters_of_log "parameter READ_CURRENT 2.2e-05\nparameter GAIN 0.438\nfit error 1.6 mV\nparameter DAC_STEP 1.47e-07\nparameter LATCH_TAU 0.039"
} -result {READ_CURRENT 2.2e-05 GAIN 0.438 DAC_STEP 1.47e-07 LATCH_TAU 0.039}

test parameters-of-log-missing {a log without the gain fails} -body {
    model::parameters_of_log "parameter READ_CURRENT 2.2e-05\nparameter DAC_STEP 1.47e-07\nparameter LATCH_TAU 0.039"
} -returnCodes error -result {model: no parameter GAIN in the model bench's log}

test parameters-of-log-garbled {a garbled parameter fails} -body {
    model::parameters_of_log "parameter GAIN high"
} -returnCodes error -result {model: garbled parameter line 'parameter GAIN high'}

cleanupTests
