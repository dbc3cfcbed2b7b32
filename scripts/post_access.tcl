# Reads right, Z - ZB at each strobe, access time, bitline swing and precharge
# error from the access bench's waveforms
source [file join [file dirname [info script]] measure.tcl]

if {[catch {
    set vdd $env(SIGNOFF_VDD)
    # the waveform file: access.txt, or the one named (solid_read.txt)
    set name [expr {$argc > 0 ? [lindex $argv 0] : "access.txt"}]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) $name]]
    set bitlines {bl bl1 bl2 bl3 blb blb1 blb2 blb3}

    # every read's verdict first, so that a wrong read is printed before the
    # access measurement stops on it
    set correct 0
    foreach read [measure::strobe_differences $table $vdd] {
        lassign $read start expected bit millivolts
        puts [format "read at %.2f ns of %d: DOUT %d, Z - ZB %+.2f mV at the strobe%s" \
            [expr {$start * 1e9}] $expected $bit $millivolts [expr {$bit == $expected ? "" : ", WRONG"}]]
        incr correct [expr {$bit == $expected}]
    }
    puts "reads_correct = $correct"

    foreach access [measure::access_times $table $vdd] {
        lassign $access start expected seconds
        puts [format "read at %.2f ns of %d: %.3f ns" [expr {$start * 1e9}] $expected [expr {$seconds * 1e9}]]
    }
    foreach read [measure::precharge_errors $table $vdd $bitlines] {
        lassign $read start expected millivolts
        puts [format "read at %.2f ns of %d: precharge error %.2f mV" [expr {$start * 1e9}] $expected $millivolts]
    }
    puts [format "t_access_ns = %.4f" [measure::worst_access_ns $table $vdd]]
    puts [format "bl_swing_mv = %.2f" [measure::swing_mv $table $vdd {bl blb}]]
    puts [format "precharge_error_mv = %.2f" [measure::worst_precharge_error_mv $table $vdd $bitlines]]
} message]} {
    puts stderr "post_access: $message"
    exit 1
}
