# Reads right, and Z - ZB at each strobe, in the read_history bench
source [file join [file dirname [info script]] measure.tcl]

if {[catch {
    set vdd $env(SIGNOFF_VDD)
    set table [measure::read_table [file join $env(SIGNOFF_DIR) read_history.txt]]
    set reads [measure::strobe_differences $table $vdd]
    if {[llength $reads] != 20} {
        error "[llength $reads] read cycles, expected 20"
    }
    set correct 0
    foreach read $reads {
        lassign $read start expected bit millivolts
        set verdict [expr {$bit == $expected ? "right" : "WRONG"}]
        puts [format "read at %.2f ns of %d: DOUT %d, Z - ZB %+.2f mV at the strobe, %s" \
            [expr {$start * 1e9}] $expected $bit $millivolts $verdict]
        incr correct [expr {$bit == $expected}]
    }
    puts "reads_correct = $correct"
} message]} {
    puts stderr "post_read_history: $message"
    exit 1
}
