# colctl setup and hold: deck writer, log reader and bisection check

namespace eval setup_hold {
    # source edges (50 ps ramps into kit buffers); the CLK pin crosses VDD/2
    # about 0.1 ns after its source edge starts
    variable clock_start 0.9e-9
    variable strobe_delay 1.2e-9
    # the DIN reference changes this early, in the open latch
    variable early_start 0.1e-9
    # A window that holds the strobe is needed only where the input gates
    # SAEI (WE); the others stop before SAE rises, which saves a fifth.
    variable short_window 1.2e-9
    variable long_window 1.8e-9
    variable max_step 10p

    # pass and fail rules of a trial
    variable delay_share 0.1
    variable delay_floor_ps 20.0
    variable glitch_share 0.1

    # Bisection of the offset from the input's edge to CLK's (setup) or from
    # CLK's to the input's (hold), between source edges, in ps: 640 ps in 7
    # steps and 320 ps in 6 leave brackets of 5 ps. The CLK pin crosses VDD/2
    # 50 to 100 ps later than an input pin after the same source edge, which
    # the printed pin-to-pin figures include.
    variable steps {setup 7 hold 6}
    variable ranges {setup {-120 520} hold {-160 160}}

    variable inputs {col0 col1 we tm din}
    variable outputs {sel_n0 sel_n1 sel_n2 sel_n3 tsel_n dwl wsel0 wsel1 wsel2 wsel3 zrst saei dinq}

    # Gate charge of each net on the column group over VDD, in fF, the larger
    # of its two edges, rounded up: benches/colctl_loads.sp at tt with the
    # drawn leaves extracted (signoff sim signoff/tinyreadpath.toml
    # colctl_loads --corner tt). The route from colctl is added as 50 um of
    # Metal2 at 0.2 fF/um on every net.
    variable loads {
        pre_n 102 sel_n0 21 sel_n1 20 sel_n2 19 sel_n3 17 tsel_n 21 dwl 22
        wsel0 5 wsel1 5 wsel2 5 wsel3 5 dinq 21 zrst 25 saei 39
    }
    variable route_ff 10

    # name, input under test, other inputs, window
    variable cases {
        col0_read  col0 {col0 0 col1 0 we 0 tm 0 din 0} short
        col1_read  col1 {col0 0 col1 0 we 0 tm 0 din 0} short
        col0_write col0 {col0 0 col1 0 we 1 tm 0 din 0} short
        col1_write col1 {col0 0 col1 0 we 1 tm 0 din 0} short
        we         we   {col0 0 col1 0 we 0 tm 0 din 0} long
        tm         tm   {col0 0 col1 0 we 0 tm 0 din 0} short
        din        din  {col0 0 col1 0 we 1 tm 0 din 0} short
    }
    variable edges {rise {0 1} fall {1 0}}
}

proc setup_hold::ns {seconds} {
    return [format %.6gn [expr {$seconds * 1e9}]]
}

proc setup_hold::state_name {state} {
    dict with state {}
    set mode [expr {$we ? "write" : ($tm ? "test" : "read")}]
    return "$mode[expr {$col0 + 2 * $col1}]_d$din"
}

# What each output does while CLK is high, as rise, fall, high or low. The
# short window ends before SAE rises, so SAEI stays low there.
proc setup_hold::behaviour {state window} {
    variable outputs
    dict with state {}
    set result [dict create]
    foreach output $outputs {
        dict set result $output [expr {[string match *_n* $output] || $output eq "zrst" ? "high" : "low"}]
    }
    dict set result dinq [expr {$din ? "high" : "low"}]
    set column [expr {$col0 + 2 * $col1}]
    if {$we} {
        dict set result wsel$column rise
        return $result
    }
    if {$tm} {
        dict set result tsel_n fall
        dict set result dwl rise
    } else {
        dict set result sel_n$column fall
    }
    dict set result zrst fall
    if {$window eq "long"} {
        dict set result saei rise
    }
    return $result
}

proc setup_hold::trigger {output} {
    return [expr {$output eq "saei" ? "sae" : ($output eq "dinq" ? "input" : "clk")}]
}

proc setup_hold::window_end {window} {
    variable clock_start
    variable short_window
    variable long_window
    return [expr {$clock_start + ($window eq "long" ? $long_window : $short_window)}]
}

proc setup_hold::case {name} {
    variable cases
    foreach {case input base window} $cases {
        if {$case eq $name} {
            return [list $input $base $window]
        }
    }
    error "no case '$name'"
}

# The old and new state of a case's edge
proc setup_hold::states {name edge} {
    variable edges
    lassign [case $name] input base
    lassign [dict get $edges $edge] old new
    return [list [dict replace $base $input $old] [dict replace $base $input $new]]
}

# What a trial expects: the behaviour of the state the cycle must act on,
# and the reference whose delays bound it. A DIN setup trial also times DINQ
# from the DIN edge, against the DIN reference that changes in the open latch.
proc setup_hold::expectation {name edge kind} {
    lassign [case $name] input base window
    lassign [states $name $edge] old new
    if {$kind eq "hold"} {
        return [list [behaviour $old $window] [state_name $old]]
    }
    set behaviour [behaviour $new $window]
    if {$input ne "din"} {
        return [list $behaviour [state_name $new]]
    }
    dict set behaviour dinq $edge
    return [list $behaviour "early_$edge"]
}

# References: every settled state that a trial names, in the long window,
# and DIN changing early in the open latch, both edges
proc setup_hold::references {} {
    variable cases
    variable edges
    set result [dict create]
    foreach {name input base window} $cases {
        foreach edge [dict keys $edges] {
            foreach state [states $name $edge] {
                dict set result [state_name $state] [list $state [behaviour $state long] {}]
            }
            if {$input eq "din"} {
                lassign [states $name $edge] old new
                set behaviour [behaviour $new long]
                dict set behaviour dinq $edge
                dict set result "early_$edge" [list $old $behaviour [list din $edge]]
            }
        }
    }
    return $result
}

proc setup_hold::limit_ps {reference_ps} {
    variable delay_share
    variable delay_floor_ps
    return [expr {$reference_ps + max($delay_share * $reference_ps, $delay_floor_ps)}]
}

# Deck

proc setup_hold::deck {root header supply} {
    variable loads
    variable route_ff
    variable clock_start
    variable strobe_delay
    variable inputs
    set lines [list "* colctl setup and hold" ".include $header"]
    lappend lines ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lappend lines ".include $root/build/logic/colctl.spice" ".include $root/benches/drivers.spice"
    lappend lines "* no operating-point listing before each transient" ".options noinit"
    lappend lines "" "vdd vdd 0 {vdd}" "vbench vddb 0 {vdd}"
    lappend lines "xctl clk col0 col1 we tm din sae pre_n sel_n0 sel_n1 sel_n2 sel_n3 tsel_n dwl" \
        "+ wsel0 wsel1 wsel2 wsel3 zrst saei dinq vdd 0 colctl"

    # Gate loads are taken at tt and held fixed at every corner; the route
    # follows the corner's wiring capacitance.
    lappend lines "" "* column group gates (benches/colctl_loads.sp, tt) and route"
    dict for {net gate} $loads {
        lappend lines "cgate_$net $net 0 ${gate}f" "xroute_$net $net 0 cparasitic c=${route_ff}f"
    }

    lappend lines "" "* kit buffers from 50 ps source ramps"
    foreach pin [list clk sae {*}$inputs] {
        lappend lines "xd$pin ${pin}_s $pin vddb 0 tb_driver"
    }
    lappend lines "vclk_s clk_s 0 pulse(0 {vdd} [ns $clock_start] 50p 50p 2n 4n)"
    lappend lines "vsae_s sae_s 0 pulse(0 {vdd} [ns [expr {$clock_start + $strobe_delay}]] 50p 50p 0.7n 4n)"
    foreach pin $inputs {
        lappend lines "v${pin}_s ${pin}_s 0 pulse(0 0 0 50p 50p 10n 20n)"
    }

    lappend lines "" ".control" "set num_threads=1"
    lappend lines {*}[control $supply]
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

proc setup_hold::control {supply} {
    variable cases
    variable edges
    set lines {}
    dict for {key reference} [references] {
        lappend lines {*}[reference_lines $supply $key {*}$reference]
    }
    foreach {name input base window} $cases {
        foreach edge [dict keys $edges] {
            foreach kind {setup hold} {
                lappend lines {*}[bisection_lines $supply $name $edge $kind]
            }
        }
    }
    return $lines
}

# Sources for one trial: every input at its state, and the input that
# changes (if any) as a ramp at the time in vector edge_time
proc setup_hold::source_lines {supply state {changing {}}} {
    variable inputs
    set lines {}
    foreach pin $inputs {
        set level [expr {[dict get $state $pin] ? $supply : 0}]
        if {$changing ne {} && [lindex $changing 0] eq $pin} {
            set other [expr {[lindex $changing 1] eq "rise" ? $supply : 0}]
            lappend lines "alter @v${pin}_s\[pulse\] = \[ $level $other \$&edge_time 50p 50p 10n 20n \]"
        } else {
            lappend lines "alter @v${pin}_s\[pulse\] = \[ $level $level 0 50p 50p 10n 20n \]"
        }
    }
    return $lines
}

proc setup_hold::transient {window} {
    variable max_step
    return "tran $max_step [ns [window_end $window]] 0 $max_step"
}

# Measure lines after a transient: each output prints its figures under tag,
# and pass ends 0 if one misses its bound. Delays count at VDD/2 from the
# CLK pin, the SAE pin (SAEI) or the input pin (DINQ). A reference trial
# (record 1) keeps each delay's bound in the variable limit_KEY_OUTPUT, in
# ps; the other trials compare with the bounds of reference KEY.
proc setup_hold::measure_lines {supply tag behaviour key record input} {
    variable glitch_share
    variable delay_share
    variable delay_floor_ps
    set half [expr {$supply / 2.0}]
    set lines [list "let t_clk = -1" "meas tran t_clk when v(clk)=$half rise=1" \
        "let t_sae = -1" "meas tran t_sae when v(sae)=$half rise=1"]
    if {$input ne {}} {
        lappend lines "let t_input = -1" "meas tran t_input when v($input)=$half cross=1"
    }
    lappend lines "let pass = 1"
    dict for {output action} $behaviour {
        set limit limit_${key}_$output
        switch -- $action {
            rise - fall {
                set rail [expr {$action eq "rise" ? $supply : 0}]
                lappend lines "let t_out = -1" "meas tran t_out when v($output)=$half $action=last" \
                    "let miss = abs(v($output)\[length(time) - 1\] - $rail) / $supply" \
                    "if t_out lt 0" "echo \"figure $tag $output delay none\"" "let pass = 0"
                if {$record} {
                    # a reference that never switched leaves a bound no trial meets
                    lappend lines "set $limit = -1"
                }
                lappend lines "else" "let delay = (t_out - t_[trigger $output]) * 1e12" \
                    "echo \"figure $tag $output delay \$&delay\""
                if {$record} {
                    lappend lines "let bound = delay + $delay_share * delay" \
                        "if bound lt delay + $delay_floor_ps" "let bound = delay + $delay_floor_ps" "end" \
                        "set $limit = \"\$&bound\""
                } else {
                    lappend lines "if delay gt \$$limit" "let pass = 0" "end"
                }
                lappend lines "end" "echo \"figure $tag $output end \$&miss\"" \
                    "if miss gt $glitch_share" "let pass = 0" "end"
            }
            high - low {
                if {$action eq "high"} {
                    lappend lines "meas tran level min v($output)" "let glitch = ($supply - level) / $supply"
                } else {
                    lappend lines "meas tran level max v($output)" "let glitch = level / $supply"
                }
                lappend lines "echo \"figure $tag $output glitch \$&glitch\"" \
                    "if glitch gt $glitch_share" "let pass = 0" "end"
            }
        }
    }
    return $lines
}

proc setup_hold::reference_lines {supply key state behaviour changing} {
    variable early_start
    set lines [list "" "* reference $key" "let edge_time = $early_start"]
    lappend lines {*}[source_lines $supply $state $changing]
    lappend lines [transient long]
    lappend lines {*}[measure_lines $supply "reference $key" $behaviour $key 1 [lindex $changing 0]]
    lappend lines "echo \"trial reference $key pass \$&pass\"" "destroy all"
    return $lines
}

# One bisection, steps transients in a repeat loop. The bracket is kept in
# variables low and high (ps), and a trial that passes moves high.
proc setup_hold::bisection_lines {supply name edge kind} {
    variable ranges
    variable steps
    variable clock_start
    lassign [case $name] input base window
    lassign [states $name $edge] old new
    lassign [expectation $name $edge $kind] behaviour key
    lassign [dict get $ranges $kind] low high
    set sign [expr {$kind eq "setup" ? "-" : "+"}]
    set lines [list "" "* $name $edge $kind" "set low = $low" "set high = $high" "set step = 0"]
    lappend lines "repeat [dict get $steps $kind]" "let step = \$step + 1" "set step = \"\$&step\"" \
        "let middle = (\$low + \$high) / 2" "set middle = \"\$&middle\"" \
        "let edge_time = $clock_start $sign middle * 1e-12"
    lappend lines {*}[source_lines $supply $old [list $input $edge]]
    lappend lines [transient $window]
    lappend lines {*}[measure_lines $supply "$name $edge $kind \$step" $behaviour $key 0 $input]
    set offset [expr {$kind eq "setup" ? "t_clk - t_input" : "t_input - t_clk"}]
    lappend lines "if t_input lt 0 or t_clk lt 0" "set pin = none" "else" \
        "let pin = ($offset) * 1e12" "set pin = \"\$&pin\"" "end"
    lappend lines "echo \"trial $name $edge $kind \$step offset \$middle pin \$pin pass \$&pass\""
    lappend lines "if pass" "set high = \$middle" "else" "set low = \$middle" "end" "destroy all" "end"
    return $lines
}

# Log reader

proc setup_hold::number {value line} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "garbled line '$line'"
    }
    return $value
}

# Figures and trial lines of a log, by tag: "reference KEY" or
# "CASE EDGE KIND STEP"
proc setup_hold::parse {log} {
    set figures [dict create]
    set trials [dict create]
    foreach line [split $log "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        set word [lindex $fields 0]
        if {$word ni {figure trial}} {
            continue
        }
        set size [expr {[lindex $fields 1] eq "reference" ? 2 : 4}]
        set tag [lrange $fields 1 $size]
        set rest [lrange $fields [expr {$size + 1}] end]
        if {$word eq "figure"} {
            if {[llength $rest] != 3} {
                error "garbled line '$line'"
            }
            lassign $rest output quantity value
            if {$quantity ni {delay end glitch}} {
                error "garbled line '$line'"
            }
            if {$value ne "none" || $quantity ne "delay"} {
                number $value $line
            }
            if {[dict exists $figures $tag $output $quantity]} {
                error "figure repeated in line '$line'"
            }
            dict set figures $tag $output $quantity $value
            continue
        }
        if {$size == 2} {
            set keys {pass}
        } else {
            set keys {offset pin pass}
        }
        if {[llength $rest] != 2 * [llength $keys] || [dict keys $rest] ne $keys} {
            error "garbled line '$line'"
        }
        dict for {key value} $rest {
            if {$value ne "none" || $key ne "pin"} {
                number $value $line
            }
        }
        if {[dict get $rest pass] ni {0 1}} {
            error "garbled line '$line'"
        }
        if {[dict exists $trials $tag]} {
            error "trial repeated in line '$line'"
        }
        dict set trials $tag $rest
    }
    return [list $figures $trials]
}

# Pass (1 or 0) and the reasons of a fail, from a trial's figures
proc setup_hold::judge {tag behaviour figures limits} {
    variable glitch_share
    set reasons {}
    dict for {output action} $behaviour {
        set wanted [expr {$action in {rise fall} ? {delay end} : {glitch}}]
        foreach quantity $wanted {
            if {![dict exists $figures $output $quantity]} {
                error "no $quantity of $output in trial '$tag'"
            }
        }
        if {$action in {high low}} {
            if {[dict get $figures $output glitch] > $glitch_share} {
                lappend reasons "$output glitch"
            }
            continue
        }
        set delay [dict get $figures $output delay]
        if {$delay eq "none"} {
            lappend reasons "$output no edge"
        } elseif {$delay > [dict get $limits $output]} {
            lappend reasons "$output late"
        }
        if {[dict get $figures $output end] > $glitch_share} {
            lappend reasons "$output end level"
        }
    }
    dict for {output -} $figures {
        if {![dict exists $behaviour $output]} {
            error "unexpected output $output in trial '$tag'"
        }
    }
    return [list [expr {[llength $reasons] == 0}] $reasons]
}

# Bounds of every reference, output by output, in ps. A reference must
# switch and settle, since every trial is judged against it.
proc setup_hold::reference_limits {figures trials} {
    set result [dict create]
    dict for {key reference} [references] {
        lassign $reference state behaviour
        set tag [list reference $key]
        if {![dict exists $trials $tag] || ![dict exists $figures $tag]} {
            error "no reference $key in the log"
        }
        set limits [dict create]
        dict for {output action} $behaviour {
            if {$action in {rise fall}} {
                if {![dict exists $figures $tag $output delay]} {
                    error "no delay of $output in reference $key"
                }
                set delay [dict get $figures $tag $output delay]
                if {$delay eq "none"} {
                    error "reference $key: $output never switched"
                }
                dict set limits $output [limit_ps $delay]
            }
        }
        lassign [judge $tag $behaviour [dict get $figures $tag] $limits] pass reasons
        if {!$pass} {
            error "reference $key fails: [join $reasons {, }]"
        }
        if {[dict get $trials $tag pass] != 1} {
            error "ngspice failed reference $key that its figures pass"
        }
        dict set result $key $limits
    }
    return $result
}

# Setup and hold of every case from a log, replaying each bisection. The
# figure is the pin offset (50 % points) of the trial at the passing end of
# the last bracket; status is ok, below (no trial failed, so the figure is
# an upper bound) or none (no trial passed: larger than the range).
proc setup_hold::evaluate {log} {
    variable cases
    variable edges
    variable ranges
    variable steps
    lassign [parse $log] figures trials
    set limits [reference_limits $figures $trials]
    set results {}
    foreach {name input base window} $cases {
        foreach edge [dict keys $edges] {
            foreach kind {setup hold} {
                lassign [expectation $name $edge $kind] behaviour key
                lassign [dict get $ranges $kind] low high
                set figure none
                set failed 0
                set reasons {}
                for {set step 1} {$step <= [dict get $steps $kind]} {incr step} {
                    set tag [list $name $edge $kind $step]
                    if {![dict exists $trials $tag]} {
                        error "no trial '$tag' in the log"
                    }
                    set trial [dict get $trials $tag]
                    set middle [expr {($low + $high) / 2.0}]
                    if {abs([dict get $trial offset] - $middle) > 1e-6} {
                        error "trial '$tag' at [dict get $trial offset] ps, where the bisection puts $middle ps"
                    }
                    set found [expr {[dict exists $figures $tag] ? [dict get $figures $tag] : {}}]
                    lassign [judge $tag $behaviour $found [dict get $limits $key]] pass why
                    if {$pass != [dict get $trial pass]} {
                        error "trial '$tag' passes here and not in ngspice, or the other way round"
                    }
                    if {$pass} {
                        if {[dict get $trial pin] eq "none"} {
                            error "trial '$tag' passes with no input edge"
                        }
                        set high $middle
                        set figure [dict get $trial pin]
                    } else {
                        set low $middle
                        set failed 1
                        set reasons $why
                    }
                }
                set status [expr {$figure eq "none" ? "none" : ($failed ? "ok" : "below")}]
                dict set results $name $edge $kind [dict create status $status figure $figure \
                    bracket [list $low $high] reasons $reasons]
            }
        }
    }
    return $results
}

# Bench output

# Figures as "name = value" lines, and the lines of the cases that gave none
proc setup_hold::figure_lines {results} {
    variable ranges
    set lines {}
    dict for {name by_edge} $results {
        dict for {edge by_kind} $by_edge {
            dict for {kind result} $by_kind {
                set label "${kind}_${name}_${edge}_ps"
                if {[dict get $result status] eq "none"} {
                    lappend lines "$label: no trial passed up to [lindex [dict get $ranges $kind] 1] ps\
                        ([join [dict get $result reasons] {, }])"
                } else {
                    lappend lines [format "%s = %.1f" $label [dict get $result figure]]
                }
            }
        }
    }
    return $lines
}

proc setup_hold::failed {results} {
    set count 0
    dict for {name by_edge} $results {
        dict for {edge by_kind} $by_edge {
            dict for {kind result} $by_kind {
                if {[dict get $result status] eq "none"} {
                    incr count
                }
            }
        }
    }
    return $count
}
