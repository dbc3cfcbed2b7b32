# Tests of scripts/setup_hold.tcl
package require tcltest
namespace import tcltest::*
tcltest::configure -verbose e {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts setup_hold.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Two cases keep the made-up logs short
set setup_hold::cases {
    col0_read col0 {col0 0 col1 0 we 0 tm 0 din 0} short
    din       din  {col0 0 col1 0 we 1 tm 0 din 0} short
}

# A log as the deck prints it, for a colctl whose trials pass from a known
# source offset on (thresholds: CASE EDGE KIND -> ps). Every reference delay
# is 300 ps; a failing trial is 100 ps late and glitches its first steady
# output. The pin offset is the source offset plus 90 ps (setup), or less
# 90 ps (hold).
proc made_log {thresholds} {
    set lines {"Note: chatter" "t_clk               =  1.1e-09"}
    dict for {key reference} [setup_hold::references] {
        lassign $reference state behaviour
        lappend lines {*}[figures "reference $key" $behaviour 1] "trial reference $key pass 1"
    }
    foreach {name input base window} $setup_hold::cases {
        foreach edge {rise fall} {
            foreach kind {setup hold} {
                lassign [setup_hold::expectation $name $edge $kind] behaviour
                lassign [dict get $setup_hold::ranges $kind] low high
                for {set step 1} {$step <= [dict get $setup_hold::steps $kind]} {incr step} {
                    set middle [expr {($low + $high) / 2.0}]
                    set pass [expr {$middle >= [dict get $thresholds $name $edge $kind]}]
                    set pin [expr {$kind eq "setup" ? $middle + 90 : $middle - 90}]
                    lappend lines {*}[figures "$name $edge $kind $step" $behaviour $pass] \
                        "trial $name $edge $kind $step offset $middle pin $pin pass $pass"
                    if {$pass} {
                        set high $middle
                    } else {
                        set low $middle
                    }
                }
            }
        }
    }
    return [join $lines "\n"]
}

proc figures {tag behaviour pass} {
    set lines {}
    set spoiled 0
    dict for {output action} $behaviour {
        if {$action in {rise fall}} {
            lappend lines "figure $tag $output delay [expr {$pass ? 300 : 400}]" "figure $tag $output end 0.002"
        } else {
            set glitch [expr {!$pass && !$spoiled ? 0.4 : 0.001}]
            set spoiled 1
            lappend lines "figure $tag $output glitch $glitch"
        }
    }
    return $lines
}

proc thresholds {value} {
    set result [dict create]
    foreach name {col0_read din} {
        foreach edge {rise fall} {
            foreach kind {setup hold} {
                dict set result $name $edge $kind $value
            }
        }
    }
    return $result
}

proc drop_line {text pattern} {
    set lines [split $text "\n"]
    set index [lsearch -glob $lines $pattern]
    return [join [lreplace $lines $index $index] "\n"]
}

test limit-share {the delay bound is 10 % or 20 ps, whichever is larger} -body {
    list [setup_hold::limit_ps 500.0] [setup_hold::limit_ps 100.0]
} -result {550.0 120.0}

test expect-we-hold {a WE hold trial must read: SEL_N0 and ZRST fall, SAEI rises, WSEL0 stays low} -body {
    set saved $setup_hold::cases
    set setup_hold::cases {we we {col0 0 col1 0 we 0 tm 0 din 0} long}
    lassign [setup_hold::expectation we rise hold] behaviour key
    set setup_hold::cases $saved
    list $key [dict get $behaviour sel_n0] [dict get $behaviour zrst] [dict get $behaviour saei] \
        [dict get $behaviour wsel0]
} -result {read0_d0 fall fall rise low}

test expect-din-setup {a DIN setup trial times DINQ against the early reference} -body {
    lassign [setup_hold::expectation din fall setup] behaviour key
    list $key [dict get $behaviour dinq] [dict get $behaviour wsel0] [dict get $behaviour saei]
} -result {early_fall fall rise low}

test parse-excerpt {figures and trials are read from ngspice's output among its chatter} -body {
    lassign [setup_hold::parse [read_case setup_hold_excerpt.log]] figures trials
    list [dict get $figures {reference read0_d0} sel_n0 delay] \
        [dict get $figures {col0_read rise setup 1} sel_n1 delay] \
        [dict get $trials {col0_read rise setup 1}] [dict size [dict get $figures {reference read0_d0}]]
} -result {491.917 730.366 {offset 200 pin 296.095 pass 0} 13}

test judge-excerpt {the excerpt's trial is late on SEL_N1 against the read1 bound} -body {
    lassign [setup_hold::parse [read_case setup_hold_excerpt.log]] figures
    setup_hold::judge {col0_read rise setup 1} [lindex [setup_hold::expectation col0_read rise setup] 0] \
        [dict get $figures {col0_read rise setup 1}] {sel_n1 537.3 zrst 556.6}
} -result {0 {{sel_n1 late}}}

test parse-garbled {a garbled figure fails} -body {
    setup_hold::parse [read_case setup_hold_garbled.log]
} -returnCodes error -result {garbled line 'figure col0_read rise setup 1 sel_n1 delay 730.3.66'}

test parse-garbled-trial {a trial line with a field missing fails} -body {
    setup_hold::parse "trial col0_read rise setup 1 offset 200 pass 0"
} -returnCodes error -match glob -result {garbled line*}

test judge-missing {a missing measure fails} -body {
    lassign [setup_hold::parse [drop_line [read_case setup_hold_excerpt.log] "*setup 1 wsel2 glitch*"]] figures
    setup_hold::judge {col0_read rise setup 1} [lindex [setup_hold::expectation col0_read rise setup] 0] \
        [dict get $figures {col0_read rise setup 1}] {sel_n1 537.3 zrst 556.6}
} -returnCodes error -result {no glitch of wsel2 in trial 'col0_read rise setup 1'}

test judge-no-edge {an output that never switched fails the trial} -body {
    setup_hold::judge t {sel_n1 fall dwl low} {sel_n1 {delay none end 0.9} dwl {glitch 0.001}} {sel_n1 500}
} -result {0 {{sel_n1 no edge} {sel_n1 end level}}}

test evaluate-known {each bisection ends on the passing side of its threshold, as pin offsets} -body {
    set values [dict create col0_read {rise {setup 212 hold -33} fall {setup 97 hold 12}} \
        din {rise {setup -47 hold 58} fall {setup 3 hold -150}}]
    set results [setup_hold::evaluate [made_log $values]]
    set found {}
    dict for {name by_edge} $results {
        dict for {edge by_kind} $by_edge {
            dict for {kind result} $by_kind {
                lappend found [dict get $result status] [dict get $result figure] [dict get $result bracket]
            }
        }
    }
    set found
} -result {ok 305.0 {210.0 215.0} ok -120.0 {-35.0 -30.0} ok 190.0 {95.0 100.0} ok -75.0 {10.0 15.0}\
    ok 45.0 {-50.0 -45.0} ok -30.0 {55.0 60.0} ok 95.0 {0.0 5.0} ok -240.0 {-155.0 -150.0}}

test evaluate-outside {a threshold above the range gives no figure, one below only a bound} -body {
    set results [setup_hold::evaluate [made_log [thresholds 900]]]
    set low [setup_hold::evaluate [made_log [thresholds -900]]]
    list [dict get $results din rise setup status] [dict get $results din rise setup figure] \
        [setup_hold::failed $results] [dict get $low din rise hold status] [dict get $low din rise hold figure]
} -result {none none 8 below -245.0}

test evaluate-missing-trial {a missing trial fails} -body {
    setup_hold::evaluate [drop_line [made_log [thresholds 0]] "trial din fall hold 4 *"]
} -returnCodes error -result {no trial 'din fall hold 4' in the log}

test evaluate-missing-reference {a missing reference fails} -body {
    setup_hold::evaluate [drop_line [made_log [thresholds 0]] "trial reference early_rise *"]
} -returnCodes error -result {no reference early_rise in the log}

test evaluate-missing-measure {a trial that lacks a measure fails} -body {
    setup_hold::evaluate [drop_line [made_log [thresholds 0]] "figure col0_read fall setup 2 zrst end *"]
} -returnCodes error -result {no end of zrst in trial 'col0_read fall setup 2'}

test evaluate-disagree {a verdict that differs from ngspice's fails} -body {
    set text [string map {"trial din rise setup 2 offset 40.0 pin 130.0 pass 0"
        "trial din rise setup 2 offset 40.0 pin 130.0 pass 1"} [made_log [thresholds 50]]]
    setup_hold::evaluate $text
} -returnCodes error -result {trial 'din rise setup 2' passes here and not in ngspice, or the other way round}

test evaluate-reference-fails {a reference that glitches fails} -body {
    set text [string map {"figure reference read1_d0 dwl glitch 0.001" "figure reference read1_d0 dwl glitch 0.3"} \
        [made_log [thresholds 0]]]
    setup_hold::evaluate $text
} -returnCodes error -result {reference read1_d0 fails: dwl glitch}

test deck-transients {the deck runs one transient a reference and one loop a bisection} -body {
    set env(PDK_ROOT) [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/nonexistent"}]
    set deck [split [setup_hold::deck $root header.spice 1.2] "\n"]
    list [llength [lsearch -all -glob $deck "tran *"]] [lsearch -all -inline -glob $deck "repeat *"] \
        [llength [lsearch -all -glob $deck "echo \"trial *"]]
} -result {14 {{repeat 7} {repeat 6} {repeat 7} {repeat 6} {repeat 7} {repeat 6} {repeat 7} {repeat 6}} 14}

set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
