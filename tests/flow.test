# Tests of the report parsing in scripts/flow.tcl
package require tcltest
namespace import tcltest::*
tcltest::configure -verbose e {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    return [flow::slurp [file join $cases $name]]
}

test slacks-known {worst slack of every group, per check and corner} -body {
    set slacks [flow::slacks [case flow_slack.rpt] {slow fast}]
    list [dict get $slacks setup slow] [dict get $slacks hold fast] \
        [flow::worst $slacks setup] [flow::worst $slacks hold]
} -result {-0.2443 0.0687 -0.2443 0.0687}

test slacks-garbled {an unreadable slack fails} -body {
    flow::slacks [case flow_slack_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {unreadable line in the slack report: 'CLK*-0.24#3'}

test slacks-no-paths {a corner with no timed path fails, never a zero} -body {
    flow::slacks [case flow_slack_no_paths.rpt] {slow fast}
} -returnCodes error -result {unreadable line in the slack report: 'No paths found.'}

test slacks-missing-corner {a corner the report leaves out fails} -body {
    flow::slacks [case flow_slack_one_corner.rpt] {slow fast}
} -returnCodes error -result {the slack report gives no setup slack at fast}

test slacks-empty {an empty report fails} -body {
    flow::slacks "" {slow fast}
} -returnCodes error -result {the slack report gives no setup slack at slow}

test violations-clean {the last count of the log, with an empty DRC report} -body {
    flow::violations [case flow_route.log] ""
} -result 0

test violations-three {three violations left, listed in the report} -body {
    flow::violations [case flow_route_three.log] [case flow_route_drc_three.rpt]
} -result 3

test violations-mismatch {a report that disagrees with the log fails} -body {
    flow::violations [case flow_route.log] [case flow_route_drc_three.rpt]
} -returnCodes error -result {the detailed-route log counts 0 violations, its DRC report lists 3}

test violations-no-count {a log without a count fails} -body {
    flow::violations [case flow_route_cut.log] ""
} -returnCodes error -result {the detailed-route log gives no violation count}

test report-missing {a missing report fails} -body {
    flow::slurp [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {no report */no_such_report.rpt}

test script-no-folder {the script without a run folder exits 1} -body {
    set script [file join $root scripts flow.tcl]
    set code [catch {exec env -u SIGNOFF_DIR tclsh $script} message]
    list $code [lindex [split $message "\n"] 0]
} -result {1 {flow: give a run folder, or set SIGNOFF_DIR}}

set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
