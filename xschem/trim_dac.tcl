set ports {
    {io Z} {io ZB} {io VZREF} {in TRIM0} {in TRIM1} {in TRIM2} {in TRIM3} {in HALF} {in VBN} {in VBP} {io VDD} {io VSS}
}
set devices {}
proc dev {name kind pins params reason} {
    global devices
    lappend devices [list $name $kind $pins $params $reason]
}

# binary-weighted sources, 0.7 uA per unit from the 5 uA VBP diode
foreach i {0 1 2 3} w {1u 2u 4u 8u} ws {0.5u 1u 2u 4u} ng {1 2 4 8} {
    dev MU$i p "S$i VBP VDD VDD" "w=$w l=2.9u ng=$ng" "W $w in 1u fingers, L 2.9u: [expr {1 << $i}] x 0.7 uA"
    dev MZ$i p "Z TRIMB$i S$i VDD" "w=$ws l=0.13u" "W $ws: scaled with the bit, keeps MU$i saturated"
    dev MD$i p "VZREF TRIM$i S$i VDD" "w=$ws l=0.13u" "steers bit $i into the dump"
    dev MIP$i p "TRIMB$i TRIM$i VDD VDD" "w=0.5u l=0.13u" "TRIM$i inverter"
    dev MIN$i n "TRIMB$i TRIM$i VSS VSS" "w=0.3u l=0.13u" "TRIM$i inverter"
}

# fixed sink of 8 LSB and the half-LSB cell, which feeds Z unless HALF is high
dev MK n "Z VBN VSS VSS" "w=2.04u l=2u" "W 2.04u: 8 LSB at Z, VDS above the VBN diode"
dev MUH p "SH VBP VDD VDD" "w=1u l=5.8u" "L 5.8u: half of the unit"
dev MZH p "Z HALF SH VDD" "w=0.5u l=0.13u" "half LSB into Z while HALF is low"
dev MDH p "VZREF HALFB SH VDD" "w=0.5u l=0.13u" "otherwise into the dump"
dev MHIP p "HALFB HALF VDD VDD" "w=0.5u l=0.13u" "HALF inverter"
dev MHIN n "HALFB HALF VSS VSS" "w=0.3u l=0.13u" "HALF inverter"

# off copies of the Z devices, so ZB has the same capacitance and the latch
# kickback and ZRST charge injection stay symmetric
dev MYZ p "ZB VDD VDD VDD" "w=8u l=0.13u ng=8" "W 8u: the four Z switches and MZH, off"
dev MYK n "ZB VSS VSS VSS" "w=2.04u l=2u" "matches MK, off"
