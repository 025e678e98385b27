# Column slice: bit-line precharge and the two pull-down write stacks, one for each bit line below the array

source layout/rules.tcl

proc draw_column {name} {
    foreach var [info globals] { global $var }
    load $name
    select top cell
    erase

    set half [expr {$cont / 2}]
    set gate $lShort

    # pull-down strip, ndiff, VSS at both ends and BL in the middle
    # Data devices are 2.0 um to hold BL low against a cell at slow, and the enables 1.2 um since
    # W0EN and W1EN each drive the whole row of slices. The strip's bottom clears the three buses
    # below by M3.b, and it widens only 0.23 um past the data gates (Act.c) to keep the stack nodes
    # small.
    set wData 2.0
    set wEnable 1.2
    set stripBottom 2.73
    set stripTop [expr {$stripBottom + $wData}]
    set enableTop [expr {$stripBottom + $wEnable}]
    set stripLeft [expr {$actSpace / 2}]
    set vssContX [expr {$stripLeft + $actOver}]
    set dataX [expr {$vssContX + $cont + $contPoly}]
    set enableX [expr {$centre - $half - $contPoly - $gate}]
    set jogX [expr {$dataX + $gate + 0.23}]
    pair ndiff $stripLeft $stripBottom $jogX $stripTop
    rect ndiff $jogX $stripBottom [expr {$width - $jogX}] $enableTop

    # gates, poly, each down to a contact below the strip
    set padBottom [expr {$stripBottom - $polyDiff - $cont - 2 * 0.07}]
    set contY [expr {$padBottom + 0.07}]
    pair poly $dataX $padBottom [expr {$dataX + $gate}] [expr {$stripTop + $gateCap}]
    pair poly $enableX $padBottom [expr {$enableX + $gate}] [expr {$enableTop + $gateCap}]

    # data gates: the contact sits under the Metal4 line, so the via stack goes straight up
    set dataLine 0.60
    set stackLeft [expr {$dataLine - $via / 2}]
    pair poly [expr {$dataLine - $half - 0.07}] $padBottom [expr {$dataLine + $half + 0.07}] [expr {$contY + $cont + 0.07}]
    pair pc [expr {$dataLine - $half}] $contY [expr {$dataLine + $half}] [expr {$contY + $cont}]
    set viaY [expr {$contY + $half - $via / 2}]
    # pads lengthened to the minimum areas (M1.d, M2.d, M3.d)
    pair metal1 [expr {$stackLeft - 0.02}] [expr {$viaY - 0.15}] [expr {$stackLeft + $via + 0.02}] [expr {$viaY + $via + 0.05}]
    pair via1 $stackLeft $viaY [expr {$stackLeft + $via}] [expr {$viaY + $via}]
    pair metal2 $stackLeft [expr {$viaY - 0.5}] [expr {$stackLeft + $via}] [expr {$viaY + $via + 0.05}]
    pair via2 $stackLeft $viaY [expr {$stackLeft + $via}] [expr {$viaY + $via}]
    pair metal3 [expr {$dataLine - 0.32}] [expr {$viaY - 0.02}] [expr {$dataLine + 0.32}] [expr {$viaY + $via + 0.02}]
    pair via3 $stackLeft $viaY [expr {$stackLeft + $via}] [expr {$viaY + $via}]
    pair metal4 $stackLeft 0 [expr {$stackLeft + $via}] [expr {$viaY + $via + 0.05}]

    # enable gates: contact under the gate, via1 beside it towards the data stack, clear of BL
    set enableContX [expr {$enableX + $gate / 2 - $half}]
    set enableViaX [expr {$centre - $via / 2 - 0.425}]
    pair poly [expr {$enableContX - 0.07}] $padBottom [expr {$enableContX + $cont + 0.07}] [expr {$contY + $cont + 0.07}]
    pair pc $enableContX $contY [expr {$enableContX + $cont}] [expr {$contY + $cont}]
    pair metal1 [expr {$enableViaX - 0.01}] [expr {$viaY - 0.05}] [expr {$enableContX + $cont}] [expr {$viaY + $via + 0.05}]
    pair via1 $enableViaX $viaY [expr {$enableViaX + $via}] [expr {$viaY + $via}]

    # VSS contacts at both ends, strapped up to the rail
    for {set row 0} {$row < 5} {incr row} {
        set y [expr {$stripBottom + 0.17 + $row * 0.34}]
        pair ndc $vssContX $y [expr {$vssContX + $cont}] [expr {$y + $cont}]
    }

    # BL contacts on the shared drain, clear of the enables' pads below
    set blContX [expr {$centre - $half}]
    foreach y {3.00 3.35 3.70} {
        rect ndc $blContX $y [expr {$blContX + $cont}] [expr {$y + $cont}]
    }
    rect metal1 [expr {$centre - 0.15}] 2.95 [expr {$centre + 0.15}] 3.91
    rect via1 [expr {$centre - $via / 2}] 3.33 [expr {$centre + $via / 2}] 3.53

    # precharge, pdiff in the well along the VDD rail, gate on the left of BL
    # 0.8 um takes a line from 0 V to 90 % of VDD in half the restore gap at fs
    set preBottom 0.31
    set preTop [expr {$preBottom + 0.8}]
    set preX $enableX
    set sourceContX [expr {$preX - $contPoly - $cont}]
    rect pdiff [expr {$sourceContX - $actOver}] $preBottom [expr {$blContX + $cont + $actOver}] $preTop
    foreach x [list $sourceContX $blContX] {
        foreach y [list [expr {$preBottom + $actOver}] [expr {$preTop - $actOver - $cont}]] {
            rect pdc $x $y [expr {$x + $cont}] [expr {$y + $cont}]
        }
    }
    rect metal1 $sourceContX [expr {-$rail / 2}] [expr {$sourceContX + $cont}] [expr {$preTop - $actOver + 0.05}]
    rect metal1 [expr {$centre - 0.15}] [expr {$preBottom + 0.02}] [expr {$centre + 0.15}] [expr {$preTop - 0.02}]
    rect via1 [expr {$centre - $via / 2}] 0.61 [expr {$centre + $via / 2}] 0.81

    # precharge gate up to its contact, then Metal2 down to the PREB bus
    set preContY 1.36
    set preContX [expr {$preX + $gate / 2 - $half}]
    set preViaX $enableViaX
    rect poly $preX [expr {$preBottom - $gateCap}] [expr {$preX + $gate}] $preContY
    rect poly [expr {$preContX - 0.07}] [expr {$preContY - 0.07}] [expr {$preContX + $cont + 0.07}] [expr {$preContY + $cont + 0.07}]
    rect pc $preContX $preContY [expr {$preContX + $cont}] [expr {$preContY + $cont}]
    set preViaY [expr {$preContY + $half - $via / 2}]
    rect metal1 [expr {$preViaX - 0.01}] [expr {$preViaY - 0.05}] [expr {$preContX + $cont}] [expr {$preViaY + $via + 0.05}]
    rect via1 $preViaX $preViaY [expr {$preViaX + $via}] [expr {$preViaY + $via}]

    # well and its tie on the VDD rail
    rect nwell 0 0 $width [expr {$preTop + $wellOver}]
    set tieX 2.10
    rect nsd $tieX $preBottom [expr {$tieX + 0.40}] [expr {$preBottom + 0.40}]
    contact nsc [expr {$tieX + 0.12}] [expr {$preBottom + 0.12}]
    rect metal1 [expr {$tieX + 0.12}] [expr {-$rail / 2}] [expr {$tieX + 0.12 + $cont}] [expr {$preBottom + 0.12 + $cont + 0.05}]

    # control buses, Metal3, edge to edge: PREB lowest, then W0EN, then W1EN
    set busWidth 0.28
    set buses {}
    set y 0.92
    foreach bus {PREB W0EN W1EN} {
        rect metal3 0 $y $width [expr {$y + $busWidth}]
        dict set buses $bus $y
        set y [expr {$y + $busWidth + $m3Space}]
    }

    # drops from the gates' via1 to the buses on Metal2, W1EN and PREB left of BL, W0EN right
    set rightViaX [expr {$width - $enableViaX - $via}]
    set drops [list PREB $preViaX [expr {$preViaY + $via + 0.14}] \
                   W0EN $rightViaX [expr {$viaY + $via + 0.05}] \
                   W1EN $enableViaX [expr {$viaY + $via + 0.05}]]
    foreach {bus x top} $drops {
        set busY [dict get $buses $bus]
        set y [expr {$busY + ($busWidth - $via) / 2}]
        rect via2 $x $y [expr {$x + $via}] [expr {$y + $via}]
        rect metal2 $x [expr {$y - 0.05}] [expr {$x + $via}] $top
    }

    # rails, Metal1; the VSS rail and its substrate tie repeat the array's bottom row exactly
    # The strip stops 0.55 um below the rail, clear of that row's tie, its source tabs and the
    # tied cells' grounded gates, which all reach 0.185 um below the array's edge.
    set sliceHeight [expr {$stripTop + 0.55}]
    rect metal1 0 [expr {-$rail / 2}] $width [expr {$rail / 2}]
    rect metal1 0 [expr {$sliceHeight - $rail / 2}] $width [expr {$sliceHeight + $rail / 2}]
    rect psd 0.62 [expr {$sliceHeight - 0.185}] 1.225 [expr {$sliceHeight + 0.185}]
    contact psc 0.84 [expr {$sliceHeight - $half}]
    pair metal1 $vssContX [expr {$stripBottom + 0.12}] [expr {$vssContX + $cont}] $sliceHeight

    # bit line, Metal2, bottom edge to top edge
    rect metal2 [expr {$centre - $via / 2}] 0 [expr {$centre + $via / 2}] $sliceHeight

    # ports, in the schematic's order
    global portIndex
    set portIndex 0
    pin BL metal2 $centre [expr {$sliceHeight / 2}]
    foreach bus {PREB W0EN W1EN} {
        pin $bus metal3 0.15 [expr {[dict get $buses $bus] + $busWidth / 2}]
    }
    pin D metal4 $dataLine 0.15
    pin DB metal4 [expr {$width - $dataLine}] 0.15
    pin VDD metal1 0.30 0
    pin VSS metal1 0.30 $sliceHeight

    box values 0 0 $width $sliceHeight
    finish $name [format "pitch %.3f um, %.3f um tall, area %.3f um2" $width $sliceHeight [expr {$width * $sliceHeight}]]
}

file mkdir build/layout
draw_column column
quit -noprompt
