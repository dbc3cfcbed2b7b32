# Tables of the datasheet plots, gathered from signoff run folders

namespace eval plots {
    variable state_names {read_wl0 "read, WL low" read_wl1 "read, WL high" test_dwl0 "test, DWL low"
        test_dwl1 "test, DWL high" muxoff "mux off"}
    variable loop_names {rgc_p P rgc_n N}
    # the loop plot shows read states only, so its key leaves out "read"
    variable loop_state_names {read_wl0 "WL low" read_wl1 "WL high"}
}

proc plots::is_number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

proc plots::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The value of a figure printed as "name = value", exactly once
proc plots::figure {text name path} {
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no $name in $path"
    }
    if {[llength $values] > 1} {
        error "$name is printed [llength $values] times in $path"
    }
    set value [lindex $values 0]
    if {![is_number $value]} {
        error "$name in $path is '$value', not a number"
    }
    return $value
}

# A table of wrdata (wr_singlescale, wr_vecnames) with exactly the given
# columns; returns a dict of column lists
proc plots::read_curves {path columns} {
    set lines [split [string trim [read_text $path]] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path has the columns '$header', expected '$columns'"
    }
    if {[llength $lines] < 3} {
        error "$path holds fewer than two points"
    }
    set table [dict create]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $row has [llength $fields] fields, expected [llength $columns]"
        }
        foreach name $columns value $fields {
            if {![is_number $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    set scale [dict get $table [lindex $columns 0]]
    foreach previous [lrange $scale 0 end-1] next [lrange $scale 1 end] {
        if {$next <= $previous} {
            error "$path: [lindex $columns 0] does not rise at $next"
        }
    }
    return $table
}

# Which cells of a run were simulated from their layout, from the cells.spice
# that signoff writes into every run folder
proc plots::netlist {folder} {
    set path [file join $folder cells.spice]
    set text [read_text $path]
    if {![string match "* The cells of bench *" [lindex [split $text "\n"] 0]]} {
        error "$path does not start with signoff's cell list"
    }
    set drawn [regexp -all -inline -line {^\* (\S+), extracted by Magic$} $text]
    set names [lmap {- name} $drawn {set name}]
    if {[llength $names] == 0} {
        return "schematic"
    }
    return "[join $names {, }] extracted (C only), rest schematic"
}

proc plots::quote {text} {
    return "\"$text\""
}

proc plots::label {names key} {
    if {![dict exists $names $key]} {
        return $key
    }
    return [dict get $names $key]
}

# Input impedance: every state that run.log reports, P and N, on one
# frequency column. Each curve must peak at the maximum printed for it.
proc plots::rin {folder} {
    variable state_names
    set log [file join $folder run.log]
    set text [read_text $log]
    set maxima [dict create]
    foreach line [split $text "\n"] {
        if {![string match "input *" $line]} {
            continue
        }
        if {![regexp {^input (p|n) (\S+) max (\S+) at 1 kHz (\S+)$} $line -> input state value low]
                || ![is_number $value] || ![is_number $low]} {
            error "garbled line '$line' in $log"
        }
        if {[dict exists $maxima $state $input]} {
            error "state $state input $input is printed twice in $log"
        }
        dict set maxima $state $input $value
    }
    if {[dict size $maxima] == 0} {
        error "no input impedance in $log"
    }
    figure $text rin_max_ohm $log

    set header [list frequency]
    set columns {}
    set frequency {}
    dict for {state inputs} $maxima {
        foreach input {p n} {
            if {![dict exists $inputs $input]} {
                error "no maximum at $input in state $state in $log"
            }
        }
        set path [file join $folder rin_$state.txt]
        set curves [read_curves $path {frequency zp zn}]
        if {$frequency eq {}} {
            set frequency [dict get $curves frequency]
        } elseif {[dict get $curves frequency] ne $frequency} {
            error "$path has other frequency points than the first state"
        }
        foreach input {p n} {
            set curve [dict get $curves z$input]
            set peak [tcl::mathfunc::max {*}$curve]
            set printed [dict get $inputs $input]
            if {abs($peak - $printed) > 1e-4 * abs($printed)} {
                error "$path peaks at $peak ohm at $input, run.log says $printed"
            }
            lappend header [quote "[string toupper $input], [label $state_names $state]"]
            lappend columns $curve
        }
    }

    set lines [list [join $header " "]]
    for {set row 0} {$row < [llength $frequency]} {incr row} {
        lappend lines [join [list [lindex $frequency $row] {*}[lmap curve $columns {lindex $curve $row}]] " "]
    }
    return [join $lines "\n"]
}

# Crossover and phase margin of a loop gain, interpolated between the points
# around |T| = 1 as the stability bench does; the smallest margin if T
# crosses more than once
proc plots::crossover {frequency magnitude phase} {
    set found {}
    for {set index 0} {$index < [llength $magnitude] - 1} {incr index} {
        lassign [lrange $magnitude $index $index+1] gain_a gain_b
        if {($gain_a - 1) * ($gain_b - 1) > 0} {
            continue
        }
        set log_a [expr {log10($gain_a)}]
        set log_b [expr {log10($gain_b)}]
        set fraction [expr {$log_a / ($log_a - $log_b + 1e-12)}]
        lassign [lrange $frequency $index $index+1] frequency_a frequency_b
        lassign [lrange $phase $index $index+1] phase_a phase_b
        set at [expr {10 ** (log10($frequency_a) + $fraction * (log10($frequency_b) - log10($frequency_a)))}]
        set angle [expr {$phase_a + $fraction * ($phase_b - $phase_a)}]
        set margin [expr {180 + $angle}]
        if {$found eq {} || $margin < [lindex $found 1]} {
            set found [list $at $margin $angle]
        }
    }
    if {$found eq {}} {
        error "the loop gain never crosses 1"
    }
    return $found
}

# Loop gain of the RGC loops in the given states: a table of gain (dB) and
# phase per curve, and the marks (curve, crossover, margin, phase there).
# Each margin must agree with the one run.log prints.
proc plots::loop {folder {states {read_wl0 read_wl1}} {loops {rgc_p rgc_n}}} {
    variable loop_state_names
    variable loop_names
    set log [file join $folder run.log]
    set text [read_text $log]
    set header [list frequency]
    set columns {}
    set marks [list "curve crossover_hz margin_deg phase_deg"]
    set frequency {}
    set curve 0
    foreach state $states {
        foreach loop $loops {
            set printed [regexp -all -inline -line "^loop $loop $state pm (\\S+) fc (\\S+)\$" $text]
            if {[llength $printed] == 0} {
                error "no margin of loop $loop in state $state in $log"
            }
            if {[llength $printed] > 3} {
                error "loop $loop in state $state is printed twice in $log"
            }
            set margin_printed [lindex $printed 1]
            if {![is_number $margin_printed]} {
                error "garbled margin '$margin_printed' of loop $loop in state $state in $log"
            }
            set path [file join $folder loop_${loop}_$state.txt]
            set curves [read_curves $path {frequency mag ph}]
            if {$frequency eq {}} {
                set frequency [dict get $curves frequency]
            } elseif {[dict get $curves frequency] ne $frequency} {
                error "$path has other frequency points than the first curve"
            }
            set magnitude [dict get $curves mag]
            set phase [dict get $curves ph]
            foreach value $magnitude {
                if {$value <= 0} {
                    error "$path holds a loop gain of $value"
                }
            }
            lassign [crossover $frequency $magnitude $phase] at margin angle
            if {abs($margin - $margin_printed) > 0.05} {
                error "$path gives a margin of [format %.2f $margin] deg, run.log says $margin_printed"
            }
            incr curve
            set name "[label $loop_names $loop], [label $loop_state_names $state]"
            lappend header [quote [format "%s: PM %.1f deg, %.2f MHz" $name $margin [expr {$at / 1e6}]]] \
                [quote "$name, phase"]
            lappend columns [lmap value $magnitude {expr {20 * log10($value)}}] $phase
            lappend marks [format "%d %.6g %.4f %.4f" $curve $at $margin $angle]
        }
    }

    set lines [list [join $header " "]]
    for {set row 0} {$row < [llength $frequency]} {incr row} {
        lappend lines [join [list [lindex $frequency $row] {*}[lmap column $columns {
            format %.6g [lindex $column $row]}]] " "]
    }
    return [list [join $lines "\n"] [join $marks "\n"]]
}

# Offsets of every mismatch sample; the folders must be exactly samples 1 to count
proc plots::offset {folder count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "the sample count '$count' is not a positive integer"
    }
    set samples [dict create]
    foreach path [glob -nocomplain -type d -directory $folder *_sample_*] {
        if {![regexp {_sample_(\d+)$} $path -> sample]} {
            error "can't read the sample number of $path"
        }
        dict set samples [scan $sample %d] $path
    }
    set found [lsort -integer [dict keys $samples]]
    set expected {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend expected $sample
    }
    if {$found ne $expected} {
        error "$folder holds samples '$found', expected 1 to $count"
    }

    set lines [list "sample untrimmed_ua residual_ua nominal_ua"]
    foreach sample $found {
        set log [file join [dict get $samples $sample] command.log]
        set text [read_text $log]
        set values [lmap name {offset_untrimmed_ua offset_residual_ua offset_nominal_ua} {
            figure $text $name $log}]
        lappend lines [join [list $sample {*}$values] " "]
    }
    return [join $lines "\n"]
}

# Access time of every corner and temperature, from the post.log of each run
proc plots::access {folder corners temperatures} {
    set expected {}
    foreach corner $corners {
        foreach temperature $temperatures {
            lappend expected ${corner}_temp_$temperature
        }
    }
    set found [lmap path [glob -nocomplain -type d -directory $folder *] {file tail $path}]
    if {[lsort $found] ne [lsort $expected]} {
        error "$folder holds the runs '[lsort $found]', expected '[lsort $expected]'"
    }
    set lines [list "run t_access_ns"]
    foreach corner $corners {
        foreach temperature $temperatures {
            set log [file join $folder ${corner}_temp_$temperature post.log]
            set value [figure [read_text $log] t_access_ns $log]
            lappend lines "[quote "$corner, $temperature C"] $value"
        }
    }
    return [join $lines "\n"]
}

proc plots::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Each kind writes its table(s) and prints which netlists the run simulated,
# for the plot title
proc plots::main {arguments} {
    set usage "usage: plots.tcl netlist RUN | rin RUN TABLE | loop RUN TABLE MARKS | offset FOLDER COUNT TABLE | access FOLDER CORNERS TEMPERATURES TABLE"
    set arguments [lassign $arguments kind]
    switch -- $kind {
        netlist {
            if {[llength $arguments] != 1} {
                error $usage
            }
            puts [netlist [lindex $arguments 0]]
        }
        rin {
            if {[llength $arguments] != 2} {
                error $usage
            }
            lassign $arguments folder table
            write $table [rin $folder]
            puts [netlist $folder]
        }
        loop {
            if {[llength $arguments] != 3} {
                error $usage
            }
            lassign $arguments folder table marks
            lassign [loop $folder] curves points
            write $table $curves
            write $marks $points
            puts [netlist $folder]
        }
        offset {
            if {[llength $arguments] != 3} {
                error $usage
            }
            lassign $arguments folder count table
            write $table [offset $folder $count]
            puts [netlist [lindex [lsort [glob -type d -directory $folder *_sample_*]] 0]]
        }
        access {
            if {[llength $arguments] != 4} {
                error $usage
            }
            lassign $arguments folder corners temperatures table
            write $table [access $folder $corners $temperatures]
            set notes [lsort -unique [lmap path [glob -type d -directory $folder *] {netlist $path}]]
            if {[llength $notes] != 1} {
                error "the runs in $folder simulate different netlists: [join $notes {; }]"
            }
            puts [lindex $notes 0]
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
