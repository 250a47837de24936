# kulamp macro layout

# Paint helpers in um
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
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

# Signal wires: m2 runs across, m3 runs up and down
proc across {y x1 x2} { rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }
proc upward {x y1 y2} { rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

# Join two points across to a lane, along it and across again
proc jog {x1 y1 lane x2 y2} {
    across $y1 $x1 $lane
    via2 $lane $y1
    upward $lane $y1 $y2
    via2 $lane $y2
    across $y2 $lane $x2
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

# Place a block with its own origin at x y, flipped top to bottom if asked
proc place {cell instance x y {orientation ""}} {
    labels $cell
    getcell $cell {*}$orientation child 0 0 parent [u $x] [u $y]
    identify $instance
    select cell $instance
    set ::bounds($instance) [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    set ::origin($instance) [list $cell $x $y [expr {$orientation eq "v" ? -1 : 1}]]
}

# Where a port's wire lands: inside its label, at the end that meets the edge
proc pin {instance net {end left}} {
    lassign $::origin($instance) cell x y sign
    lassign $::label($cell,$net) x1 y1 x2 y2
    set px [expr {$end eq "left" ? $x1 + 0.15 : $x2 - 0.15}]
    return [list [expr {$x + $px}] [expr {$y + $sign * ($y1 + $y2) / 2.0}]]
}

# Own bounds of a block, from a trial placement at the origin
proc bounds {cell} {
    place $cell trial 0 0
    select cell trial
    delete
    return $::bounds(trial)
}

# Stack from m3 up to a ring side: m4 for the left and right sides, m5 for the top and bottom.
# Magic cuts a 0.8 um via4 only where its drawn area leaves 0.19 um all round, so draw 1.18 um.
proc via4 {x y} {
    rect m4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc tap {x y side} {
    via3 $x $y
    if {$side in {top bottom}} { via4 $x $y }
}

# Supply ring: m4 sides, m5 top and bottom, joined at the corners
proc ring {x1 y1 x2 y2 width} {
    rect m4 $x1 $y1 [expr {$x1 + $width}] $y2
    rect m4 [expr {$x2 - $width}] $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 [expr {$y1 + $width}]
    rect m5 $x1 [expr {$y2 - $width}] $x2 $y2
    foreach {x y} [list $x1 $y1 [expr {$x2 - $width}] $y1 $x1 [expr {$y2 - $width}] \
                       [expr {$x2 - $width}] [expr {$y2 - $width}]] {
        rect via4 [expr {$x + 0.5}] [expr {$y + 0.5}] [expr {$x + $width - 0.5}] [expr {$y + $width - 0.5}]
    }
}

# Pin on the macro's edge: a piece of m3 labelled as a port
proc edge {net x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c metal3
}

# Left-edge signal pin, brought in on m3 under the rings and handed to m2
proc inlet {net y} {
    rect m3 0 [expr {$y - 0.2}] 11.0 [expr {$y + 0.2}]
    via2 11.0 $y
    edge $net 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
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

# Place the string on the left, flipped so that its fb row lies at the top,
# the bias block above it, and the core right of both with its top level with the bias block's
set ring 12.0
set channel 10.0
lassign [bounds kulamp_fbnet] x1 y1 x2 y2
place kulamp_fbnet xfbnet [expr {$ring - $x1}] [expr {$ring + 2.0 + $y2}] v
lassign $bounds(xfbnet) - - fbright fbtop

lassign [bounds kulamp_bias] x1 y1 x2 y2
place kulamp_bias xbias [expr {$fbright - $x2}] [expr {$fbtop + 6.0 - $y1}]
lassign $bounds(xbias) biasx - - biastop

lassign [bounds kulamp_ota] x1 y1 x2 y2
place kulamp_ota xota [expr {$fbright + $channel - $x1}] [expr {$biastop - $y2}]
lassign $bounds(xota) corex - coreright coretop

# Channel columns between the left blocks and the core, one net each
set column 0
foreach net {out en nbias ncasc pcasc pbias vdda chop inp fb vssa} {
    set lane($net) [expr {$fbright + 1.0 + 0.8 * $column}]
    incr column
}

# Corridor between the string and the bias block for the inputs from the left edge
set enable [expr {$fbtop + 2.0}]
set input [expr {$fbtop + 3.5}]
set chop [expr {$fbtop + 5.0}]

# Macro outline and rings: vssa outside, vdda inside
set width [expr {$coreright + $ring}]
set height [expr {max($coretop, $biastop) + $ring}]
ring 0 0 $width $height 4.0
ring 6.0 6.0 [expr {$width - 6.0}] [expr {$height - 6.0}] 4.0

# Gate lines from the bias block's right edge across the channel to the core
foreach net {nbias ncasc pcasc pbias} {
    lassign [pin xbias $net right] x1 y1
    jog $x1 $y1 $lane($net) {*}[pin xota $net]
}

# fb from the string's tap switches down its lane to the input swap
lassign [pin xfbnet fb right] x1 y1
jog $x1 $y1 $lane(fb) {*}[pin xota fb]

# out from the core down the first lane to the string's top and the bottom edge
lassign [pin xfbnet out right] x1 y1
lassign [pin xota out] x2 y2
jog $x1 $y1 $lane(out) $x2 $y2
upward $lane(out) 0 $y1
edge out [expr {$lane(out) - 0.2}] 0 [expr {$lane(out) + 0.2}] 1.0

# en from the left edge along the corridor to the core, with a branch up to the bias block
inlet en $enable
jog 11.0 $enable $lane(en) {*}[pin xota en]
lassign [pin xbias en] x1 y1
set branch [expr {$biasx - 4.0}]
via2 $branch $enable
upward $branch $enable [expr {$y1 + 0.2}]
rect m3 [expr {$branch - 0.2}] [expr {$y1 - 0.2}] $x1 [expr {$y1 + 0.2}]

# inp from the left edge along the corridor, then down its lane to the pair
inlet inp $input
jog 11.0 $input $lane(inp) {*}[pin xota inp]

# chop from the left edge along the corridor, then down its lane to the drivers
inlet chop $chop
jog 11.0 $chop $lane(chop) {*}[pin xota chop]

# iref, gain1 and gain0 straight in from the left edge
foreach {instance net} {xbias iref xfbnet gain1 xfbnet gain0} {
    lassign [pin $instance $net] x1 y1
    inlet $net $y1
    across $y1 11.0 $x1
}

# Core supplies up and down their lanes to the rings
lassign [pin xota vdda] x1 y1
across $y1 $lane(vdda) $x1
via2 $lane(vdda) $y1
upward $lane(vdda) $y1 [expr {$height - 8.0}]
tap $lane(vdda) [expr {$height - 8.0}] top
lassign [pin xota vssa] x1 y1
across $y1 $lane(vssa) $x1
via2 $lane(vssa) $y1
upward $lane(vssa) 2.0 $y1
tap $lane(vssa) 2.0 bottom

# Left blocks' supplies straight out to the ring sides
foreach instance {xbias xfbnet} {
    foreach {net x} {vdda 8.0 vssa 2.0} {
        lassign [pin $instance $net] x1 y1
        across $y1 $x $x1
        via2 $x $y1
        tap $x $y1 left
    }
}

# Supply pins on the left edge, low and away from the signal pins
edge vssa 0 40.0 2.0 42.0
tap 1.0 41.0 left
rect m3 0 47.0 8.0 48.0
tap 8.0 47.5 left
edge vdda 0 47.0 1.0 48.0

# Make every label a port and write the layout and its abstract
select top cell
port makeall
box values 0 0 [u $width] [u $height]
property FIXED_BBOX "0 0 [u $width] [u $height]"
writeall force
gds write ../kulamp.gds
lef write ../kulamp.lef -hide
quit -noprompt
