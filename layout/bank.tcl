# Bank: the drawn array with its column slices, sense amplifiers and word-line drivers, abutted

source layout/rules.tcl

set words 16
set bits 16
set arrayRight [expr {$bits * $width}]
set arrayTop [expr {$words * $height}]
set strapWidth 0.28
set strapGap 0.30

# column slice, as layout/column.tcl draws it
set sliceHeight 5.28
set columnBuses {PREB 1.06 W0EN 1.55 W1EN 2.04}
set columnBusWidth 0.28
set dataLines {D 0.60 DB 2.35}

# sense amplifier, two columns wide
set ampWidth [expr {2 * $width}]
set ampHeight 16.90
set ampBuses {SAE 15.79 PREB 16.22 VREF 16.65}
set ampBusWidth 0.21
set ampVdd {0.50 10.29}
set ampVss {4.56 15.11}
set ampQ 3.70
set ampSo 2.16
set ampThrough [expr {1.5 * $width}]

# word-line row and the predecoded tracks that it leaves free
source build/layout/wlrow_place.tcl
set highTrack0 0.40
set lowTrack0 2.24
set trackPitch 0.46
set highTap 0.705
set lowTap 1.215

# A bank left by an earlier run keeps its instances through erase, so it starts from nothing.
file delete -force build/layout/bank.mag
addpath build/layout
load bank
select top cell
erase

# array, and one column slice under each bit line
getcell array child 0 0 parent 0 0
identify xarray
for {set column 0} {$column < $bits} {incr column} {
    getcell column child 0 0 parent [format %.3f [expr {$column * $width}]] -$sliceHeight
    identify xcolumn$column
}

# sense amplifiers: even columns in the upper row, odd columns mirrored in the lower row
# A channel between the rows takes the upper row's outputs to free tracks of the lower row.
set channel 1.00
set upperBottom [expr {-$sliceHeight - $ampHeight}]
set lowerBottom [expr {$upperBottom - $channel - $ampHeight}]
set bottom $lowerBottom
for {set pair 0} {$pair < $bits / 2} {incr pair} {
    set x [expr {$pair * $ampWidth}]
    getcell senseamp child 0 0 parent [format %.3f $x] [format %.3f $upperBottom]
    identify xsense[expr {2 * $pair}]
    getcell senseamp h child 0 0 parent [format %.3f [expr {$x + $ampWidth}]] [format %.3f $lowerBottom]
    identify xsense[expr {2 * $pair + 1}]
}

# word-line drivers left of the array, odd rows mirrored as in the array
set rowLeft -$rowWidth
for {set row 0} {$row < $words} {incr row} {
    if {$row % 2} {
        getcell wlrow v child 0 0 parent $rowLeft [format %.3f [expr {($row + 1) * $height}]]
    } else {
        getcell wlrow child 0 0 parent $rowLeft [format %.3f [expr {$row * $height}]]
    }
    identify xrow$row
}

# channel between the amplifier rows
# The odd column's bit line crosses on Metal2. The upper amplifier's SO takes the lower one's
# spare through line at x = 1.475, and its Q drops to Metal4 there, between the data lines.
set channelTop $upperBottom
set channelBottom [expr {$upperBottom - $channel}]
set jog [expr {($channelTop + $channelBottom) / 2}]
set qDrop [expr {$ampWidth - $ampThrough}]
for {set pair 0} {$pair < $bits / 2} {incr pair} {
    set x [expr {$pair * $ampWidth}]
    set through [expr {$x + $ampThrough}]
    rect metal2 [expr {$through - 0.1}] $channelBottom [expr {$through + 0.1}] $channelTop
    set spare [expr {$x + $ampWidth - $ampThrough}]
    set so [expr {$x + $ampSo}]
    rect metal2 [expr {$so - 0.15}] [expr {$jog - 0.1}] [expr {$so + 0.15}] $channelTop
    rect metal2 [expr {$spare - 0.1}] [expr {$jog - 0.1}] [expr {$so + 0.15}] [expr {$jog + 0.1}]
    rect metal2 [expr {$spare - 0.1}] $channelBottom [expr {$spare + 0.1}] [expr {$jog + 0.1}]
    set q [expr {$x + $ampQ}]
    set drop [expr {$x + $qDrop}]
    rect metal3 [expr {$q - 0.1}] [expr {$jog - 0.12}] [expr {$q + 0.1}] $channelTop
    rect metal3 [expr {$drop - 0.15}] [expr {$jog - 0.12}] [expr {$q + 0.1}] [expr {$jog + 0.12}]
    rect via3 [expr {$drop - 0.1}] [expr {$jog - 0.1}] [expr {$drop + 0.1}] [expr {$jog + 0.1}]
    rect metal4 [expr {$drop - 0.1}] $bottom [expr {$drop + 0.1}] [expr {$jog + 0.15}]
}

# data lines, Metal4, from the slices down through both amplifier rows
for {set column 0} {$column < $bits} {incr column} {
    foreach {name offset} $dataLines {
        set x [expr {$column * $width + $offset}]
        rect metal4 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] -$sliceHeight
    }
}

# VSS strap down the left side, VDD strap down the right, each joined to its rails below the array
# The replica column is left out, because the VDD strap runs where it would abut column 15.
set vssLeft [expr {-$strapGap - $strapWidth}]
set vssRight -$strapGap
set vddLeft [expr {$arrayRight + $strapGap}]
set vddRight [expr {$vddLeft + $strapWidth}]
set topBus [expr {$arrayTop + 0.62}]
rect metal1 $vssLeft [expr {$bottom + 0.3}] $vssRight 0
rect metal1 $vddLeft [expr {$bottom + 0.3}] $vddRight [expr {$topBus + $strapWidth / 2}]
rect metal1 [expr {$arrayRight - 0.1}] [expr {-$sliceHeight - $rail / 2}] $vddRight [expr {-$sliceHeight + $rail / 2}]
set vddRails {}
set vssRails {}
foreach base [list $upperBottom $lowerBottom] {
    foreach y $ampVdd { lappend vddRails [expr {$base + $y}] }
    foreach y $ampVss { lappend vssRails [expr {$base + $y}] }
}
foreach y $vddRails {
    rect metal1 [expr {$arrayRight - 0.1}] [expr {$y - 0.14}] $vddRight [expr {$y + 0.14}]
}
foreach y $vssRails {
    rect metal1 $vssLeft [expr {$y - 0.14}] 0.1 [expr {$y + 0.14}]
}

# VDD of the drivers' NAND3s: their Metal2 strap up to a Metal1 bus over the array, onto the VDD strap
set x [expr {$rowLeft + $rowVdd}]
rect metal2 [expr {$x - 0.1}] [expr {$arrayTop - 0.1}] [expr {$x + 0.1}] [expr {$topBus + 0.15}]
rect via1 [expr {$x - 0.1}] [expr {$topBus - 0.1}] [expr {$x + 0.1}] [expr {$topBus + 0.1}]
rect metal1 [expr {$x - 0.15}] [expr {$topBus - $strapWidth / 2}] $vddRight [expr {$topBus + $strapWidth / 2}]

# predecoded lines, Metal2, through the drivers' rows, each row tapping its LOW and HIGH
for {set line 0} {$line < 4} {incr line} {
    foreach group {HIGH LOW} track0 [list $highTrack0 $lowTrack0] {
        set x [expr {$rowLeft + $track0 + $line * $trackPitch}]
        set track($group$line) $x
        rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $arrayTop
    }
}
for {set row 0} {$row < $words} {incr row} {
    foreach group {HIGH LOW} line [list [expr {$row / 4}] [expr {$row % 4}]] tap [list $highTap $lowTap] {
        set x $track($group$line)
        set y [expr {$row % 2 ? ($row + 1) * $height - $tap : $row * $height + $tap}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# control buses, Metal3, out to the left edge; the lower amplifier row joins the upper on Metal2
set joinX -1.40
foreach {bus offset} $columnBuses {
    set y [expr {-$sliceHeight + $offset}]
    set busY($bus) $y
    rect metal3 $rowLeft [expr {$y - $columnBusWidth / 2}] 0.1 [expr {$y + $columnBusWidth / 2}]
}
foreach {bus offset} $ampBuses {
    set upper [expr {$upperBottom + $offset}]
    set lower [expr {$lowerBottom + $offset}]
    rect metal3 $rowLeft [expr {$upper - $ampBusWidth / 2}] 0.1 [expr {$upper + $ampBusWidth / 2}]
    rect metal3 [expr {$joinX - 0.15}] [expr {$lower - $ampBusWidth / 2}] 0.1 [expr {$lower + $ampBusWidth / 2}]
    set top $upper
    if {$bus eq "PREB"} { set top $busY(PREB) }
    rect metal2 [expr {$joinX - 0.1}] [expr {$lower - 0.2}] [expr {$joinX + 0.1}] [expr {$top + 0.2}]
    foreach y [lsort -unique [list $lower $upper $top]] {
        rect via2 [expr {$joinX - 0.1}] [expr {$y - 0.1}] [expr {$joinX + 0.1}] [expr {$y + 0.1}]
    }
    set busY($bus) $upper
    set joinX [expr {$joinX - 0.6}]
}

# ports, in the schematic's order
set portIndex 0
set portTop [expr {$arrayTop - 0.3}]
foreach {name x} $rowEnables {
    pin $name metal2 [expr {$rowLeft + $x}] $portTop
}
foreach group {LOW HIGH} {
    for {set line 0} {$line < 4} {incr line} {
        pin $group$line metal2 $track($group$line) $portTop
    }
}
foreach bus {PREB W0EN W1EN SAE VREF} {
    pin $bus metal3 [expr {$rowLeft + 0.15}] $busY($bus)
}
foreach {prefix offset} $dataLines {
    for {set column 0} {$column < $bits} {incr column} {
        pin $prefix$column metal4 [expr {$column * $width + $offset}] [expr {$bottom + 0.15}]
    }
}
# Q and SO of the upper row leave on the channel's tracks, those of the lower row as the cell draws them
for {set column 0} {$column < $bits} {incr column} {
    set x [expr {($column / 2) * $ampWidth}]
    if {$column % 2} {
        pin Q$column metal3 [expr {$x + $ampWidth - $ampQ}] [expr {$bottom + 0.1}]
    } else {
        pin Q$column metal4 [expr {$x + $qDrop}] [expr {$bottom + 0.15}]
    }
}
for {set column 0} {$column < $bits} {incr column} {
    set x [expr {($column / 2) * $ampWidth}]
    if {$column % 2} {
        pin SO$column metal2 [expr {$x + $ampWidth - $ampSo}] [expr {$bottom + 0.1}]
    } else {
        pin SO$column metal2 [expr {$x + $ampWidth - $ampThrough}] [expr {$bottom + 0.1}]
    }
}
pin VDDH metal2 [expr {$rowLeft + $rowVddh}] $portTop
pin VDD metal1 [expr {$vddRight - $strapWidth / 2}] [expr {$arrayTop / 2}]
pin VSS metal1 [expr {$vssLeft + $strapWidth / 2}] [expr {$arrayTop / 2}]

select top cell
finish bank [format "%d x %d array with slices, amplifiers and drivers, %s" $words $bits [overall]]
quit -noprompt
