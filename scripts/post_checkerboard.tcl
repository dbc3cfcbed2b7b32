# Bits read and held correctly in the two checkerboard transients
source [file join [file dirname [info script]] measure.tcl]

if {[catch {
    set vdd $env(SIGNOFF_VDD)
    set directory $env(SIGNOFF_DIR)

    set reads 0
    foreach run {1 2} {
        set table [measure::read_table [file join $directory reads$run.txt]]
        set count [llength [measure::read_windows $table $vdd]]
        if {$count != 16} {
            error "run $run has $count read cycles, expected 16"
        }
        set good [measure::correct_reads $table $vdd]
        puts "run $run: $good of 16 reads correct"
        incr reads $good
    }

    # a held cell counts once, when it holds at the end of both runs
    set channel [open [file join $directory run.log]]
    set log [read $channel]
    close $channel
    set held [measure::held_cells $log $vdd]
    set cells [dict create]
    dict for {name good} $held {
        if {![regexp {^r([12])_(.+)$} $name - run cell]} {
            error "held-cell name '$name' names no run"
        }
        dict lappend cells $cell $good
    }
    if {[dict size $cells] != 48} {
        error "[dict size $cells] held cells reported, expected 48"
    }
    set kept 0
    dict for {cell results} $cells {
        if {$results eq {1 1}} {
            incr kept
        } else {
            puts "held cell $cell lost its data"
        }
    }
    puts "held cells: $kept of 48"
    puts "bits_correct = [expr {$reads + $kept}]"
} message]} {
    puts stderr "post_checkerboard: $message"
    exit 1
}
