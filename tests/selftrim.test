# Tests of scripts/post_selftrim.tcl
package require tcltest 2
namespace import tcltest::*
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selftrim_test_[pid]]
set runs ${scratch}_runs
file mkdir $scratch $runs
tcltest::configure -verbose e -tmpdir $scratch {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts post_selftrim.tcl]
set cases [file join $root tests cases]
source $script
set vdd 1.2

proc table {name} {
    global cases
    return [measure::read_table [file join $cases $name]]
}

# Runs the post script on a case as signoff would, in a folder of its own
proc post {name} {
    global cases runs script env
    set directory [file join $runs [file rootname $name]]
    file mkdir $directory
    file copy -force [file join $cases $name] [file join $directory selftrim.txt]
    set env(SIGNOFF_DIR) $directory
    set env(SIGNOFF_VDD) 1.2
    return [run_script]
}

proc run_script {} {
    global script
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# known answer: FUSE_IN 10, search 8 4 6 5, code 5
test selftrim-1.1 {figures of a clean search} -body {
    set table [table selftrim_pass.txt]
    list [selftrim::level $table done $vdd] [selftrim::code $table $vdd] \
        [selftrim::changes_while_high $table $vdd]
} -result {1 5 0}

test selftrim-1.2 {TRIM, HALF and DOUT at each falling edge} -body {
    lmap decision [selftrim::decisions [table selftrim_pass.txt] $vdd] {lrange $decision 1 end}
} -result {{10 0 1} {8 1 1} {4 1 0} {6 1 1} {5 1 0}}

test selftrim-1.3 {printed figures} -body {
    lassign [post selftrim_pass.txt] code output
    list $code [lrange [split $output "\n"] end-2 end]
} -result {0 {{done = 1} {code = 5} {trim_changes_while_high = 0}}}

test selftrim-1.4 {DONE low at the end} -body {
    set table [table selftrim_pass.txt]
    dict set table done [lmap value [dict get $table done] {expr {0.0}}]
    selftrim::level $table done $vdd
} -result 0

# decisions
test selftrim-2.1 {a TRIM change while CLK is high is counted} -body {
    selftrim::changes_while_high [table selftrim_high.txt] $vdd
} -result 2

test selftrim-2.2 {a FUSE pin at mid-level fails} -body {
    selftrim::code [table selftrim_midlevel.txt] $vdd
} -returnCodes error -result {fuse1 ends at 0.600 V, between 30 and 70 % of VDD}

test selftrim-2.3 {the script prints no figure when a pin is at mid-level} -body {
    post selftrim_midlevel.txt
} -result {1 {post_selftrim: fuse1 ends at 0.600 V, between 30 and 70 % of VDD}}

# bad tables
test selftrim-3.1 {missing FUSE2 column} -body {
    post selftrim_missing.txt
} -match glob -result {1 {post_selftrim: measure: no column 'fuse2' (have: *)}}

test selftrim-3.2 {garbled value} -body {
    post selftrim_garbled.txt
} -match glob -result {1 {post_selftrim: measure: *line 24: '1.2x' is not a number}}

test selftrim-3.3 {no waveform file} -body {
    set env(SIGNOFF_DIR) [file join $runs empty]
    set env(SIGNOFF_VDD) 1.2
    run_script
} -match glob -result {1 {post_selftrim: measure: no waveform file *selftrim.txt}}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch $runs
if {$failed > 0} {
    exit 1
}
