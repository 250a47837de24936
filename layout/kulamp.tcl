# kulamp macro layout

# Paint helpers in um
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Signal wires: m2 across, m3 up and down, m4 across the core
proc across {y x1 x2} { rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }
proc upward {x y1 y2} { rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }
proc over {y x1 x2} { rect m4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] }

# Join two points across to a lane, along it and across again
proc jog {x1 y1 lane x2 y2} {
    across $y1 $x1 $lane
    via2 $lane $y1
    upward $lane $y1 $y2
    via2 $lane $y2
    across $y2 $lane $x2
}

# Drop from an m2 end onto a strap
proc drop {x y} {
    via2 $x $y
    via3 $x $y
}

# Read a block's port labels in its own um
proc labels {cell} {
    set file [open ../$cell/$cell.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] ne "rlabel"} { continue }
        lassign $line - layer x1 y1 x2 y2 - net
        set ::label($cell,$net) [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
    }
    close $file
}

# Place a block with its own origin at x y, flipped left to right (h) or top to bottom (v)
proc place {cell instance x y {orientation ""}} {
    labels $cell
    getcell $cell {*}$orientation child 0 0 parent [u $x] [u $y]
    identify $instance
    select cell $instance
    set ::bounds($instance) [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    set ::origin($instance) [list $cell $x $y [expr {$orientation eq "h" ? -1 : 1}] \
        [expr {$orientation eq "v" ? -1 : 1}]]
}

# Where a port's wire lands: inside its label, at its west or east end as placed
proc pin {instance net {end west}} {
    lassign $::origin($instance) cell x y sx sy
    lassign $::label($cell,$net) x1 y1 x2 y2
    set xs [lsort -real [list [expr {$x + $sx * $x1}] [expr {$x + $sx * $x2}]]]
    set px [expr {$end eq "west" ? [lindex $xs 0] + 0.15 : [lindex $xs 1] - 0.15}]
    return [list $px [expr {$y + $sy * ($y1 + $y2) / 2.0}]]
}

# Own bounds of a block, from a trial placement at the origin
proc bounds {cell} {
    place $cell trial 0 0
    select cell trial
    delete
    return $::bounds(trial)
}

# Pin on the macro's edge: a piece of m3 labelled as a port
proc edge {net x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c metal3
}

# Supply strap on m4, labelled as its port
proc strap {net x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c metal4
}

# Start from an empty folder, because load would read an old top cell
file delete -force build/layout/kulamp
file mkdir build/layout/kulamp
cd build/layout/kulamp

# Read the blocks from their GDS; the device cells that they share are read once
gds noduplicates true
foreach cell {kulamp_ota kulamp_bias kulamp_fbnet} { gds read ../$cell.gds }
load kulamp
snap internal

# Straps are 1.6 um wide, as the chip's met5 stripes, so that a via4 lands on each.
# Signal pins keep 1 um at the edge clear of m4, where a router drops its via.
set strapwidth 1.6
set margin 1.0
set base 2.3

# String on the left, flipped so that its fb and gain rows lie at the top
set left [expr {$margin + 0.4}]
lassign [bounds kulamp_fbnet] x1 y1 x2 y2
place kulamp_fbnet xfbnet [expr {$left - $x1}] [expr {$base + $y2}] v
lassign $bounds(xfbnet) - - fbright fbtop

# Channel: two straps, then one lane a net, the bias block's gate lines nearest the core
set channelstrap(vssa) [expr {$fbright + 0.6}]
set channelstrap(vdda) [expr {$channelstrap(vssa) + $strapwidth + 0.6}]
set x [expr {$channelstrap(vdda) + $strapwidth + 0.9}]
foreach net {out chop inp fb en pbias pcasc ncasc nbias} {
    set lane($net) $x
    set x [expr {$x + 0.8}]
}

# Core right of the channel, bottom level with the string's
lassign [bounds kulamp_ota] x1 y1 x2 y2
place kulamp_ota xota [expr {$x + 0.2 - $x1}] [expr {$base - $y1}]
lassign $bounds(xota) corex - coreright coretop

# Bias block in the core's empty top-right corner, 41 um wide, turned so that its gate lines face
# the core's rows, with its top and east side level with the core's. The gap left at its west side
# takes the gate lines' vias.
lassign [bounds kulamp_bias] x1 y1 x2 y2
set biasx [expr {$coreright - ($x2 - $x1)}]
if {$biasx - 0.9 < $coreright - 41.0} { error "the bias block is too wide for the core's corner" }
place kulamp_bias xbias [expr {$biasx + $x2}] [expr {$coretop - $y2}] h
lassign $bounds(xbias) - biasbottom biasright -

# Outline: two straps and the iref pin east of the blocks, the top pins above the string
set eaststrap(vssa) [expr {max($biasright, $coreright) + 0.7}]
set eaststrap(vdda) [expr {$eaststrap(vssa) + $strapwidth + 0.6}]
set width [expr {$eaststrap(vdda) + $strapwidth + $margin}]
set height [expr {$fbtop + 0.4 + $margin}]
puts "Macro outline [format %.2f $width] by [format %.2f $height] um"

# Straps up the whole macro: vssa over the string's tap riser, in the channel and east of the
# bias block, and vdda between the string's capacitor columns, in the channel and at the east
set ground [expr {$left + 0.75 - $strapwidth / 2}]
set middle [expr {$left + 35.62}]
set straps [list vssa $ground vdda [expr {$middle - $strapwidth / 2}] \
    vssa $channelstrap(vssa) vdda $channelstrap(vdda) vssa $eaststrap(vssa) vdda $eaststrap(vdda)]
foreach {net x} $straps {
    strap $net $x [expr {$net eq "vdda" ? 0.2 : 1.2}] [expr {$x + $strapwidth}] $height
}

# Join the straps under the blocks, vdda on m2 and vssa on m3. A strap that touched another on m4
# would lose its pin in the abstract, which keeps one pin shape for each piece of m4.
rect m2 [expr {$middle - $strapwidth / 2}] 0.2 [expr {$eaststrap(vdda) + $strapwidth}] 1.0
rect m3 $ground 1.2 [expr {$eaststrap(vssa) + $strapwidth}] 2.0
foreach {net x} $straps {
    set x [expr {$x + $strapwidth / 2}]
    if {$net eq "vdda"} {
        via2 $x 0.6
        via3 $x 0.6
    } else {
        via3 $x 1.6
    }
}
foreach net {vssa vdda} {
    set centre($net) [expr {$channelstrap($net) + $strapwidth / 2}]
    set east($net) [expr {$eaststrap($net) + $strapwidth / 2}]
}

# String supplies: vssa through its tap riser, vdda up from its n-ring at the middle and the east end
via3 [expr {$left + 0.75}] [expr {$fbtop - 8.0}]
lassign [pin xfbnet vdda] - y1
set ringtop [expr {$y1 - 2.65}]
via1 $middle $ringtop
drop $middle $ringtop
set ringside [expr {$fbright - 0.65}]
via1 $ringside $y1
across $y1 $ringside $centre(vdda)
drop $centre(vdda) $y1

# Core supplies west under the lanes to the channel straps
foreach net {vdda vssa} {
    lassign [pin xota $net] x1 y1
    across $y1 $centre($net) $x1
    drop $centre($net) $y1
}

# Bias block supplies east to their straps, iref on to the east edge
foreach net {vssa vdda} {
    lassign [pin xbias $net east] x1 y1
    across $y1 $x1 $east($net)
    drop $east($net) $y1
}
lassign [pin xbias iref east] x1 y1
across $y1 $x1 [expr {$width - 0.5}]
via2 [expr {$width - 0.5}] $y1
edge iref [expr {$width - $margin}] [expr {$y1 - 0.2}] $width [expr {$y1 + 0.2}]

# Gate lines out of the bias block's west edge, over the core on m4 and down their lanes
foreach net {pbias pcasc ncasc nbias} {
    lassign [pin xbias $net west] x1 y1
    set riser [expr {$biasx - 0.6}]
    across $y1 $riser $x1
    drop $riser $y1
    over $y1 $lane($net) $riser
    via3 $lane($net) $y1
    lassign [pin xota $net] x2 y2
    upward $lane($net) $y2 $y1
    via2 $lane($net) $y2
    across $y2 $lane($net) $x2
}

# fb and out from the string's east edge along their lanes to the core
foreach net {fb out} {
    jog {*}[pin xfbnet $net east] $lane($net) {*}[pin xota $net]
}

# Top pins down their lanes to the core: en, chop, inp and out. chop hops over m4 near the core,
# because its drivers' gates are small and a whole lane of m3 on them breaks the antenna ratio.
foreach net {en chop inp out} {
    lassign [pin xota $net] x2 y2
    if {$net eq "chop"} {
        set hop [expr {$y2 + 4.0}]
        upward $lane($net) $y2 [expr {$hop + 0.3}]
        via3 $lane($net) $hop
        rect m4 [expr {$lane($net) - 0.3}] $hop [expr {$lane($net) + 0.3}] [expr {$hop + 2.0}]
        via3 $lane($net) [expr {$hop + 2.0}]
        upward $lane($net) [expr {$hop + 1.7}] $height
    } else {
        upward $lane($net) $y2 $height
    }
    via2 $lane($net) $y2
    across $y2 $lane($net) $x2
    edge $net [expr {$lane($net) - 0.2}] [expr {$height - $margin}] [expr {$lane($net) + 0.2}] $height
}

# en over the core and the bias block to the bias block's en trunk
lassign $label(kulamp_bias,en) - y1 - y2
set y [expr {$biasbottom + ($y1 + $y2) / 2.0}]
set trunk [expr {$biasright - 0.3}]
via3 $lane(en) $y
over $y $lane(en) $trunk
via3 $trunk $y

# Gain pins west from the string's decoder to the west edge
foreach net {gain1 gain0} {
    lassign [pin xfbnet $net] x1 y1
    across $y1 0.5 $x1
    via2 0.5 $y1
    edge $net 0 [expr {$y1 - 0.2}] $margin [expr {$y1 + 0.2}]
}

# Make every label a port with its direction and use
select top cell
port makeall
foreach {net class use} {
    vdda inout power vssa inout ground inp input analog out output analog iref input analog
    en input signal chop input signal gain1 input signal gain0 input signal
} {
    port $net class $class
    port $net use $use
}

# Write the layout and its abstract, with the pins' antenna areas from an extraction
box values 0 0 [u $width] [u $height]
property FIXED_BBOX "0 0 [u $width] [u $height]"
writeall force
gds write ../kulamp.gds
extract do local
extract all
lef write ../kulamp.lef -hide
quit -noprompt
