# Tests of scripts/trim.tcl
package require tcltest
namespace import tcltest::*
tcltest::configure -verbose e {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
set cases [file join $root tests cases]

proc log_with {flips {code 5}} {
    set lines [list "some ngspice chatter" "code $code"]
    dict for {label value} $flips {
        lappend lines "flip $label $value [expr {$value - 0.06}] [expr {$value + 0.06}] 0 16"
    }
    return [join $lines "\n"]
}

set good [dict create untrimmed 1.3 nominal 0.05 v1.08_t0 -0.4 v1.08_t100 0.2 v1.32_t0 0.3 v1.32_t100 0.1]

test evaluate-known {untrimmed is the mid-scale flip point, residual the worst magnitude} -body {
    set result [trim::evaluate [log_with $good]]
    list [format %.3f [dict get $result untrimmed]] [format %.3f [dict get $result residual]] \
        [format %.3f [dict get $result nominal]] [dict get $result report code]
} -result {1.300 0.400 0.050 5}

test evaluate-nominal-sign {the nominal residual keeps its sign} -body {
    dict get [trim::evaluate [log_with [dict replace $good nominal -0.3]]] nominal
} -result -0.3

test evaluate-worst-order {the worst residual is found first or last} -body {
    set first [dict replace $good nominal 0.9]
    set last [dict replace $good v1.32_t100 -0.9]
    list [dict get [trim::evaluate [log_with $first]] residual] [dict get [trim::evaluate [log_with $last]] residual]
} -result {0.9 0.9}

test evaluate-missing-flip {a missing flip point fails} -body {
    trim::evaluate [log_with [dict remove $good v1.32_t0]]
} -returnCodes error -result {no flip point 'v1.32_t0' in the log}

test evaluate-missing-code {a log without the code fails} -body {
    trim::evaluate [string map {"code 5" ""} [log_with $good]]
} -returnCodes error -result {no trim code in the log}

test evaluate-garbled {a garbled flip line fails} -body {
    trim::evaluate "[log_with $good]\nflip nominal nan 0 1"
} -returnCodes error -match glob -result {garbled flip line*}

test evaluate-range-edge {a flip point at the range edge fails} -body {
    trim::evaluate [log_with [dict replace $good untrimmed 15.95]]
} -returnCodes error -match glob -result {*edge of its range*}

# The search against a behavioural path with a known offset of 1.3 uA and
# a DAC step worth 0.5 uA: code 5 leaves 1.3 + 0.5 x (5 - 7.5) = 0.05 uA.
proc run_path {name} {
    global root cases env
    set directory [makeDirectory $name]
    set header [file join $directory header.spice]
    set channel [open $header w]
    puts $channel ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    puts $channel ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"
    puts $channel ".param vdd=1.2 ibias=10u"
    close $channel
    set empty [makeFile {} empty.spice $directory]
    set channel [open [file join $cases trim_path.spice]]
    set path [read $channel]
    close $channel
    set deck [file join $directory trim.sp]
    set channel [open $deck w]
    puts $channel [trim::deck $root $header $empty 1.2 $path]
    close $channel
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "osdi '$env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'"
    puts $channel "set num_threads=1"
    close $channel
    cd $directory
    exec ngspice -b $deck > trim.log 2>@1
    set channel [open trim.log]
    set text [read $channel]
    close $channel
    cd $root
    return $text
}

proc flip_range {text label} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "flip" && [lindex $line 1] eq $label} {
            return [lindex $line 6]
        }
    }
    return none
}

# The nominal window resolves 8 uA in 32 steps (0.25 uA), the others 4 uA in
# 8 steps (0.5 uA), so each flip point is known to half its bracket.
test search-known-offset {the deck finds the known flip points and code in narrow windows} -body {
    set text [run_path trimrun]
    set result [trim::evaluate $text]
    list [expr {abs([dict get $result untrimmed] - 1.30) < 0.26}] \
        [expr {abs([dict get $result residual] - 0.05) < 0.26}] [dict get $result report code] \
        [flip_range $text untrimmed] [flip_range $text nominal]
} -result {1 1 5 2.0 4.0}

# A DAC step assumed four times too large predicts the untrimmed point at
# 0.05 + 2.5 x 2.68 = 6.75 uA, so its window misses 1.3 uA and the wide
# bisection must find it.
test search-wide-retry {a flip point outside its window is found over the wide range} -body {
    set saved $trim::step_ua
    set trim::step_ua 2.68
    set text [run_path trimwide]
    set trim::step_ua $saved
    set result [trim::evaluate $text]
    list [expr {abs([dict get $result untrimmed] - 1.30) < 0.26}] [flip_range $text untrimmed] \
        [flip_range $text nominal]
} -result {1 16.0 4.0}

test evaluate-window-known {a narrow window off zero gives its flip point} -body {
    set text "code 7\nflip untrimmed 0.35 0.3 0.4 0.29 2.0\nflip nominal 0.1 0.05 0.15 0 2.0"
    foreach label {v1.08_t0 v1.08_t100 v1.32_t0 v1.32_t100} value {0.2 -0.6 0.3 0.15} {
        append text "\nflip $label $value [expr {$value - 0.125}] [expr {$value + 0.125}] 0.1 2.0"
    }
    set result [trim::evaluate $text]
    list [dict get $result untrimmed] [dict get $result residual] [dict get $result nominal]
} -result {0.35 0.6 0.1}

test evaluate-window-edge {a flip point at the edge of a narrow window fails} -body {
    trim::evaluate "[log_with $good]\nflip v1.32_t0 2.0 1.875 2.125 0.1 2.0"
} -returnCodes error -match glob -result {*v1.32_t0 lies at the edge of its range, 0.1 +- 2.0 uA}

test evaluate-window-garbled {a flip line without its range fails} -body {
    trim::evaluate "[log_with $good]\nflip nominal 0.1 0.05 0.15 0"
} -returnCodes error -match glob -result {garbled flip line*}

# Each extreme is a new transient of the same netlist, so the mismatch draw
# stays: its temperature, both supplies, the phase sources' level and HALF off
# are set before it starts, and nothing reads the netlist again.
test extremes-new-transient {each extreme sets its temperature and supplies, then starts a transient} -body {
    set lines [split [trim::deck $root header.spice netlist.spice 1.2 "* no path"] "\n"]
    set steps {}
    foreach at [lsearch -all -glob $lines "option temp = *"] {
        set end [lsearch -start $at -glob $lines "tran *"]
        set block [lrange $lines $at $end]
        set temperature [lindex [lindex $block 0] end]
        set supply [lindex [lsearch -inline -glob $block "alter vdd dc = *"] end]
        lappend steps [list $supply $temperature \
            [expr {[lsearch -exact $block "alter vbench dc = $supply"] >= 0}] \
            [llength [lsearch -all -glob $block "alter @v*\\\[pulse\\\] = \\\[ 0 $supply *"]] \
            [expr {[lsearch -exact $block "alter vhalf dc = 0"] >= 0}]]
    }
    list $steps [lsearch -all -regexp $lines {^(reset|alterparam)}]
} -result [list [lmap extreme $trim::extremes {list {*}$extreme 1 3 1}] {}]

set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
