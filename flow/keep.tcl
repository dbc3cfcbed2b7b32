# Kit cells that the RTL places by hand and marks (* keep *) set its clock
# gating and drive strengths, so the resizer and the buffer removal must
# leave them and the nets they drive as they are. The marks survive only in
# the synthesised netlist, so they are read from there.
namespace eval keep {}

proc keep::cells {} {
    set block [ord::get_db_block]
    set channel [open $::env(RESULTS_DIR)/1_2_yosys.v r]
    set marked 0
    set cells {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*\(\* keep = 1'b1 \*\)} $line]} {
            set marked 1
        } elseif {$marked && [regexp {^\s*\w+\s+\\?(\S+)\s+\(} $line -> name]} {
            set cell [$block findInst [string map {[ \\[ ] \\]} $name]]
            if {$cell eq "NULL"} { error "kept cell $name is not in the design" }
            lappend cells $cell
            set marked 0
        }
    }
    close $channel
    return $cells
}

proc keep::hold {} {
    set cells [cells]
    foreach cell $cells {
        $cell setDoNotTouch 1
        foreach pin [$cell getITerms] {
            if {[$pin isOutputSignal] && [$pin getNet] ne "NULL"} { [$pin getNet] setDoNotTouch 1 }
        }
    }
    puts "keep: [llength $cells] cells and the nets they drive held"
}

# The clock tree must reach the kept gates that take the clock pin itself,
# so those are let go until the tree is built.
proc keep::release_clock_loads {} {
    set released 0
    foreach clock [all_clocks] {
        foreach source [get_property $clock sources] {
            set net [[ord::get_db_block] findNet [get_full_name $source]]
            if {$net eq "NULL"} continue
            foreach pin [$net getITerms] {
                set cell [$pin getInst]
                if {[$cell isDoNotTouch]} {
                    $cell setDoNotTouch 0
                    incr released
                }
            }
        }
    }
    puts "keep: $released kept cells on clock pins released for the tree"
}
