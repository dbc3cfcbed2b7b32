# Tests of scripts/plots.tcl
package require tcltest
namespace import tcltest::*
tcltest::configure -verbose e {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]

# Run folders cut from signoff sim runs at tt: a few points of each curve,
# the log lines that name them, and a two-cell stand-in for cells.spice
set cases [file join $root tests cases plots]

# A copy of a case folder that a test may spoil
proc copy_case {name} {
    global cases
    set directory [makeDirectory copy_$name]
    file delete -force [file join $directory $name]
    file copy [file join $cases $name] $directory
    return [file join $directory $name]
}

proc edit {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set edited [string map [list $from $to] $text]
    if {$edited eq $text} {
        error "no '$from' in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $edited
    close $channel
}

proc row {table index} {
    return [lindex [split $table "\n"] $index]
}

test netlist-drawn {the note names the extracted cells} -body {
    plots::netlist [file join $cases rin]
} -result {colmux extracted (C only), rest schematic}

test netlist-schematic {a run without extracted cells is the schematic} -body {
    set folder [copy_case rin]
    edit [file join $folder cells.spice] ", extracted by Magic" ""
    plots::netlist $folder
} -result schematic

test rin-table {P and N of every state the log names, on one frequency column} -body {
    set table [plots::rin [file join $cases rin]]
    list [row $table 0] [llength [split $table "\n"]] [lrange [row $table 4] 0 2]
} -result {{frequency "P, read, WL low" "N, read, WL low" "P, mux off" "N, mux off"} 5 {1.0000000000e+08 4.4027013624e+02 4.2011398950e+02}}

test rin-missing-curve {a state without its curves fails} -body {
    set folder [copy_case rin]
    file delete [file join $folder rin_muxoff.txt]
    plots::rin $folder
} -returnCodes error -match glob -result {no file */rin_muxoff.txt}

test rin-garbled-curve {a point that is not a number fails} -body {
    set folder [copy_case rin]
    edit [file join $folder rin_read_wl0.txt] 2.5527784718e+02 nan
    plots::rin $folder
} -returnCodes error -match glob -result {*line 4: 'nan' is not a number}

test rin-garbled-line {a garbled maximum in the log fails} -body {
    set folder [copy_case rin]
    edit [file join $folder run.log] "max 440.218" "max"
    plots::rin $folder
} -returnCodes error -match glob -result {garbled line 'input p muxoff max at 1 kHz 1.97163'*}

test rin-other-run {a curve whose peak is not the printed maximum fails} -body {
    set folder [copy_case rin]
    edit [file join $folder run.log] "max 420.073" "max 520.073"
    plots::rin $folder
} -returnCodes error -match glob -result {*rin_muxoff.txt peaks at 4.2007* ohm at n, run.log says 520.073}

test rin-no-figure {a log without rin_max_ohm fails} -body {
    set folder [copy_case rin]
    edit [file join $folder run.log] "rin_max_ohm = 440.27" ""
    plots::rin $folder
} -returnCodes error -match glob -result {no rin_max_ohm in *}

test loop-marks {crossover and margin of each RGC loop, as the log prints them} -body {
    lassign [plots::loop [file join $cases stability]] table marks
    list [llength [row $table 0]] [lmap line [lrange [split $marks "\n"] 1 end] {format %.2f [lindex $line 2]}]
} -result {9 {74.72 73.95 74.68 73.96}}

test loop-gain-db {the table holds the gain in dB} -body {
    lassign [plots::loop [file join $cases stability] read_wl0 rgc_p] table marks
    list [row $table 0] [format %.3f [lindex [row $table 1] 1]]
} -result {{frequency "P, WL low: PM 74.7 deg, 7.49 MHz" "P, WL low, phase"} 5.523}

test loop-missing-curve {a loop without its curve fails} -body {
    set folder [copy_case stability]
    file delete [file join $folder loop_rgc_n_read_wl1.txt]
    plots::loop $folder
} -returnCodes error -match glob -result {no file */loop_rgc_n_read_wl1.txt}

test loop-missing-margin {a loop that the log does not print fails} -body {
    set folder [copy_case stability]
    edit [file join $folder run.log] "loop rgc_p read_wl1 pm 74.6849" "loop rgc_p read_wl1 pm"
    plots::loop $folder
} -returnCodes error -result "no margin of loop rgc_p in state read_wl1 in [file join $::tcltest::temporaryDirectory copy_stability stability run.log]"

test loop-other-run {a curve whose margin is not the printed one fails} -body {
    set folder [copy_case stability]
    edit [file join $folder run.log] "pm 73.948 " "pm 70.948 "
    plots::loop $folder
} -returnCodes error -match glob -result {*loop_rgc_n_read_wl0.txt gives a margin of 73.95 deg, run.log says 70.948}

test loop-no-crossing {a loop gain that never crosses 1 fails} -body {
    plots::crossover {1e6 1e7} {3.0 2.0} {-90 -100}
} -returnCodes error -result {the loop gain never crosses 1}

test offset-table {the three figures of every sample} -body {
    split [plots::offset [file join $cases trim] 3] "\n"
} -result {{sample untrimmed_ua residual_ua nominal_ua} {1 6.4000 2.1250 1.3750} {2 -0.7550 1.3750 0.1250} {3 2.7650 1.6250 -0.3750}}

test offset-missing-figure {a sample without its residual fails} -body {
    set folder [copy_case trim]
    edit [file join $folder tt_sample_2 command.log] "offset_residual_ua = 1.3750" ""
    plots::offset $folder 3
} -returnCodes error -match glob -result {no offset_residual_ua in */tt_sample_2/command.log}

test offset-garbled-figure {a figure that is not a number fails} -body {
    set folder [copy_case trim]
    edit [file join $folder tt_sample_3 command.log] "offset_untrimmed_ua = 2.7650" "offset_untrimmed_ua = 2.76.50"
    plots::offset $folder 3
} -returnCodes error -match glob -result {offset_untrimmed_ua in * is '2.76.50', not a number}

test offset-missing-sample {fewer sample folders than the run's count fail} -body {
    plots::offset [file join $cases trim] 40
} -returnCodes error -match glob -result {* holds samples '1 2 3', expected 1 to 40}

test access-table {the access time of every corner and temperature} -body {
    split [plots::access [file join $cases access] tt {0 100}] "\n"
} -result {{run t_access_ns} {"tt, 0 C" 1.5752} {"tt, 100 C" 1.6096}}

test access-missing-run {a corner without its runs fails} -body {
    plots::access [file join $cases access] {tt ss_cold} {0 100}
} -returnCodes error -match glob -result {* holds the runs 'tt_temp_0 tt_temp_100', expected *}

test access-missing-figure {a post.log without t_access_ns fails} -body {
    set folder [copy_case access]
    edit [file join $folder tt_temp_100 post.log] "t_access_ns = 1.6096" "t_access_ns ="
    plots::access $folder tt {0 100}
} -returnCodes error -match glob -result {no t_access_ns in */tt_temp_100/post.log}

cleanupTests
