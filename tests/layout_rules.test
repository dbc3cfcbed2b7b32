package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts layout_rules.tcl]
set cases [file join $root build tests layout_rules]
file mkdir $cases

# small GDS writer for the cases below; boxes in um on a 1 nm grid

proc record {type kind {body ""}} {
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $kind]$body
}

proc real8 {value} {
    set exponent 0
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set fraction [expr {wide(round($value * 2 ** 56))}]
    set bytes [binary format cu [expr {64 + $exponent}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        append bytes [binary format cu [expr {($fraction >> $shift) & 0xff}]]
    }
    return $bytes
}

proc write_gds {path boxes {extra ""}} {
    set data [record 0x00 0x02 [binary format S 600]]
    append data [record 0x01 0x02 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [record 0x02 0x06 "CASES\0"]
    append data [record 0x03 0x05 [real8 1e-3][real8 1e-9]]
    append data [record 0x05 0x02 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [record 0x06 0x06 "TOP\0"]
    foreach box $boxes {
        lassign $box layer x1 y1 x2 y2
        lassign [lmap value [list $x1 $y1 $x2 $y2] { expr {round($value * 1000)} }] a b c d
        append data [record 0x08 0x00]
        append data [record 0x0d 0x02 [binary format S $layer]]
        append data [record 0x0e 0x02 [binary format S 0]]
        append data [record 0x10 0x03 [binary format I10 [list $a $b $c $b $c $d $a $d $a $b]]]
        append data [record 0x11 0x00]
    }
    append data $extra
    append data [record 0x07 0x00]
    append data [record 0x04 0x00]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
    return $path
}

proc figures {boxes} {
    set path [write_gds [file join $::cases case.gds] $boxes]
    return [rules::report $path]
}

# layers: 1 Activ, 14 pSD, 31 NWell, 8 Metal1, 10 Metal2
set tie {{1 30 0 32 2} {14 29.8 -0.2 32.2 2.2}}
set near {1 18 0 20 2}
set far {1 0 0 10 2}
set well_device {{1 50 50 52 52} {14 49.8 49.8 52.2 52.2} {31 49 49 53 53}}

test latchup-far-corner {the far corner of N+ sets the distance} -body {
    lindex [figures [concat $tie [list $far] $well_device]] 0
} -result {lu_b_worst_um = 30.000}

test latchup-worst-both-orders {the farther N+ wins in either order} -body {
    list [lindex [figures [concat $tie [list $near $far]]] 0] \
        [lindex [figures [concat [list $far $near] $tie]] 0]
} -result {{lu_b_worst_um = 30.000} {lu_b_worst_um = 30.000}}

test latchup-well-ignored {P+ and N+ inside NWell do not count} -body {
    lindex [figures [concat $tie [list {1 60 0 61 1} {31 59 -1 62 2}] [list $near]]] 0
} -result {lu_b_worst_um = 12.000}

test latchup-no-tie {N+ without any substrate tie fails} -body {
    figures [list $far]
} -returnCodes error -match glob -result {*no substrate tie*}

set wide_m2 {10 0 0 5 1}
set beside_m2 {10 0 1.3 3 1.5}
set short_run_m2 {10 4.5 -0.45 5.0 -0.25}
set wide_m1 {8 0 10 5 10.5}
set beside_m1 {8 0 11.1 4 11.3}

test wide-spacing-least {the least gap over a long run, short runs ignored} -body {
    lrange [figures [list $wide_m2 $beside_m2 $short_run_m2 $wide_m1 $beside_m1]] 1 end
} -result {{wide_spacing_metal1_um = 0.600} {wide_spacing_metal2_um = 0.300} {wide_spacing_least_um = 0.300}}

test wide-spacing-both-orders {the least gap is found whichever rectangle comes first} -body {
    lindex [figures [list $beside_m1 $wide_m1 $beside_m2 {10 0 -0.9 2 -0.5} $wide_m2]] end
} -result {wide_spacing_least_um = 0.300}

test wide-spacing-narrow {narrow metal is not wide} -body {
    lindex [figures [list {10 0 0 5 0.39} $beside_m2]] end
} -result {wide_spacing: no wide metal beside a parallel run over 1 um}

test missing-file {a missing GDS fails} -body {
    rules::report [file join $cases missing.gds]
} -returnCodes error -match glob -result {*no such file*}

test garbled-file {a garbled GDS fails} -body {
    set path [file join $cases garbled.gds]
    set file [open $path wb]
    puts -nonewline $file [string repeat "layout " 40]
    close $file
    rules::report $path
} -returnCodes error -match glob -result {*bad record*}

test truncated-file {a GDS cut short fails} -body {
    set path [write_gds [file join $cases whole.gds] [list $far]]
    set file [open $path rb]
    set data [read $file]
    close $file
    set path [file join $cases cut.gds]
    set file [open $path wb]
    puts -nonewline $file [string range $data 0 end-8]
    close $file
    rules::report $path
} -returnCodes error -match glob -result {*ENDLIB*}

test hierarchy-refused {a cell reference fails instead of being skipped} -body {
    set path [write_gds [file join $cases sref.gds] [list $far] [record 0x0a 0x00][record 0x11 0x00]]
    rules::report $path
} -returnCodes error -match glob -result {*hierarchy*}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} { exit 1 }
