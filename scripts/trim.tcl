# Trim search and flip-point measurement: deck writer and log reader

namespace eval trim {
    variable period 4e-9
    variable start 4e-9
    # mux and strobe after the cycle start, as colctl and the access bench place them
    variable enable_delay 0.45e-9
    variable strobe_delay 1.5e-9
    # the word line crosses VDD/2 this long after the cycle start
    variable word_delay 0.1e-9
    # bench current on each of BL0/BLB0: half a cell's read current
    variable common_ua 11.0
    # Each flip point is bisected in a narrow window around its predicted
    # value, and again over a wide range only when it lands on the window's
    # edge. The nominal point, which R14 holds to half a DAC step, ends in a
    # bracket of 0.25 uA; the untrimmed point and the extremes end in 0.5 uA,
    # the spread that the read tolerance alone gives (doc/ci_time.rst).
    variable window_ua 2.0
    variable steps_window 3
    # the nominal point has no prediction but zero, so its window is wider
    variable window_nominal_ua 4.0
    variable steps_nominal 5
    variable range_ua 16.0
    variable steps_full 7
    variable range_extreme_ua 8.0
    variable steps_extreme 5
    # input-referred DAC step, which predicts the untrimmed point from the code:
    # 0.65 uA, the median over the 24 samples of a CI run whose code lay
    # inside the range and off mid-scale (flip points at the found code and at
    # mid-scale, drawn leaves extracted)
    variable step_ua 0.65
    # largest time step of the transient
    variable max_step 100p
    # supply and temperature extremes of the residual, after the nominal point
    variable extremes {{1.08 0} {1.08 100} {1.32 0} {1.32 100}}
}

proc trim::ns {seconds} {
    return [format %.6gn [expr {$seconds * 1e9}]]
}

# Column 0 with its cells, row load, precharge and idle write driver, and the
# sense core with its dummy pair. The other mux inputs stay off, so they sit on VPRE.
proc trim::sense_path {root} {
    set lines [list ".include $root/spice/sense_core.spice"]
    for {set row 0} {$row < 16} {incr row} {
        lappend lines "xcell_$row bl0 blb0 0 vdd 0 bitcell"
        set level [expr {$row % 2 ? "{vdd}" : 0}]
        set other [expr {$row % 2 ? 0 : "{vdd}"}]
        lappend lines ".nodeset v(xcell_$row.q)=$level v(xcell_$row.qb)=$other"
    }
    lappend lines [sense_instances]
    # Starting guesses for the operating point, rounded from the one at tt and
    # 1.2 V, with the latch holding DOUT low and the phases in precharge: the
    # op then takes about 40 Newton iterations instead of about 500 of gmin
    # stepping. They are released after the first pass, so the solution is
    # the circuit's own.
    lappend lines ".nodeset v(bl0)=0.97 v(blb0)=0.97 v(vpre)=0.97 v(ibias)=0.39" \
        ".nodeset v(xcore.dl)=0.97 v(xcore.dlb)=0.97 v(xcore.dbl)=0.97 v(xcore.dblb)=0.97" \
        ".nodeset v(xcore.z)=0.67 v(xcore.zb)=0.67 v(xcore.vzref)=0.66 v(xcore.vbn)=0.39 v(xcore.vbp)=0.66" \
        ".nodeset v(xcore.gp)=0.49 v(xcore.gn)=0.49 v(xcore.ap)=0.71 v(xcore.an)=0.71" \
        ".nodeset v(xcore.gr)=0.47 v(xcore.ar)=0.68 v(xcore.gz)=0.34" \
        ".nodeset v(dout)=0 v(xcore.doutb)=1.2 v(sel_n0)=1.2 v(tsel_n)=1.2 v(zrst)=1.2 v(pre_n)=0 v(sae)=0 v(dwl)=0"
    return [join $lines "\n"]
}

proc trim::sense_instances {} {
    return {xrowload bl0 blb0 vdd vdd vdd 0 rowload
xprecharge bl0 blb0 pre_n vpre vdd 0 precharge
xwrite bl0 blb0 0 0 vdd 0 write_driver
xcore bl0 vpre vpre vpre blb0 vpre vpre vpre sel_n0 vdd vdd vdd tsel_n dwl pre_n zrst sae
+ trim0 trim1 trim2 trim3 half dout vpre ibias vdd 0 sense_core}
}

# Phase sources of the precharge, mux and strobe, as name and pulse arguments
# at a supply level (a number, or {vdd} in the deck)
proc trim::phases {level} {
    variable period
    variable start
    variable enable_delay
    variable strobe_delay
    set p [ns $period]
    return [list \
        vacc "0 $level [ns $start] 50p 50p [ns [expr {$period / 2}]] $p" \
        ven "0 $level [ns [expr {$start + $enable_delay}]] 50p 50p [ns [expr {$period / 2 - $enable_delay}]] $p" \
        vsae "0 $level [ns [expr {$start + $strobe_delay}]] 50p 50p [ns [expr {$period / 2 - $strobe_delay}]] $p"]
}

proc trim::precise {} {
    return [expr {[info exists ::env(TRIM_PRECISE)] && $::env(TRIM_PRECISE) eq "1"}]
}

# The transient, as a deck line (with a leading dot) or a control command
proc trim::tran {} {
    variable max_step
    return "tran 10p 2u 0 [expr {[precise] ? "25p" : $max_step}]"
}

proc trim::deck {root header netlist supply {path {}}} {
    variable period
    variable start
    variable word_delay
    variable common_ua
    if {$path eq {}} {
        set path [sense_path $root]
    }
    set lines {}
    lappend lines "* tinyreadpath offset trim"
    lappend lines ".include $header" ".include $netlist"
    lappend lines ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lappend lines $path
    set word [ns [expr {$start + $word_delay}]]
    set word_width [ns [expr {$period / 2 - $word_delay}]]
    lappend lines [string map [list @P@ [ns $period] @TW@ $word @WW@ $word_width @ICM@ ${common_ua}u \
        @PULSES@ [join [lmap {name wave} [phases "{vdd}"] {set _ "$name [string range $name 1 end]_s 0 pulse($wave)"}] "\n"]] {
* supplies and bias
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
iibias vddb ibias {ibias}

* bench currents, changed only while Z is held. They flow while the word
* line is high, as a cell's read current does, and never during precharge.
vibl ibl_set 0 dc @ICM@
viblb iblb_set 0 dc @ICM@
vword word 0 pulse(0 1 @TW@ 50p 50p @WW@ @P@)
bbl bl0 0 i = v(ibl_set) * v(word)
bblb blb0 0 i = v(iblb_set) * v(word)

* phase timing: precharge releases at each cycle start, the mux input and Z
* reset later, the strobe at the fixed delay; all through kit cells. DWL
* rises with the cycle start, as colctl drives it.
@PULSES@
vread read_s 0 dc {vdd}
vtest test_s 0 dc 0
xbacc pre_n acc_s vddb 0 sg13g2_buf_4
xnzr zrst acc_s en_s vddb 0 sg13g2_nand2_2
xbsae sae sae_s vddb 0 sg13g2_buf_2
xnsel sel_n0 en_s read_s vddb 0 sg13g2_nand2_2
xntsel tsel_n en_s test_s vddb 0 sg13g2_nand2_2
xadwl dwl acc_s test_s vddb 0 sg13g2_and2_2
xload dout vddb 0 tb_load

* trim code and HALF through kit buffers
vtrim0 trim0_s 0 dc 0
vtrim1 trim1_s 0 dc 0
vtrim2 trim2_s 0 dc 0
vtrim3 trim3_s 0 dc 0
vhalf half_s 0 dc 0
xbt0 trim0 trim0_s vddb 0 sg13g2_buf_1
xbt1 trim1 trim1_s vddb 0 sg13g2_buf_1
xbt2 trim2 trim2_s vddb 0 sg13g2_buf_1
xbt3 trim3 trim3_s vddb 0 sg13g2_buf_1
xbh half half_s vddb 0 sg13g2_buf_1

.subckt tb_load a vddb vss
xinv y a vddb vss sg13g2_inv_1
xwire a vss cparasitic c=10f
.ends
}]
    # ngspice's default reltol, as in the read benches: the same codes as at
    # 1e-4 in 8 of 8 samples, flip points within 0.5 uA, in half the time
    # (doc/ci_time.rst); TRIM_PRECISE=1 (make trim-precise) keeps the
    # project's reltol 1e-4 and a 25 ps step. The read benches' trapezoidal
    # integration stopped one sample of 40 with "timestep too small" at
    # 1.32 V and 0 C, so the trim bench keeps gear.
    if {![precise]} {
        lappend lines ".options reltol=1e-3"
    }
    lappend lines ".[tran]"
    lappend lines ".control" "set num_threads=1"
    lappend lines {*}[search_script $supply]
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Control lines that set a code: the bench's DC sources behind the buffers
proc trim::set_code {code half} {
    set lines [list "let code = $code"]
    lappend lines {*}[apply_code]
    lappend lines "alter vhalf dc = [expr {$half ? "\$&supply" : 0}]"
    return $lines
}

# The vector named by variable drives the four code sources
proc trim::apply_code {{variable code}} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "let level = supply * (floor($variable / [expr {1 << $bit}]) % 2)" \
            "alter vtrim$bit dc = \$&level"
    }
    return $lines
}

proc trim::set_mode {mode} {
    if {$mode eq "read"} {
        return [list "alter vread dc = \$&supply" "alter vtest dc = 0"]
    }
    return [list "alter vread dc = 0" "alter vtest dc = \$&supply"]
}

# Run to the next precharge phase (ZRST high), where DOUT still holds the
# decision of the cycle that just ended and the inputs may change.
proc trim::next_cycle {} {
    return [list "delete all" "let tstop = tstop + [ns $trim::period]" \
        "stop when time > \$&tstop" "resume" "let decision = v(dout)\[length(time) - 1\] gt supply / 2"]
}

# Bisection of the flip point around a centre (a vector name or a number),
# printed as "flip LABEL microamps low high centre range"
proc trim::bisection {label {center 0} {range {}} {steps {}}} {
    variable range_ua
    variable steps_full
    if {$range eq {}} {
        set range $range_ua
    }
    if {$steps eq {}} {
        set steps $steps_full
    }
    set lines [list "let center = $center"]
    lappend lines {*}[bisection_steps $range $steps]
    lappend lines "echo \"flip $label \$&flip \$&low \$&high \$&center $range\""
    return $lines
}

# Bisection in the window, then over the wide range if the window's edge
# held the flip point. Only the last one is printed, so the log reader
# applies its edge check to the range that was used.
proc trim::window {label center wide_range wide_steps {window {}} {steps {}}} {
    variable window_ua
    variable steps_window
    if {$window eq {}} {
        set window $window_ua
    }
    if {$steps eq {}} {
        set steps $steps_window
    }
    set lines [list "let center = $center"]
    lappend lines {*}[bisection_steps $window $steps]
    lappend lines "let edge = abs(flip - center) gt ($window - abs(high - low))" "if edge"
    lappend lines {*}[bisection_steps $wide_range $wide_steps]
    lappend lines "echo \"flip $label \$&flip \$&low \$&high \$&center $wide_range\"" "else" \
        "echo \"flip $label \$&flip \$&low \$&high \$&center $window\"" "end"
    return $lines
}

proc trim::bisection_steps {range steps} {
    variable common_ua
    set lines [list "let low = center - $range" "let high = center + $range"]
    for {set step 0} {$step < $steps} {incr step} {
        lappend lines "let middle = (low + high) / 2" \
            "let ibl_value = ($common_ua + middle / 2) * 1e-6" \
            "let iblb_value = ($common_ua - middle / 2) * 1e-6" \
            "alter vibl dc = \$&ibl_value" "alter viblb dc = \$&iblb_value"
        lappend lines {*}[next_cycle]

        # DOUT high: Z stayed above ZB, so the flip point lies above
        lappend lines "if decision" "let low = middle" "else" "let high = middle" "end"
    }
    lappend lines "let flip = (low + high) / 2"
    return $lines
}

# Successive approximation with HALF set, as the trim controller runs it: a bit
# is kept while the trial current leaves DOUT low.
proc trim::search {} {
    variable common_ua
    set lines [set_mode test]
    lappend lines "alter vibl dc = ${common_ua}u" "alter viblb dc = ${common_ua}u" \
        "alter vhalf dc = \$&supply" "let code = 0"
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set weight [expr {1 << $bit}]
        lappend lines "let trial = code + $weight"
        lappend lines {*}[apply_code trial]
        lappend lines {*}[next_cycle]
        lappend lines "if decision" "else" "let code = trial" "end"
    }
    lappend lines "echo \"code \$&code\"" "set code_found = \$&code"
    return $lines
}

proc trim::search_script {supply} {
    variable start
    variable extremes
    variable range_ua
    variable steps_full
    variable range_extreme_ua
    variable steps_extreme
    variable step_ua
    variable window_nominal_ua
    variable steps_nominal
    set lines [list "let supply = $supply" "let tstop = [ns [expr {$start - $trim::period / 2}]]" \
        "stop when time > \$&tstop" "run"]

    lappend lines {*}[search]

    # residual at the found code, HALF off, in read mode
    lappend lines {*}[set_mode read] "alter vhalf dc = 0"
    lappend lines {*}[apply_code]
    # A code at either end of the range leaves an offset that the DAC can't
    # reach, so the flip point lies outside the window: the wide range at once.
    lappend lines "let saturated = abs(code - 7.5) gt 7" "if saturated"
    lappend lines {*}[bisection nominal] "else"
    lappend lines {*}[window nominal 0 $range_ua $steps_full $window_nominal_ua $steps_nominal]
    lappend lines "end"
    lappend lines "set center_found = \$&flip" "let predicted = flip - (code - 7.5) * $step_ua"

    # untrimmed: code 8 with HALF set is the DAC's mid-scale. From a code at
    # either end the prediction says nothing, so the wide range at once.
    lappend lines {*}[set_code 8 1]
    lappend lines "if saturated"
    lappend lines {*}[bisection untrimmed predicted] "else"
    lappend lines {*}[window untrimmed predicted $range_ua $steps_full]
    lappend lines "end"

    # The fused code at the extremes, near the nominal flip point: a new
    # transient each, from its own operating point. The supply sources are
    # altered and the netlist is not read again, so the mismatch draw stays.
    foreach extreme $extremes {
        lassign $extreme supply temperature
        lappend lines "option temp = $temperature" "alter vdd dc = $supply" "alter vbench dc = $supply"
        foreach {name wave} [phases $supply] {
            lappend lines "alter @$name\[pulse\] = \[ $wave \]"
        }
        lappend lines "let supply = $supply" {*}[set_code "\$code_found" 0] {*}[set_mode read]
        lappend lines "let tstop = [ns [expr {$start - $trim::period / 2}]]" "delete all" \
            "stop when time > \$&tstop" [tran]
        lappend lines {*}[window "v${supply}_t$temperature" "\$center_found" $range_extreme_ua $steps_extreme]
    }
    return $lines
}

# Untrimmed offset and worst residual from a log. Every expected line must be
# there, and no flip point may sit at the edge of its bisection range.
proc trim::evaluate {log} {
    variable extremes
    set labels [list untrimmed nominal]
    foreach extreme $extremes {
        lassign $extreme supply temperature
        lappend labels "v${supply}_t$temperature"
    }
    set flips [dict create]
    set code ""
    foreach line [split $log "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            flip {
                if {[llength $fields] != 7} {
                    error "garbled flip line '$line'"
                }
                lassign $fields - label flip low high center range
                foreach value [list $flip $low $high $center $range] {
                    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                        error "garbled flip line '$line'"
                    }
                }
                if {abs($flip - $center) > $range - abs($high - $low)} {
                    error "flip point $label lies at the edge of its range, $center +- $range uA"
                }
                dict set flips $label $flip
            }
            code {
                if {[llength $fields] != 2 || ![string is integer -strict [lindex $fields 1]] ||
                    [lindex $fields 1] < 0 || [lindex $fields 1] > 15} {
                    error "garbled code line '$line'"
                }
                set code [lindex $fields 1]
            }
        }
    }
    foreach label $labels {
        if {![dict exists $flips $label]} {
            error "no flip point '$label' in the log"
        }
    }
    if {$code eq ""} {
        error "no trim code in the log"
    }

    set residual 0.0
    foreach label [lrange $labels 1 end] {
        set value [dict get $flips $label]
        if {abs($value) > abs($residual)} {
            set residual $value
        }
    }
    set report [dict create code $code]
    dict for {label value} $flips {
        dict set report "flip_$label" [format %.4f $value]
    }
    return [dict create untrimmed [dict get $flips untrimmed] nominal [dict get $flips nominal] \
        residual [expr {abs($residual)}] report $report]
}
