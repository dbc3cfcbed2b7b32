set ports {
    {io Z} {io ZB} {in TRIM0} {in TRIM1} {in TRIM2} {in TRIM3} {in HALF} {in VBN} {in VBP} {io VDD} {io VSS}
}
set devices {}
proc dev {name kind pins params reason} {
    global devices
    lappend devices [list $name $kind $pins $params $reason]
}

# binary-weighted units, each bit steered to Z when set and to ZB otherwise
foreach i {0 1 2 3} w {0.4u 0.8u 1.6u 3.2u} ws {0.3u 0.6u 1.2u 2.4u} ng {1 2 4 8} {
    dev MU$i p "S$i VBP VDD VDD" "w=$w l=6u ng=$ng" "[expr {1 << $i}] units of 0.4u by 6u, 0.15 uA each at the density of the VBP diode, strong inversion"
    dev MZ$i p "Z TRIMB$i S$i VDD" "w=$ws l=0.13u" "W $ws: scaled with the bit, keeps MU$i saturated"
    dev MB$i p "ZB TRIM$i S$i VDD" "w=$ws l=0.13u" "as MZ$i, on while TRIM$i is low"
    dev MIP$i p "TRIMB$i TRIM$i VDD VDD" "w=0.5u l=0.13u" "TRIM$i inverter"
    dev MIN$i n "TRIMB$i TRIM$i VSS VSS" "w=0.3u l=0.13u" "TRIM$i inverter"
}

# Two half units. HA goes to Z while HALF is low and to ZB while it is high;
# HB always goes to ZB. HALF thus moves half a step toward ZB, and the total
# into Z and ZB never changes.
dev MHA p "SHA VBP VDD VDD" "w=0.4u l=12u" "L 12u: half a unit"
dev MHAZ p "Z HALF SHA VDD" "w=0.3u l=0.13u" "HA into Z while HALF is low"
dev MHAB p "ZB HALFB SHA VDD" "w=0.3u l=0.13u" "HA into ZB during the search"
dev MHB p "SHB VBP VDD VDD" "w=0.4u l=12u" "matches MHA"
dev MHBB p "ZB VSS SHB VDD" "w=0.3u l=0.13u" "always on, matches MHAB"
dev MHBZ p "Z VDD SHB VDD" "w=0.3u l=0.13u" "always off, gives Z the junction of MHBB"
dev MHIP p "HALFB HALF VDD VDD" "w=0.5u l=0.13u" "HALF inverter"
dev MHIN n "HALFB HALF VSS VSS" "w=0.3u l=0.13u" "HALF inverter"

# equal sinks of eight units on Z and ZB
dev MKZ n "Z VBN VSS VSS" "w=0.82u l=4u" "W 0.82u: eight units, 1.2 uA, so the sum into Z and ZB is nil; long for matching"
dev MKB n "ZB VBN VSS VSS" "w=0.82u l=4u" "matches MKZ"
