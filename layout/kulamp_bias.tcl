# kulamp_bias layout

# Paint helpers in um
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Width of a one-finger device as the generator boxes it
proc width {generator l} {
    return [expr {[string match *pfet* $generator] ? $l + 0.94 : $l + 0.58}]
}

# Place a row left to right from x, at height 0 until the channels are sized
proc row {name x gap} {
    foreach spec $::spec($name) {
        lassign $spec device generator w l
        box values [u $x] 0 [u $x] 0
        magic::gencell sky130::$generator $device w $w l $l nf 1 guard 0 topc 0 botc 1
        select cell $device
        move to [u $x]i 0i
        select cell $device
        set ::place($device) [lmap value [box values] {expr {$value / 200.0}}]
        select clear
        set x [expr {[lindex $::place($device) 2] + $gap}]
    }
}

# Left edge that centers a row on x
proc center {name x gap} {
    set span [expr {-$gap}]
    foreach spec $::spec($name) {
        lassign $spec device generator w l
        set span [expr {$span + [width $generator $l] + $gap}]
    }
    return [expr {$x - $span / 2.0}]
}

# Left, right, bottom and top of placed rows
proc extent {args} {
    set xs {}
    set ys {}
    foreach name $args {
        foreach spec $::spec($name) {
            lassign $::place([lindex $spec 0]) x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] \
                 [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# Raise placed rows so that their bottoms sit at y
proc rise {y args} {
    foreach name $args {
        foreach spec $::spec($name) {
            set device [lindex $spec 0]
            lassign $::place($device) x1 y1 x2 y2
            select cell $device
            move to [u $x1]i [u $y]i
            select clear
            set ::place($device) [list $x1 $y $x2 [expr {$y + $y2 - $y1}]]
        }
    }
}

# Pin on a channel: below for a strip rising from the row under it, above for a gate coming
# down from the row over it, trunk for an m3 jumper and tap for a via onto metal already there
proc pin {channel net x side} {
    lappend ::pins($channel) [list $net $x $side]
}

# Gate pins of a row on the channel under it and strip pins on the channel over it
proc pins {name below above} {
    foreach spec $::spec($name) {
        lassign $spec device generator w l gate left right
        if {$gate eq $left && $gate eq $right} { continue }
        lassign $::place($device) x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set half [expr {($l + 0.29) / 2.0}]
        pin $below $gate $cx above
        pin $above $left [expr {$cx - $half}] below
        pin $above $right [expr {$cx + $half}] below
    }
}

# Channels that carry a net
proc holding {net} {
    set result {}
    foreach channel [lsort [array names ::pins]] {
        foreach item $::pins($channel) {
            if {[lindex $item 0] eq $net} {
                lappend result $channel
                break
            }
        }
    }
    return $result
}

# Vertical m3 on a net at x through the channels named, and on to the middle of a row if one is named
proc trunk {net x channels {row {}}} {
    foreach channel $channels { pin $channel $net $x trunk }
    lappend ::trunks [list $net $x $channels $row]
}

# Tracks for a channel, filled left to right from the bottom. A strip's track must lie under the
# track of any gate close beside it, so a net with both kinds of pin and a jumper takes two tracks.
proc allocate {channel} {
    set groups [dict create]
    foreach item $::pins($channel) {
        dict lappend groups [lindex $item 0] $item
    }
    set items [dict create]
    dict for {net list} $groups {
        set sides [lsort -unique [lmap item $list {lindex $item 2}]]
        if {"below" in $sides && "above" in $sides && "trunk" in $sides} {
            foreach half {below above} other {above below} {
                dict set items $net/$half [lsearch -all -inline -not -index 2 -exact $list $other]
            }
        } else {
            dict set items $net $list
        }
    }

    # Span of each item and the items that must lie under it
    set spans {}
    dict for {key list} $items {
        set xs [lmap item $list {lindex $item 1}]
        lappend spans [list $key [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
        set under($key) {}
    }
    dict for {low lowlist} $items {
        dict for {high highlist} $items {
            if {[lindex [split $low /] 0] eq [lindex [split $high /] 0]} { continue }
            foreach a $lowlist {
                if {[lindex $a 2] ne "below"} { continue }
                foreach b $highlist {
                    if {[lindex $b 2] eq "above" && abs([lindex $a 1] - [lindex $b 1]) < 0.7} {
                        lappend under($high) $low
                    }
                }
            }
        }
    }

    # Fill each track with the leftmost items whose lower neighbours already have tracks
    set spans [lsort -real -index 1 $spans]
    set placed {}
    set track 0
    while {[llength $placed] < [llength $spans]} {
        set edge -1e9
        set row {}
        foreach span $spans {
            lassign $span key left right
            if {$key in $placed || $left < $edge + 0.2} { continue }
            set ready 1
            foreach low [lsort -unique $under($key)] {
                if {$low ni $placed} { set ready 0 }
            }
            if {!$ready} { continue }
            lappend row $key
            set ::slot($channel,$key) $track
            set edge $right
        }
        if {$row eq ""} { error "tracks of $channel cannot be ordered" }
        lappend placed {*}$row
        incr track
    }
    set ::items($channel) $items
    return [expr {0.5 * $track}]
}

# Height of the track that carries a net's pin of a given side
proc track {channel net side} {
    if {[info exists ::slot($channel,$net/$side)]} {
        return [expr {$::base($channel) + 0.25 + 0.5 * $::slot($channel,$net/$side)}]
    }
    if {$side eq "trunk" && [info exists ::slot($channel,$net/below)]} {
        return [expr {$::base($channel) + 0.25 + 0.5 * $::slot($channel,$net/below)}]
    }
    return [expr {$::base($channel) + 0.25 + 0.5 * $::slot($channel,$net)}]
}

# Paint a channel's tracks, vias and the m1 that joins each via to its device
proc draw {channel} {
    dict for {key list} $::items($channel) {
        set y [expr {$::base($channel) + 0.25 + 0.5 * $::slot($channel,$key)}]
        set xs [lmap item $list {lindex $item 1}]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.16}]
        foreach item $list {
            lassign $item net x side
            if {$side ne "trunk"} { via1 $x $y }
        }
    }
}

# Join each device's gate down and strips up to their tracks, and tie each dummy's gate to its strips
proc wire {name below above} {
    foreach spec $::spec($name) {
        lassign $spec device generator w l gate left right
        lassign $::place($device) x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set half [expr {($l + 0.29) / 2.0}]
        if {$gate eq $left && $gate eq $right} {
            rect m1 [expr {$cx - $half - 0.115}] [expr {$y1 + 0.05}] \
                [expr {$cx + $half + 0.115}] [expr {$y1 + 0.6}]
            continue
        }
        set y [track $below $gate above]
        rect m1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] [expr {$y1 + 0.2}]
        foreach x [list [expr {$cx - $half}] [expr {$cx + $half}]] net [list $left $right] {
            set y [track $above $net below]
            rect m1 [expr {$x - 0.115}] $cy [expr {$x + 0.115}] $y
        }
    }
}

# Tap ring with li all round and m1 on its left and right sides only
proc ring {kind x1 y1 x2 y2} {
    set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set sides [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                   $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2]
    foreach {a b c d} $sides {
        rect $tap $a $b $c $d
        rect li $a $b $c $d
    }
    foreach {a b c d} $sides {
        rect $contact [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
    }
    foreach x [list $x1 [expr {$x2 - 0.5}]] {
        rect m1 $x [expr {$y1 + 0.6}] [expr {$x + 0.5}] [expr {$y2 - 0.6}]
        rect mcon [expr {$x + 0.165}] [expr {$y1 + 0.7}] [expr {$x + 0.335}] [expr {$y2 - 0.7}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}

# Paint and label a port's metal at the block's edge
proc terminal {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c $layer
}

# Matched row from a string of unit letters, each half mirroring the other with sources outward
proc units {order table} {
    set letters [split $order ""]
    set count [llength $letters]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [dict get $table [lindex $letters $k]] base generator w l gate source drain
        set device ${base}_[incr ::serial($base)]
        if {2 * $k + 1 < $count} {
            lappend result [list $device $generator $w $l $gate $source $drain]
        } else {
            lappend result [list $device $generator $w $l $gate $drain $source]
        }
    }
    return $result
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Each device as {name generator w l gate left-strip right-strip}
set spec(switch) [list [list M5 $nfet 20 0.15 enable iref nbias]]

# Unit sinks on nbias, with the reference A and its copies B for pbias and C for pcasc
set spec(sinks) [units DBACBAABCABD [dict create \
    D [list DN1 $nfet 2 1 vssa vssa vssa] \
    A [list M14 $nfet 2 1 nbias vssa ref_tail] \
    B [list M30 $nfet 2 1 nbias vssa pbias_sink] \
    C [list M38 $nfet 2 1 nbias vssa pcasc]]]

# Kick pull-down at the sinks' east end
set spec(kick) [list \
    [list M51 $nfet 1 0.5 kick pbias kick_foot] \
    [list M59 $nfet 1 0.5 late_n kick_foot vssa]]

# NMOS cascodes above their sinks, the ncasc diode in the middle
set spec(cascodes) [units DBABAXABABD [dict create \
    D [list DN2 $nfet 2 0.5 vssa vssa vssa] \
    A [list M10 $nfet 2 0.5 ncasc ref_tail nbias] \
    B [list M26 $nfet 2 0.5 ncasc pbias_sink pbias_unit] \
    X [list M42 $nfet 2 0.5 ncasc ncasc_tail ncasc]]]

# Timer capacitor and the units' hold switch east of the cascodes
set spec(hold) [list \
    [list M55 $nfet 3 6 late vssa vssa] \
    [list M52 $nfet 2 0.15 late pbias_unit pbias]]

# Enable inverters and clamps to the west, the ncasc stack's foot in the middle
set spec(logic) [list \
    [list M2 $nfet 0.5 0.5 en vssa disable] \
    [list M4 $nfet 0.5 0.5 disable vssa enable] \
    [list M6 $nfet 1 0.5 disable vssa nbias] \
    [list M7 $nfet 1 0.5 disable vssa ncasc]]
set spec(resets) [list \
    [list M50 $nfet 0.42 0.5 disable vssa kick] \
    [list M54 $nfet 0.42 0.5 disable vssa late]]
set spec(foot) [list [list M43 $nfet 1 4 ncasc ncasc_tail vssa]]

# Detector latch, keeper and late inverter east of the foot
set spec(latch) [list \
    [list M46 $nfet 0.42 6 late_n vssa foot] \
    [list M56 $nfet 0.42 0.5 det foot pbias] \
    [list M45 $nfet 0.42 0.5 kick foot det] \
    [list M47 $nfet 0.42 0.5 disable det vssa] \
    [list M49 $nfet 0.42 0.5 det vssa kick] \
    [list M58 $nfet 0.42 0.5 late vssa late_n]]

# PMOS cascodes on pcasc, the ncasc feed in the middle
set spec(pcascodes) [units DAABXBAAD [dict create \
    D [list DP1 $pfet 4 0.5 vdda vdda vdda] \
    A [list M22 $pfet 4 0.5 pcasc pbias_tail pbias] \
    B [list M36 $pfet 4 0.5 pcasc pcasc_tail pcasc] \
    X [list M41 $pfet 4 0.5 pcasc ncasc_feed ncasc]]]
set spec(inverters) [list \
    [list M1 $pfet 1 0.5 en vdda disable] \
    [list M3 $pfet 1 0.5 disable vdda enable]]
set spec(pullups) [list \
    [list M8 $pfet 2 0.5 enable vdda pbias] \
    [list M9 $pfet 2 0.5 enable vdda pcasc] \
    [list M57 $pfet 0.42 0.5 late vdda late_n] \
    [list M48 $pfet 0.42 0.5 det enable kick]]

# PMOS sources with pbias units either side and the pcasc stack and its copy in the middle,
# the units' sources on R18 and the detector at the east end
set spec(sources) [units DAABXBAAD [dict create \
    D [list DP2 $pfet 4 1 vdda vdda vdda] \
    A [list M18 $pfet 4 1 pbias pbias_deg pbias_tail] \
    B [list M34 $pfet 2 2 pcasc vdda pcasc_tail] \
    X [list M40 $pfet 2 2 pcasc vdda ncasc_feed]]]
set spec(detector) [list [list M44 $pfet 4 0.5 pbias vdda det]]

# Timer current source alone on the top row
set spec(timer) [list [list M53 $pfet 0.42 12 disable vdda late]]

# Start from an empty folder, because load would read an old top cell
file delete -force build/layout/kulamp_bias
file mkdir build/layout/kulamp_bias
cd build/layout/kulamp_bias
load kulamp_bias
snap internal

# Place every row across, the sinks first because the widest row sets the middle of every other
set west {en 0.3 enable 1.2 disable 2.1}
set ringleft 2.8
set switchx [expr {$ringleft + 1.5}]
set start [expr {$switchx + [width $nfet 0.15] + 1.0}]
row switch $switchx 0
row sinks $start 0.5
lassign [extent sinks] x1 x2
set middle [expr {($x1 + $x2) / 2.0}]
row kick [expr {$x2 + 0.3}] 0.3
row cascodes [center cascodes $middle 0.5] 0.5
row hold [expr {[lindex [extent cascodes] 1] + 0.3}] 0.3
row logic $start 0.5
row resets [expr {[lindex [extent logic] 1] + 0.5}] 0.5
row foot [center foot $middle 0.5] 0.5
row latch [expr {[lindex [extent foot] 1] + 0.3}] 0.3
set left [center pcascodes $middle 0.3]
row pcascodes $left 0.3
row inverters [expr {$left - 0.9 - 2 * [width $pfet 0.5]}] 0.3
row pullups [expr {[lindex [extent pcascodes] 1] + 0.6}] 0.3
row sources [center sources $middle 0.3] 0.3
row detector [expr {[lindex [extent sources] 1] + 0.3}] 0.3
row timer [expr {$switchx + 1.0}] 0.3

# Rings 1.45 um clear of the widest row
set ringright 0
foreach name [array names spec] {
    if {$name ne "switch"} {
        set ringright [expr {max($ringright, [lindex [extent $name] 1] + 1.45)}]
    }
}

# Pins of each row on the channels under and over it
set wiring {
    sinks n0 n1 kick n0 n1 cascodes n1 n2 hold n1 n2
    logic n2 n3 resets n2 n3 foot n2 n3 latch n2 n3
    pcascodes p0 p1 inverters p0 p1 pullups p0 p1
    sources p1 p2 detector p1 p2 timer p2 p3
}
foreach {name below above} $wiring {
    pins $name $below $above
}
lassign $place(M5) x1 y1 x2 y2
pin n0 enable [expr {($x1 + $x2) / 2.0}] above

# Tap the supplies at both ring sides, and M5's nbias strip onto the nbias tracks clear of its gate riser
foreach {channel net} {n1 vssa n2 vssa n3 vssa p1 vdda p2 vdda p3 vdda} {
    pin $channel $net [expr {$ringleft + 0.25}] tap
    pin $channel $net [expr {$ringright - 0.25}] tap
}
foreach channel {n1 n2 n3} {
    if {$channel in [holding nbias]} { pin $channel nbias [expr {$x2 - 0.145}] tap }
}

# R18 under the east trunks, its far head reaching the units' sources by m1 over its body
set east [expr {$ringright + 0.8}]
set resistorx [expr {$ringright + 1.975}]
set riserx [expr {$resistorx + 0.8}]
pin p2 pbias_deg $riserx below

# Jumpers over the matched rows, in mirrored pairs about the middle
foreach {net offsets} {
    ref_tail {-1.0 1.0}
    pbias_sink {-3.0 3.0}
    ncasc_tail {0.0}
    ncasc_feed {0.0}
    pcasc_tail {-1.5 1.5}
    pbias_tail {-4.0 4.0}
} {
    foreach offset $offsets {
        trunk $net [expr {$middle + $offset}] [holding $net]
    }
}

# Jumpers for the wake-up nets east of the rows
foreach {net x} [list det [expr {$ringright - 3.8}] kick [expr {$ringright - 3.1}] \
        late_n [expr {$ringright - 2.4}] late [expr {$ringright - 1.0}]] {
    trunk $net $x [holding $net]
}

# West trunks for the enable logic
foreach {net x} $west {
    trunk $net $x [holding $net]
}

# East trunks for the gate lines, each reaching its port
set trunkx {}
foreach {net name} {pbias sources pcasc pcascodes nbias sinks ncasc cascodes} {
    dict set trunkx $net $east
    trunk $net $east [holding $net] $name
    set east [expr {$east + 0.9}]
}
set edge [expr {$ringright + 3.9}]

# Size the channels and stack the rows on them from vssa upwards
set y 0.875
foreach {channel rows} {n0 {sinks kick} n1 {cascodes hold} n2 {logic resets foot latch} n3 {}} {
    set base($channel) $y
    set y [expr {$y + [allocate $channel]}]
    if {$channel eq "n0"} {
        rise [expr {[track n0 enable above] + 0.35}] switch
    }
    if {$rows ne ""} {
        rise [expr {$y + 0.6}] {*}$rows
        set y [expr {[lindex [extent {*}$rows] 3] + 0.6}]
    }
}
set ntop [expr {max($y, [lindex [extent switch] 3]) + 0.8}]
set pbottom [expr {$ntop + 1.6}]
set y [expr {$pbottom + 0.75}]
foreach {channel rows} {p0 {pcascodes inverters pullups} p1 {sources detector} p2 timer p3 {}} {
    set base($channel) $y
    set y [expr {$y + [allocate $channel]}]
    if {$rows ne ""} {
        rise [expr {$y + 0.6}] {*}$rows
        set y [expr {[lindex [extent {*}$rows] 3] + 0.6}]
    }
}
set ptop [expr {$y + 0.8}]

# Wire the rows into their channels
foreach {name below above} $wiring {
    wire $name $below $above
}
foreach channel [array names base] { draw $channel }

# Series switch gate down to enable, its nbias strip already on its tracks
lassign $place(M5) x1 y1 x2 y2
set cx [expr {($x1 + $x2) / 2.0}]
rect m1 [expr {$cx - 0.13}] [track n0 enable above] [expr {$cx + 0.13}] [expr {$y1 + 0.2}]

# Rings round both halves
ring p $ringleft 0.125 $ringright $ntop
ring n $ringleft $pbottom $ringright $ptop

# Middle of each matched row, where the ports leave
foreach name {sinks cascodes pcascodes sources} {
    lassign [extent $name] x1 x2 y1 y2
    set band($name) [expr {($y1 + $y2) / 2.0}]
}

# Trunks with their vias, the east ones reaching their ports
foreach item $trunks {
    lassign $item net x channels row
    set ys [expr {$row eq "" ? {} : $band($row)}]
    foreach channel $channels {
        set y [track $channel $net trunk]
        via2 $x $y
        lappend ys $y
        if {[info exists slot($channel,$net/above)]} {
            set y [track $channel $net above]
            via2 $x $y
            lappend ys $y
        }
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# R18 over an n-well merged with the PMOS well, so that its body is vdda as drawn. The well stops
# 0.3 um short of the east edge, because the core's own well lies 1 um beyond it in the macro.
set bottom [expr {$ptop + 0.2 - 42.16}]
box values [u [expr {$resistorx - 1.425}]] [u $bottom] [u [expr {$resistorx - 1.425}]] [u $bottom]
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 R18 l 38 guard 0
select cell R18
move to [u [expr {$resistorx - 1.425}]]i [u $bottom]i
select clear
rect nwell [expr {$ringright + 0.3}] [expr {$bottom - 0.6}] [expr {$edge - 0.3}] [expr {$ptop + 0.4}]
set stub [expr {$ptop - 0.55}]
via1 [expr {$resistorx - 0.8}] $stub
via1 [expr {$ringright - 0.25}] $stub
rect m2 [expr {$ringright - 0.38}] [expr {$stub - 0.16}] [expr {$resistorx - 0.67}] [expr {$stub + 0.16}]
rect m1 [expr {$riserx - 0.15}] [expr {$bottom + 1.0}] [expr {$riserx + 0.15}] [track p2 pbias_deg below]

# Ports iref, vssa and vdda on m2 and en on its trunk at the west edge
lassign $place(M5) x1 y1 x2 y2
via1 [expr {$x1 + 0.145}] $band(sinks)
terminal iref m2 0 [expr {$band(sinks) - 0.16}] [expr {$x1 + 0.275}] [expr {$band(sinks) + 0.16}]
foreach {net name} {vssa cascodes vdda sources} {
    via1 [expr {$ringleft + 0.25}] $band($name)
    terminal $net m2 0 [expr {$band($name) - 0.25}] [expr {$ringleft + 0.38}] [expr {$band($name) + 0.25}]
}
set y [expr {([track n2 en above] + [track p0 en above]) / 2.0}]
terminal en m3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]

# Four gate lines on m2 at the east edge, which faces the core
foreach {net name} {nbias sinks ncasc cascodes pcasc pcascodes pbias sources} {
    set x [dict get $trunkx $net]
    via2 $x $band($name)
    terminal $net m2 [expr {$x - 0.3}] [expr {$band($name) - 0.16}] $edge [expr {$band($name) + 0.16}]
}

# Report the outline for the log
select top cell
lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
puts "kulamp_bias outline [format %.2f [expr {$x2 - $x1}]] by [format %.2f [expr {$y2 - $y1}]] um"

# Make the labels ports and save under the block's name
port makeall
box values 0 0 0 0
writeall force
gds write ../kulamp_bias.gds
quit -noprompt
