# Access time and bitline swing from the access bench's waveforms
source [file join [file dirname [info script]] measure.tcl]

if {[catch {
    set vdd $env(SIGNOFF_VDD)
    set table [measure::read_table [file join $env(SIGNOFF_DIR) access.txt]]
    foreach access [measure::access_times $table $vdd] {
        lassign $access start expected seconds
        puts [format "read at %.2f ns of %d: %.3f ns" [expr {$start * 1e9}] $expected [expr {$seconds * 1e9}]]
    }
    puts [format "t_access_ns = %.4f" [measure::worst_access_ns $table $vdd]]
    puts [format "bl_swing_mv = %.2f" [measure::swing_mv $table $vdd {bl blb}]]
} message]} {
    puts stderr "post_access: $message"
    exit 1
}
