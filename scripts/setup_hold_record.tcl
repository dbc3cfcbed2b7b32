# Writes the results of make setup-hold into doc/setup_hold.rst, between
# its marker comments. Usage: tclsh setup_hold_record.tcl BUILD_DIR DOC CORNER...

source [file join [file dirname [info script]] setup_hold.tcl]

namespace eval record {
    variable begin ".. setup-hold results begin"
    variable end ".. setup-hold results end"
    variable cycles {
        col0_read  {COL0 "read, column 0 or 1"}
        col1_read  {COL1 "read, column 0 or 2"}
        col0_write {COL0 "write, column 0 or 1"}
        col1_write {COL1 "write, column 0 or 2"}
        we         {WE "read or write, column 0"}
        tm         {TM "read or test"}
        din        {DIN "write, column 0"}
    }
    variable pins {{COL[1:0]} {col0_read col1_read col0_write col1_write} WE {we} TM {tm} DIN {din}}
}

proc record::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Exit code, CPU seconds, results (or {}) and the reason of a failure, from
# the log of one corner's run and the bench's results file
proc record::corner_run {directory corner} {
    set log [file join $directory $corner.log]
    if {![file exists $log]} {
        return [dict create exit none cpu none results {} reason "no log $log"]
    }
    set text [read_file $log]
    set exit none
    set cpu none
    regexp -line {^exit (\d+)$} $text -> exit
    if {[regexp -line {^cpu ([0-9.]+) user ([0-9.]+) system} $text -> user system]} {
        set cpu [expr {$user + $system}]
    }
    set results {}
    set reason {}
    set path [file join $directory $corner spec setup_hold $corner results.tcl]
    if {[file exists $path]} {
        set results [dict get [read_file $path] results]
    }
    if {$exit ne "0"} {
        set lines [lsearch -all -inline -regexp [split $text "\n"] {setup_hold bench:|no trial passed|rror}]
        set reason [string trim [join [lrange $lines 0 4] " "]]
        if {$reason eq ""} {
            set reason "signoff sim exited with $exit"
        }
    }
    return [dict create exit $exit cpu $cpu results $results reason $reason]
}

proc record::cell {result kind} {
    switch -- [dict get $result status] {
        ok {
            return [format %.0f [dict get $result figure]]
        }
        below {
            return [format "%.0f or less" [dict get $result figure]]
        }
        none {
            return "fails, over [lindex [dict get $setup_hold::ranges $kind] 1] (source)"
        }
    }
}

# Worst figure of a pin over its cases and both edges, or the failure text
proc record::worst {results names kind} {
    set worst {}
    foreach name $names {
        foreach edge {rise fall} {
            set result [dict get $results $name $edge $kind]
            if {[dict get $result status] eq "none"} {
                return [cell $result $kind]
            }
            if {$worst eq {} || [dict get $result figure] > $worst} {
                set worst [dict get $result figure]
            }
        }
    }
    return [format %.0f $worst]
}

proc record::table {header rows} {
    set widths {}
    foreach column [lindex $header 0] {
        lappend widths [string length $column]
    }
    foreach row [concat $header $rows] {
        set index 0
        foreach value $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $value])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    foreach row $header {
        lappend lines [string trimright [join [lmap value $row width $widths {format %-*s $width $value}] " "]]
    }
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap value $row width $widths {format %-*s $width $value}] " "]]
    }
    lappend lines $rule
    return $lines
}

proc record::text {directory corners} {
    variable cycles
    variable pins
    set commit [string trim [exec git rev-parse --short HEAD]]
    set changes [string trim [exec git status --porcelain --untracked-files=no]]
    set lines {}
    set state [expr {$changes eq "" ? "" : " with uncommitted changes"}]
    lappend lines "Run: \`\`make setup-hold\`\` on commit $commit$state, one" \
        "\`\`signoff sim signoff/tinyreadpath.toml setup_hold --corner CORNER -j 1\`\`" \
        "a corner. Transistor netlist of the synthesised colctl, schematic level" \
        "(build/logic/colctl.spice with the kit's standard-cell SPICE)." ""

    set runs [dict create]
    foreach corner $corners {
        dict set runs $corner [corner_run $directory $corner]
    }

    set header [list [list Pin {*}[lmap corner $corners {set _ "Setup, $corner"}] \
        {*}[lmap corner $corners {set _ "Hold, $corner"}]]]
    set rows {}
    dict for {pin names} $pins {
        set row [list $pin]
        foreach kind {setup hold} {
            foreach corner $corners {
                set results [dict get $runs $corner results]
                lappend row [expr {$results eq {} ? "no run" : [worst $results $names $kind]}]
            }
        }
        lappend rows $row
    }
    lappend lines "Worst of both edges and every cycle, in ps:" "" {*}[table $header $rows] ""

    foreach corner $corners {
        set run [dict get $runs $corner]
        set title "Corner $corner"
        lappend lines $title [string repeat - [string length $title]] ""
        set cpu [dict get $run cpu]
        set cpu_text [expr {$cpu eq "none" ? "not measured" : [format "%.1f CPU-minutes" [expr {$cpu / 60.0}]]}]
        if {[dict get $run results] eq {}} {
            lappend lines "No figures: [dict get $run reason] ($cpu_text)." ""
            continue
        }
        set results [dict get $run results]
        set header [list {Input Cycle "Setup, 0 to 1" "Setup, 1 to 0" "Hold, 0 to 1" "Hold, 1 to 0"}]
        set rows {}
        dict for {name cycle} $cycles {
            set row $cycle
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    lappend row [cell [dict get $results $name $edge $kind] $kind]
                }
            }
            lappend rows $row
        }
        lappend lines {*}[table $header $rows] ""
        if {[dict get $run exit] eq "0"} {
            lappend lines "Figures in ps, pin to pin. The run took $cpu_text." ""
        } else {
            lappend lines "Figures in ps, pin to pin. The run failed: [dict get $run reason]\
                ($cpu_text)." ""
        }
    }
    return $lines
}

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh setup_hold_record.tcl BUILD_DIR DOC CORNER..."
    exit 2
}
set corners [lrange $argv 2 end]
lassign $argv directory doc

if {[catch {
    set old [split [record::read_file $doc] "\n"]
    set first [lsearch -exact $old $record::begin]
    set last [lsearch -exact $old $record::end]
    if {$first < 0 || $last < $first} {
        error "$doc has no marker lines '$record::begin' and '$record::end'"
    }
    set new [concat [lrange $old 0 $first] [list ""] [record::text $directory $corners] \
        [lrange $old $last end]]
    set channel [open $doc w]
    puts -nonewline $channel [join $new "\n"]
    close $channel

    set failed {}
    foreach corner $corners {
        set run [record::corner_run $directory $corner]
        if {[dict get $run exit] ne "0"} {
            lappend failed $corner
        }
    }
    if {$failed ne {}} {
        error "runs failed at [join $failed {, }] (recorded in $doc)"
    }
} message]} {
    puts stderr "setup-hold record: $message"
    exit 1
}
