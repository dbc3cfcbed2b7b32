# cdu device table: name kind {D G S B | P M} params reason
set ports {
    {io P} {io N} {io Z} {io ZB} {io VPRE} {io VZREF} {in IBIAS} {in ZRST} {out VBN} {out VBP} {io VDD} {io VSS}
    {out BOP} {in FGP} {out BON} {in FGN} {out AP} {in SGP} {out AN} {in SGN}
    {out BOR} {in FGR} {out AR} {in SGR} {out BOZ} {in SGZ}
}
source [file join [file dirname [info script]] cdu_sizes.tcl]

# MOSFETs without ng get fingers of about 4 um
set finger_width 4

set devices {}
proc dev {name kind pins params reason} {
    global devices
    lappend devices [list $name $kind $pins [uplevel 1 [list subst $params]] $reason]
}

# bias
dev MB0 n {IBIAS IBIAS VSS VSS} {w=$wb l=$lb} "W $wb L $lb: IBIAS diode, 10 uA"
dev MB1 n {VBP IBIAS VSS VSS} {w=$wbh l=$lb} "half of MB0, 5 uA into VBP"
dev MB2 p {VBP VBP VDD VDD} {w=$wpb l=$lpb ng=5} "W $wpb in 1u fingers like the DAC units, 5 uA"
dev MB3 p {VBN VBP VDD VDD} {w=$wpb l=$lpb ng=5} "5 uA into VBN"
dev MB4 n {VBN VBN VSS VSS} {w=$wbh l=$lb} "VBN diode at 5 uA for the DAC"
dev RCL r {VDD VCLR} {w=$wrcl l=$lrcl} "L $lrcl: 50 kohm, VCL = VDD - 0.25 V at 5 uA"
dev CCL c {VDD VCLR} {w=$wccl l=$wccl} "0.5 pF: holds VCL against the pair kick when the columns recharge"
dev MB7 p {VCP VCP VCLR VDD} {w=$wcp l=$lcp} "W $wcp: cascode gate, sources sit at VCL"
dev MB8 n {VCP IBIAS VSS VSS} {w=$wbh l=$lb} "half of IBIAS through RCL"
dev MB9 p {VNC VBP VDD VDD} {w=$wpb l=$lpb ng=5} "5 uA into the cascode bias"
dev MB10 n {VNC VNC VX VSS} {w=$wbnc l=$lnc} "W $wbnc: output cascode replica at a quarter of its current density"
dev MB11 n {VX VNC VSS VSS} {w=0.5u l=$lbnx} "L $lbnx: in triode, VX above the mirror Vdsat at the largest cell current"

# input cells and VPRE replica
foreach {s x} {P P N N R VPRE} {
    dev MT$s n "TAIL$s IBIAS VSS VSS" {w=$wtail l=$lb} "booster tail, 4 uA"
    dev MX$s n "FO$s $x TAIL$s VSS" {w=$wpair l=$lpair} "W $wpair L $lpair: sigma dVCL under 3 mV"
    dev MR$s n "FD$s VCLR TAIL$s VSS" {w=$wpair l=$lpair} "reference side of the pair"
    dev MSO$s p "FO$s VBP VDD VDD" {w=$wsrcb l=$lsrcb ng=7} "W $wsrcb L $lsrcb: 3.5 uA, large for offset"
    dev MSD$s p "FD$s VBP VDD VDD" {w=$wsrcb l=$lsrcb ng=7} "fold source, 3.5 uA"
    dev MCO$s p "BO$s VCP FO$s VDD" {w=$wfc l=$lfc} "folding cascode"
    dev MCD$s p "BD$s VCP FD$s VDD" {w=$wfc l=$lfc} "folding cascode"
    dev MLD$s n "BD$s BD$s VSS VSS" {w=$wld l=$lld} "W $wld L $lld: booster output reaches 0.2 V"
    dev MLO$s n "BO$s BD$s VSS VSS" {w=$wld l=$lld} "booster output sink"
    if {$s eq "R"} {
        dev CB$s c "BO$s VSS" {w=$wcbr l=$wcbr} "1 pF: slow booster inside the VPRE shunt loop"
    } else {
        dev CB$s c "BO$s VSS" {w=$wcb l=$wcb} "booster dominant pole, 0.7 pF"
    }
    if {$s eq "R"} {
        dev MF$s p "A$s FG$s $x $x" {w=$wfr l=$lf} "W $wfr: follower, X pole above crossover"
    } else {
        dev MF$s p "A$s FG$s $x $x" {w=$wf l=$lf} "W $wf L $lf: follower, gm for Rin"
    }
    if {$s eq "R"} {
        dev MI$s n "A$s IBIAS VSS VSS" {w=$wibr l=$lb ng=3} "IB 45 uA: VPRE settles within 3 mV at ss_cold"
    } else {
        dev MI$s n "A$s IBIAS VSS VSS" {w=$wib l=$lb} "IB 35 uA, long for offset"
    }
    if {$s eq "R"} {
        dev MD$s p "A$s A$s VDD VDD" {w=$wdr l=$lsr} "W $wdr: clamps AR, low AR resistance keeps the VPRE shunt loop at 50 degrees with the drawn wiring"
        dev MS$s p "$x SG$s VDD VDD" {w=$wsr l=$lsr ng=6} "W $wsr: 24x MDR, about 1 mA to recharge the columns"
        dev CX$s c "$x VSS" {w=$wcx l=$wcx} "1 pF VPRE hold capacitor"
    } else {
        dev MS$s p "$x SG$s VDD VDD" {w=$ws l=$ls} "W $ws L $ls: IB plus up to 80 uA of cell current"
        dev CA$s c "VDD SG$s" {w=$wca l=$wca} "80 fF: shunt loop PM with cell current, fast enough for the strobe"
    }
}

# current copies
dev MCP1 p {CP1 SGP VDD VDD} {w=$wcopy l=$ls} "W $wcopy: half of MSP, halves the copy current"
dev MKP1 p {DAP VCP CP1 VDD} {w=$wk l=$lk} "W $wk: holds the copy drain near VCL"
dev MCP2 p {CP2 SGP VDD VDD} {w=$wcopy l=$ls} "W $wcopy: half of MSP, halves the copy current"
dev MKP2 p {ZB VCP CP2 VDD} {w=$wk l=$lk} "sources IB + Ip into ZB"
dev MCN1 p {CN1 SGN VDD VDD} {w=$wcopy l=$ls} "W $wcopy: half of MSN, halves the copy current"
dev MKN1 p {Z VCP CN1 VDD} {w=$wk l=$lk} "sources IB + In into Z"
dev MCN2 p {CN2 SGN VDD VDD} {w=$wcopy l=$ls} "W $wcopy: half of MSN, halves the copy current"
dev MKN2 p {DAN VCP CN2 VDD} {w=$wk l=$lk} "cascode"
dev MDP n {DAP DAP VSS VSS} {w=$wnm l=$lnm} "W $wnm L $lnm: mirror diode, no resistor in the path"
dev MOPC n {Z VNC OP1 VSS} {w=$wnc l=$lnc} "output cascode, sinks IB + Ip from Z"
dev MOP n {OP1 DAP VSS VSS} {w=$wnm l=$lnm} "NMOS mirror output"
dev MDN n {DAN DAN VSS VSS} {w=$wnm l=$lnm} "mirror diode"
dev MONC n {ZB VNC ON1 VSS} {w=$wnc l=$lnc} "output cascode, sinks IB + In from ZB"
dev MON n {ON1 DAN VSS VSS} {w=$wnm l=$lnm} "NMOS mirror output"

# Z reset
dev MZI1 p {ZRSTB ZRST VDD VDD} {w=1u l=0.13u} "ZRST inverter"
dev MZI2 n {ZRSTB ZRST VSS VSS} {w=0.5u l=0.13u} "ZRST inverter"
dev MRZN n {Z ZRST VZREF VSS} {w=$wsw l=0.13u} "W $wsw: resets Z in 0.2 ns"
dev MRZP p {Z ZRSTB VZREF VDD} {w=$wsw l=0.13u} "transmission gate"
dev MRBN n {ZB ZRST VZREF VSS} {w=$wsw l=0.13u} "resets ZB"
dev MRBP p {ZB ZRSTB VZREF VDD} {w=$wsw l=0.13u} "transmission gate"
dev MEQ n {Z ZRST ZB VSS} {w=$weq l=0.13u} "W $weq: Z - ZB under 1 mV before release"
dev MEQP p {Z ZRSTB ZB VDD} {w=$weq l=0.13u} "PMOS half of the equaliser"

# VZREF buffer
dev RZT rh {VDD VZT} {w=$wrz l=$lrzt} "VZREF divider, 0.55 VDD"
dev RZB rh {VZT VSS} {w=$wrz l=$lrzb} "VZREF divider bottom"
dev MTZ n {TAILZ IBIAS VSS VSS} {w=$wtail l=$lb} "amplifier tail, 4 uA"
dev MXZ n {FOZ VZT TAILZ VSS} {w=$wpz l=$lpz} "W $wpz L $lpz: input common mode 0.59 V at 1.08 V"
dev MRZ n {FDZ VZREF TAILZ VSS} {w=$wpz l=$lpz} "feedback side of the pair"
dev MSOZ p {FOZ VBP VDD VDD} {w=$wsrc l=$lpb ng=5} "fold source, 3.5 uA"
dev MSDZ p {FDZ VBP VDD VDD} {w=$wsrc l=$lpb ng=5} "fold source, 3.5 uA"
dev MCOZ p {BOZ VCP FOZ VDD} {w=$wfc l=$lfc} "folding cascode"
dev MCDZ p {BDZ VCP FDZ VDD} {w=$wfc l=$lfc} "folding cascode"
dev MLDZ n {BDZ BDZ VSS VSS} {w=$wld l=$lld} "mirror load"
dev MLOZ n {BOZ BDZ VSS VSS} {w=$wld l=$lld} "mirror load output"
dev MZB p {VZREF VBP VDD VDD} {w=$wzb l=$lpb ng=4} "W $wzb: output pull-up, 12 uA, so the output pole stays above the Miller crossover at ff_hot with the drawn wiring"
dev MZS n {VZREF SGZ VSS VSS} {w=$wzs l=$lzs} "W $wzs: sinks pull-up and DAC dump"
dev CCZ c {VZREF SGZ} {w=$wccz l=$wccz} "0.86 pF Miller compensation: 50 degrees with the drawn wiring"
dev CLZ c {VZREF VSS} {w=$wclz l=$wclz} "VZREF decoupling, kept small for start-up"
