#!/usr/bin/env tclsh
# Mapped Yosys netlist to a SPICE subcircuit of kit cells
# usage: tclsh scripts/v2spice.tcl NETLIST.v CELLS.spice OUT.spice

# Pins follow the kit's .subckt order with VDD and VSS appended, and bus bits
# become NAME<index>, so COL[1] is COL1.
proc fail {message} {
    puts stderr "v2spice: error: $message"
    exit 1
}

proc read_text {path what} {
    if {![file isfile $path]} {
        fail "$what '$path' does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# kit cells

proc read_cells {path} {
    set text [read_text $path "cell library"]
    regsub -all {\n\+} $text " " text
    set cells [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            set pinlist {}
            foreach word $pins {
                if {[string first = $word] >= 0} break
                lappend pinlist $word
            }
            dict set cells $name $pinlist
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt found in '$path'"
    }
    return $cells
}

# tokens

proc tokenize {text} {
    set tokens {}
    set line 1
    set i 0
    set n [string length $text]
    while {$i < $n} {
        set c [string index $text $i]
        if {$c eq "\n"} {
            incr line
            incr i
        } elseif {[string is space $c]} {
            incr i
        } elseif {[string range $text $i [expr {$i + 1}]] eq "//"} {
            set end [string first \n $text $i]
            if {$end < 0} { set end $n }
            set i $end
        } elseif {[string range $text $i [expr {$i + 1}]] in {"/*" "(*"}} {
            set close [expr {[string index $text $i] eq "/" ? "*/" : "*)"}]
            set end [string first $close $text [expr {$i + 2}]]
            if {$end < 0} {
                fail "line $line: unterminated comment or attribute"
            }
            incr line [regexp -all \n [string range $text $i $end]]
            set i [expr {$end + 2}]
        } elseif {$c eq "\\"} {
            # escaped identifier, ended by white space
            regexp -start $i {\\(\S+)} $text -> word
            lappend tokens [list id $word $line]
            incr i [expr {[string length $word] + 1}]
        } elseif {[regexp {^[0-9]+'[bhdoBHDO][0-9a-fA-FxXzZ_]+} [string range $text $i end] word]} {
            lappend tokens [list const $word $line]
            incr i [string length $word]
        } elseif {[regexp {[A-Za-z_$]} $c]} {
            regexp -start $i {[A-Za-z_$][A-Za-z0-9_$]*} $text word
            lappend tokens [list id $word $line]
            incr i [string length $word]
        } elseif {[string is digit $c]} {
            regexp -start $i {[0-9]+} $text word
            lappend tokens [list num $word $line]
            incr i [string length $word]
        } elseif {$c in {( ) [ ] : , . ; = \{ \}}} {
            lappend tokens [list punct $c $line]
            incr i
        } else {
            fail "line $line: unexpected character '$c'"
        }
    }
    lappend tokens [list eof "end of file" $line]
    return $tokens
}

# parser state: token list and position

proc peek {} {
    global tokens position
    return [lindex $tokens $position]
}

proc next_token {} {
    global tokens position
    set token [lindex $tokens $position]
    if {[lindex $token 0] ne "eof"} { incr position }
    return $token
}

proc expect {value} {
    set token [next_token]
    if {[lindex $token 1] ne $value || [lindex $token 0] ni {punct id}} {
        fail "line [lindex $token 2]: expected '$value' but found '[lindex $token 1]'"
    }
}

proc expect_kind {kind what} {
    set token [next_token]
    if {[lindex $token 0] ne $kind} {
        fail "line [lindex $token 2]: expected $what but found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

proc at {value} {
    set token [peek]
    return [expr {[lindex $token 0] in {punct id} && [lindex $token 1] eq $value}]
}

# [msb:lsb] or nothing
proc parse_range {} {
    if {![at "\["]} { return {} }
    next_token
    set msb [expect_kind num "a bus index"]
    expect :
    set lsb [expect_kind num "a bus index"]
    expect "\]"
    return [list $msb $lsb]
}

# a net reference: name, name[index] or a one-bit constant
proc parse_net {} {
    set token [next_token]
    lassign $token kind value line
    if {$kind eq "const"} {
        switch -regexp -- $value {
            {^1'[bhdoBHDO]0$} { return [list const 0 $line] }
            {^1'[bhdoBHDO]1$} { return [list const 1 $line] }
            default { fail "line $line: unsupported constant '$value'" }
        }
    }
    if {$kind ne "id"} {
        fail "line $line: expected a net but found '$value'"
    }
    if {[at "\["]} {
        next_token
        set index [expect_kind num "a bit index"]
        if {[at :]} {
            fail "line $line: part select of '$value' is not supported"
        }
        expect "\]"
        return [list bit [list $value $index] $line]
    }
    return [list name $value $line]
}

proc parse_module {} {
    global module
    expect module
    dict set module name [expect_kind id "a module name"]
    set ports {}
    expect (
    if {![at )]} {
        lappend ports [expect_kind id "a port name"]
        while {[at ,]} {
            next_token
            lappend ports [expect_kind id "a port name"]
        }
    }
    expect )
    expect ";"
    dict set module ports $ports
    dict set module widths [dict create]
    dict set module directions [dict create]
    dict set module instances {}
    dict set module assigns {}

    while 1 {
        set token [peek]
        lassign $token kind value line
        if {$kind eq "eof"} {
            fail "line $line: missing endmodule"
        }
        if {$kind ne "id"} {
            fail "line $line: unexpected '$value'"
        }
        switch -- $value {
            endmodule {
                next_token
                return
            }
            input - output - inout - wire {
                next_token
                set range [parse_range]
                set names [list [expect_kind id "a net name"]]
                while {[at ,]} {
                    next_token
                    lappend names [expect_kind id "a net name"]
                }
                expect ";"
                foreach name $names {
                    if {$range ne {}} {
                        dict set module widths $name $range
                    }
                    if {$value ne "wire"} {
                        dict set module directions $name $value
                    }
                }
            }
            assign {
                next_token
                set left [parse_net]
                expect =
                set right [parse_net]
                expect ";"
                dict lappend module assigns [list $left $right]
            }
            default {
                parse_instance
            }
        }
    }
}

proc parse_instance {} {
    global module
    set cell [expect_kind id "a cell name"]
    set token [next_token]
    lassign $token kind name line
    if {$kind ne "id"} {
        fail "line $line: expected an instance name after '$cell' but found '$name'"
    }
    set pins {}
    expect (
    while {![at )]} {
        expect .
        set pin [expect_kind id "a pin name"]
        expect (
        if {[at )]} {
            set net [list open {} $line]
        } else {
            set net [parse_net]
        }
        expect )
        if {[dict exists $pins $pin]} {
            fail "line $line: pin $pin of instance $name is connected twice"
        }
        dict set pins $pin $net
        if {[at ,]} {
            next_token
        } elseif {![at )]} {
            lassign [peek] kind value line
            fail "line $line: expected ',' or ')' after pin $pin of instance $name but found '$value'"
        }
    }
    expect )
    expect ";"
    dict lappend module instances [list $cell $name $pins $line]
}

# SPICE names

proc spice_name {text} {
    regsub -all {[^A-Za-z0-9_]} $text _ text
    return $text
}

# Net reference to its SPICE node, before aliases. SPICE names ignore case,
# so an internal net such as sel_n0 beside the port SEL_N0 gets a suffix.
proc net_key {net} {
    global node_of
    lassign $net kind value line
    if {$kind eq "const"} {
        return [expr {$value ? "VDD" : "VSS"}]
    }
    set source [join $value :]
    if {[dict exists $node_of $source]} {
        return [dict get $node_of $source]
    }
    set node [fresh_node [net_node $net]]
    dict set node_of $source $node
    return $node
}

proc fresh_node {base} {
    global taken
    set node $base
    for {set k 1} {[dict exists $taken [string tolower $node]]} {incr k} {
        set node ${base}_$k
    }
    dict set taken [string tolower $node] 1
    return $node
}

proc net_node {net} {
    global module
    lassign $net kind value line
    switch -- $kind {
        bit {
            lassign $value name index
            if {![dict exists $module widths $name]} {
                fail "line $line: '$name' is not a bus"
            }
            lassign [dict get $module widths $name] msb lsb
            set low [expr {min($msb, $lsb)}]
            set high [expr {max($msb, $lsb)}]
            if {$index < $low || $index > $high} {
                fail "line $line: index $index is outside $name\[$msb:$lsb\]"
            }
            return [spice_name $name$index]
        }
        name {
            if {[dict exists $module widths $value]} {
                fail "line $line: bus '$value' is connected as one bit"
            }
            return [spice_name $value]
        }
    }
}

# An assign of a whole bus to another of the same width, as Yosys writes for
# a register that also drives an output bus, joins them bit by bit.
proc assign_bits {left right} {
    global module
    set buses {}
    foreach net [list $left $right] {
        lassign $net kind value
        if {$kind eq "name" && [dict exists $module widths $value]} {
            lappend buses $value
        }
    }
    if {[llength $buses] == 0} {
        return [list [list $left $right]]
    }
    set line [lindex $left 2]
    if {[llength $buses] == 1} {
        fail "line $line: assign joins bus '[lindex $buses 0]' to one bit"
    }
    set ranges {}
    foreach bus $buses {
        lassign [dict get $module widths $bus] msb lsb
        lappend ranges [list [expr {min($msb, $lsb)}] [expr {abs($msb - $lsb) + 1}]]
    }
    lassign $ranges first second
    if {[lindex $first 1] != [lindex $second 1]} {
        fail "line $line: assign joins '[lindex $buses 0]' and '[lindex $buses 1]' of unequal widths"
    }
    set pairs {}
    for {set i 0} {$i < [lindex $first 1]} {incr i} {
        lappend pairs [list \
            [list bit [list [lindex $buses 0] [expr {[lindex $first 0] + $i}]] $line] \
            [list bit [list [lindex $buses 1] [expr {[lindex $second 0] + $i}]] $line]]
    }
    return $pairs
}

# port bits as pairs of SPICE name and Verilog name
proc port_bits {name} {
    global module
    if {![dict exists $module widths $name]} {
        return [list [list [spice_name $name] $name]]
    }
    lassign [dict get $module widths $name] msb lsb
    set bits {}
    for {set i [expr {min($msb, $lsb)}]} {$i <= max($msb, $lsb)} {incr i} {
        lappend bits [list [spice_name $name$i] $name:$i]
    }
    return $bits
}

# main

if {$argc != 3} {
    puts stderr "usage: tclsh v2spice.tcl NETLIST.v CELLS.spice OUT.spice"
    exit 2
}
lassign $argv verilog_path cells_path output_path

set cells [read_cells $cells_path]
set tokens [tokenize [read_text $verilog_path "netlist"]]
set position 0
set module [dict create]
parse_module
if {[lindex [peek] 0] ne "eof"} {
    fail "line [lindex [peek] 2]: only one module is supported, found '[lindex [peek] 1]'"
}

set node_of [dict create]
set taken [dict create vdd 1 vss 1]
set ports {}
foreach port [dict get $module ports] {
    if {![dict exists $module directions $port]} {
        fail "port $port has no direction"
    }
    foreach bit [port_bits $port] {
        lassign $bit node source
        if {[dict exists $taken [string tolower $node]]} {
            fail "port $source becomes $node, which is already taken"
        }
        dict set taken [string tolower $node] 1
        dict set node_of $source $node
        lappend ports $node
    }
}

# Nets joined by an assign become one node. A port keeps its own name, and
# two ports, or a port and a constant, cannot be joined without a cell.
set alias [dict create]
proc resolve {node} {
    global alias
    while {[dict exists $alias $node]} {
        set node [dict get $alias $node]
    }
    return $node
}
foreach pair [concat {*}[lmap pair [dict get $module assigns] {assign_bits {*}$pair}]] {
    lassign $pair left right
    set a [resolve [net_key $left]]
    set b [resolve [net_key $right]]
    if {$a eq $b} continue
    set fixed_a [expr {$a in $ports || $a in {VDD VSS}}]
    set fixed_b [expr {$b in $ports || $b in {VDD VSS}}]
    if {$fixed_a && $fixed_b} {
        fail "line [lindex $left 2]: assign joins $a and $b, which needs a buffer or a tie cell"
    }
    if {$fixed_a} {
        dict set alias $b $a
    } else {
        dict set alias $a $b
    }
}

# instances
set lines {}
set used_names [dict create]
set connected [dict create]
foreach instance [dict get $module instances] {
    lassign $instance cell name pins line
    if {![dict exists $cells $cell]} {
        fail "line $line: cell '$cell' of instance $name is not in $cells_path"
    }
    set order [dict get $cells $cell]
    foreach pin [dict keys $pins] {
        if {$pin ni $order || $pin in {VDD VSS}} {
            fail "line $line: cell $cell has no pin '$pin' (instance $name)"
        }
    }
    set instance_name X[spice_name $name]
    if {[dict exists $used_names [string tolower $instance_name]]} {
        fail "line $line: instances [dict get $used_names [string tolower $instance_name]] and $name both become $instance_name"
    }
    dict set used_names [string tolower $instance_name] $name
    set nodes {}
    foreach pin $order {
        if {$pin in {VDD VSS}} {
            lappend nodes $pin
        } elseif {![dict exists $pins $pin]} {
            fail "line $line: pin $pin of $cell is not connected on instance $name"
        } elseif {[lindex [dict get $pins $pin] 0] eq "open"} {
            lappend nodes [fresh_node [spice_name nc_${name}_$pin]]
        } else {
            set node [resolve [net_key [dict get $pins $pin]]]
            dict set connected $node 1
            lappend nodes $node
        }
    }
    lappend lines "$instance_name [join $nodes] $cell"
}

foreach port $ports {
    if {![dict exists $connected $port]} {
        fail "port $port is connected to no cell"
    }
}

# subckt line wrapped at about 80 characters
set header ".subckt [dict get $module name]"
set wrapped {}
foreach word [concat $ports VDD VSS] {
    if {[string length $header] + [string length $word] > 78} {
        lappend wrapped $header
        set header "+"
    }
    append header " $word"
}
lappend wrapped $header

set text "* [dict get $module name]: generated by scripts/v2spice.tcl from [file tail $verilog_path], do not edit\n"
append text [join $wrapped \n] \n
append text [join $lines \n] \n
append text ".ends [dict get $module name]\n"

set directory [file dirname $output_path]
if {![file isdirectory $directory]} {
    fail "output folder '$directory' does not exist"
}
set channel [open $output_path w]
puts -nonewline $channel $text
close $channel
