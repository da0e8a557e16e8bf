# int1core, the drawn core of the first integrator

set outdir build/layout
file mkdir $outdir
units microns
snap internal
drc off

# transistor sizes: total width, length, fingers
set size(tg_n)     {4 0.4 2}
set size(tg_p)     {6.5 0.2 2}
set size(inv_p)    {1 0.13 1}
set size(inv_n)    {0.5 0.13 1}
set size(nand_p)   {2 0.13 1}
set size(nand_n)   {2 0.13 1}
set size(drive_p)  {8 0.13 2}
set size(drive_n)  {4 0.13 2}
set size(buffer_p) {4 0.13 1}
set size(buffer_n) {2 0.13 1}
set size(unit_n)   {1 0.13 1}

set size(ota_mpb)  {16 1 4}
set size(ota_mpbc) {16 1 4}
set size(ota_mnbc) {16 8 4}
set size(ota_mpbp) {8 0.5 2}
set size(ota_mnbp) {16 8 4}
set size(ota_mpt)  {160 1 40}
set size(ota_in)   {192 1 32}
set size(ota_mp56) {128 4 32}
set size(ota_mp78) {32 0.5 8}
set size(ota_mn34) {16 1 4}
set size(ota_mn1a) {112 8 28}
set size(ota_mn1b) {48 8 12}
set size(ota_mpg)  {32 4 8}
set size(ota_mpbt) {32 4 8}
set size(ota_mnbt) {16 8 4}
set size(ota_mng)  {8 2 2}
# input pair units, interleaved ABBA
set ota_in_units 8

# trim DAC: unit current source, switches of bits 0 to 5 and the half step
set size(trim_unit)    {2 16 1}
set size(trim_switch0) {0.5 0.5 1}
set size(trim_switch1) {1 0.5 1}
set size(trim_switch2) {2 0.5 1}
set size(trim_switch3) {4 0.5 1}
set size(trim_switch4) {8 0.5 2}
set size(trim_switch5) {16 0.5 4}
set size(trim_switch)  {0.5 0.5 1}
# the loop that takes a falling share of the reference current
set size(trim_nca) {4 4 1}
set size(trim_nco) {8 4 2}
set size(trim_pc)  {4 4 1}
set size(trim_ncf) {4 1 1}
set trim_reference_units 28
set trim_rc {0.5 220}

# OTA1 bias resistor, rppd
set ota_rbp {0.5 87.6}

# MIM units: side in um
set cap_unit 21.03
set cap_cmfb_c 11.3
set cap_cmfb_r 5.6
set cap_g 2.02

# virtual grounds, top plates, Cg and the OTA outputs and folding nodes,
# kept apart from other wires
set quiet_nets {VGN VGP TP TN GTP GTN GBP GBN OUTP OUTN FP FN CMC}
set quiet_space 2
set cg_nets {GTP GTN GBP GBN}

# placement and wiring grid
set row_width 260
set device_gap 1.2
set track_pitch 0.6
set track_width 0.3
set spine_pitch 0.6
set channel_margin 0.6

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# square contact centred on a point
proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

cellname create int1core
load int1core

# Device cells

# Generated cells are cached by their parameters, and their pin positions
# are read back from the port labels that the generator puts on them.
proc device_cell {kind w l ng} {
    global cells
    set key "$kind $w $l $ng"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set finger [expr {double($w) / $ng}]
    # The ring moves 0.15 um further out than the generator puts it: with
    # no gate contact below, its implant came within 0.3 um of the gate.
    set name [magic::gencell_makecell sg13g2::sg13_lv_$kind \
        w $finger l $l nf $ng guard 1 topc 1 botc 0 conn_gates 1 viagl 100 \
        viasrc 0 viadrn 0 set_y_to_guard 0.37]
    load $name
    select top cell
    set bbox [box values]
    select clear
    # labels anywhere in the cell, since long-channel arrays pass 200 um
    lassign $bbox x1 y1 x2 y2
    box values [expr {$x1 - 1}]um [expr {$y1 - 1}]um [expr {$x2 + 1}]um [expr {$y2 + 1}]um
    select area label
    set texts [setlabel text]
    set places [setlabel box]
    select clear
    load int1core

    set columns {}
    set gates {}
    foreach text $texts place $places {
        set x [lindex $place 0]
        set y [lindex $place 1]
        switch -regexp -- $text {
            {^[DS]} {lappend columns $x; set column_y $y}
            {^G} {lappend gates $x; set gate_y $y}
            {^B} {set bulk_y $y}
        }
    }
    set columns [lsort -real -unique $columns]
    if {[llength $columns] < $ng + 1} {
        set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
        lappend columns [expr {[lindex $columns end] + $pitch}]
    }
    set gates [lsort -real -unique $gates]
    set gate_x [lindex $gates [expr {[llength $gates] / 2}]]
    # the guard ring's left side, where the generator puts Metal2
    set bulk_x [expr {[lindex $columns 0] - 0.51}]
    set cells($key) [list $name $bbox $columns $column_y $gate_x $gate_y $bulk_x $bulk_y]
    return $cells($key)
}

# Rows

set rows {}
set row {}
set row_used 0

proc new_row {} {
    global rows row row_used
    if {[llength $row] > 0} {
        lappend rows $row
    }
    set row {}
    set row_used 0
}

proc place {name orient bbox down up} {
    global row row_used row_width device_gap
    lassign $bbox x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    if {$row_used > 0 && $row_used + $width > $row_width} {
        new_row
    }
    lappend row [list $name $orient $bbox $row_used $down $up]
    set row_used [expr {$row_used + $width + $device_gap}]
}

# One transistor: d g s b as in the schematic, size from the table above.
# Source and drain columns alternate, starting with the drain.
proc mos {kind sizekey d g s b} {
    global size
    lassign $size($sizekey) w l ng
    lassign [device_cell $kind $w $l $ng] name bbox columns column_y gate_x gate_y bulk_x
    set down {}
    set index 0
    foreach column $columns {
        lappend down [list [expr {$index % 2 == 0 ? $d : $s}] $column $column_y via1]
        incr index
    }
    lappend down [list $b $bulk_x $column_y]
    place $name 0 $bbox $down [list [list $g $gate_x $gate_y]]
}

# rppd turned on its side, ends down and its guard ring up
proc resistor {w l a b bulk} {
    set name [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 viagl 100]
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    box values -300um -300um 300um 300um
    select area label
    foreach text [setlabel text] place [setlabel box] {
        set end($text) [lindex $place 1]
    }
    select clear
    load int1core
    set ring_y [expr {-$x1 - 0.46}]
    place $name 90 [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] \
        [list [list $a $end(R1) 0] [list $b $end(R2) 0]] [list [list $bulk 0 $ring_y]]
}

# Places one MIM unit centred at x y. Its bottom plate leaves through a
# Metal5 tab and its top plate through a TopMetal1 tab, both on the right,
# because Via4 must keep 0.81 um from the MIM. Returns the two Via4 points.
proc mim {side x y {dummy 0}} {
    global cells
    if {![info exists cells(mim$side)]} {
        set cells(mim$side) [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    }
    set cell $cells(mim$side)
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
    set half [expr {$side / 2.0}]
    set edge [expr {$x + $half}]
    set low [expr {$y - $half + 1.5}]
    set high [expr {$y + $half - 1.5}]
    if {$dummy} {
        # a dummy's plates are tied together
        rect metal6 [expr {$edge - 0.6}] [expr {$high - 0.82}] [expr {$edge + 3.23}] [expr {$high + 0.82}]
        rect metal5 [expr {$edge + 0.2}] [expr {$high - 0.5}] [expr {$edge + 3.1}] [expr {$high + 0.5}]
        cut via5 [expr {$edge + 2.6}] $high 0.62
        return {}
    }
    set bottom_x [expr {$edge + 1.2}]
    if {$side < 4} {
        # A small unit has its bottom tap on the far side, because the wires
        # of its two taps couple as much as a sixth of its capacitance.
        set bottom_x [expr {$x - $half - 1.2}]
        set low $y
        set high $y
    }
    rect metal5 [expr {$bottom_x - 1.0}] [expr {$low - 0.5}] [expr {$bottom_x + 1.0}] [expr {$low + 0.5}]
    cut via4 $bottom_x $low 0.3
    rect metal6 [expr {$edge - 0.6}] [expr {$high - 0.82}] [expr {$edge + 3.23}] [expr {$high + 0.82}]
    rect metal5 [expr {$edge + 2.1}] [expr {$high - 0.5}] [expr {$edge + 3.1}] [expr {$high + 0.5}]
    cut via5 [expr {$edge + 2.6}] $high 0.62
    cut via4 [expr {$edge + 2.6}] $high 0.3
    return [list [list $bottom_x $low] [list [expr {$edge + 2.6}] $high]]
}

# Cg as a device in a row, with its two taps brought down to Metal2
proc mim_device {side top bottom {flip 0}} {
    global cells
    if {![info exists cells(device$side)]} {
        set name mim_device_[string map {. _} $side]
        cellname create $name
        load $name
        set points [mim $side 0 0]
        foreach point $points {
            lassign $point x y
            rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            cut via3 $x $y 0.2
            rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            cut via2 $x $y 0.2
            rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        load int1core
        set half [expr {$side / 2.0}]
        set bbox [list [expr {-$half - 2.3}] [expr {-$half - 0.6}] [expr {$half + 3.3}] [expr {$half + 0.6}]]
        set cells(device$side) [list $name $bbox $points]
    }
    lassign $cells(device$side) name bbox points
    lassign $points bottom_point top_point
    set orient 0
    if {$flip} {
        # mirrored, top tap on the left
        set orient h
        lassign $bbox x1 y1 x2 y2
        set bbox [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
        lset bottom_point 0 [expr {-[lindex $bottom_point 0]}]
        lset top_point 0 [expr {-[lindex $top_point 0]}]
    }
    place $name $orient $bbox [list [concat $bottom $bottom_point stack] [concat $top $top_point stack]] {}
}

# Blocks, in the order of the schematic

proc tgate {a b en enb} {
    mos nmos tg_n $a $en $b VSS
    mos pmos tg_p $b $enb $a VDD
}

proc inverter {out in} {
    mos pmos inv_p $out $in VDD VDD
    mos nmos inv_n $out $in VSS VSS
}

proc ota1 {x inp inn outp outn cmc ib fp fn vbc} {
    global ota_in_units size ota_rbp
    mos pmos ota_mpb $ib $ib VDD VDD
    mos pmos ota_mpbc $vbc $ib VDD VDD
    mos nmos ota_mnbc $vbc $vbc VSS VSS
    lassign $ota_rbp w l
    resistor $w $l VDD $x/RP VSS
    mos pmos ota_mpbp $x/VCP $x/VCP $x/RP VDD
    mos nmos ota_mnbp $x/VCP $vbc VSS VSS
    mos pmos ota_mpt $x/TAIL $ib VDD VDD
    mos pmos ota_mpbt $x/PT $x/PT VDD VDD
    mos nmos ota_mnbt $x/PT $vbc VSS VSS
    new_row

    # input pair, units interleaved
    lassign $size(ota_in) w l ng
    set unit [list [expr {$w / $ota_in_units}] $l [expr {$ng / $ota_in_units}]]
    set size(ota_in_unit) $unit
    for {set i 0} {$i < $ota_in_units} {incr i} {
        if {$i % 2 == 0} {
            mos pmos ota_in_unit $fp $inp $x/TAIL $x/TAIL
            mos pmos ota_in_unit $fn $inn $x/TAIL $x/TAIL
        } else {
            mos pmos ota_in_unit $fn $inn $x/TAIL $x/TAIL
            mos pmos ota_in_unit $fp $inp $x/TAIL $x/TAIL
        }
    }
    new_row

    mos pmos ota_mp56 $x/TOPN $x/PT VDD VDD
    mos pmos ota_mp56 $x/TOPP $x/PT VDD VDD
    mos pmos ota_mp78 $outn $x/VCP $x/TOPN VDD
    mos pmos ota_mp78 $outp $x/VCP $x/TOPP VDD
    mos nmos ota_mn34 $outn $x/BG3 $fp VSS
    mos nmos ota_mn34 $outp $x/BG4 $fn VSS
    mos nmos ota_mn1a $fp $vbc VSS VSS
    mos nmos ota_mn1a $fn $vbc VSS VSS
    mos nmos ota_mn1b $fp $cmc VSS VSS
    mos nmos ota_mn1b $fn $cmc VSS VSS
    mos pmos ota_mpg $x/BG3 $x/PT VDD VDD
    mos nmos ota_mng $x/BG3 $fp VSS VSS
    mos pmos ota_mpg $x/BG4 $x/PT VDD VDD
    mos nmos ota_mng $x/BG4 $fn VSS VSS
}

proc cmfb {x outp outn cmc vcmo vbc p1 p1b p2 p2b} {
    tgate $outp $x/AP $p1 $p1b
    tgate $cmc $x/BP $p1 $p1b
    tgate $outn $x/AN $p1 $p1b
    tgate $cmc $x/BN $p1 $p1b
    tgate $vcmo $x/AP $p2 $p2b
    tgate $vbc $x/BP $p2 $p2b
    tgate $vcmo $x/AN $p2 $p2b
    tgate $vbc $x/BN $p2 $p2b
}

proc trimdac {x fp fn t calm ib} {
    global trim_reference_units trim_rc
    # unit array: each group spread evenly over the array
    set groups [list [list $ib $ib VDD $trim_reference_units] [list $x/cfb $ib VDD 1]]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend groups [list $x/cell$bit $ib VDD [expr {1 << $bit}]]
    }
    lappend groups [list $x/halfa_mid $ib VDD 1] [list $x/halfa $ib $x/halfa_mid 1]
    lappend groups [list $x/halfb_mid $ib VDD 1] [list $x/halfb $ib $x/halfb_mid 1]
    set units {}
    set index 0
    foreach group $groups {
        lassign $group d g s count
        for {set i 0} {$i < $count} {incr i} {
            lappend units [list [expr {($i + 0.5) / $count}] $index $d $g $s]
        }
        incr index
    }
    foreach unit [lsort -real -index 0 [lsort -integer -index 1 $units]] {
        lassign $unit key index d g s
        mos pmos trim_unit $d $g $s VDD
    }
    new_row

    for {set bit 0} {$bit < 6} {incr bit} {
        mos pmos trim_switch$bit $fp $x/t${bit}_low $x/cell$bit $x/cell$bit
        mos pmos trim_switch$bit $fn $x/t${bit}_high $x/cell$bit $x/cell$bit
    }
    mos pmos trim_switch $fn VSS $x/halfa $x/halfa
    mos pmos trim_switch $fn $x/calm_low $x/halfb $x/halfb
    mos pmos trim_switch $fp $x/calm_high $x/halfb $x/halfb
    new_row
    for {set bit 0} {$bit < 6} {incr bit} {
        inverter $x/t${bit}_low [lindex $t $bit]
        inverter $x/t${bit}_high $x/t${bit}_low
    }
    inverter $x/calm_low $calm
    inverter $x/calm_high $x/calm_low
    new_row
    # loop of the falling share: MNCA's Vgs across the rppd string
    mos nmos trim_nca $x/cfb $x/cs VSS VSS
    mos nmos trim_nco $ib $x/cs VSS VSS
    mos pmos trim_pc $x/cb $x/cb VDD VDD
    mos pmos trim_pc $x/cfb $x/cb VDD VDD
    mos nmos trim_ncf $x/cb $x/cfb $x/cs VSS
    new_row
    lassign $trim_rc w l
    set ends [list $x/cs $x/rc1 $x/rc2 $x/rc3 VSS]
    for {set i 0} {$i < 4} {incr i} {
        resistor $w $l [lindex $ends $i] [lindex $ends [expr {$i + 1}]] VSS
        new_row
    }
}

# shared decoder of the DAC units
proc swdrive {x p1d p2d calm rst sample sampleb ref park parkb rstb} {
    inverter $x/CALMB $calm
    # sample, NAND of P1D and CALMB, then two drivers
    mos pmos nand_p $x/SAMPLEN $p1d VDD VDD
    mos pmos nand_p $x/SAMPLEN $x/CALMB VDD VDD
    mos nmos nand_n $x/SAMPLEN $p1d $x/n1 VSS
    mos nmos nand_n $x/n1 $x/CALMB VSS VSS
    mos pmos drive_p $sample $x/SAMPLEN VDD VDD
    mos nmos drive_n $sample $x/SAMPLEN VSS VSS
    mos pmos drive_p $sampleb $sample VDD VDD
    mos nmos drive_n $sampleb $sample VSS VSS
    # reference phase, NAND of P2D and CALMB
    mos pmos nand_p $x/REFN $p2d VDD VDD
    mos pmos nand_p $x/REFN $x/CALMB VDD VDD
    mos nmos nand_n $x/REFN $p2d $x/n2 VSS
    mos nmos nand_n $x/n2 $x/CALMB VSS VSS
    mos pmos buffer_p $ref $x/REFN VDD VDD
    mos nmos buffer_n $ref $x/REFN VSS VSS
    # idle between the phases, then park
    mos pmos nand_p $x/n3 $p1d VDD VDD
    mos pmos nand_p $x/IDLE $p2d $x/n3 VDD
    mos nmos inv_n $x/IDLE $p1d VSS VSS
    mos nmos inv_n $x/IDLE $p2d VSS VSS
    mos pmos drive_p $x/n4 $x/IDLE VDD VDD
    mos pmos drive_p $park $x/CALMB $x/n4 VDD
    mos nmos nand_n $park $x/IDLE VSS VSS
    mos nmos nand_n $park $x/CALMB VSS VSS
    mos pmos buffer_p $parkb $park VDD VDD
    mos nmos buffer_n $parkb $park VSS VSS
    mos pmos buffer_p $rstb $rst VDD VDD
    mos nmos buffer_n $rstb $rst VSS VSS
}

# one DAC unit: its bit gates the shared reference phase
proc dacunit {x d db sample sampleb ref park parkb inp inn refp refn cm bp bn} {
    foreach {sel data mid} [list DPOS $d n1 DNEG $db n2] {
        mos pmos nand_p $x/${sel}B $ref VDD VDD
        mos pmos nand_p $x/${sel}B $data VDD VDD
        mos nmos nand_n $x/${sel}B $ref $x/$mid VSS
        mos nmos nand_n $x/$mid $data VSS VSS
        mos pmos nand_p $x/$sel $x/${sel}B VDD VDD
        mos nmos unit_n $x/$sel $x/${sel}B VSS VSS
    }
    tgate $inp $bp $sample $sampleb
    tgate $refp $bp $x/DPOS $x/DPOSB
    tgate $refn $bp $x/DNEG $x/DNEGB
    tgate $cm $bp $park $parkb
    tgate $inn $bn $sample $sampleb
    tgate $refn $bn $x/DPOS $x/DPOSB
    tgate $refp $bn $x/DNEG $x/DNEGB
    tgate $cm $bn $park $parkb
}

# int1core

# The top-plate and reset switches sit next to the array and the OTA, so
# that the virtual grounds stay short.
tgate TP VCMI P1 P1B
tgate TN VCMI P1 P1B
tgate TP VGN P2 P2B
tgate TN VGP P2 P2B
tgate OUTP OUTN RST RSTB
tgate VGP VGN RST RSTB
tgate VGP VCMI RST RSTB
tgate VGN VCMI RST RSTB
new_row

# Each Cg unit sits between its top-plate switches and its DAC unit, with
# its top tap towards the switches and its bottom tap towards the unit, so
# that its wires stay a few um long and no virtual ground runs beside its
# bottom plate: a femtofarad there is a sixth of Cg.
tgate GTP VCMI P1 P1B
tgate GTP VGP P2 P2B
mim_device $cap_g GTP GBP 1
dacunit xgunit VSS VDD SAMPLE SAMPLEB REF PARK PARKB X2P X2N VCMO VCMO VCMO GBP GBN
mim_device $cap_g GTN GBN
tgate GTN VCMI P1 P1B
tgate GTN VGN P2 P2B
new_row

ota1 xota VGP VGN OUTP OUTN CMC IB FP FN VBC
cmfb xcmfb OUTP OUTN CMC VCMO VBC P1 P1B P2 P2B
swdrive xdrive P1D P2D CALM RST SAMPLE SAMPLEB REF PARK PARKB RSTB
foreach unit {0 1 2} {
    dacunit xunit$unit D$unit D${unit}B SAMPLE SAMPLEB REF PARK PARKB INP INN REFP REFN VCMO BP$unit BN$unit
}
new_row
trimdac xtrim FP FN {T0 T1 T2 T3 T4 T5} CALM IBT

set ports {VDD VSS INP INN REFP REFN VCMI VCMO IB IBT P1 P1B P1D P2 P2B P2D CALM RST
    D0 D0B D1 D1B D2 D2B T0 T1 T2 T3 T4 T5 X2P X2N OUTP OUTN}

# MIM array

# Cs1 and Ci1 units, rows from the bottom; A and B are Ci1 of the P and N
# sides, p and n the Cs1 units. Both Ci1 halves have their centroid at the
# array centre.
set cap_rows {
    {A B A B A B}
    {B A B A B A}
    {p0 n0 p1 n1 n2 p2}
    {A B A B A B}
    {B A B A B A}
}
array set cap_nets {
    A {VGN OUTP} B {VGP OUTN}
    p0 {TP BP0} p1 {TP BP1} p2 {TP BP2}
    n0 {TN BN0} n1 {TN BN1} n2 {TN BN2}
}
# column pitch leaves room for both taps and their TopVia1 in the gap
set cap_gap_x 5.0
set cap_gap_y 2.5
# the array starts right of the top-plate switches and their spines
set array_left 12.0

# Cs1's bottom plates and the nets that take their charge. Each bottom-plate
# stub crosses the TP and TN tracks once, both tracks run over the whole
# array, and a VSS track lies between them and the bottom plates' own
# tracks. The bottom plates' spines keep clear of every top-plate wire, so
# each unit couples alike to TP and TN: a bottom-plate track beside TN had
# made unit 2 read 0.1 % light and unit 3 0.1 % heavy.
set cs_bottoms {BP0 BP1 BP2 BN0 BN1 BN2}
set top_plate_nets {TP TN GTP GTN}
set track_order(caps) {OUTP VGN OUTN VGP TP TN VSS}
set track_gap(caps,VSS) 4
set bottom_clearance 20.0


# Channels. Each transistor row has one channel below it for the source,
# drain and bulk stubs (Metal2) and one above it for the gate stubs, with
# one Metal3 track per net. Nets in more than one channel, and the ports,
# also run on a Metal4 spine. The array reaches its own channel on Metal4.

set channels {}
proc channel {name layer side pins} {
    global channels channel_pins channel_layer channel_side
    lappend channels $name
    set channel_pins($name) $pins
    set channel_layer($name) $layer
    set channel_side($name) $side
}

# Array and its Metal4 runs

set pitch_x [expr {$cap_unit + $cap_gap_x}]
set pitch_y [expr {$cap_unit + $cap_gap_y}]
set cap_columns [llength [lindex $cap_rows 0]]
set cap_count [llength $cap_rows]
set cap_half [expr {$cap_unit / 2.0}]
set array_top [expr {($cap_count + 2) * $pitch_y}]
set array_right [expr {$array_left + ($cap_columns + 2) * $pitch_x}]
set cap_pins {}

# joins a Via4 point to its Metal4 run at x, which goes up to the channel
proc cap_run {net x point} {
    global cap_pins
    lassign $point via_x via_y
    rect metal4 [expr {$x - 0.2}] [expr {$via_y - 0.2}] [expr {$via_x + 0.2}] [expr {$via_y + 0.2}]
    lappend cap_pins [list $net $x [expr {$via_y - 0.2}]]
}

for {set row_index 0} {$row_index < $cap_count + 2} {incr row_index} {
    for {set column 0} {$column < $cap_columns + 2} {incr column} {
        set x [expr {$array_left + ($column + 0.5) * $pitch_x}]
        set y [expr {($row_index + 0.5) * $pitch_y}]
        set inner_row [expr {$row_index - 1}]
        set inner_column [expr {$column - 1}]
        set edge_row [expr {$inner_row < 0 || $inner_row >= $cap_count}]
        set edge_column [expr {$inner_column < 0 || $inner_column >= $cap_columns}]
        if {$edge_row || $edge_column} {
            # The dummies are joined in Metal5 along the ring and tied to VSS
            # at the top right corner, so that none of them floats.
            mim $cap_unit $x $y 1
            if {$edge_row && $column < $cap_columns + 1} {
                rect metal5 [expr {$x + $cap_half}] [expr {$y - 1.0}] [expr {$x + $pitch_x - $cap_half}] [expr {$y + 1.0}]
            }
            if {$edge_column && $row_index < $cap_count + 1} {
                rect metal5 [expr {$x - 1.0}] [expr {$y + $cap_half}] [expr {$x + 1.0}] [expr {$y + $pitch_y - $cap_half}]
            }
            if {$row_index == $cap_count + 1 && $column == $cap_columns + 1} {
                set tie [list [expr {$x + $cap_half + 2.6}] [expr {$y + $cap_half - 1.5}]]
                cut via4 {*}$tie 0.3
                cap_run VSS [lindex $tie 0] $tie
            }
            continue
        }
        set kind [lindex $cap_rows $inner_row $inner_column]
        lassign $cap_nets($kind) top bottom
        lassign [mim $cap_unit $x $y] bottom_point top_point
        set run [expr {$x - $cap_half + 0.8 + 2 * $inner_row * 1.0}]
        cap_run $bottom $run $bottom_point
        cap_run $top [expr {$run + 1.0}] $top_point
    }
}

# A VSS strip in Metal5 runs down every gap between columns and meets the
# dummy ring's joins at both ends. Without it each unit's top-plate tab
# coupled to the bottom plate of the unit to its right, so a unit's weight
# depended on which side its neighbour belongs to.
for {set column 0} {$column < $cap_columns + 1} {incr column} {
    set edge [expr {$array_left + ($column + 0.5) * $pitch_x + $cap_half}]
    rect metal5 [expr {$edge + 3.35}] [expr {0.5 * $pitch_y - 1.0}] \
        [expr {$edge + 3.8}] [expr {($cap_count + 1.5) * $pitch_y + 1.0}]
}

# CMFB capacitors in a column beside the array, top plate first
set side_caps [list \
    [list $cap_cmfb_c OUTP CMC] [list $cap_cmfb_c OUTN CMC] \
    [list $cap_cmfb_r xcmfb/AP xcmfb/BP] [list $cap_cmfb_r xcmfb/AN xcmfb/BN]]
set side_pitch 2.0
set runs_x [expr {$array_right + 1.0}]
set side_x [expr {$runs_x + 2 * [llength $side_caps] * $side_pitch + $cap_cmfb_c / 2.0}]
set y [expr {$array_top - 2.0}]
foreach cap $side_caps {
    set y [expr {$y - [lindex $cap 0] - 4.0}]
}
set index 0
foreach cap $side_caps {
    lassign $cap side top bottom
    set y [expr {$y + $side / 2.0 + 2.0}]
    lassign [mim $side $side_x $y] bottom_point top_point
    cap_run $bottom [expr {$runs_x + 2 * $index * $side_pitch}] $bottom_point
    cap_run $top [expr {$runs_x + (2 * $index + 1) * $side_pitch}] $top_point
    set y [expr {$y + $side / 2.0 + 2.0}]
    incr index
}
channel caps metal4 below $cap_pins

set bottom_xs {}
foreach pin $cap_pins {
    if {[lsearch -exact $cs_bottoms [lindex $pin 0]] >= 0} {
        lappend bottom_xs [lindex $pin 1]
    }
}
set reach [list [expr {[tcl::mathfunc::min {*}$bottom_xs] - 2.0}] [expr {[tcl::mathfunc::max {*}$bottom_xs] + 2.0}]]
foreach net {TP TN VSS} {
    set track_reach(caps,$net) $reach
}

# Rows

new_row
set device_pins {}
set row_index 0
foreach devices $rows {
    set height 0
    set sd_pins {}
    set gate_pins {}
    foreach device $devices {
        lassign $device name orient bbox x down up
        lassign $bbox x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
        set origin [expr {$x - $x1}]
        foreach pin $down {
            lassign $pin net px py via
            lappend sd_pins [list $net [expr {$origin + $px}] [expr {$py - $y1}] $via]
        }
        foreach pin $up {
            lassign $pin net px py
            lappend gate_pins [list $net [expr {$origin + $px}] [expr {$py - $y1}]]
        }
    }
    set row_height($row_index) $height
    set row_devices($row_index) $devices
    channel below$row_index metal2 above $sd_pins
    channel above$row_index metal2 below $gate_pins
    incr row_index
}
set row_count $row_index

# Spines for nets in more than one channel, and for every port

foreach name $channels {
    foreach pin $channel_pins($name) {
        set net [lindex $pin 0]
        if {![info exists net_channels($net)] || [lsearch -exact $net_channels($net) $name] < 0} {
            lappend net_channels($net) $name
        }
    }
}
set spine_nets {}
foreach net [lsort [array names net_channels]] {
    if {[llength $net_channels($net)] > 1 || [lsearch -exact $ports $net] >= 0} {
        lappend spine_nets $net
    }
}
# Vertical positions: the array's channel, then each row between its two

proc place_channel {name y} {
    global channel_pins channel_tracks channel_offset track_pitch channel_margin quiet_nets quiet_space
    global channel_side cg_nets track_order track_gap
    set nets {}
    set near {}
    foreach pin $channel_pins($name) {
        set net [lindex $pin 0]
        if {[lsearch -exact [concat $nets $near] $net] < 0} {
            if {[lsearch -exact $cg_nets $net] >= 0} {
                lappend near $net
            } else {
                lappend nets $net
            }
        }
    }
    # Cg's tracks lie next to the row, so that no other stub crosses them
    if {$channel_side($name) eq "above"} {
        set nets [concat $nets $near]
    } else {
        set nets [concat $near $nets]
    }
    if {[info exists track_order($name)]} {
        set first {}
        foreach net $track_order($name) {
            if {[lsearch -exact $nets $net] >= 0} {
                lappend first $net
            }
        }
        set nets [concat $first [lmap net $nets {expr {[lsearch -exact $first $net] < 0 ? $net : [continue]}}]]
    }
    set index 0
    foreach net $nets {
        set quiet [expr {[lsearch -exact $quiet_nets $net] >= 0 ? $quiet_space : 0}]
        incr index $quiet
        dict set channel_tracks($name) $net [expr {$y + $channel_margin + ($index + 0.5) * $track_pitch}]
        incr index [expr {1 + $quiet}]
        if {[info exists track_gap($name,$net)]} {
            incr index $track_gap($name,$net)
        }
    }
    return [expr {$y + 2 * $channel_margin + $index * $track_pitch}]
}

set channel_offset(caps) 0
set y [place_channel caps [expr {$array_top + 2.0}]]
for {set index 0} {$index < $row_count} {incr index} {
    set y [place_channel below$index $y]
    set row_base($index) [expr {$y + 0.5}]
    set channel_offset(below$index) $row_base($index)
    set channel_offset(above$index) $row_base($index)
    set y [expr {$row_base($index) + $row_height($index) + 0.5}]
    set y [place_channel above$index $y]
}
set top_edge $y

# Spine places. Each spine runs in the free slot nearest the middle of its
# pins, where no other Metal4 crosses its span, so that its tracks stay
# short. A quiet net keeps two slots free on either side.
foreach net $spine_nets {
    set ys {}
    foreach name $net_channels($net) {
        lappend ys [dict get $channel_tracks($name) $net]
    }
    set low [tcl::mathfunc::min {*}$ys]
    set span($net) [list $low [expr {max([tcl::mathfunc::max {*}$ys], $low + 2.0)}]]
}

proc occupy {slot low high} {
    global occupied
    lappend occupied($slot) [list $low $high]
}

proc slot_free {slot low high} {
    global occupied
    if {![info exists occupied($slot)]} {
        return 1
    }
    foreach taken $occupied($slot) {
        lassign $taken a b
        if {$low < $b + 1.0 && $high > $a - 1.0} {
            return 0
        }
    }
    return 1
}

# A bottom plate's spine keeps its distance from every top-plate spine and
# stays off the top-plate tracks of the rows that it passes.
proc bottom_slot_ok {slot low high} {
    global spine_pitch top_plate_nets spine_x span channels channel_pins channel_tracks bottom_clearance
    set x [expr {$slot * $spine_pitch}]
    foreach net $top_plate_nets {
        if {[info exists spine_x($net)]} {
            lassign $span($net) a b
            if {$low < $b + 1.0 && $high > $a - 1.0 && abs($x - $spine_x($net)) < $bottom_clearance} {
                return 0
            }
        }
        foreach name $channels {
            if {$name eq "caps" || ![dict exists $channel_tracks($name) $net]} {
                continue
            }
            set y [dict get $channel_tracks($name) $net]
            if {$y < $low || $y > $high} {
                continue
            }
            set xs {}
            foreach pin $channel_pins($name) {
                if {[lindex $pin 0] eq $net} {
                    lappend xs [lindex $pin 1]
                }
            }
            if {[info exists spine_x($net)]} {
                lappend xs $spine_x($net)
            }
            if {$x > [tcl::mathfunc::min {*}$xs] - 2.0 && $x < [tcl::mathfunc::max {*}$xs] + 2.0} {
                return 0
            }
        }
    }
    return 1
}

proc occupy_near {x low high} {
    global spine_pitch
    set first [expr {int(ceil(($x - 0.8) / $spine_pitch))}]
    for {set slot $first} {$slot * $spine_pitch < $x + 0.8} {incr slot} {
        occupy $slot $low $high
    }
}

# the array's Metal4 runs come first
foreach pin $channel_pins(caps) {
    lassign $pin net x y
    occupy_near $x $y [expr {[dict get $channel_tracks(caps) $net] + 0.5}]
}
# No spine passes within 3 um of Cg: under its plates a spine couples to
# the bottom plate as much as a tenth of Cg.
for {set index 0} {$index < $row_count} {incr index} {
    foreach device $row_devices($index) {
        lassign $device name orient bbox x
        if {[string match mim_device* $name]} {
            set low [expr {$row_base($index) - 3.0}]
            set high [expr {$row_base($index) + $row_height($index) + 3.0}]
            for {set edge [expr {$x - 3.0}]} {$edge < $x + [lindex $bbox 2] - [lindex $bbox 0] + 3.0} {set edge [expr {$edge + 0.5}]} {
                occupy_near $edge $low $high
            }
        }
    }
}

foreach name $channels {
    foreach pin $channel_pins($name) {
        lappend net_x([lindex $pin 0]) [lindex $pin 1]
    }
}
set ordered [concat $quiet_nets [lsort -command {apply {{a b} {
    global span
    set da [expr {[lindex $span($a) 1] - [lindex $span($a) 0]}]
    set db [expr {[lindex $span($b) 1] - [lindex $span($b) 0]}]
    expr {$da > $db ? -1 : ($da < $db ? 1 : [string compare $a $b])}
}}} $spine_nets]]
foreach net $ordered {
    if {[info exists spine_x($net)] || [lsearch -exact $spine_nets $net] < 0} {
        continue
    }
    lassign $span($net) low high
    set xs [lsort -real $net_x($net)]
    set middle [expr {int(round([lindex $xs [expr {[llength $xs] / 2}]] / $spine_pitch))}]
    # a bottom plate's spine starts next to its stub, to keep its track short
    if {[lsearch -exact $cs_bottoms $net] >= 0} {
        foreach pin $channel_pins(caps) {
            if {[lindex $pin 0] eq $net} {
                set middle [expr {int(round(([lindex $pin 1] + 1.2) / $spine_pitch))}]
            }
        }
    }
    set quiet [expr {[lsearch -exact $quiet_nets $net] >= 0 ? $quiet_space : 0}]
    for {set step 0} {1} {incr step} {
        set slot [expr {$middle + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set ok 1
        for {set near -$quiet} {$near <= $quiet} {incr near} {
            if {![slot_free [expr {$slot + $near}] $low $high]} {
                set ok 0
            }
        }
        if {$ok && [lsearch -exact $cs_bottoms $net] >= 0 && ![bottom_slot_ok $slot $low $high]} {
            set ok 0
        }
        if {$ok} {
            break
        }
    }
    for {set near -$quiet} {$near <= $quiet} {incr near} {
        occupy [expr {$slot + $near}] $low $high
    }
    set spine_x($net) [expr {$slot * $spine_pitch}]
}

# Devices

for {set index 0} {$index < $row_count} {incr index} {
    foreach device $row_devices($index) {
        lassign $device name orient bbox x
        lassign $bbox x1 y1
        set origin_x [snap [expr {$x - $x1}]]
        set origin_y [snap [expr {$row_base($index) - $y1}]]
        box values ${origin_x}um ${origin_y}um ${origin_x}um ${origin_y}um
        getcell $name $orient child 0 0
    }
}

# Stubs, tracks and spines

set half_track [expr {$track_width / 2.0}]
foreach name $channels {
    set layer $channel_layer($name)
    set half_stub [expr {$layer eq "metal2" ? 0.1 : 0.2}]
    set via [expr {$layer eq "metal2" ? "via2" : "via3"}]
    foreach pin $channel_pins($name) {
        lassign $pin net x y pin_via
        set y [expr {$y + $channel_offset($name)}]
        # A source or drain via gets its Metal2 endcap sideways, so that the
        # pad stays 0.21 um clear of the gate strip on narrow devices.
        if {$pin_via eq "via1"} {
            cut $pin_via $x $y 0.2
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        }
        set track_y [dict get $channel_tracks($name) $net]
        if {$channel_side($name) eq "above"} {
            rect $layer [expr {$x - $half_stub}] [expr {$track_y - $half_track}] [expr {$x + $half_stub}] [expr {$y + 0.08}]
        } else {
            rect $layer [expr {$x - $half_stub}] [expr {$y - 0.08}] [expr {$x + $half_stub}] [expr {$track_y + $half_track}]
        }
        cut $via $x $track_y 0.2
        lappend track_x($name,$net) $x
    }
    dict for {net track_y} $channel_tracks($name) {
        set xs $track_x($name,$net)
        if {[info exists track_reach($name,$net)]} {
            lappend xs {*}$track_reach($name,$net)
        }
        if {[info exists spine_x($net)]} {
            lappend xs $spine_x($net)
            cut via3 $spine_x($net) $track_y 0.2
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 1.0)}]
        rect metal3 $left [expr {$track_y - $half_track}] $right [expr {$track_y + $half_track}]
    }
}

foreach net $spine_nets {
    set x $spine_x($net)
    lassign $span($net) low high
    set low [expr {$low - 0.15}]
    set high [expr {$high + 0.15}]
    rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    if {[lsearch -exact $ports $net] >= 0} {
        box values [snap [expr {$x - 0.15}]]um [snap [expr {$high - 1.0}]]um [snap [expr {$x + 0.15}]]um [snap $high]um
        label $net c metal4
        port make
    }
}

# VSS shields two slots either side of each quiet spine, tied down where
# they cross a VSS track. Without them, 30 fF from P2 to OUTP upset the
# output at the end of phi2.
set vss_tracks {}
foreach name $channels {
    if {[dict exists $channel_tracks($name) VSS]} {
        set xs $track_x($name,VSS)
        if {[info exists spine_x(VSS)]} {
            lappend xs $spine_x(VSS)
        }
        lappend vss_tracks [list [dict get $channel_tracks($name) VSS] \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}
foreach net $quiet_nets {
    if {![info exists spine_x($net)]} {
        continue
    }
    lassign $span($net) low high
    foreach side {-1 1} {
        set x [expr {$spine_x($net) + 2 * $side * $spine_pitch}]
        set ties {}
        foreach track $vss_tracks {
            lassign $track y left right
            if {$y > $low - 0.5 && $y < $high + 0.5 && $x > $left && $x < $right} {
                lappend ties $y
            }
        }
        if {[llength $ties] == 0} {
            continue
        }
        set bottom [expr {min($low, [tcl::mathfunc::min {*}$ties]) - 0.15}]
        set top [expr {max($high, [tcl::mathfunc::max {*}$ties]) + 0.15}]
        rect metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
        foreach y $ties {
            cut via3 $x $y 0.2
        }
    }
}

# Output

select top cell
puts "int1core: [llength $spine_nets] spines, $row_count rows, box [box values]"
gds write $outdir/int1core.gds
quit -noprompt
