# Records of the column model outside CI: trim code against offset and
# access time against cell current, with the parameters of a model bench run
# Usage: tclsh scripts/model_records.tcl MODEL_RUN_FOLDER OUTPUT_FOLDER

source [file join [file dirname [info script]] model.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

proc header {folder parameters timing} {
    file mkdir $folder
    set channel [open [file join $folder parameters.svh] w]
    puts $channel "// Column model parameters from a model bench run"
    puts $channel "`define MODEL_PARAMETERS [join [lmap {name value} $parameters {format ".%s(%s)" $name $value}] {, }]"
    foreach {name value} $timing {
        puts $channel "`define $name $value"
    }
    close $channel
}

proc simulate {folder top sources} {
    set image [file join $folder $top.vvp]
    if {[catch {exec iverilog -g2012 -I $folder -o $image -s $top {*}$sources >& [file join $folder iverilog.log]}]} {
        error "iverilog could not compile $top (see $folder/iverilog.log)"
    }
    if {[catch {exec vvp -n $image} text]} {
        error "vvp failed on $top: $text"
    }
    return $text
}

if {[catch {
    lassign $argv run output
    set channel [open [file join $run command.log]]
    set log [read $channel]
    close $channel
    set all [model::parameters_of_log $log]
    # the timing of the model bench's read, from its own header
    set channel [open [file join $run parameters.svh]]
    set timing {}
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^`define (WORD_DELAY|STROBE_DELAY) (\S+)$} $line -> name value]} {
            lappend timing $name $value
        }
    }
    close $channel
    if {[llength $timing] != 4} {
        error "no word line or strobe delay in $run/parameters.svh"
    }
    set models [lsort [glob $root/model/*.sv]]
    set cells [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/*.v]

    header [file join $output trim] $all $timing
    set text [simulate [file join $output trim] trim_record \
        [concat $models [list $root/rtl/trim_ctrl.sv $root/benches/model/trim_record.sv] $cells]]
    set channel [open [file join $output trim_record.txt] w]
    puts $channel "# input-referred offset (uA) and trim code found"
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "trim"} {
            puts $channel [lrange $line 1 end]
        }
    }
    close $channel

    header [file join $output access] [dict remove $all READ_CURRENT] $timing
    set text [simulate [file join $output access] access_record \
        [concat $models [list $root/benches/model/read_cycles.sv $root/benches/model/access_record.sv]]]
    if {[regexp -line {^wrong .*$} $text line]} {
        puts "model read failed: $line"
    }
    set channel [open [file join $output access_record.txt] w]
    puts $channel "# cell current (uA), read, DOUT, access time from the word line (ns)"
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "access"} {
            puts $channel [lrange $line 1 end]
        }
    }
    close $channel
    puts "records in $output"
} message]} {
    puts stderr "model records: $message"
    exit 1
}
