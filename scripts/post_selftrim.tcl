# DONE, the code on FUSE and the TRIM timing of the self-trim bench
source [file join [file dirname [info script]] measure.tcl]

namespace eval selftrim {}

# Logic level of a pin at the last sample. A pin between 30 and 70 % of VDD
# is neither level and fails the run.
proc selftrim::level {table name vdd} {
    set value [lindex [measure::column $table $name] end]
    if {$value > 0.3 * $vdd && $value < 0.7 * $vdd} {
        error "$name ends at [format %.3f $value] V, between 30 and 70 % of VDD"
    }
    return [expr {$value > $vdd / 2.0}]
}

# FUSE3..0 at the end of the run
proc selftrim::code {table vdd} {
    set code 0
    foreach bit {3 2 1 0} {
        set code [expr {2 * $code + [level $table fuse$bit $vdd]}]
    }
    return $code
}

# Crossings of TRIM0-3 and HALF through VDD/2 while CLK is above VDD/2
proc selftrim::changes_while_high {table vdd} {
    set times [measure::column $table time]
    set clock [measure::column $table clk]
    set threshold [expr {$vdd / 2.0}]
    set count 0
    foreach name {trim0 trim1 trim2 trim3 half} {
        foreach crossing [measure::crossings $times [measure::column $table $name] $threshold] {
            if {[measure::value_at $times $clock $crossing] > $threshold} {
                incr count
            }
        }
    }
    return $count
}

# TRIM, HALF and DOUT at every falling edge of CLK, where trim_ctrl decides.
# Returns a list of {time trim half dout}.
proc selftrim::decisions {table vdd} {
    set times [measure::column $table time]
    set threshold [expr {$vdd / 2.0}]
    set result {}
    foreach edge [measure::crossings $times [measure::column $table clk] $threshold fall] {
        set trim 0
        foreach bit {3 2 1 0} {
            set value [measure::value_at $times [measure::column $table trim$bit] $edge]
            set trim [expr {2 * $trim + ($value > $threshold)}]
        }
        set half [expr {[measure::value_at $times [measure::column $table half] $edge] > $threshold}]
        set dout [expr {[measure::value_at $times [measure::column $table dout] $edge] > $threshold}]
        lappend result [list $edge $trim $half $dout]
    }
    return $result
}

proc selftrim::main {} {
    global env
    set vdd $env(SIGNOFF_VDD)
    set table [measure::read_table [file join $env(SIGNOFF_DIR) selftrim.txt]]

    # every figure first, so that a failure prints none
    set decisions [decisions $table $vdd]
    set done [level $table done $vdd]
    set code [code $table $vdd]
    set changes [changes_while_high $table $vdd]

    foreach decision $decisions {
        lassign $decision edge trim half dout
        puts [format "falling edge at %.2f ns: trim %d half %d dout %d" [expr {$edge * 1e9}] $trim $half $dout]
    }
    puts "done = $done"
    puts "code = $code"
    puts "trim_changes_while_high = $changes"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch selftrim::main message]} {
        puts stderr "post_selftrim: $message"
        exit 1
    }
}
