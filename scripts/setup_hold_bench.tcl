# colctl setup and hold bench: one ngspice session a corner

source [file join [file dirname [info script]] setup_hold.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    foreach name {SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set directory $env(SIGNOFF_DIR)
    set deck [file join $directory setup_hold.sp]
    set channel [open $deck w]
    puts $channel [setup_hold::deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_VDD)]
    close $channel

    # A command bench gets no .spiceinit, so the kit's device models are
    # loaded here, as signoff loads them for its decks.
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    close $channel

    cd $directory
    set log [file join $directory setup_hold.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set results [setup_hold::evaluate $text]
    set channel [open [file join $directory results.tcl] w]
    puts $channel [list corner $env(SIGNOFF_CORNER) results $results]
    close $channel
    puts [join [setup_hold::figure_lines $results] "\n"]
    set failed [setup_hold::failed $results]
    if {$failed} {
        error "$failed bisections found no passing offset"
    }
} message]} {
    puts stderr "setup_hold bench: $message"
    exit 1
}
