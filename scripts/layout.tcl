# Sense amplifier leaves drawn with the kit's Magic device generators
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/layout.tcl
# LAYOUT_CELLS picks cells (default all four), NETLIST_DIR and LAYOUT_DIR the folders.

# Row order of each cell, bottom row first. NAME/k is one of the equal parts of
# NAME (fingers shared out), dummy:NAME a shorted copy of one part of NAME.
# Devices that no row names go into extra rows by type.
set plans {
    colmux {
        {M9 M1 M3 M5 M7 M8 M6 M4 M2 M10}
    }
    sa_latch {
        {dummy:M1 M1/a M2/a M2/b M1/b dummy:M1}
        {M0 M3 M4 M18 M20 M11 M12 M15 M16}
        {M5 M6 M7 M8 M17 M19 M9 M10 M13 M14}
    }
    trim_dac {
        {dummy:MUZ3 MUZ3/a MUZ2/a MUZ3/b MUZ1/a MUZ3/c MUZ2/b MUZ3/d MUZ0 MUZ3/e MUZ2/c MUZ3/f MUZ1/b MUZ3/g MUZ2/d MUZ3/h dummy:MUZ3}
        {dummy:MUB3 MUB3/a MUB2/a MUB3/b MUB1/a MUB3/c MUB2/b MUB3/d MUB0 MUB3/e MUB2/c MUB3/f MUB1/b MUB3/g MUB2/d MUB3/h dummy:MUB3}
        {dummy:MHD MHD MHZ MHB MHC dummy:MHC}
        {MSZ3 MSZ2 MSZ1 MSZ0 MHZS MHDS MHCS MHBS MSB0 MSB1 MSB2 MSB3}
        {MNZ3 MNZ2 MNZ1 MNZ0 MHZN MHDN MHCN MHBN MNB0 MNB1 MNB2 MNB3}
        {dummy:MKZ MKZ MKB dummy:MKB}
        {MIP0 MIP1 MIP2 MIP3 MHIP}
        {MIN0 MIN1 MIN2 MIN3 MHIN}
    }
    cdu {
        {CBP CBN}
        {MTP dummy:MXP MXP/a MRP/a MRP/b MXP/b dummy:MXP dummy:MXN MXN/a MRN/a MRN/b MXN/b dummy:MXN MTN}
        {MLOP MLDP MLDN MLON}
        {MSOP MSDP MSDN MSON}
        {MCOP MCDP MCDN MCON}
        {dummy:MFP MFP/a MFP/b dummy:MFP dummy:MFN MFN/a MFN/b dummy:MFN}
        {dummy:MIP MIP/a MIN/a MIN/b MIP/b dummy:MIP}
        {dummy:MSP MSP/a MSN/a MSN/b MSP/b dummy:MSP}
        {dummy:MCP1 MCP1/a MCP2/a MCN2/a MCN1/a MCN1/b MCN2/b MCP2/b MCP1/b dummy:MCP1}
        {CAP CAN}
        {dummy:MKP1 MKP1/a MKP2/a MKN1/a MKN2/a MKN2/b MKN1/b MKP2/b MKP1/b dummy:MKP1}
        {MZI1 MRZP MEQP MRBP}
        {MZI2 MRZN MEQ MRBN}
        {dummy:MOPC MOPC/a MONC/a MONC/b MOPC/b dummy:MOPC}
        {dummy:MDP MDP/a MOP/a MON/a MDN/a MDN/b MON/b MOP/b MDP/b dummy:MDP}
        {MTR dummy:MXR MXR/a MRR/a MRR/b MXR/b dummy:MXR MTZ MXZ MRZ}
        {MLOR MLDR MLDZ MLOZ}
    }
}

# Quiet nets take the tracks nearest their rows, in this order, each with a
# supply or bias track above it where the channel has one. Z beside ZB would
# couple the two sides at twice the swing, and a switching track beside one
# side alone kicks the pair apart. Their spines keep a wider clearance too.
set quiet {
    sa_latch {INP INN OUTM OUTP XP XN}
    trim_dac {Z ZB}
    cdu {Z ZB P N AP AN SGP SGN}
}
set steady {VDD VSS VZREF VBP VBN VCP VNC VCLR IBIAS}
set clocks {
    cdu {ZRST ZRSTB}
}

# grid and spacings, um
set grid 0.005
set track_pitch 0.8
set spine_pitch 1.0
set quiet_pitch 3.0
set gate_stub_offset 0.4
set device_gap 0.9
set well_gap 1.6

proc u {um} { return [expr {int(round($um / $::grid))}] }
proc um {units} { return [expr {$units * $::grid}] }

proc number {text} {
    set scale {T 1e12 G 1e9 MEG 1e6 K 1e3 M 1e-3 U 1e-6 N 1e-9 P 1e-12 F 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?} $text -> value suffix]} {
        error "bad number '$text'"
    }
    if {$suffix eq ""} { return $value }
    return [expr {$value * [dict get $scale [string toupper $suffix]]}]
}

# netlist

proc read_netlist {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set ports {}
    set devices {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> rest]} {
            set ports [regexp -all -inline {\S+} $rest]
            continue
        }
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} { continue }
        set nets {}
        set params {}
        foreach token [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nets $token
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        dict set devices $name [dict create model $model nets $nets params $params]
    }
    if {$ports eq "" || [dict size $devices] == 0} {
        error "$path holds no subcircuit with devices"
    }
    return [list $ports $devices]
}

proc device_kind {model} {
    switch -- $model {
        sg13_lv_nmos { return nmos }
        sg13_lv_pmos { return pmos }
        rppd - rhigh { return res }
        cap_cmim { return cap }
        default { error "no drawing for model $model" }
    }
}

# device generator and the geometry it drew

set generated {}

proc generate {kind w l nf} {
    global generated
    set key "$kind $w $l $nf"
    if {[dict exists $generated $key]} { return [dict get $generated $key] }

    set params [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 conn_gates 1 \
        viagate 0 viasrc 100 viadrn 100 doports 0]
    set instance gen[dict size $generated]
    load scratch
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_${kind} $instance \
        {*}[dict merge [sg13g2::sg13_lv_${kind}_defaults] $params]
    set def [instance list celldef $instance]
    load $def
    set magfile [file join $::scratch_dir $def.mag]
    save $magfile
    set geometry [mos_geometry [read_rects $magfile]]
    dict set geometry def $def
    dict set generated $key $geometry
    return $geometry
}

proc generate_other {model w l} {
    global generated
    set key "$model $w $l"
    if {[dict exists $generated $key]} { return [dict get $generated $key] }

    if {$model eq "cap_cmim"} {
        set params [list w $w l $l doports 0]
    } else {
        # one straight body, and no contact bar (CntB.h1)
        set params [list w $w l $l nx 1 guard 0 bar 0 doports 0]
    }
    set instance gen[dict size $generated]
    load scratch
    box values 0 0 0 0
    magic::gencell sg13g2::$model $instance {*}[dict merge [sg13g2::${model}_defaults] $params]
    set def [instance list celldef $instance]
    load $def
    set magfile [file join $::scratch_dir $def.mag]
    save $magfile
    set rects [read_rects $magfile]
    set geometry [dict create def $def]
    if {$model eq "cap_cmim"} {
        dict set geometry bottom [bounds [dict get $rects metal5]]
        dict set geometry plate [bounds [dict get $rects mimcap]]
    } else {
        dict set geometry ends [lsort -integer -index 1 [dict get $rects polycont]]
        dict set geometry outline [bounds [dict get $rects poly]]
    }
    dict set generated $key $geometry
    return $geometry
}

# rectangles of a .mag file by layer, in internal units
proc read_rects {path} {
    set file [open $path]
    set layer ""
    set scale 2
    set rects {}
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale 1 2} $line]} { set scale 1 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $rects
}

proc mos_geometry {rects} {
    set contact [expr {[dict exists $rects ndiffc] ? "ndiffc" : "pdiffc"}]
    set diffusion [expr {$contact eq "ndiffc" ? "ndiff" : "pdiff"}]
    set strips [lsort -integer -index 0 [dict get $rects $contact]]
    set gates [lsort -integer -index 0 [dict get $rects polycont]]
    set box [bounds [concat [dict get $rects $diffusion] $strips]]
    set top [lindex [bounds [dict get $rects poly]] 3]
    return [dict create strips $strips gates $gates diff $box top $top \
        vias [expr {[dict exists $rects via1] ? [dict get $rects via1] : {}}]]
}

proc bounds {rects} {
    set x1 [set y1 1e12]
    set x2 [set y2 -1e12]
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# painting helpers, internal units

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via_at {kind x y} {
    set h [expr {[u 0.2] / 2}]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    switch -- $kind {
        via1 { sg13g2::via1_draw horz }
        via2 { sg13g2::via2_draw }
        via3 { sg13g2::via3_draw }
    }
}

# Every stub is a vertical strip (Metal2, or Metal4 from a capacitor) that ends on its net's Metal3 track.
proc add_stub {band net x y {layer m2}} {
    global stubs
    dict lappend stubs $band [list $net $x $y $layer]
}

# placement of one row

proc expand_row {row devices} {
    set placed {}
    foreach entry $row {
        if {[regexp {^dummy:(\S+)$} $entry -> name]} {
            set role dummy
        } elseif {[regexp {^(\S+)/\S+$} $entry -> name]} {
            set role part
        } else {
            set name $entry
            set role whole
        }
        if {![dict exists $devices $name]} {
            puts stderr "layout: $name is not in the netlist, left out of the row"
            continue
        }
        lappend placed [list $entry $name $role [part_count $name]]
    }
    return $placed
}

proc row_has_devices {row devices} {
    foreach entry $row {
        regexp {^(?:dummy:)?([^/]+)} $entry -> name
        if {[dict exists $devices $name]} { return 1 }
    }
    return 0
}

proc draw_row {band row devices y0} {
    global device_gap gate_stub_offset well_gap
    set x [u 0.3]
    set segments {}
    set top $y0
    set kind ""
    set bulk ""
    foreach item [expand_row $row $devices] {
        lassign $item entry name role count
        set device [dict get $devices $name]
        set params [dict get $device params]
        set kind [device_kind [dict get $device model]]
        if {$kind eq "res" || $kind eq "cap"} {
            set body [expr {$kind eq "res" ? [lindex [dict get $device nets] 2] : ""}]
            if {$kind eq "res" && ($segments eq "" || $body ne $bulk)} {
                lappend segments [list $body $x $x]
                set bulk $body
                set x [expr {$x + [u 0.95]}]
            }
            lassign [place_$kind $band $device $x $y0] x device_top
            set top [expr {max($top, $device_top)}]
            if {$segments ne ""} { lset segments end 2 $x }
            continue
        }
        lassign [dict get $device nets] drain gate source body
        set ng [dict get $device fingers]
        set ng [part_fingers $name $role $ng $count]
        if {$role eq "dummy"} {
            set drain $body
            set gate $body
            set source $body
        }
        set finger [expr {round([number [dict get $params w]] * 1e6 / [dict get $device ng] / 0.01) * 0.01}]
        set length [expr {[number [dict get $params l]] * 1e6}]
        set geometry [generate $kind $finger $length $ng]

        # new well segment where the body net changes
        if {$segments eq "" || $body ne $bulk} {
            if {$segments ne ""} { set x [expr {$x + [u $well_gap]}] }
            lappend segments [list $body $x $x]
            set bulk $body
            set x [expr {$x + [u 0.95]}]
        }

        lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
        set cx [expr {$x + [u $gate_stub_offset] - $dx1}]
        set cy [expr {$y0 - $dy1}]
        load $::cell
        box values 0 0 0 0
        getcell [dict get $geometry def] child 0 0 parent $cx $cy
        select clear

        # Source and drain stubs, drains on the outer (even) strips. A quiet drain
        # takes the inner strips instead, each shared by two fingers, so that
        # its junction is about half as large.
        set outer $drain
        set inner $source
        if {$drain in $::quiet_nets && $source ni $::quiet_nets} {
            set outer $source
            set inner $drain
        }
        set index 0
        set vias [dict get $geometry vias]
        foreach strip [dict get $geometry strips] {
            lassign $strip sx1 sy1 sx2 sy2
            set sx [expr {$cx + ($sx1 + $sx2) / 2}]
            set sy [expr {$cy + ($sy1 + $sy2) / 2}]
            if {$vias eq ""} { via_at via1 $sx $sy }

            # narrow strips fall short of the Metal1 area rule, so they grow downwards
            if {($sy2 - $sy1) < [u 0.3]} {
                paint_box m1 [expr {$cx + $sx1 - [u 0.07]}] [expr {$cy + $sy2 - [u 0.45]}] \
                    [expr {$cx + $sx2 + [u 0.07]}] [expr {$cy + $sy2}]
            }
            add_stub $band [expr {$index % 2 == 0 ? $outer : $inner}] $sx [expr {$cy + $sy1}]
            incr index
        }

        # gate bar carried left to its stub
        set gates [dict get $geometry gates]
        lassign [lindex $gates 0] gx1 gy1 gx2 gy2
        set gy [expr {$cy + ($gy1 + $gy2) / 2}]
        set stub_x [expr {$x + [u 0.1]}]
        paint_box m1 $stub_x [expr {$cy + $gy1}] [expr {$cx + $gx2}] [expr {$cy + $gy2}]
        via_at via1 $stub_x $gy
        add_stub $band $gate $stub_x $gy

        set top [expr {max($top, $cy + [dict get $geometry top])}]
        set x [expr {$cx + $dx2 + [u $device_gap]}]
        lset segments end 2 $x
    }
    return [list $kind $segments $top $x]
}

# Resistors stand upright. The lower end reaches its stub by a short Metal2 jog,
# and the GDS gets the EXTBlock (and for rhigh the nSD) that Magic leaves out.
proc place_res {band device x y0} {
    global marks
    lassign [dict get $device nets] plus minus
    set params [dict get $device params]
    set model [dict get $device model]
    set w [expr {[number [dict get $params w]] * 1e6}]
    set l [expr {[number [dict get $params l]] * 1e6}]
    set geometry [generate_other $model $w $l]
    lassign [dict get $geometry outline] ox1 oy1 ox2 oy2
    set cx [expr {$x + [u 0.2] - $ox1}]
    set cy [expr {$y0 - $oy1}]
    load $::cell
    box values 0 0 0 0
    getcell [dict get $geometry def] child 0 0 parent $cx $cy
    select clear

    lassign [lindex [dict get $geometry ends] 0] ax1 ay1 ax2 ay2
    lassign [lindex [dict get $geometry ends] 1] bx1 by1 bx2 by2
    set low_x [expr {$cx + ($ax1 + $ax2) / 2}]
    set low_y [expr {$cy + ($ay1 + $ay2) / 2}]
    set high_x [expr {$cx + ($bx1 + $bx2) / 2}]
    set high_y [expr {$cy + ($by1 + $by2) / 2}]
    set jog_x [expr {$low_x + [u 0.8]}]
    paint_box m2 $low_x [expr {$low_y - [u 0.1]}] [expr {$jog_x + [u 0.1]}] [expr {$low_y + [u 0.1]}]
    add_stub $band $plus $high_x $high_y
    add_stub $band $minus $jog_x $low_y

    set grow [u 0.18]
    set mark [list [expr {$cx + $ox1 - $grow}] [expr {$cy + $oy1 - $grow}] \
        [expr {$cx + $ox2 + $grow}] [expr {$cy + $oy2 + $grow}]]
    lappend marks [list 111 0 {*}$mark]
    if {$model eq "rhigh"} { lappend marks [list 7 0 {*}$mark] }
    return [list [expr {$jog_x + [u 1.3]}] [expr {$cy + $oy2}]]
}

# MIM capacitors: the bottom plate leaves by a Metal5 tab, the top plate by a
# TopMetal1 tab and TopVia1, and both drop to Metal4 stubs.
proc place_cap {band device x y0} {
    lassign [dict get $device nets] top_plate bottom_plate
    set params [dict get $device params]
    set w [expr {[number [dict get $params w]] * 1e6}]
    set l [expr {[number [dict get $params l]] * 1e6}]
    set geometry [generate_other cap_cmim $w $l]
    lassign [dict get $geometry bottom] px1 py1 px2 py2
    set cx [expr {$x - $px1}]
    set cy [expr {$y0 - $py1}]
    load $::cell
    box values 0 0 0 0
    getcell [dict get $geometry def] child 0 0 parent $cx $cy
    select clear
    set x1 [expr {$cx + $px1}]
    set x2 [expr {$cx + $px2}]
    set y2 [expr {$cy + $py2}]
    lassign [dict get $geometry plate] mx1 my1 mx2 my2
    set plate_top [expr {$cy + $my2}]

    set tab_x [expr {$x1 + [u 0.4]}]
    paint_box m5 [expr {$tab_x - [u 0.2]}] [expr {$y2 - [u 0.1]}] [expr {$tab_x + [u 0.2]}] [expr {$y2 + [u 1.0]}]
    set half [expr {[u 0.2] / 2}]
    box values [expr {$tab_x - $half}] [expr {$y2 + [u 0.8] - $half}] [expr {$tab_x + $half}] [expr {$y2 + [u 0.8] + $half}]
    sg13g2::via4_draw
    add_stub $band $bottom_plate $tab_x [expr {$y2 + [u 0.8]}] m4

    set via_x [expr {$x2 - [u 1.5]}]
    set via_y [expr {$y2 + [u 1.9]}]
    paint_box m6 [expr {$via_x - [u 0.9]}] [expr {$plate_top - [u 1.0]}] [expr {$via_x + [u 0.9]}] [expr {$via_y + [u 0.9]}]
    set half [expr {[u 0.62] / 2}]
    box values [expr {$via_x - $half}] [expr {$via_y - $half}] [expr {$via_x + $half}] [expr {$via_y + $half}]
    sg13g2::via5_draw
    set half [expr {[u 0.2] / 2}]
    box values [expr {$via_x - $half}] [expr {$via_y - $half}] [expr {$via_x + $half}] [expr {$via_y + $half}]
    sg13g2::via4_draw
    add_stub $band $top_plate $via_x $via_y m4
    return [list [expr {$x2 + [u 3.0]}] [expr {$via_y + [u 0.9]}]]
}

# A size change can leave fingers that do not share out evenly. The first
# parts then take one more each, so the row still draws and LVS still merges.
proc part_fingers {name role ng count} {
    global parts_drawn
    if {$ng < $count} { error "$name has $ng fingers, fewer than its $count parts" }
    set share [expr {$ng / $count}]
    if {$role ne "part"} { return [expr {$role eq "whole" ? $ng : $share}] }
    set index [dict incr parts_drawn $name]
    if {$index == 1 && $ng % $count != 0} {
        puts stderr "layout: $name has $ng fingers, shared unevenly over $count parts"
    }
    return [expr {$share + ($index <= $ng % $count ? 1 : 0)}]
}

proc part_count {name} {
    global row_parts
    return [expr {[dict exists $row_parts $name] ? [dict get $row_parts $name] : 1}]
}

# substrate or well ties above a row, one segment per body net
proc draw_ties {band kind segments top} {
    # pSD keeps 0.31 um from a resistor's EXTBlock (EXTB.c)
    set y1 [expr {$top + [u [expr {$kind eq "res" ? 0.8 : 0.4}]]}]
    set y2 [expr {$y1 + [u 0.16]}]
    set diffusion [expr {$kind eq "pmos" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "pmos" ? "nsc" : "psc"}]
    foreach segment $segments {
        lassign $segment body x1 x2
        set x1 [expr {$x1 + [u 0.2]}]
        set x2 [expr {$x2 - [u 0.2]}]
        paint_box $diffusion [expr {$x1 - [u 0.07]}] [expr {$y1 - [u 0.07]}] [expr {$x2 + [u 0.07]}] [expr {$y2 + [u 0.07]}]
        paint_box $contact $x1 $y1 $x2 $y2
        paint_box m1 [expr {$x1 - [u 0.06]}] [expr {$y1 - [u 0.06]}] [expr {$x2 + [u 0.06]}] [expr {$y2 + [u 0.06]}]
        set tie_x [expr {$x1 + [u 0.15]}]
        via_at via1 $tie_x [expr {($y1 + $y2) / 2}]
        add_stub $band $body $tie_x [expr {($y1 + $y2) / 2}]
    }
    return [expr {$y2 + [u 0.07]}]
}

proc draw_wells {segments bottom top} {
    foreach segment $segments {
        lassign $segment body x1 x2
        paint_box nwell [expr {$x1 - [u 0.2]}] [expr {$bottom - [u 0.31]}] [expr {$x2 + [u 0.2]}] [expr {$top + [u 0.3]}]
    }
}

# Metal3 tracks in the channel above each row, one per net
proc draw_channel {band y0} {
    global stubs track_pitch tracks
    # nets with the most stubs take the tracks nearest the row, so that stubs stay short
    set counts {}
    foreach stub [dict get $stubs $band] {
        dict incr counts [lindex $stub 0]
    }
    set ranked [lsort -stride 2 -index 1 -integer -decreasing $counts]
    set steady {}
    foreach {net count} $ranked {
        if {$net in $::steady && $net ni $::quiet_nets} { lappend steady $net }
    }
    # A pair swaps sides from one of its channels to the next, so both halves
    # get the same stub lengths. Channels with a reset clock keep the first
    # order, so the complementary clocks kick both halves alike.
    set clocked 0
    foreach net $::clock_nets {
        if {[dict exists $counts $net]} { set clocked 1 }
    }
    set order {}
    foreach {first second} $::quiet_nets {
        if {![dict exists $counts $first] && ![dict exists $counts $second]} { continue }
        if {!$clocked} { dict incr ::pair_channels $first }
        if {!$clocked && [dict get $::pair_channels $first] % 2 == 0} {
            lappend order $second $first
        } else {
            lappend order $first $second
        }
    }
    set nets {}
    foreach net $order {
        if {![dict exists $counts $net]} { continue }
        lappend nets $net
        if {[llength $steady]} {
            set steady [lassign $steady shield]
            lappend nets $shield
        }
    }
    foreach {net count} $ranked {
        if {$net ni $nets} { lappend nets $net }
    }
    set index 0
    foreach net $nets {
        set ty [expr {$y0 + [u 0.1] + $index * [u $track_pitch]}]
        set xs {}
        foreach stub [dict get $stubs $band] {
            lassign $stub stub_net x y layer
            if {$stub_net ne $net} { continue }
            set half [expr {[u 0.2] / 2}]
            paint_box $layer [expr {$x - $half}] $y [expr {$x + $half}] $ty
            if {$layer eq "m4"} { lappend ::m4_used [list $x $y $ty $net] }
            via_at [expr {$layer eq "m2" ? "via2" : "via3"}] $x $ty
            lappend xs $x
        }
        dict lappend tracks $net [list $band $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        incr index
    }
    return [expr {$y0 + [u 0.1] + max(0, $index - 1) * [u $track_pitch] + [u 0.1]}]
}

# Tracks of one net in several channels meet on a vertical Metal4 spine, placed
# where the tracks need the least extension and clear of other spines and of the
# capacitor stubs.
proc draw_tracks {} {
    global tracks ports m4_used
    set half [expr {[u 0.2] / 2}]
    set reach [expr {[u 0.29] / 2}]

    set wanted {}
    foreach net [dict keys $tracks] {
        set list [dict get $tracks $net]
        if {[llength $list] < 2} { continue }
        set ys {}
        set ends {}
        foreach track $list {
            lassign $track band ty x1 x2
            lappend ys $ty
            lappend ends $x1 $x2
        }
        set best ""
        foreach x $ends {
            set cost 0
            foreach track $list {
                lassign $track band ty x1 x2
                set cost [expr {$cost + max(0, $x1 - $x, $x - $x2)}]
            }
            if {$best eq "" || $cost < $best_cost} {
                set best $x
                set best_cost $cost
            }
        }
        lappend wanted [list $net $best [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set spines {}
    foreach item [lsort -integer -index 1 $wanted] {
        lassign $item net wanted_x y1 y2
        set x $wanted_x
        for {set step 1} {[m4_blocked $net $x $y1 $y2]} {incr step} {
            set x [expr {$wanted_x + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * [u 0.1]}]
        }
        lappend m4_used [list $x $y1 $y2 $net]
        dict set spines $net $x
        foreach track [dict get $tracks $net] {
            via_at via3 $x [lindex $track 1]
        }
        paint_box m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    foreach net [dict keys $tracks] {
        set list [dict get $tracks $net]
        foreach track $list {
            lassign $track band ty x1 x2
            if {[dict exists $spines $net]} {
                set x1 [expr {min($x1, [dict get $spines $net])}]
                set x2 [expr {max($x2, [dict get $spines $net])}]
            }
            set x2 [expr {max($x2 + $reach, $x1 - $reach + [u 1.0])}]
            paint_box m3 [expr {$x1 - $reach}] [expr {$ty - $half}] $x2 [expr {$ty + $half}]
        }
        if {$net in $ports} {
            lassign [lindex $list 0] band ty x1
            box values [expr {$x1 - $reach}] [expr {$ty - $half}] [expr {$x1 - $reach + [u 1.0]}] [expr {$ty + $half}]
            label $net c m3
            port make
        }
    }
}

proc m4_blocked {net x y1 y2} {
    global m4_used spine_pitch quiet_pitch quiet_nets
    set margin [u 0.4]
    foreach used $m4_used {
        lassign $used ux uy1 uy2 other
        set pitch [expr {$net in $quiet_nets || $other in $quiet_nets ? $quiet_pitch : $spine_pitch}]
        if {abs($ux - $x) < [u $pitch] && $y1 < $uy2 + $margin && $y2 > $uy1 - $margin} {
            return 1
        }
    }
    return 0
}

proc draw_cell {cell netlist out} {
    global plans stubs tracks ports row_parts
    lassign [read_netlist $netlist] ports devices
    foreach name [dict keys $devices] {
        set params [dict get $devices $name params]
        set ng [expr {[dict exists $params ng] ? int([number [dict get $params ng]]) : 1}]
        set copies [expr {[dict exists $params m] ? int([number [dict get $params m]]) : 1}]
        set kind [device_kind [dict get $devices $name model]]
        if {$copies != 1 && ($kind eq "res" || $kind eq "cap")} {
            error "$name: m = $copies on a [dict get $devices $name model] is not drawn"
        }
        dict set devices $name ng $ng
        dict set devices $name fingers [expr {$ng * $copies}]
    }

    # rows of the plan, then the devices it leaves out
    set rows [dict get $plans $cell]
    set listed {}
    foreach row $rows {
        foreach entry $row {
            regexp {^(?:dummy:)?([^/]+)} $entry -> name
            lappend listed $name
        }
    }
    set extra {nmos {} pmos {} res {} cap {}}
    foreach name [dict keys $devices] {
        if {$name ni $listed} {
            dict lappend extra [device_kind [dict get $devices $name model]] $name
        }
    }
    foreach kind {nmos pmos res cap} {
        set names [dict get $extra $kind]
        for {set first 0} {$first < [llength $names]} {incr first 6} {
            lappend rows [lrange $names $first [expr {$first + 5}]]
        }
    }

    set row_parts {}
    set ::parts_drawn {}
    foreach row $rows {
        foreach entry $row {
            if {[regexp {^([^:/]+)/} $entry -> name]} { dict incr row_parts $name }
        }
    }

    set ::cell ${cell}_work
    load $::cell
    set ::marks {}
    set ::m4_used {}
    set ::pair_channels {}
    set ::clock_nets [expr {[dict exists $::clocks $cell] ? [dict get $::clocks $cell] : {}}]
    set ::quiet_nets [expr {[dict exists $::quiet $cell] ? [dict get $::quiet $cell] : {}}]
    set stubs {}
    set tracks {}
    set y [u 0.6]
    set band 0
    foreach row $rows {
        if {![row_has_devices $row $devices]} {
            puts stderr "layout: no device of row {$row} is in the netlist"
            continue
        }
        incr band
        lassign [draw_row $band $row $devices $y] kind segments top x
        set tie_top [draw_ties $band $kind $segments $top]
        if {$kind eq "pmos"} { draw_wells $segments $y $tie_top }
        set channel_top [draw_channel $band [expr {$tie_top + [u 0.6]}]]
        set y [expr {$channel_top + [u 1.4]}]
    }
    draw_tracks

    # a port that reaches no device still gets its labelled pad
    foreach port $ports {
        if {[dict exists $tracks $port]} { continue }
        puts stderr "layout: port $port of $cell reaches no device"
        paint_box m3 [u 0.3] $y [u 1.3] [expr {$y + [u 0.2]}]
        label $port c m3
        port make
        set y [expr {$y + [u 0.5]}]
    }

    select top cell
    flatten $cell
    load $cell
    gds write $out
    set file [open [file rootname $out].marks w]
    foreach mark $::marks {
        lassign $mark layer datatype x1 y1 x2 y2
        puts $file [format "%d %d %.3f %.3f %.3f %.3f" $layer $datatype [um $x1] [um $y1] [um $x2] [um $y2]]
    }
    close $file
    puts "layout: wrote $out"
}

set scratch_dir [file normalize [expr {[info exists env(SCRATCH_DIR)] ? $env(SCRATCH_DIR) : "build/layout/scratch"}]]
set netlist_dir [expr {[info exists env(NETLIST_DIR)] ? $env(NETLIST_DIR) : "build/netlist"}]
set layout_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "colmux sa_latch trim_dac cdu"}]
file mkdir $scratch_dir $layout_dir
addpath $scratch_dir
units internal
snap internal
set status 0
foreach cell $cells {
    if {[catch {draw_cell $cell [file join $netlist_dir $cell.spice] [file join $layout_dir $cell.gds]} message]} {
        puts stderr "layout: $cell failed: $message"
        set status 1
    }
}
exit $status
