# Bitcell and tied replica cell of the wispram array, painted from boxes, with the 16 x 16 array and the replica column

source layout/rules.tcl

proc draw_cell {name tied} {
    foreach var [info globals] { global $var }
    load $name
    select top cell
    erase

    set half [expr {$cont / 2}]
    set tapY [expr {-$half - $actOver}]

    # rails, Metal1
    rect metal1 0 [expr {-$rail / 2}] $width [expr {$rail / 2}]
    rect metal1 0 [expr {$height - $rail / 2}] $width [expr {$height + $rail / 2}]

    # substrate tie on the VSS edge, shared with the row below
    # It is sized so that the lone cell meets pSD.k (0.25 um2) and stays 0.3 um from the pull-down gates (pSD.j).
    rect psd 0.62 -0.185 1.225 0.185
    contact psc 0.84 -$half

    # well tie on the VDD edge; NW.e asks 0.24 um of well round it
    # The tie is 0.7 um wide, more than it needs. In the array the pull-ups' implant from
    # the rows on both sides closes round it, and the hole must still reach pSD.l (0.25 um2).
    rect nsd [expr {$centre - 0.35}] [expr {$height + $tapY}] [expr {$centre + 0.35}] [expr {$height - $tapY}]
    contact nsc [expr {$centre - $half}] [expr {$height - $half}]
    rect nwell 0 $wellBottom $width [expr {$height - $tapY + $tapWell}]

    # access and pull-down strip, ndiff
    set blInner [expr {$axlX - $lShort / 2}]
    pair ndiff $blLeft $accessBottom [expr {$pdlX + $lShort / 2}] $stripTop
    pair ndiff $blLeft [expr {$blContY - $actOver}] [expr {$blInner - $polyDiff}] $accessBottom
    set qLeft [expr {$axlX + $lShort / 2}]
    pair ndiff [expr {$qLeft + $polyDiff}] $downBottom [expr {$pdlX - $lShort / 2}] $accessBottom
    rect ndiff [expr {$pdlX - $lShort / 2}] $downBottom [expr {$width - $pdlX + $lShort / 2}] $stripTop

    # source tab down to the VSS edge, under the bit-line strap, kept Gat.d clear of the right gate
    set tabRight [expr {$width - $pdlX - $lShort / 2 - $polyDiff}]
    rect ndiff [expr {$tabRight - 0.30}] $tapY $tabRight $downBottom
    contact ndc [expr {$tabRight - 0.23}] -$half

    # gates, poly; end caps Gat.c 0.18, pads 0.07 round each contact
    pair poly [expr {$axlX - $lShort / 2}] [expr {$accessBottom - $gateCap}] [expr {$axlX + $lShort / 2}] [expr {$qTrackY + $cont + 0.07}]
    pair poly [expr {$pdlX - $lShort / 2}] [expr {$downBottom - $gateCap}] [expr {$pdlX + $lShort / 2}] [expr {$qbTrackY + 0.1}]
    pair poly $pulLeft [expr {$qbTrackY + 0.1}] [expr {$pulLeft + $lUp}] $polyTop

    # pull-up strip, pdiff, necked to w = 0.15 beside each gate
    pair pdiff [expr {$qContX - 0.14 - $actOver}] $pBottom [expr {$pulLeft - $polyDiff}] $pTop
    rect pdiff [expr {$pulLeft - $polyDiff}] $pGate [expr {$width - $pulLeft + $polyDiff}] [expr {$pGate + $wUp}]
    rect pdiff [expr {$vddContX - $actOver}] $pBottom [expr {$vddContX + $cont + $actOver}] $pTop

    # contacts on diffusion
    set pContY [expr {$pBottom + $actOver}]
    pair ndc [expr {$blLeft + $actOver}] $blContY [expr {$blLeft + $actOver + $cont}] [expr {$blContY + $cont}]
    pair ndc $qContX $qContY [expr {$qContX + $cont}] [expr {$qContY + $cont}]
    pair pdc [expr {$qContX - 0.14}] $pContY [expr {$qContX - 0.14 + $cont}] [expr {$pContY + $cont}]
    contact pdc $vddContX $pContY

    # bit-line strap, Metal1, joining both access devices
    rect metal1 [expr {$blLeft + 0.02}] $strapBottom [expr {$width - $blLeft - 0.02}] $strapTop
    rect via1 [expr {$centre - $via / 2}] [expr {$strapBottom + 0.005}] [expr {$centre + $via / 2}] [expr {$strapTop - 0.005}]
    rect metal2 [expr {$centre - $via / 2}] 0 [expr {$centre + $via / 2}] $height

    # storage nodes, Metal1, crossing on two tracks
    pair metal1 $qContX $qContY [expr {$qContX + $cont}] [expr {$pContY + $cont}]
    pair metal1 [expr {$qContX - 0.05}] $qContY [expr {$qContX + $cont + 0.05}] [expr {$qContY + $cont}]
    pair metal1 [expr {$qContX - 0.19}] $pContY [expr {$qContX + $cont}] [expr {$pContY + $cont}]
    set padX [expr {$width - $pdlX - $lShort / 2 - 0.15}]
    rect poly [expr {$padX - 0.07}] [expr {$qTrackY - 0.07}] [expr {$padX + $cont + 0.07}] [expr {$qTrackY + $cont + 0.07}]
    contact pc $padX $qTrackY
    rect metal1 $qContX $qTrackY [expr {$padX + $cont + 0.05}] [expr {$qTrackY + $cont}]
    set padX [expr {$pdlX + $lShort / 2 - 0.01}]
    rect poly [expr {$padX - 0.07}] [expr {$qbTrackY - 0.07}] [expr {$padX + $cont + 0.07}] [expr {$qbTrackY + $cont + 0.07}]
    contact pc $padX $qbTrackY
    rect metal1 [expr {$padX - 0.05}] $qbTrackY [expr {$width - $qContX}] [expr {$qbTrackY + $cont}]

    # VDD to the pull-ups
    rect metal1 $vddContX $pContY [expr {$vddContX + $cont}] $height
    rect metal1 [expr {$vddContX - 0.05}] $pContY [expr {$vddContX + $cont + 0.05}] [expr {$pContY + $cont}]

    # word lines, Metal3, strapped down to the access gates
    set stackLeft [list $stackX [expr {$width - 0.515}]]
    set gates [expr {$tied ? 1 : 2}]
    for {set side 0} {$side < $gates} {incr side} {
        set x [lindex $stackLeft $side]
        set padX [expr {$side ? $x : $x + 0.04}]
        rect poly [expr {$padX - 0.07}] [expr {$qTrackY - 0.07}] [expr {$padX + $cont + 0.07}] [expr {$qTrackY + $cont + 0.07}]
        contact pc $padX $qTrackY
        rect metal1 [expr {$side ? $x - 0.05 : $x - 0.15}] [expr {$wlY - 0.005}] [expr {$side ? $x + $via + 0.15 : $x + $via + 0.05}] [expr {$wlY + $via + 0.02}]
        rect via1 $x $wlY [expr {$x + $via}] [expr {$wlY + $via}]
        set top [expr {$side ? $wl2Y + $via + 0.065 : $wlY + $via + 0.095}]
        rect metal2 [expr {$x - 0.09}] [expr {$wlY - 0.095}] [expr {$x + $via + 0.11}] $top
        set y [expr {$side ? $wl2Y : $wlY}]
        rect via2 $x $y [expr {$x + $via}] [expr {$y + $via}]
    }
    set wlLeft [expr {$tied ? $wlInset : 0}]
    rect metal3 $wlLeft [expr {$wlY - 0.02}] [expr {$width - $wlLeft}] [expr {$wlY + $via + 0.02}]
    if {!$tied} {
        rect metal3 0 [expr {$wl2Y - 0.02}] $width [expr {$wl2Y + $via + 0.02}]
    }

    # replica ties: QB to VDD, the right access gate to VSS
    if {$tied} {
        set x [expr {$width - $qContX + 0.14}]
        rect metal1 [expr {$x - $cont}] $pContY $x $height
        set x [expr {$width - $axlX}]
        rect poly [expr {$x - $lShort / 2}] $tapY [expr {$x + $lShort / 2}] [expr {$accessBottom - $gateCap}]
        rect poly [expr {$x - 0.15}] $tapY [expr {$x + 0.15}] [expr {-$tapY}]
        contact pc [expr {$x - $half}] -$half
    }

    # ports, labelled on metal
    set ports [list BL metal2 [expr {$centre - 0.05}] [expr {$height / 2}] \
                   WL metal3 [expr {$wlLeft + 0.1}] [expr {$wlY + 0.05}] \
                   WL2 metal3 0.1 [expr {$wl2Y + 0.05}] \
                   VDD metal1 0.05 [expr {$height - 0.05}] \
                   VSS metal1 0.05 -0.05]
    set index 0
    foreach {port layer x y} $ports {
        if {$tied && $port eq "WL2"} continue
        box values $x $y [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $port center $layer
        port make [incr index]
    }

    box values 0 0 $width $height
    finish $name [format "pitch %.3f um along the word line, %.3f um along the bit line, area %.3f um2" \
                      $width $height [expr {$width * $height}]]
}


proc draw_array {name words bits} {
    foreach var [info globals] { global $var }
    load $name
    set right [expr {$bits * $width}]
    set top [expr {$words * $height}]

    # cells; odd rows are flipped about their upper edge, so each pair shares a VDD rail
    for {set row 0} {$row < $words} {incr row} {
        for {set column 0} {$column < $bits} {incr column} {
            set x [format %.3f [expr {$column * $width}]]
            if {$row % 2} {
                getcell bitcell v child 0 0 parent $x [format %.3f [expr {($row + 1) * $height}]]
            } else {
                getcell bitcell child 0 0 parent $x [format %.3f [expr {$row * $height}]]
            }
            identify xr${row}c$column
        }
    }

    # rail straps, Metal1: VSS down the left side, VDD down the right
    # They stay 0.28 um wide to keep clear of the wide-metal spacing rules (M1.e, M1.f).
    set strapWidth 0.28
    set strapGap 0.3
    set vssLeft [expr {-$strapGap - $strapWidth}]
    set vddRight [expr {$right + $strapGap + $strapWidth}]
    rect metal1 $vssLeft [expr {-$rail / 2}] [expr {-$strapGap}] [expr {$top + $rail / 2}]
    rect metal1 [expr {$right + $strapGap}] [expr {$height - $rail / 2}] $vddRight [expr {$top - $height + $rail / 2}]
    for {set row 0} {$row <= $words} {incr row 2} {
        set y [expr {$row * $height}]
        rect metal1 $vssLeft [expr {$y - $rail / 2}] 0.1 [expr {$y + $rail / 2}]
        if {$row < $words} {
            set y [expr {$y + $height}]
            rect metal1 [expr {$right - 0.1}] [expr {$y - $rail / 2}] $vddRight [expr {$y + $rail / 2}]
        }
    }

    # ports, in the schematic's order
    global portIndex
    set portIndex 0
    for {set column 0} {$column < $bits} {incr column} {
        pin BL$column metal2 [expr {$column * $width + $centre}] [expr {$height / 2}]
    }
    foreach {prefix track} [list WL $wlY WL2_ $wl2Y] {
        set offset [expr {$track + $via / 2}]
        for {set row 0} {$row < $words} {incr row} {
            set y [expr {$row % 2 ? ($row + 1) * $height - $offset : $row * $height + $offset}]
            pin $prefix$row metal3 0.15 $y
        }
    }
    pin VDD metal1 [expr {$vddRight - $strapWidth / 2}] [expr {$top / 2}]
    pin VSS metal1 [expr {$vssLeft + $strapWidth / 2}] [expr {$top / 2}]

    select top cell
    finish $name [format "%d x %d cells, %.3f x %.3f um at the cell pitch, %s" $words $bits $right $top [overall]]
}

proc draw_replica {name words active} {
    foreach var [info globals] { global $var }
    load $name
    set top [expr {$words * $height}]

    # tied cells, mirrored row by row as in the array
    for {set row 0} {$row < $words} {incr row} {
        if {$row % 2} {
            getcell bitcell_tied v child 0 0 parent 0 [format %.3f [expr {($row + 1) * $height}]]
        } else {
            getcell bitcell_tied child 0 0 parent 0 [format %.3f [expr {$row * $height}]]
        }
        identify xrep$row
    }

    # shield, Metal2, where the next column's bit line would run
    # It stands in for a quiet neighbour on the outer side and also serves as the VSS strap.
    # Nothing is drawn on the inner side, which is kept for the array's last column.
    set shieldLeft [expr {$width + $centre - $via / 2}]
    set shieldRight [expr {$shieldLeft + $via}]
    rect metal2 $shieldLeft [expr {-$rail / 2 - 0.05}] $shieldRight [expr {$top + $rail / 2 + 0.05}]

    # rail straps: VSS rails onto the shield, VDD rails under it to a Metal1 strap
    set strapWidth 0.28
    set vddLeft [expr {$shieldRight + 0.3}]
    set vddRight [expr {$vddLeft + $strapWidth}]
    rect metal1 $vddLeft [expr {$height - $rail / 2}] $vddRight [expr {$top - $height + $rail / 2}]
    for {set row 0} {$row <= $words} {incr row 2} {
        set y [expr {$row * $height}]
        rect metal1 [expr {$width - 0.1}] [expr {$y - $rail / 2}] [expr {$shieldRight + 0.05}] [expr {$y + $rail / 2}]
        rect via1 $shieldLeft [expr {$y - $via / 2}] $shieldRight [expr {$y + $via / 2}]
        if {$row < $words} {
            set y [expr {$y + $height}]
            rect metal1 [expr {$width - 0.1}] [expr {$y - $rail / 2}] $vddRight [expr {$y + $rail / 2}]
        }
    }

    # word lines: the first rows to a Metal3 strap over the VDD strap, the rest onto the shield
    # Each starts inside the tied cell, where its word line ends short of the edge.
    set offset [expr {$wlY + $via / 2}]
    set wlStart [expr {$width - $wlInset - 0.1}]
    for {set row 0} {$row < $words} {incr row} {
        set y [expr {$row % 2 ? ($row + 1) * $height - $offset : $row * $height + $offset}]
        set bottom [expr {$y - $via / 2 - 0.02}]
        set upper [expr {$y + $via / 2 + 0.02}]
        if {$row < $active} {
            rect metal3 $wlStart $bottom $vddRight $upper
            if {$row == 0} { set rwlBottom $bottom }
            set rwlTop $upper
        } else {
            rect metal3 $wlStart $bottom [expr {$shieldRight + 0.05}] $upper
            rect via2 $shieldLeft [expr {$y - $via / 2}] $shieldRight [expr {$y + $via / 2}]
        }
    }
    rect metal3 $vddLeft $rwlBottom $vddRight $rwlTop

    # ports, in the schematic's order
    global portIndex
    set portIndex 0
    set strapMiddle [expr {($vddLeft + $vddRight) / 2}]
    pin RBL metal2 $centre [expr {$height / 2}]
    pin RWL metal3 $strapMiddle [expr {($rwlBottom + $rwlTop) / 2}]
    pin VDD metal1 $strapMiddle [expr {$top / 2}]
    pin VSS metal2 [expr {$shieldLeft + $via / 2}] [expr {$top / 2 + $height / 2}]

    select top cell
    finish $name [format "%d tied cells, %d on RWL, %s" $words $active [overall]]
}

file mkdir build/layout
draw_cell bitcell 0
draw_cell bitcell_tied 1
draw_array array 16 16
draw_replica replica 16 7
quit -noprompt
