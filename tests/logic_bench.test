# Tests of scripts/logic_bench.tcl
package require tcltest 2
namespace import tcltest::*
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_bench_test_[pid]]
set runs ${scratch}_runs
file mkdir $scratch $runs
tcltest::configure -verbose e -tmpdir $scratch {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts logic_bench.tcl]
set cases [file join $root tests cases]
source $script

proc slurp {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# counts
test logic-1.1 {clean count} -body {
    logic::figure [slurp logic_bench_pass.log] failures
} -result 0

test logic-1.2 {failures among other lines} -body {
    logic::figure [slurp logic_bench_fail.log] failures
} -result 2

test logic-1.3 {unknown outputs after the unknown: lines} -body {
    logic::figure [slurp logic_reset_unknown.log] unknown_outputs
} -result 2

# bad logs
test logic-2.1 {missing line} -body {
    logic::figure [slurp logic_bench_missing.log] failures
} -returnCodes error -result {no 'failures =' line}

test logic-2.2 {garbled count} -body {
    logic::figure [slurp logic_bench_garbled.log] failures
} -returnCodes error -result {garbled line 'failures = 2x'}

test logic-2.3 {count with no value} -body {
    logic::figure [slurp logic_reset_garbled.log] unknown_outputs
} -returnCodes error -result {garbled line 'unknown_outputs ='}

test logic-2.4 {count printed twice} -body {
    logic::figure [slurp logic_bench_twice.log] failures
} -returnCodes error -result {'failures' is printed 2 times}

test logic-2.5 {another figure is not taken} -body {
    logic::figure [slurp logic_bench_pass.log] unknown_outputs
} -returnCodes error -result {no 'unknown_outputs =' line}

# runs that break
test logic-3.1 {compile error} -body {
    logic::compile [file join $runs broken.vvp] logic_broken [list [file join $cases logic_broken.sv]] \
        [file join $runs broken.log]
} -returnCodes error -match glob -result {iverilog could not compile logic_broken (see *broken.log)}

test logic-3.2 {missing source} -body {
    logic::compile [file join $runs absent.vvp] logic_absent [list [file join $cases logic_absent.sv]] \
        [file join $runs absent.log]
} -returnCodes error -match glob -result {*logic_absent.sv does not exist}

test logic-3.3 {simulation stopped by \$fatal} -body {
    set image [file join $runs fatal.vvp]
    logic::compile $image logic_fatal [list [file join $cases logic_fatal.sv]] [file join $runs fatal.log]
    logic::simulate $image [file join $runs fatal_run.log]
} -returnCodes error -match glob -result {vvp stopped with an error on *fatal.vvp (see *fatal_run.log)}

test logic-3.4 {no iverilog on the path} -setup {
    set path $env(PATH)
    set env(PATH) $scratch
} -body {
    list [catch {exec [info nameofexecutable] $script} message] $message
} -cleanup {
    set env(PATH) $path
} -result {1 {logic bench: iverilog is not installed}}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch $runs
if {$failed > 0} {
    exit 1
}
