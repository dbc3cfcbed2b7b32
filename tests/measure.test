# Tests of scripts/measure.tcl
package require tcltest
namespace import tcltest::*
tcltest::configure -verbose e {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]
set vdd 1.2

# Waveform of a sequence of reads, all of column 0 unless others lists the
# indices of reads of another column. Each read is {expected access_ns}; the
# word line rises at 1 ns + 4 ns x index and DOUT ramps over 100 ps to cross
# VDD/2 exactly access_ns after the word line. BL dips by the given mV during
# read 0.
proc write_reads {path reads {dip_mv 0} {others {}}} {
    set rows {}
    set dout [expr {[lindex $reads 0 0] ? 0.0 : 1.2}]
    set index 0
    foreach read $reads {
        lassign $read expected access
        set start [expr {1e-9 + 4e-9 * $index}]
        set exp [expr {$expected * 1.2}]
        set crossing [expr {$start + 0.05e-9 + $access * 1e-9}]
        set dip [expr {$index == 0 ? $dip_mv * 1e-3 : 0.0}]
        set c0 [expr {$index in $others ? 0.0 : 1.2}]
        lappend rows [list [expr {$start - 0.5e-9}] 0.0 1.2 $c0 $exp $dout 0.95]
        lappend rows [list $start 0.0 1.2 $c0 $exp $dout 0.95]
        lappend rows [list [expr {$start + 0.1e-9}] 1.2 1.2 $c0 $exp $dout 0.95]
        lappend rows [list [expr {$start + 0.3e-9}] 1.2 1.2 $c0 $exp $dout [expr {0.95 - $dip}]]
        if {$crossing - 0.05e-9 > $start + 0.1e-9} {
            lappend rows [list [expr {$crossing - 0.05e-9}] 1.2 1.2 $c0 $exp $dout 0.95]
        }
        set dout [expr {$expected ? 1.2 : 0.0}]
        lappend rows [list [expr {$crossing + 0.05e-9}] 1.2 1.2 $c0 $exp $dout 0.95]
        lappend rows [list [expr {$start + 2.0e-9}] 1.2 1.2 $c0 $exp $dout 0.95]
        lappend rows [list [expr {$start + 2.1e-9}] 0.0 1.2 $c0 $exp $dout 0.95]
        incr index
    }
    set channel [open $path w]
    puts $channel " time wl reading column0 expected dout bl"
    foreach row $rows {
        puts $channel " [join $row { }]"
    }
    close $channel
    return $path
}

test crossings-rise-fall {crossings picks the asked direction and interpolates} -body {
    set times {0 1 2 3}
    set values {0 1 1 0}
    list [measure::crossings $times $values 0.25 rise] [measure::crossings $times $values 0.25 fall]
} -result {0.25 2.75}

test value-at-interpolates {value_at interpolates between samples} -body {
    format %.3f [measure::value_at {0 1e-9 2e-9} {0 1 3} 1.5e-9]
} -result 2.000

test read-bit-late {a read that flips DOUT the wrong way after the word line falls is wrong} -body {
    # read 0 expects 1 and gets it at 0.8 ns; read 1 expects 0, and DOUT
    # stays high until it falls 0.4 ns after the word line, then rises
    # again at 2.5 ns, a late wrong decision
    set path [makeFile {} late.txt]
    set channel [open $path w]
    puts $channel " time wl reading expected dout"
    foreach row {
        {0 0 1.2 1.2 0} {1e-9 0 1.2 1.2 0} {1.1e-9 1.2 1.2 1.2 0} {1.85e-9 1.2 1.2 1.2 1.2}
        {3e-9 1.2 1.2 1.2 1.2} {3.1e-9 0 1.2 1.2 1.2}
        {5e-9 0 1.2 0 1.2} {5.1e-9 1.2 1.2 0 1.2} {5.5e-9 1.2 1.2 0 0} {7e-9 1.2 1.2 0 0}
        {7.1e-9 0 1.2 0 0} {7.5e-9 0 1.2 0 1.2} {9e-9 0 1.2 0 1.2}} {
        puts $channel " [join $row { }]"
    }
    close $channel
    set table [measure::read_table $path]
    measure::correct_reads $table $vdd
} -result 1

test access-known {access time of a known edge} -body {
    set path [write_reads [makeFile {} reads1.txt] {{1 0.8} {0 0.7}}]
    set table [measure::read_table $path]
    format %.4f [measure::worst_access_ns $table $vdd]
} -result 0.8000

test access-worst-first {the worst access is found when it comes first} -body {
    set path [write_reads [makeFile {} reads2.txt] {{1 1.3} {0 0.6}}]
    format %.4f [measure::worst_access_ns [measure::read_table $path] $vdd]
} -result 1.3000

test access-worst-last {the worst access is found when it comes last} -body {
    set path [write_reads [makeFile {} reads3.txt] {{1 0.6} {0 1.3}}]
    format %.4f [measure::worst_access_ns [measure::read_table $path] $vdd]
} -result 1.3000

test access-skips-held-dout {a read that leaves DOUT unchanged gives no access time} -body {
    set path [write_reads [makeFile {} reads4.txt] {{1 0.5} {1 0.9} {0 0.7}}]
    llength [measure::access_times [measure::read_table $path] $vdd]
} -result 2

test access-wrong-data {a read that ends on the wrong value fails} -body {
    set path [write_reads [makeFile {} reads5.txt] {{1 0.5} {0 0.7}}]
    set table [measure::read_table $path]
    dict set table expected [lmap value [dict get $table expected] {expr {1.2 - $value}}]
    measure::access_times $table $vdd
} -returnCodes error -match glob -result {*gave DOUT=*}

test correct-reads-counts {correct_reads counts matching reads only} -body {
    set path [write_reads [makeFile {} reads6.txt] {{1 0.5} {0 0.7} {1 0.6}}]
    set table [measure::read_table $path]
    set good [measure::correct_reads $table $vdd]
    set exp [dict get $table expected]
    set times [dict get $table time]
    dict set table expected [lmap time $times value $exp {expr {$time > 8e-9 ? 1.2 - $value : $value}}]
    list $good [measure::correct_reads $table $vdd]
} -result {3 2}

test swing-known {bitline swing of a known dip, in mV} -body {
    set path [write_reads [makeFile {} reads7.txt] {{1 0.5} {0 0.7}} 30]
    format %.1f [measure::swing_mv [measure::read_table $path] $vdd {bl}]
} -result 30.0

test swing-column0-only {a dip during a read of another column does not count} -body {
    set path [write_reads [makeFile {} reads8.txt] {{1 0.5} {0 0.7}} 30 {0}]
    format %.1f [measure::swing_mv [measure::read_table $path] $vdd {bl}]
} -result 0.0

test swing-no-column0-read {a run without a read of column 0 fails} -body {
    set path [write_reads [makeFile {} reads9.txt] {{1 0.5} {0 0.7}} 30 {0 1}]
    measure::swing_mv [measure::read_table $path] $vdd {bl}
} -returnCodes error -match glob -result {*no read of column 0*}

test table-garbled {a number that does not parse fails} -body {
    measure::read_table [file join $cases garbled_table.txt]
} -returnCodes error -match glob -result {*'oops' is not a number*}

test table-short-row {a short row fails} -body {
    measure::read_table [file join $cases short_row_table.txt]
} -returnCodes error -match glob -result {*has 2 fields, expected 3*}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test column-missing {a missing column fails} -body {
    set path [write_reads [makeFile {} reads8.txt] {{1 0.5}}]
    measure::column [measure::read_table $path] blb
} -returnCodes error -match glob -result {*no column 'blb'*}

test held-cells {held cells are judged against their expected level} -body {
    set channel [open [file join $cases held_cells.log]]
    set log [read $channel]
    close $channel
    measure::held_cells $log $vdd
} -result {q_0_1 1 q_1_1 1 q_2_1 0 q_3_1 0}

test held-garbled {a garbled held-cell line fails} -body {
    set channel [open [file join $cases held_garbled.log]]
    set log [read $channel]
    close $channel
    measure::held_cells $log $vdd
} -returnCodes error -match glob -result {*garbled held-cell line*}

# Reads for the precharge error. Each read is {expected bl_mv blb_mv}: the
# offsets of BL and BLB from 0.95 V while the select falls (0.35 ns after the
# word line). The clamp side (dl in a read of 1, dlb in a read of 0) is at
# 0.93 V until it settles at 0.95 V before the strobe (1.45 ns), and the other
# side stays at 0.90 V. After the select falls the bitlines move to 0.85 V.
proc write_precharge {path reads {columns {time wl reading column0 expected sel_n0 saei dl dlb bl blb}}} {
    set rows {}
    set index 0
    foreach read $reads {
        lassign $read expected bl_mv blb_mv
        set start [expr {1e-9 + 4e-9 * $index}]
        set exp [expr {$expected * 1.2}]
        set bl [expr {0.95 + $bl_mv * 1e-3}]
        set blb [expr {0.95 + $blb_mv * 1e-3}]
        set early [expr {$expected ? {0.93 0.90} : {0.90 0.93}}]
        set settled [expr {$expected ? {0.95 0.90} : {0.90 0.95}}]
        foreach {offset wl sel saei lines data} [list \
                -0.5 0.0 1.2 0.0 $early [list $bl $blb] \
                0.0 0.0 1.2 0.0 $early [list $bl $blb] \
                0.1 1.2 1.2 0.0 $early [list $bl $blb] \
                0.3 1.2 1.2 0.0 $early [list $bl $blb] \
                0.4 1.2 0.0 0.0 $early [list $bl $blb] \
                0.6 1.2 0.0 0.0 $early {0.85 0.85} \
                1.2 1.2 0.0 0.0 $settled {0.85 0.85} \
                1.4 1.2 0.0 0.0 $settled {0.85 0.85} \
                1.5 1.2 0.0 1.2 $settled {0.85 0.85} \
                2.0 1.2 0.0 1.2 $settled {0.85 0.85} \
                2.1 0.0 0.0 1.2 $settled {0.85 0.85} \
                2.2 0.0 1.2 0.0 $early {0.95 0.95}] {
            set values [dict create time [expr {$start + $offset * 1e-9}] wl $wl reading 1.2 column0 1.2 expected $exp \
                sel_n0 $sel saei $saei dl [lindex $lines 0] dlb [lindex $lines 1] bl [lindex $data 0] blb [lindex $data 1]]
            lappend rows [lmap column $columns {dict get $values $column}]
        }
        incr index
    }
    set channel [open $path w]
    puts $channel " [join $columns { }]"
    foreach row $rows {
        puts $channel " [join $row { }]"
    }
    close $channel
    return $path
}

test precharge-known {precharge error of a known offset, below the clamp} -body {
    set path [write_precharge [makeFile {} pre1.txt] {{1 -4 1} {0 2 3}}]
    format %.2f [measure::worst_precharge_error_mv [measure::read_table $path] $vdd {bl blb}]
} -result 4.00

test precharge-above {an offset above the clamp counts as much as one below} -body {
    set path [write_precharge [makeFile {} pre2.txt] {{1 1 4} {0 2 -3}}]
    format %.2f [measure::worst_precharge_error_mv [measure::read_table $path] $vdd {bl blb}]
} -result 4.00

test precharge-side-of-zero {a read of 0 takes its clamp level from dlb} -body {
    set path [write_precharge [makeFile {} pre3.txt] {{0 3 -1}}]
    format %.2f [measure::worst_precharge_error_mv [measure::read_table $path] $vdd {bl blb}]
} -result 3.00

test precharge-worst-first {the worst read is found when it comes first} -body {
    set path [write_precharge [makeFile {} pre4.txt] {{1 6 1} {0 -2 1}}]
    format %.2f [measure::worst_precharge_error_mv [measure::read_table $path] $vdd {bl blb}]
} -result 6.00

test precharge-worst-last {the worst read is found when it comes last} -body {
    set path [write_precharge [makeFile {} pre5.txt] {{1 2 1} {0 1 -6}}]
    format %.2f [measure::worst_precharge_error_mv [measure::read_table $path] $vdd {bl blb}]
} -result 6.00

test precharge-per-read {every read gets its own error} -body {
    set path [write_precharge [makeFile {} pre6.txt] {{1 2 1} {0 1 -5}}]
    lmap read [measure::precharge_errors [measure::read_table $path] $vdd {bl blb}] {format %.2f [lindex $read 2]}
} -result {2.00 5.00}

test precharge-column0-only {a read of another column gets no precharge error} -body {
    set path [write_precharge [makeFile {} pre10.txt] {{1 2 1} {0 9 -9} {1 3 1}}]
    set table [measure::read_table $path]
    dict set table column0 [lmap time [dict get $table time] {expr {$time > 4.5e-9 && $time < 8.5e-9 ? 0.0 : 1.2}}]
    lmap read [measure::precharge_errors $table $vdd {bl blb}] {format %.2f [lindex $read 2]}
} -result {2.00 3.00}

test precharge-no-flag {a table without the column-0 flag fails} -body {
    set path [write_precharge [makeFile {} pre11.txt] {{1 2 1}} {time wl reading expected sel_n0 saei dl dlb bl blb}]
    measure::worst_precharge_error_mv [measure::read_table $path] $vdd {bl blb}
} -returnCodes error -match glob -result {*no column 'column0'*}

test precharge-no-select {a table without the select fails} -body {
    set path [write_precharge [makeFile {} pre7.txt] {{1 2 1}} {time wl reading column0 expected saei dl dlb bl blb}]
    measure::worst_precharge_error_mv [measure::read_table $path] $vdd {bl blb}
} -returnCodes error -match glob -result {*no column 'sel_n0'*}

test precharge-no-strobe {a read without a strobe fails} -body {
    set path [write_precharge [makeFile {} pre8.txt] {{1 2 1} {0 1 1}}]
    set table [measure::read_table $path]
    dict set table saei [lmap value [dict get $table saei] {expr {0.0}}]
    measure::worst_precharge_error_mv $table $vdd {bl blb}
} -returnCodes error -match glob -result {*no strobe in the read*}

test precharge-closed-at-strobe {a select that is off at the strobe fails} -body {
    set path [write_precharge [makeFile {} pre9.txt] {{1 2 1}}]
    set table [measure::read_table $path]
    dict set table sel_n0 [lmap value [dict get $table sel_n0] {expr {1.2}}]
    measure::worst_precharge_error_mv $table $vdd {bl blb}
} -returnCodes error -match glob -result {*not selected at the strobe*}

# Z - ZB of each read is diff_mv from 1.0 to 1.6 ns after the word line and
# five times that by 2.0 ns; the strobe crosses VDD/2 at 1.4 ns. DOUT takes
# the given bit at 1.8 ns.
proc write_strobe {path reads} {
    set rows {}
    set dout 0.0
    set index 0
    foreach read $reads {
        lassign $read expected diff_mv bit
        set start [expr {1e-9 + 4e-9 * $index}]
        set exp [expr {$expected * 1.2}]
        set half [expr {$diff_mv * 0.5e-3}]
        set level [expr {$bit * 1.2}]
        foreach {offset wl saei spread out} [list \
                -0.5 0.0 0.0 0.0 $dout \
                0.0 0.0 0.0 0.0 $dout \
                0.1 1.2 0.0 0.0 $dout \
                1.0 1.2 0.0 $half $dout \
                1.35 1.2 0.0 $half $dout \
                1.45 1.2 1.2 $half $dout \
                1.6 1.2 1.2 $half $dout \
                1.8 1.2 1.2 [expr {3 * $half}] $level \
                2.0 1.2 1.2 [expr {5 * $half}] $level \
                2.1 0.0 0.0 0.0 $level] {
            lappend rows [list [expr {$start + $offset * 1e-9}] $wl 1.2 $exp $out $saei \
                [expr {0.6 + $spread}] [expr {0.6 - $spread}]]
        }
        set dout $level
        incr index
    }
    set channel [open $path w]
    puts $channel " time wl reading expected dout saei z zb"
    foreach row $rows {
        puts $channel " [join $row { }]"
    }
    close $channel
    return $path
}

test strobe-known {Z - ZB at the strobe, with its sign, and the bit of each read} -body {
    set path [write_strobe [makeFile {} strobe1.txt] {{1 6.5 1} {0 -12 0} {1 3 0}}]
    lmap read [measure::strobe_differences [measure::read_table $path] $vdd] {
        lassign $read start expected bit millivolts
        format "%.2f %d %d %.2f" [expr {$start * 1e9}] $expected $bit $millivolts
    }
} -result {{1.05 1 1 6.50} {5.05 0 0 -12.00} {9.05 1 0 3.00}}

test strobe-missing {a read without a strobe fails} -body {
    set path [write_strobe [makeFile {} strobe2.txt] {{1 6.5 1} {0 -12 0}}]
    set table [measure::read_table $path]
    dict set table saei [lmap value [dict get $table saei] {expr {0.0}}]
    measure::strobe_differences $table $vdd
} -returnCodes error -match glob -result {*no strobe in the read*}

test strobe-no-zb {a table without ZB fails} -body {
    set path [write_strobe [makeFile {} strobe3.txt] {{1 6.5 1}}]
    set table [measure::read_table $path]
    dict unset table zb
    measure::strobe_differences $table $vdd
} -returnCodes error -match glob -result {*no column 'zb'*}

set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
