# Kit rules, the bitcell's pitch and tracks, and the drawing procedures that every layout script of
# wispram sources, so that the periphery abuts the array on the same grid

# Origin at the cell's lower left corner, units in um. The cell is mirrored in Y
# about y = 0 (VSS rail, substrate tie) and y = height (VDD rail, well tie), and
# abutted in X. Gates run along Y, so no poly end cap faces the next column.

# kit rules used (ordinary logic rules)
set actSpace   0.21  ;# Act.b
set actOver    0.07  ;# Cnt.c, diffusion around a contact
set cont       0.16  ;# Cnt.a
set contPoly   0.11  ;# Cnt.f, diffusion contact to gate
set contJog    0.14  ;# contact to gate where the diffusion widens, Gat.d 0.07 past the gate
set gateCap    0.18  ;# Gat.c
set polyDiff   0.07  ;# Gat.d
set wellOver   0.31  ;# NW.c, NW.d
set tapWell    0.24  ;# NW.e
set m1Space    0.18  ;# M1.b
set m3Space    0.21  ;# M3.b
set m3End      0.05  ;# M3.c1
set via        0.20  ;# V1.a and V2.a as Magic draws them
set rail       0.24

# devices, as in the schematic
set lShort 0.13
set wAccess 0.20
set wDown 0.40
set wUp 0.15
set lUp 0.35

# columns, left half; the right half is the mirror about the centre
set blLeft   [expr {$actSpace / 2}]
set axlX     0.54
set qContX   [expr {$axlX + $lShort / 2 + $contJog}]
set pdlX     [expr {$qContX + $cont + $contPoly + $lShort / 2}]
set pulLeft  [expr {$pdlX - $lUp / 2}]
set vddContX [expr {$pulLeft + $lUp + $contJog}]
set centre   [expr {$vddContX + $cont / 2}]
set width    [expr {2 * $centre}]

# rows
set strapBottom [expr {$rail / 2 + $m1Space}]
set strapTop    [expr {$strapBottom + $via + 0.01}]
set blContY     [expr {$strapBottom + 0.025}]
set qContY      [expr {$strapTop + $m1Space}]
set stripTop    [expr {$qContY + $cont + $actOver}]
set downBottom  [expr {$stripTop - $wDown}]
set accessBottom [expr {$stripTop - $wAccess}]
set qTrackY     [expr {$stripTop + 0.15}]
set qbTrackY    [expr {$qTrackY + $cont + $m1Space}]
set pBottom     [expr {$qbTrackY + $cont + 0.14}]
set pTop        [expr {$pBottom + 2 * $actOver + $cont}]
set pGate       [expr {$pBottom + ($pTop - $pBottom - $wUp) / 2}]
set polyTop     [expr {$pGate + $wUp + $gateCap}]
set height      [expr {$pTop + $actSpace + 0.05 + $cont / 2 + $actOver}]
set wellBottom  [expr {$pBottom - $wellOver}]
set wlY         [expr {$qTrackY - 0.045}]
set wl2Y        [expr {$wlY + 0.45}]

# left word-line stack, and where the tied cell's word line ends
# It stops at least M3.b short of both edges, which keeps it apart from the
# array's word lines when the replica column abuts column 15.
set stackX      0.315
set wlInset     [expr {$stackX - $m3End}]
if {$wlInset < $m3Space} { error "tied word line ends $wlInset um from the cell edge" }

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a box and its mirror about the cell's centre line
proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

proc contact {layer x y} {
    global cont
    rect $layer $x $y [expr {$x + $cont}] [expr {$y + $cont}]
}

# size of the selected top cell
proc overall {} {
    set bounds [box values]
    set sizeX [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set sizeY [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    return [format "%.3f x %.3f um overall, area %.1f um2" $sizeX $sizeY [expr {$sizeX * $sizeY}]]
}

# Magic's DRC over the box, the summary line, and the .mag and GDS in build/layout
proc finish {name summary} {
    drc check
    drc catchup
    set errors [expr {[llength [drc listall why]] / 2}]
    puts "$name: $summary, $errors Magic DRC rules broken"
    cd build/layout
    save $name
    gds write $name.gds
    cd ../..
}

# a port label on a small patch of its own metal, in the top cell
proc pin {name layer x y} {
    global portIndex
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    paint $layer
    label $name center $layer
    port make [incr portIndex]
}
