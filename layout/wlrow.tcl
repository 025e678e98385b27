# One row of word-line drivers: the NAND3 and driver for WL and for WL2, at the array's row pitch

source layout/rules.tcl

# device widths, as in xschem/wlrow.sch
set wNandN  1.60
set wNandP  0.60
set wNandPA 1.60
set wDriveN 1.60
set wDriveP 2.20

# Gates run along X here, so every width is drawn along X and grows the cell's width, never its
# height. The rows are those of the array: VSS rail at y = 0, VDD and VDDH at the top, and odd rows
# are placed mirrored about their upper edge.

set rowPitch 0.51
set trackPitch 0.46
set padOffset 0.35
set gapNP 0.90
set gapPP 1.20
set gapDrive 1.20
set strapClear 0.76

# contact rows and gate lines, bottom up
set diffBottom 0.30
for {set index 0} {$index < 4} {incr index} {
    set contY($index) [expr {$diffBottom + $actOver + $index * $rowPitch}]
}
for {set index 0} {$index < 3} {incr index} {
    set gateY($index) [expr {$contY($index) + $cont + $contPoly}]
    set gateMid($index) [expr {$gateY($index) + $lShort / 2}]
}
set diffTop [expr {$contY(3) + $cont + $actOver}]
set driveBottom [expr {$contY(1) - $actOver}]
set driveTop [expr {$contY(2) + $cont + $actOver}]

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

# contacts spread across a row of diffusion; returns their left edges
proc contacts {layer left right y} {
    global cont actOver
    set count [expr {max(1, int(($right - $left - 2 * $actOver + 0.18 + 1e-6) / ($cont + 0.18)))}]
    set span [expr {$count * $cont + ($count - 1) * 0.18}]
    set start [snap [expr {($left + $right - $span) / 2}]]
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$start + $index * ($cont + 0.18)}]
        contact $layer $x $y
        lappend edges $x
    }
    return $edges
}

# a row of contacts with its Metal1, reaching out to x = reach when given
proc contactRow {layer left right y {reach ""}} {
    global cont
    set edges [contacts $layer $left $right $y]
    set x1 [expr {[lindex $edges 0] - 0.05}]
    set x2 [expr {[lindex $edges end] + $cont + 0.05}]
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach)}]
        set x2 [expr {max($x2, $reach)}]
    }
    rect metal1 $x1 $y $x2 [expr {$y + $cont}]
    return $edges
}

# Metal1 from each contact of a row to a rail
proc stubs {edges y1 y2} {
    global cont
    foreach x $edges { rect metal1 $x $y1 [expr {$x + $cont}] $y2 }
}

# a gate's poly contact with Metal1, and optionally Via1, Metal2 and Via2 stacked on it
proc polyPad {x y {levels 0}} {
    global cont via
    set half [expr {$cont / 2}]
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    contact pc [expr {$x - $half}] [expr {$y - $half}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$levels > 0} { viaStack $x $y $levels }
}

# Via1 on Metal1 already drawn, then Metal2 and, for two levels, Via2 and a Metal3 landing
proc viaStack {x y levels} {
    global via
    set half [expr {$via / 2}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$levels > 1} {
        rect metal2 [expr {$x - 0.24}] [expr {$y - 0.15}] [expr {$x + 0.24}] [expr {$y + 0.15}]
        rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.12}] [expr {$x + 0.15}] [expr {$y + 0.12}]
    }
}

# a Metal1 pad under a via stack on a vertical Metal1 line
proc linePad {x y levels} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    viaStack $x $y $levels
}

proc line3 {x1 x2 y} {
    rect metal3 $x1 [expr {$y - 0.12}] $x2 [expr {$y + 0.12}]
}

proc vertical1 {x y1 y2 {width 0.16}} {
    rect metal1 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc gateLine {x1 x2 index} {
    global gateY lShort
    rect poly $x1 $gateY($index) $x2 [expr {$gateY($index) + $lShort}]
}

# substrate tie on the VSS rail and well tie under the top rail
proc substrateTie {x} {
    global cont
    rect psd $x -0.185 [expr {$x + 0.605}] 0.185
    contact psc [expr {$x + 0.3025 - $cont / 2}] [expr {-$cont / 2}]
}

proc wellTie {x} {
    global cont height
    set bottom 1.90
    rect nsd [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.36}]
    contact nsc [expr {$x - $cont / 2}] [expr {$bottom + 0.1}]
    rect metal1 [expr {$x - $cont / 2}] [expr {$bottom + 0.05}] [expr {$x + $cont / 2}] $height
}

load wlrow
select top cell
erase

# columns, left to right
set highTrack0 0.40
set lowTrack0 [expr {$highTrack0 + 4 * $trackPitch}]
set enableX [expr {$lowTrack0 + 4 * $trackPitch}]
set inputX [expr {$enableX + 0.60}]
set nandN1 [expr {$inputX + $padOffset}]
set nandP1 [expr {$nandN1 + $wNandN + $gapNP}]
set nandPWide [expr {max($wNandP, $wNandPA)}]
set vddX [expr {$nandP1 + $nandPWide + $gapPP / 2}]
set nandP2 [expr {$nandP1 + $nandPWide + $gapPP}]
set nandP2Right [expr {$nandP2 + $nandPWide}]
set nandN2 [expr {$nandP2Right + $gapNP}]
set enable2X [expr {$nandN2 + $wNandN + $padOffset}]
set drive1X [expr {$enable2X + 0.60}]
set driveN1 [expr {$drive1X + $padOffset}]
set driveP1 [expr {$driveN1 + $wDriveN + $gapNP}]
set driveP2 [expr {$driveP1 + $wDriveP + $gapDrive}]
set drive2X [expr {$driveP2 - $padOffset}]
set driveN2 [expr {$driveP2 + $wDriveP + $gapNP}]
set tie2X [expr {$driveN2 + $wDriveN + 0.40}]
set cellWidth [snap [expr {$tie2X + 0.605 + 0.20 + $strapClear}]]
set y1X [expr {$nandN1 + $wNandN + $gapNP / 2}]
set y2X [expr {$nandP2Right + $gapNP / 2}]
set out1X [expr {$driveN1 + $wDriveN + $gapNP / 2}]
set out2X [expr {$driveP2 + $wDriveP + $gapNP / 2}]
set railSplit [expr {$enable2X + 0.30}]

# rails, Metal1
# VSS runs to the right edge and joins the array's VSS strap. VDDH stops short of the strap.
rect metal1 0 [expr {-$rail / 2}] $cellWidth [expr {$rail / 2}]
rect metal1 0 [expr {$height - $rail / 2}] [expr {$railSplit - 0.09}] [expr {$height + $rail / 2}]
rect metal1 [expr {$railSplit + 0.09}] [expr {$height - $rail / 2}] [expr {$cellWidth - $strapClear}] [expr {$height + $rail / 2}]
substrateTie 0.30
substrateTie $tie2X

# wells: one for the NAND3s on VDD, one for the drivers on VDDH
# Both run past the row's edges, as do the Metal2 straps, so that they merge with the mirrored rows.
rect nwell [expr {$nandP1 - $wellOver - 0.10}] -0.20 [expr {$nandP2Right + $wellOver + 0.10}] [expr {$height + 0.20}]
rect nwell [expr {$driveP1 - $wellOver - 0.10}] -0.20 [expr {$driveP2 + $wDriveP + $wellOver + 0.10}] [expr {$height + 0.20}]
wellTie $vddX
wellTie [expr {($driveP1 + $wDriveP + $driveP2) / 2}]

# NAND3 n stacks: VSS at the bottom row, then C (HIGH), B (LOW), A (enable), Y at the top row
foreach {left yX} [list $nandN1 $y1X $nandN2 $y2X] {
    set right [expr {$left + $wNandN}]
    rect ndiff $left $diffBottom $right $diffTop
    stubs [contactRow ndc $left $right $contY(0)] 0 $contY(0)
    contactRow ndc $left $right $contY(3) $yX
}

# NAND3 p devices in parallel, rows VDD, Y, VDD, Y; the enable's device widens towards VDD
foreach {inner side yX} [list $nandP1 1 $y1X $nandP2Right -1 $y2X] {
    set narrow [expr {$inner + $side * $wNandP}]
    set wide [expr {$inner + $side * $wNandPA}]
    set x1 [expr {min($inner, $narrow)}]
    set x2 [expr {max($inner, $narrow)}]
    set w1 [expr {min($inner, $wide)}]
    set w2 [expr {max($inner, $wide)}]
    rect pdiff $x1 $diffBottom $x2 $diffTop
    rect pdiff $w1 $contY(2) $w2 $diffTop
    contactRow pdc $x1 $x2 $contY(0) $vddX
    contactRow pdc $x1 $x2 $contY(1) $yX
    contactRow pdc $x1 $x2 $contY(2) $vddX
    contactRow pdc $w1 $w2 $contY(3) $yX
}

# NAND3 gates; LOW and HIGH run through both, each enable through its own
gateLine [expr {$inputX - 0.15}] [expr {$nandN2 + $wNandN + $gateCap}] 0
gateLine [expr {$inputX - 0.15}] [expr {$nandN2 + $wNandN + $gateCap}] 1
gateLine [expr {$enableX - 0.15}] [expr {$nandP1 + $nandPWide + $gateCap}] 2
gateLine [expr {$nandP2 - $gateCap}] [expr {$enable2X + 0.15}] 2

# NAND3 outputs and VDD, Metal1 lines between the stacks
# They are as wide as the via pads, so that no notch opens beside a pad.
vertical1 $y1X $contY(1) [expr {$contY(3) + $cont}] 0.30
vertical1 $y2X $contY(1) [expr {$contY(3) + $cont}] 0.30
vertical1 $vddX $contY(0) $height

# driver n devices: VSS row below the gate, WL row above
foreach {left outX} [list $driveN1 $out1X $driveN2 $out2X] {
    set right [expr {$left + $wDriveN}]
    rect ndiff $left $driveBottom $right $driveTop
    stubs [contactRow ndc $left $right $contY(1)] 0 $contY(1)
    contactRow ndc $left $right $contY(2) $outX
}

# driver p devices: WL row below the gate, VDDH row above
foreach {left outX} [list $driveP1 $out1X $driveP2 $out2X] {
    set right [expr {$left + $wDriveP}]
    rect pdiff $left $driveBottom $right $driveTop
    contactRow pdc $left $right $contY(1) $outX
    stubs [contactRow pdc $left $right $contY(2)] $contY(2) $height
}

# driver gates
gateLine [expr {$drive1X - 0.15}] [expr {$driveP1 + $wDriveP + $gateCap}] 1
gateLine [expr {$drive2X - 0.15}] [expr {$driveN2 + $wDriveN + $gateCap}] 1

# inputs: HIGH and LOW through Metal3 stubs over their track groups, enables from Metal2 tracks
# The eight predecoded lines pass on Metal2 at highTrack0 and lowTrack0 plus a track pitch each,
# left empty here. The column draws them, with a Via2 onto this row's LOW and HIGH stubs.
polyPad $inputX $gateMid(0) 2
polyPad $inputX $gateMid(1) 2
polyPad $enableX $gateMid(2) 1
polyPad $enable2X $gateMid(2) 1
rect metal2 [expr {$enableX - 0.10}] 0 [expr {$enableX + 0.10}] $height
rect metal2 [expr {$enable2X - 0.10}] 0 [expr {$enable2X + 0.10}] $height
line3 [expr {$highTrack0 - 0.20}] [expr {$inputX + 0.15}] $gateMid(0)
line3 [expr {$lowTrack0 - 0.20}] [expr {$inputX + 0.15}] $gateMid(1)

# NAND3 outputs to the drivers on Metal3: wl_b level with the driver gate, wl2_b above it
set wl2bY $gateMid(2)
linePad $y1X $gateMid(1) 2
polyPad $drive1X $gateMid(1) 2
line3 $y1X $drive1X $gateMid(1)
linePad $y2X $wl2bY 2
polyPad $drive2X $gateMid(1) 1
rect metal2 [expr {$drive2X - 0.19}] [expr {$gateMid(1) - 0.15}] [expr {$drive2X + 0.19}] [expr {$wl2bY + 0.15}]
set half [expr {$via / 2}]
rect via2 [expr {$drive2X - $half}] [expr {$wl2bY - $half}] [expr {$drive2X + $half}] [expr {$wl2bY + $half}]
rect metal3 [expr {$drive2X - 0.15}] [expr {$wl2bY - 0.12}] [expr {$drive2X + 0.15}] [expr {$wl2bY + 0.12}]
line3 $y2X $drive2X $wl2bY

# driver outputs onto the word lines, Metal3 to the right edge at the array's heights
set wlMid [expr {$wlY + $via / 2}]
set wl2Mid [expr {$wl2Y + $via / 2}]
vertical1 $out1X $contY(1) [expr {$contY(2) + $cont}] 0.30
vertical1 $out2X $contY(1) [expr {$wl2Mid + 0.15}] 0.30
linePad $out1X $wlMid 2
linePad $out2X $wl2Mid 2
line3 [expr {$out1X - 0.15}] $cellWidth $wlMid
line3 [expr {$out2X - 0.15}] $cellWidth $wl2Mid

# VDD and VDDH straps, Metal2, through the column
set vddhX [expr {$driveP1 + $wDriveP / 2}]
foreach x [list $vddX $vddhX] {
    rect metal2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] [expr {$height + 0.15}]
    rect via1 [expr {$x - 0.10}] [expr {$height - 0.10}] [expr {$x + 0.10}] [expr {$height + 0.10}]
}

# ports, in the schematic's order
set portIndex 0
pin WLEN metal2 $enableX 0.20
pin WL2EN metal2 $enable2X 0.20
pin LOW metal3 [expr {$lowTrack0 + 1.5 * $trackPitch}] $gateMid(1)
pin HIGH metal3 [expr {$highTrack0 + 1.5 * $trackPitch}] $gateMid(0)
pin WL metal3 [expr {$cellWidth - 0.10}] $wlMid
pin WL2 metal3 [expr {$cellWidth - 0.10}] $wl2Mid
pin VDDH metal1 [expr {$cellWidth - $strapClear - 0.30}] $height
pin VDD metal1 0.30 $height
pin VSS metal1 [expr {$cellWidth - 0.10}] 0

# where the bank finds the row's edge and vertical lines, since they move with the device widths
set place [open build/layout/wlrow_place.tcl w]
puts $place [format "set rowWidth %.3f\nset rowEnables {WLEN %.3f WL2EN %.3f}\nset rowVdd %.3f\nset rowVddh %.3f" \
                 $cellWidth $enableX $enable2X $vddX $vddhX]
close $place

box values 0 0 $cellWidth $height
finish wlrow [format "%.3f x %.3f um at the row pitch, area %.1f um2" $cellWidth $height [expr {$cellWidth * $height}]]
quit -noprompt
