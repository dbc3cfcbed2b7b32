set ports {
    {io Z} {io ZB} {in TRIM0} {in TRIM1} {in TRIM2} {in TRIM3} {in HALF} {in VBN} {in VBP} {io VDD} {io VSS}
}
set devices {}
proc dev {name kind pins params reason} {
    global devices
    lappend devices [list $name $kind $pins $params $reason]
}

# Binary-weighted units, one set whose drains stay on Z and one on ZB. Each
# unit's source is driven by an inverter from VDD: high turns the unit on, low
# turns it off at once, since a floating source would keep feeding its side
# for several ns after a code change. A bit turns on its Z copy when set and
# its ZB copy otherwise, and the two copies' channel charges cancel on VBP.
# A switch between a unit and Z would carry the unit's drain wiring from ZB to
# Z with the code, and Z and ZB rise together between reset and strobe
# (doc/failures/trim_dac_drawn_steps.rst).
foreach i {0 1 2 3} w {0.4u 0.8u 1.6u 3.2u} ws {0.3u 0.6u 1.2u 2.4u} ng {1 2 4 8} {
    set units [expr {1 << $i}]
    dev MUZ$i p "Z VBP SZ$i VDD" "w=$w l=6u ng=$ng" "$units units of 0.4u by 6u into Z, 0.15 uA each at the density of the VBP diode, strong inversion"
    dev MUB$i p "ZB VBP SB$i VDD" "w=$w l=6u ng=$ng" "matches MUZ$i, into ZB"
    dev MSZ$i p "SZ$i TRIMB$i VDD VDD" "w=$ws l=0.13u" "W $ws: scaled with the bit, the same 1 mV drop per unit; on while TRIM$i is high"
    dev MNZ$i n "SZ$i TRIMB$i VSS VSS" "w=0.3u l=0.13u" "pulls the source of MUZ$i low while TRIM$i is low"
    dev MSB$i p "SB$i TRIM$i VDD VDD" "w=$ws l=0.13u" "as MSZ$i, on while TRIM$i is low"
    dev MNB$i n "SB$i TRIM$i VSS VSS" "w=0.3u l=0.13u" "pulls the source of MUB$i low while TRIM$i is high"
    dev MIP$i p "TRIMB$i TRIM$i VDD VDD" "w=0.5u l=0.13u" "TRIM$i inverter"
    dev MIN$i n "TRIMB$i TRIM$i VSS VSS" "w=0.3u l=0.13u" "TRIM$i inverter"
}

# Four half units, each source driven like a bit's. HZ goes to Z while HALF is
# low, HB to ZB while it is high, HC always to ZB, and HD, always off, gives Z
# the drain of HC. HALF thus moves half a step toward ZB, and the total into Z
# and ZB never changes.
dev MHZ p "Z VBP SHZ VDD" "w=0.4u l=12u" "L 12u: half a unit, into Z"
dev MHZS p "SHZ HALF VDD VDD" "w=0.3u l=0.13u" "on while HALF is low"
dev MHZN n "SHZ HALF VSS VSS" "w=0.3u l=0.13u" "off while HALF is low"
dev MHB p "ZB VBP SHB VDD" "w=0.4u l=12u" "matches MHZ, into ZB"
dev MHBS p "SHB HALFB VDD VDD" "w=0.3u l=0.13u" "on while HALF is high, during the search"
dev MHBN n "SHB HALFB VSS VSS" "w=0.3u l=0.13u" "off while HALF is high"
dev MHC p "ZB VBP SHC VDD" "w=0.4u l=12u" "matches MHZ, into ZB"
dev MHCS p "SHC VSS VDD VDD" "w=0.3u l=0.13u" "always on, matches MHZS"
dev MHCN n "SHC VSS VSS VSS" "w=0.3u l=0.13u" "always off, matches MHZN"
dev MHD p "Z VBP SHD VDD" "w=0.4u l=12u" "matches MHC on the Z side, always off"
dev MHDS p "SHD VDD VDD VDD" "w=0.3u l=0.13u" "always off"
dev MHDN n "SHD VDD VSS VSS" "w=0.3u l=0.13u" "holds the source of MHD low"
dev MHIP p "HALFB HALF VDD VDD" "w=0.5u l=0.13u" "HALF inverter"
dev MHIN n "HALFB HALF VSS VSS" "w=0.3u l=0.13u" "HALF inverter"

# equal sinks of eight units on Z and ZB
dev MKZ n "Z VBN VSS VSS" "w=0.82u l=4u" "W 0.82u: eight units, 1.2 uA, so the sum into Z and ZB is nil; long for matching"
dev MKB n "ZB VBN VSS VSS" "w=0.82u l=4u" "matches MKZ"
