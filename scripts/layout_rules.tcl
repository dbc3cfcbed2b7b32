# Datasheet figures of a flat GDS: worst N+ to substrate tie distance (LU.b) and least spacing beside wide metal
#   tclsh scripts/layout_rules.tcl CELL.gds
# Shapes are taken rectangle by rectangle, as Magic writes them.

namespace eval rules {
    variable layers {activ {1 0} psd {14 0} nwell {31 0} metal1 {8 0} metal2 {10 0}
        metal3 {30 0} metal4 {50 0} metal5 {67 0}}
    # wide-metal width and the spacing the kit asks beside it, um
    variable wide {metal1 {0.3 0.22} metal2 {0.39 0.24} metal3 {0.39 0.24}
        metal4 {0.39 0.24} metal5 {0.39 0.24}}
    variable run_min 1.0
    variable step 0.25
}

# eight-byte GDS real: sign, excess-64 base-16 exponent, 56-bit fraction
proc rules::real8 {bytes} {
    binary scan $bytes cu1cu7 first fraction
    set value 0.0
    foreach byte $fraction { set value [expr {$value * 256.0 + $byte}] }
    set value [expr {$value / pow(2, 56) * pow(16, ($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

# rectangles by layer/datatype in um; anything but flat rectangles is refused
proc rules::read_gds {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set size [string length $data]
    if {$size < 4} { error "$path: not a GDS file" }
    set offset 0
    set unit ""
    set rects {}
    set element ""
    set seen_header 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucucu length type kind
        if {$length < 4 || $offset + $length > $size} { error "$path: bad record at byte $offset" }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        if {!$seen_header && $type != 0x00} { error "$path: not a GDS file" }
        set seen_header 1
        switch -- $type {
            3 { set unit [expr {[real8 [string range $body 8 15]] * 1e6}] }
            8 - 45 { set element rect; set layer ""; set datatype 0 }
            9 { error "$path: PATH elements are not read" }
            10 - 11 { error "$path: hierarchy (SREF or AREF) is not read; flatten the cell first" }
            12 { set element text }
            13 { if {$element eq "rect"} { binary scan $body Su layer } }
            14 - 46 { if {$element eq "rect"} { binary scan $body Su datatype } }
            16 {
                if {$element eq "rect"} {
                    if {$unit eq ""} { error "$path: coordinates before UNITS" }
                    binary scan $body I* points
                    dict lappend rects "$layer $datatype" [box_of $path $points $unit]
                }
            }
            17 { set element "" }
            4 { return $rects }
        }
        incr offset $length
    }
    error "$path: ends without ENDLIB"
}

proc rules::box_of {path points unit} {
    set xs {}
    set ys {}
    foreach {x y} $points { lappend xs $x; lappend ys $y }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    foreach {x y} $points {
        if {($x != $x1 && $x != $x2) || ($y != $y1 && $y != $y2)} {
            error "$path: a boundary that is not a rectangle"
        }
    }
    return [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
}

proc rules::shapes {rects name} {
    variable layers
    set key [dict get $layers $name]
    return [expr {[dict exists $rects $key] ? [dict get $rects $key] : {}}]
}

proc rules::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc rules::inside_any {x y rects} {
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { return 1 }
    }
    return 0
}

proc rules::distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0.0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0.0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# N+ is Activ without pSD outside NWell; a tie is Activ under pSD outside NWell.
# Each N+ rectangle is sampled on a grid of at most 0.25 um, corners included.
proc rules::latchup {rects} {
    variable step
    set psd [shapes $rects psd]
    set wells [shapes $rects nwell]
    set nplus {}
    set ties {}
    foreach active [shapes $rects activ] {
        lassign $active x1 y1 x2 y2
        if {[inside_any [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $wells]} { continue }
        set doped 0
        foreach implant $psd {
            if {[overlaps $active $implant]} { set doped 1; break }
        }
        if {$doped} { lappend ties $active } else { lappend nplus $active }
    }
    if {$nplus eq ""} { return {} }
    if {$ties eq ""} { error "N+ outside NWell but no substrate tie" }

    set worst 0.0
    foreach active $nplus {
        lassign $active x1 y1 x2 y2
        set nx [expr {max(1, int(ceil(($x2 - $x1) / $step)))}]
        set ny [expr {max(1, int(ceil(($y2 - $y1) / $step)))}]
        for {set i 0} {$i <= $nx} {incr i} {
            set x [expr {$x1 + ($x2 - $x1) * $i / $nx}]
            for {set j 0} {$j <= $ny} {incr j} {
                set y [expr {$y1 + ($y2 - $y1) * $j / $ny}]
                set nearest 1e9
                foreach tie $ties {
                    set nearest [expr {min($nearest, [distance $x $y $tie])}]
                }
                set worst [expr {max($worst, $nearest)}]
            }
        }
    }
    return $worst
}

# least gap from a wide rectangle to another one on its layer, over a parallel run above 1 um
proc rules::wide_spacing {rects name} {
    variable wide
    variable run_min
    lassign [dict get $wide $name] width_min
    set all [shapes $rects $name]
    set least {}
    foreach a $all {
        lassign $a ax1 ay1 ax2 ay2
        if {min($ax2 - $ax1, $ay2 - $ay1) <= $width_min + 1e-6} { continue }
        foreach b $all {
            lassign $b bx1 by1 bx2 by2
            set run_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set run_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$run_x > $run_min + 1e-6 && $gap_y > 1e-6} {
                set gap $gap_y
            } elseif {$run_y > $run_min + 1e-6 && $gap_x > 1e-6} {
                set gap $gap_x
            } else {
                continue
            }
            if {$least eq "" || $gap < $least} { set least $gap }
        }
    }
    return $least
}

proc rules::report {path} {
    variable wide
    set rects [read_gds $path]
    if {[dict size $rects] == 0} { error "$path holds no shapes" }
    set lines {}

    set worst [latchup $rects]
    if {$worst eq ""} {
        lappend lines "lu_b: no N+ outside NWell"
    } else {
        lappend lines [format "lu_b_worst_um = %.3f" $worst]
    }

    set least {}
    foreach name [dict keys $wide] {
        set gap [wide_spacing $rects $name]
        if {$gap eq ""} { continue }
        lappend lines [format "wide_spacing_%s_um = %.3f" $name $gap]
        if {$least eq "" || $gap < $least} { set least $gap }
    }
    if {$least eq ""} {
        lappend lines "wide_spacing: no wide metal beside a parallel run over 1 um"
    } else {
        lappend lines [format "wide_spacing_least_um = %.3f" $least]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout_rules.tcl CELL.gds"
        exit 2
    }
    if {[catch {rules::report [lindex $argv 0]} lines]} {
        puts stderr "layout_rules: $lines"
        exit 1
    }
    puts [join $lines "\n"]
}
