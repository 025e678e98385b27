# Sense amplifier, two columns wide, painted from boxes

source layout/rules.tcl

set ampWidth [expr {2 * $width}]
set ampHeight 16.90
set blX [expr {$width / 2}]
set throughX [expr {$width * 1.5}]
set lPair 0.20

# a column of diffusion contacts from y1 to y2, with its Metal1
proc column {type x y1 y2 {full 1}} {
    global cont
    set count [expr {max(1, int(($y2 - $y1 - 0.14 + 0.18) / 0.34 + 1e-6))}]
    set span [expr {$count * $cont + ($count - 1) * 0.18}]
    set first [expr {$y1 + ($y2 - $y1 - $span) / 2}]
    set y $first
    for {set index 0} {$index < $count} {incr index} {
        rect $type $x $y [expr {$x + $cont}] [expr {$y + $cont}]
        set y [expr {$y + 0.34}]
    }
    if {$full} {
        rect metal1 $x [expr {$y1 + 0.02}] [expr {$x + $cont}] [expr {$y2 - 0.02}]
    } else {
        rect metal1 $x [expr {$first - 0.05}] [expr {$x + $cont}] [expr {$first + $span + 0.05}]
    }
}

# a poly pad and its contact, centred on x y, with Metal1 over the contact
proc gatepad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

# vias centred on x y, with the metal around them stretched along "h" or "v"
proc cut {layer below above x y along} {
    set long [expr {$along eq "h" ? 0.15 : 0.105}]
    set short [expr {$along eq "h" ? 0.105 : 0.15}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect $below [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    rect $above [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
}

proc via1at {x y {along v}} { cut via1 metal1 metal2 $x $y $along }
proc via2at {x y {along v}} { cut via2 metal2 metal3 $x $y $along }

# a vertical pad of 0.2 x 0.72 um, which meets the minimum area of Metal2 to Metal4
proc tallpad {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
}

proc hwire {layer x1 x2 y {w 0.2}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

load senseamp
select top cell
erase

# rails, Metal1, edge to edge
set railWidth 0.28
set vddLow 0.50
set vssMid 4.56
set vddMid 10.29
set vssTop 15.11
foreach y [list $vddLow $vssMid $vddMid $vssTop] {
    hwire metal1 0 $ampWidth $y $railWidth
}

# ties under the rails
proc tie {type contactType x1 x2 y} {
    rect $type $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.12}]} {$x + 0.16 <= $x2 - 0.07} {set x [expr {$x + 0.36}]} {
        rect $contactType $x [expr {$y - 0.08}] [expr {$x + 0.16}] [expr {$y + 0.08}]
    }
}
tie nsd nsc 4.30 5.30 $vddLow
tie psd psc 4.90 5.60 $vssMid
tie nsd nsc 3.90 4.90 $vddMid
tie psd psc 3.50 4.50 $vssTop

# wells: output stage, then the latch and front-end p devices
# The output well reaches past both sides, so the left p column keeps NW.c; neighbours' wells merge with it.
rect nwell -0.15 0.11 [expr {$ampWidth + 0.15}] 2.71
rect nwell 0 6.25 $ampWidth 11.74

# ---------------------------------------------------------------- output stage
# p devices hang from y = 2.40, n devices stand on y = 3.44
set outP 2.40
set outN 3.44

# p diffusion: VDD | sob | ql | qlb | VDD | ql | qlb | SO | VDD | qlb | Q
rect pdiff 0.165 [expr {$outP - 0.6}] 1.045 $outP
rect pdiff 1.045 [expr {$outP - 0.3}] 1.965 $outP
rect pdiff 1.965 [expr {$outP - 0.6}] 2.575 $outP
rect pdiff 2.575 [expr {$outP - 1.6}] 3.865 $outP
column pdc 0.235 [expr {$outP - 0.6}] $outP
column pdc 0.815 [expr {$outP - 0.6}] $outP
column pdc 1.425 [expr {$outP - 0.3}] $outP
column pdc 2.035 [expr {$outP - 0.6}] $outP
column pdc 2.645 [expr {$outP - 1.6}] $outP
# Q's contacts stay clear of its via to Metal2
column pdc 3.635 [expr {$outP - 1.3}] $outP

# n diffusion: ql | sob | nset | qlb | VSS | ql | nreset | SO | qlb, then VSS | qlb | Q
rect ndiff 0.20 $outN 1.35 [expr {$outN + 0.4}]
rect ndiff 1.35 $outN 2.81 [expr {$outN + 0.6}]
rect ndiff 3.02 $outN 3.83 [expr {$outN + 0.8}]
column ndc 0.27 $outN [expr {$outN + 0.4}]
column ndc 1.42 $outN [expr {$outN + 0.6}]
column ndc 2.58 $outN [expr {$outN + 0.6}]
column ndc 3.09 $outN [expr {$outN + 0.8}]
column ndc 3.60 $outN [expr {$outN + 0.8}]

# gates: p at L 0.2, n at the schematic's L; each runs across the gap
foreach {pLeft wP nLeft wN lN} {
    0.505 0.6 0.54 0.4 0.13
    1.115 0.3 1.15 0.4 0.13
    1.695 0.3 1.73 0.6 0.13
    2.305 0.6 2.34 0.6 0.13
    3.325 1.6 3.36 0.8 0.13
} {
    rect poly $pLeft [expr {$outP - $wP - 0.18}] [expr {$pLeft + 0.2}] [expr {$outN - 0.10}]
    rect poly $nLeft [expr {$outN - 0.10}] [expr {$nLeft + $lN}] [expr {$outN + $wN + 0.18}]
}

# gap tracks: qlb low, ql high
set trackQlb [expr {$outP + 0.32}]
set trackQl [expr {$outN - 0.32}]
gatepad 0.445 $trackQlb
gatepad 1.235 $trackQlb
gatepad 1.70 $trackQl
gatepad 2.265 $trackQl
gatepad 3.34 $trackQlb
hwire metal1 1.155 3.42 $trackQlb 0.16
hwire metal1 0.27 1.83 $trackQl 0.16
vwire metal1 0.35 $trackQl [expr {$outN + 0.1}] 0.16
vwire metal1 0.895 [expr {$outP - 0.1}] $trackQl 0.16
vwire metal1 2.115 [expr {$outP - 0.1}] $trackQlb 0.16
vwire metal1 2.66 $trackQlb [expr {$outN + 0.1}] 0.16

# Q joins its two columns across the gap
rect metal1 3.595 [expr {$outP - 1.55}] 3.805 $outP
rect metal1 3.60 $outP 3.795 [expr {$outN + 0.6}]

# supplies
foreach x {0.315 1.505 2.725} { vwire metal1 $x $vddLow [expr {$outP - 0.2}] 0.16 }
foreach {x top} [list 1.50 [expr {$outN + 0.4}] 3.17 [expr {$outN + 0.4}]] { vwire metal1 $x $top $vssMid 0.16 }

# ---------------------------------------------------------------- latch and output inverters
# n devices hang from y = 5.50, p devices stand on y = 6.56
set latchN 5.50
set latchP 6.56

# n diffusion: VSS | zero | one | fbl | VSS | fref | zero | one | VSS
rect ndiff 0.46 [expr {$latchN - 0.6}] 1.34 $latchN
rect ndiff 1.34 [expr {$latchN - 0.2}] 2.19 $latchN
rect ndiff 1.615 [expr {$latchN - 0.3}] 1.915 $latchN
rect ndiff 2.19 [expr {$latchN - 0.6}] 3.07 $latchN
column ndc 0.53 [expr {$latchN - 0.6}] $latchN
column ndc 1.11 [expr {$latchN - 0.6}] $latchN
column ndc 1.685 [expr {$latchN - 0.3}] $latchN
column ndc 2.26 [expr {$latchN - 0.6}] $latchN
column ndc 2.84 [expr {$latchN - 0.6}] $latchN

# p diffusion: one | zero | pone | fbl | VDD | fref | pzero | one | zero
rect pdiff 0.46 $latchP 1.07 [expr {$latchP + 1.6}]
rect pdiff 1.07 $latchP 2.46 [expr {$latchP + 3.0}]
rect pdiff 2.46 $latchP 3.07 [expr {$latchP + 1.6}]
column pdc 0.53 $latchP [expr {$latchP + 1.6}]
column pdc 1.685 $latchP [expr {$latchP + 3.0}]
column pdc 2.84 $latchP [expr {$latchP + 1.6}]

# inverters: sob | one | supply | zero | SO
rect ndiff 3.28 [expr {$latchN - 0.5}] 4.60 $latchN
rect pdiff 3.28 $latchP 4.60 [expr {$latchP + 0.3}]
foreach x {3.35 3.86 4.37} {
    column ndc $x [expr {$latchN - 0.5}] $latchN
    column pdc $x $latchP [expr {$latchP + 0.3}]
}

# latch gates: the pair with the wide p devices (fbl, fref) at L 0.13 on the n side
foreach {pLeft wP lP nLeft wN lN} {
    0.80 1.6 0.2 0.80 0.6 0.2
    1.375 3.0 0.2 1.41 0.2 0.13
    1.955 3.0 0.2 1.99 0.2 0.13
    2.53 1.6 0.2 2.53 0.6 0.2
    3.62 0.3 0.13 3.62 0.5 0.13
    4.13 0.3 0.13 4.13 0.5 0.13
} {
    rect poly $nLeft [expr {$latchN - $wN - 0.18}] [expr {$nLeft + $lN}] [expr {$latchN + 0.10}]
    rect poly $pLeft [expr {$latchN + 0.10}] [expr {$pLeft + $lP}] [expr {$latchP + $wP + 0.18}]
}

# gap tracks: zero low, one high
set trackZero [expr {$latchN + 0.32}]
set trackOne [expr {$latchP - 0.32}]
gatepad 0.90 $trackZero
gatepad 2.55 $trackOne
hwire metal1 0.82 3.00 $trackZero 0.16
hwire metal1 0.53 2.66 $trackOne 0.16
vwire metal1 0.61 $trackOne [expr {$latchP + 0.1}] 0.16
vwire metal1 2.92 $trackZero [expr {$latchP + 0.1}] 0.16
vwire metal1 2.34 [expr {$latchN - 0.1}] $trackZero 0.16

# one from the n column up to its track, on Metal2
via1at 1.19 [expr {$latchN - 0.3}]
via1at 1.19 $trackOne h
vwire metal2 1.19 [expr {$latchN - 0.3}] $trackOne

# inverter gates take their pads above the p strip
set padZero [expr {$latchP + 0.72}]
set padOne [expr {$latchP + 1.22}]
rect poly 4.13 [expr {$latchP + 0.3}] 4.26 [expr {$padZero + 0.15}]
rect poly 3.62 [expr {$latchP + 0.3}] 3.75 [expr {$padOne + 0.15}]
gatepad 4.195 $padZero
gatepad 3.53 $padOne
hwire metal1 2.84 4.275 $padZero 0.16
via1at 2.55 $trackOne
vwire metal2 2.55 $trackOne $padOne
via1at 3.52 $padOne
rect metal1 3.415 [expr {$padOne - 0.15}] 3.625 [expr {$padOne + 0.30}]
hwire metal2 2.45 3.625 $padOne

# sob and SO join their columns across the gap
vwire metal1 3.43 [expr {$latchN - 0.4}] [expr {$latchP + 0.2}] 0.16
vwire metal1 4.45 [expr {$latchN - 0.4}] [expr {$latchP + 0.2}] 0.16

# latch supplies
foreach x {0.61 1.765 2.92 3.94} { vwire metal1 $x $vssMid [expr {$latchN - 0.2}] 0.16 }
vwire metal1 1.765 [expr {$latchP + 0.2}] $vddMid 0.16

# The inverters' p source reaches VDD on Metal2, under the zero wire.
via1at 3.94 [expr {$latchP + 0.15}]
rect metal1 3.835 [expr {$latchP - 0.15}] 4.045 [expr {$latchP + 0.30}]
vwire metal2 3.94 [expr {$latchP + 0.15}] $vddMid
via1at 3.94 $vddMid

# fbl and fref pads above the wide p devices
set padPair [expr {$latchP + 3.0 + 0.26}]
foreach {x gateLeft} {1.40 1.375 2.13 1.955} {
    rect poly $gateLeft [expr {$latchP + 3.0}] [expr {$gateLeft + 0.2}] $padPair
    gatepad $x $padPair
    via1at $x $padPair
    rect metal1 [expr {$x - 0.105}] [expr {$padPair - 0.30}] [expr {$x + 0.105}] [expr {$padPair + 0.15}]
}

# ---------------------------------------------------------------- SO, sob and Q out
# SO: Metal1 to x = 4.95, Metal2 down, Metal3 across to x = 2.16, Metal2 down to the pad and the edge
set soY [expr {$latchN - 0.3}]
hwire metal1 4.45 5.05 $soY 0.16
via1at 4.95 $soY
set soAcross 3.55
set soX 2.16
vwire metal2 4.95 $soAcross $soY
via2at 4.95 $soAcross
hwire metal3 $soX 4.95 $soAcross
via2at $soX $soAcross
via1at $soX $trackQl h
rect metal1 2.01 [expr {$trackQl - 0.14}] 2.345 [expr {$trackQl + 0.16}]
vwire metal2 $soX 0 $soAcross 0.3

# sob: Metal2 down from the n column, across, and down to its pad
set sobAcross 4.04
via1at 3.43 $soY
vwire metal2 3.43 $sobAcross $soY
hwire metal2 0.345 3.535 $sobAcross
vwire metal2 0.445 $trackQlb $sobAcross
via1at 0.445 $trackQlb h
rect metal1 0.25 [expr {$trackQlb - 0.16}] 0.635 [expr {$trackQlb + 0.14}]

# Q: Metal3 down to the edge from the p column
set qX 3.70
via1at $qX 1.00
tallpad metal2 $qX 1.00
via2at $qX 1.00
vwire metal3 $qX 0 1.10

# ---------------------------------------------------------------- front end
# resets and sample switch hang from y = 11.43, the input pair stands on y = 12.47
set frontP 11.43
set pairN 12.47
set pairTop [expr {$pairN + 1.8}]

# resets: fbl | SAE | VDD | SAE | fref
rect pdiff 1.035 [expr {$frontP - 0.3}] 2.495 $frontP
column pdc 1.105 [expr {$frontP - 0.3}] $frontP
column pdc 1.685 [expr {$frontP - 0.3}] $frontP
column pdc 2.265 [expr {$frontP - 0.3}] $frontP
vwire metal1 1.765 $vddMid [expr {$frontP - 0.2}] 0.16

# sample switch: sample | PREB | VREF
rect pdiff 2.705 [expr {$frontP - 0.8}] 3.515 $frontP
column pdc 2.775 [expr {$frontP - 0.8}] $frontP
column pdc 3.285 [expr {$frontP - 0.8}] $frontP

foreach left {1.41 1.99 3.045} {
    set w [expr {$left == 3.045 ? 0.8 : 0.3}]
    rect poly $left [expr {$frontP - $w - 0.18}] [expr {$left + 0.13}] [expr {$frontP + 0.40}]
}

# input pair: fbl | BL | tail | sample | fref, mirrored about the tail column
# The dummy gates lie just off both ends of the diffusion (Gat.d), so they form no device.
rect ndiff 1.035 $pairN 2.495 $pairTop
foreach x {1.105 1.685 2.265} { column ndc $x $pairN $pairTop 0 }
foreach left {0.765 1.375 1.955 2.565} {
    rect poly $left [expr {$pairN - 0.18}] [expr {$left + $lPair}] [expr {$pairTop + 0.2}]
}

# tail device: tail | SAE | VSS
rect ndiff 4.90 $pairN 5.71 [expr {$pairN + 0.45}]
column ndc 4.97 $pairN [expr {$pairN + 0.45}]
column ndc 5.48 $pairN [expr {$pairN + 0.45}]
rect poly 5.24 [expr {$frontP + 0.16}] 5.37 [expr {$pairN + 0.45 + 0.18}]

# front-end gap: SAE and PREB pads low, tail high
set trackLow [expr {$frontP + 0.32}]
set trackHigh [expr {$pairN - 0.32}]
gatepad 1.525 $trackLow
gatepad 2.005 $trackLow
gatepad 3.11 $trackLow
gatepad 5.305 $trackLow
hwire metal1 0.30 2.135 $trackLow 0.16
hwire metal1 2.66 3.19 $trackLow 0.26
hwire metal1 4.80 5.385 $trackLow 0.26
hwire metal1 1.685 5.13 $trackHigh 0.16
vwire metal1 1.765 $trackHigh [expr {$pairN + 0.1}] 0.16
vwire metal1 5.05 $trackHigh [expr {$pairN + 0.1}] 0.16

# fbl and fref down to the latch on Metal2
set pairVia [expr {$pairN + 0.55}]
foreach {x padX} {1.185 1.40 2.345 2.13} {
    via1at $x $pairVia
    via1at $x [expr {$frontP - 0.15}]
    rect metal1 [expr {$x - 0.105}] [expr {$frontP - 0.45}] [expr {$x + 0.105}] $frontP
    vwire metal2 $x $padPair $pairVia
    hwire metal2 [expr {min($x, $padX) - 0.105}] [expr {max($x, $padX) + 0.105}] $padPair 0.3
}

# dummy gates and the tail device's source to the top VSS rail
foreach x {0.865 2.665} {
    rect poly [expr {$x - 0.1}] $pairTop [expr {$x + 0.1}] $vssTop
    gatepad $x $vssTop
}
vwire metal1 5.56 [expr {$pairN + 0.2}] $vssTop 0.16

# BL and sample pads above the pair
set padTop [expr {$pairTop + 0.22}]
gatepad 1.475 $padTop
gatepad 2.055 $padTop
via1at 1.475 $padTop
vwire metal2 $blX $padTop $ampHeight
via1at 2.055 $padTop
foreach x {1.475 2.055} { rect metal1 [expr {$x - 0.105}] [expr {$padTop - 0.15}] [expr {$x + 0.105}] [expr {$padTop + 0.28}] }
rect metal2 1.865 [expr {$padTop - 0.19}] 2.245 [expr {$padTop + 0.19}]
via2at 2.055 $padTop h

# ---------------------------------------------------------------- sample node up to the MIM
set sampleY [expr {$frontP - 0.55}]
set stackY [expr {$frontP - 0.03}]
via1at 2.855 $sampleY
tallpad metal2 2.855 $sampleY
via2at 2.855 $sampleY
rect metal3 2.745 [expr {$sampleY - 0.19}] 3.14 [expr {$stackY + 0.19}]
vwire metal3 2.95 $sampleY [expr {$padTop + 0.1}]
hwire metal3 2.055 3.05 $padTop

# sample: Metal4 pad, Metal5 island and TopVia1 onto TopMetal1
rect metal3 2.76 [expr {$stackY - 0.19}] 3.14 [expr {$stackY + 0.19}]
rect via3 2.85 [expr {$stackY - 0.1}] 3.05 [expr {$stackY + 0.1}]
rect metal4 2.76 [expr {$stackY - 0.19}] 3.14 [expr {$stackY + 0.19}]
rect via4 2.85 [expr {$stackY - 0.1}] 3.05 [expr {$stackY + 0.1}]
rect metal5 2.64 [expr {$stackY - 0.31}] 3.26 [expr {$stackY + 0.31}]
rect via5 2.64 [expr {$stackY - 0.31}] 3.26 [expr {$stackY + 0.31}]

# CSAMPLE: bottom plate on Metal5 (VSS), top plate through the MIM contact to TopMetal1
# The MIM is 4.40 x 4.705 um, not the schematic's 4.55 um square, because a square's Metal5 plate (MIM.c)
# would come 0.15 um from the next amplifier's. The area, and so the capacitance, is the same, and LVS matches.
# The MIM stays 0.81 um above the middle rail's Via4 (MIM.i).
set mimWidth 4.40
set mimLength 4.705
set mimBottom 5.50
set mimLeft [expr {($ampWidth - $mimWidth) / 2}]
set mimTop [expr {$mimBottom + $mimLength}]
rect metal5 [expr {$mimLeft - 0.6}] 4.36 [expr {$mimLeft + $mimWidth + 0.6}] [expr {$mimTop + 0.6}]
rect mimcap $mimLeft $mimBottom [expr {$mimLeft + $mimWidth}] $mimTop
set mimMiddle [expr {($mimBottom + $mimTop) / 2}]
rect mimcc 2.13 [expr {$mimMiddle - 0.82}] 3.77 [expr {$mimMiddle + 0.82}]
rect metal6 2.13 [expr {$mimMiddle - 0.82}] 3.77 [expr {$stackY + 0.63}]

# bottom plate to VSS: the middle rail, and a Metal5 strip up to the top rail
proc stack {x y shape} {
    via1at $x $y [expr {$shape eq "tall" ? "v" : "h"}]
    foreach {viaLayer metal} {via2 metal2 via3 metal3 via4 metal4} {
        if {$shape eq "tall"} {
            tallpad $metal $x $y
        } else {
            rect $metal [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
        rect $viaLayer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
stack 1.70 $vssMid square
stack 1.02 $vssTop tall
rect metal5 0.15 [expr {$mimTop + 0.6}] 1.40 [expr {$vssTop + 0.5}]

# VDD rails joined on the right on Metal2
vwire metal2 5.65 $vddLow $vddMid
via1at 5.65 $vddLow
via1at 5.65 $vddMid

# ---------------------------------------------------------------- buses, Metal3 edge to edge
set saeY 15.79
set prebY 16.22
set vrefY 16.65
foreach y [list $saeY $prebY $vrefY] { hwire metal3 0 $ampWidth $y 0.21 }

foreach {x from y} [list 0.40 $trackLow $saeY 4.95 $trackLow $saeY 2.81 $trackLow $prebY] {
    via1at $x $from h
    vwire metal2 $x $from $y
    via2at $x $y h
}
set vrefFrom [expr {$frontP - 0.25}]
via1at 3.365 $vrefFrom
vwire metal2 3.365 $vrefFrom $vrefY
via2at 3.365 $vrefY h

# other column's bit line, passing through
vwire metal2 $throughX 0 $ampHeight

# ---------------------------------------------------------------- ports, in the schematic's order
set portIndex 0
pin BL metal2 $blX [expr {$ampHeight - 0.1}]
pin VREF metal3 0.2 $vrefY
pin PREB metal3 0.2 $prebY
pin SAE metal3 0.2 $saeY
pin Q metal3 $qX 0.1
pin SO metal2 $soX 0.1
pin VDD metal1 0.2 $vddLow
pin VSS metal1 0.2 $vssMid

box values 0 0 $ampWidth $ampHeight
finish senseamp [format "%.2f x %.2f um, two columns of %.3f um" $ampWidth $ampHeight $width]
quit -noprompt
