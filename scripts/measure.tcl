# Waveform measurements for the read-path benches

namespace eval measure {
    namespace export *
}

# Tcl takes nan and inf as doubles; a measurement never does
proc measure::is_number {text} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        return 0
    }
    return 1
}

# Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames.
# Returns a dict: column name -> list of values.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two samples"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "measure: $path does not start with a time column (wr_singlescale and wr_vecnames)"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![is_number $value]} {
                error "measure: $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Times where a waveform crosses level, by linear interpolation.
# direction: rise, fall or both.
proc measure::crossings {times values level {direction both}} {
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous_value < $level && $value >= $level}]
        set falling [expr {$previous_value > $level && $value <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc measure::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "measure: time $at lies outside the waveform"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            set fraction [expr {($at - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $values end]
}

# Read cycles: windows from each word-line rise to its fall, kept where the
# read flag is high at the rise. Returns a list of {start end expected}.
proc measure::read_windows {table vdd} {
    set times [column $table time]
    set wordline [column $table wl]
    set flag [column $table reading]
    set expected [column $table expected]
    set half [expr {$vdd / 2.0}]

    set rises [crossings $times $wordline $half rise]
    set falls [crossings $times $wordline $half fall]
    set windows {}
    foreach start $rises {
        if {[value_at $times $flag $start] < $half} {
            continue
        }
        set end ""
        foreach fall $falls {
            if {$fall > $start} {
                set end $fall
                break
            }
        }
        if {$end eq ""} {
            error "measure: the word line rising at $start never falls"
        }
        lappend windows [list $start $end [expr {[value_at $times $expected $start] > $half}]]
    }
    if {![llength $windows]} {
        error "measure: no read cycle found"
    }
    return $windows
}

# Read windows of column 0 alone: the column0 flag is high at the word line's
# rise. Its bitlines are the ones measured; the other columns' reads leave
# them half-selected.
proc measure::column0_windows {table vdd} {
    set times [column $table time]
    set flag [column $table column0]
    set windows {}
    foreach window [read_windows $table $vdd] {
        if {[value_at $times $flag [lindex $window 0]] > $vdd / 2.0} {
            lappend windows $window
        }
    }
    if {![llength $windows]} {
        error "measure: no read of column 0 found"
    }
    return $windows
}

# DOUT level that a read leaves, as 0 or 1. The set-reset latch holds DOUT
# until the next strobe, so it is taken where the next word line rises (or at
# the end of the run): a decision that resolves after the word line falls
# counts, right or wrong.
proc measure::read_bit {table vdd window} {
    set times [column $table time]
    set dout [column $table dout]
    set at [lindex $times end]
    foreach rise [crossings $times [column $table wl] [expr {$vdd / 2.0}] rise] {
        if {$rise > [lindex $window 1]} {
            set at $rise
            break
        }
    }
    return [expr {[value_at $times $dout $at] > $vdd / 2.0}]
}

proc measure::access_times {table vdd} {
    set times [column $table time]
    set dout [column $table dout]
    set half [expr {$vdd / 2.0}]
    set result {}
    foreach window [read_windows $table $vdd] {
        lassign $window start end expected
        if {[read_bit $table $vdd $window] != $expected} {
            error "measure: read at [format %.3g $start] s gave DOUT=[expr {!$expected}], expected $expected"
        }
        if {([value_at $times $dout $start] > $half) == $expected} {
            continue
        }
        set direction [expr {$expected ? "rise" : "fall"}]
        foreach crossing [crossings $times $dout $half $direction] {
            if {$crossing > $start && $crossing <= $end} {
                lappend result [list $start $expected [expr {$crossing - $start}]]
                break
            }
        }
    }
    if {![llength $result]} {
        error "measure: no read changed DOUT, so no access time was measured"
    }
    return $result
}

proc measure::worst_access_ns {table vdd} {
    set worst 0.0
    foreach access [access_times $table $vdd] {
        set worst [expr {max($worst, [lindex $access 2])}]
    }
    return [expr {$worst * 1e9}]
}

# Largest excursion of the given lines inside any read window of column 0, in
# mV. The reference is taken where the word line starts to rise (10% of VDD),
# before the cell has drawn any charge.
proc measure::swing_mv {table vdd lines} {
    set times [column $table time]
    set wordline [column $table wl]
    set starts [crossings $times $wordline [expr {0.1 * $vdd}] rise]
    set worst 0.0
    foreach window [column0_windows $table $vdd] {
        lassign $window start end
        set onset $start
        foreach crossing $starts {
            if {$crossing <= $start} {
                set onset $crossing
            }
        }
        foreach line $lines {
            set values [column $table $line]
            set reference [value_at $times $values $onset]
            foreach time $times value $values {
                if {$time >= $start && $time <= $end} {
                    set worst [expr {max($worst, abs($value - $reference))}]
                }
            }
        }
    }
    return [expr {$worst * 1e3}]
}

# Reads whose DOUT, as the read leaves it, matches the expected value.
proc measure::correct_reads {table vdd} {
    set count 0
    foreach window [read_windows $table $vdd] {
        if {[read_bit $table $vdd $window] == [lindex $window 2]} {
            incr count
        }
    }
    return $count
}

# Held-cell lines of a run log: "held NAME VOLTS EXPECTED".
# Returns a dict NAME -> 1 when the cell holds its expected value.
proc measure::held_cells {log vdd} {
    set result [dict create]
    foreach line [split $log "\n"] {
        if {![regexp {^\s*held\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "measure: garbled held-cell line '$line'"
        }
        lassign $fields - name volts expected
        if {![is_number $volts] || $expected ni {0 1}} {
            error "measure: garbled held-cell line '$line'"
        }
        # a cell half way to flipping does not hold
        if {$expected} {
            dict set result $name [expr {$volts > 0.8 * $vdd}]
        } else {
            dict set result $name [expr {$volts < 0.2 * $vdd}]
        }
    }
    return $result
}

# First strobe rise inside a read window
proc measure::strobe_in {strobes window} {
    lassign $window start end
    foreach crossing $strobes {
        if {$crossing > $start && $crossing <= $end} {
            return $crossing
        }
    }
    error "measure: no strobe in the read at [format %.3g $start] s"
}

# Z - ZB where the strobe rises through VDD/2 in every read, with the bit that
# the read leaves on DOUT. Returns a list of {start expected bit millivolts}.
proc measure::strobe_differences {table vdd} {
    set times [column $table time]
    set z [column $table z]
    set zb [column $table zb]
    set strobes [crossings $times [column $table saei] [expr {$vdd / 2.0}] rise]
    set result {}
    foreach window [read_windows $table $vdd] {
        lassign $window start end expected
        set strobe [strobe_in $strobes $window]
        set difference [expr {[value_at $times $z $strobe] - [value_at $times $zb $strobe]}]
        lappend result [list $start $expected [read_bit $table $vdd $window] [expr {$difference * 1e3}]]
    }
    return $result
}

# Precharge error of every read of column 0: where the column-0 select falls through
# VDD/2, the largest distance of the given bitlines from the clamp level. The
# clamp level is the CDU input on the side that carries no cell current (dl in
# a read of 1, dlb in a read of 0), taken at the strobe of the same cycle.
# Returns a list of {start expected millivolts}.
proc measure::precharge_errors {table vdd lines} {
    set times [column $table time]
    set select [column $table sel_n0]
    set half [expr {$vdd / 2.0}]
    set openings [crossings $times $select $half fall]
    set strobes [crossings $times [column $table saei] $half rise]
    set result {}
    foreach window [column0_windows $table $vdd] {
        lassign $window start end expected
        set strobe [strobe_in $strobes $window]
        if {[value_at $times $select $strobe] > $half} {
            error "measure: column 0 is not selected at the strobe of the read at [format %.3g $start] s"
        }
        # the select is low at the strobe, so its last fall is this cycle's
        set opening ""
        foreach crossing $openings {
            if {$crossing < $strobe} {
                set opening $crossing
            }
        }
        if {$opening eq ""} {
            error "measure: column 0 never opens before the strobe at [format %.3g $strobe] s"
        }

        set clamp [value_at $times [column $table [expr {$expected ? "dl" : "dlb"}]] $strobe]
        set worst 0.0
        foreach line $lines {
            set level [value_at $times [column $table $line] $opening]
            set worst [expr {max($worst, abs($level - $clamp))}]
        }
        lappend result [list $start $expected [expr {$worst * 1e3}]]
    }
    return $result
}

proc measure::worst_precharge_error_mv {table vdd lines} {
    set worst 0.0
    foreach read [precharge_errors $table $vdd $lines] {
        set worst [expr {max($worst, [lindex $read 2])}]
    }
    return $worst
}
