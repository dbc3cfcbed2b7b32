# Offset trim bench: one ngspice session a mismatch sample.
#
# We measure the input-referred flip point (the differential bench current on
# BL0/BLB0 at which DOUT changes) by bisection in read mode, run the 4-step
# successive approximation in test mode on the dummy pair, and measure the flip
# point again at the found code, at 1.2 V and 27 C and then at the supply and
# temperature extremes. Codes and bench currents change only while ZRST holds Z,
# in one continuous transient, as the trim controller will change them.

source [file join [file dirname [info script]] trim.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set directory $env(SIGNOFF_DIR)
    set deck [file join $directory trim.sp]
    set channel [open $deck w]
    puts $channel [trim::deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)]
    close $channel

    # ngspice reads the .spiceinit of its working folder
    cd $directory
    set log [file join $directory trim.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set result [trim::evaluate $text]
    dict for {name value} [dict get $result report] {
        puts "$name $value"
    }
    puts [format "offset_untrimmed_ua = %.4f" [dict get $result untrimmed]]
    puts [format "offset_residual_ua = %.4f" [dict get $result residual]]
    puts [format "offset_nominal_ua = %.4f" [dict get $result nominal]]
} message]} {
    puts stderr "trim bench: $message"
    exit 1
}
