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

# Place a row left to right from x, bottom-aligned at y
proc row {name x y gap} {
    foreach spec $::spec($name) {
        lassign $spec device generator w l
        box values [u $x] [u $y] [u $x] [u $y]
        magic::gencell sky130::$generator $device w $w l $l nf 1 guard 0 topc 0 botc 1
        select cell $device
        move to [u $x]i [u $y]i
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

# Left, right, bottom and top of a placed row
proc extent {name} {
    set xs {}
    set ys {}
    foreach spec $::spec($name) {
        lassign $::place([lindex $spec 0]) x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] \
                 [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# Channel of m2 tracks listed bottom to top, with "-" for an empty slot
proc channel {name y nets} {
    set ::order($name) $nets
    set y [expr {$y + 0.25}]
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set ::height($name,$i) $y
        set ::reach($name,$i) {}
        set y [expr {$y + 0.5}]
    }
    return [expr {$y - 0.25}]
}

# Drop a via onto a net's lowest track for a strip, or its highest for a gate
proc land {channel net x {which first}} {
    set found [lsearch -all -exact $::order($channel) $net]
    if {$found eq ""} { error "no track for $net in $channel" }
    set i [expr {$which eq "first" ? [lindex $found 0] : [lindex $found end]}]
    via1 $x $::height($channel,$i)
    lappend ::reach($channel,$i) $x
    return $::height($channel,$i)
}

# Wire each gate down to the channel below and both strips up to the channel above
proc wire {name below above} {
    foreach spec $::spec($name) {
        lassign $spec device generator w l gate left right
        lassign $::place($device) x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set half [expr {($l + 0.29) / 2.0}]

        # Tie a dummy's gate to both of its strips
        if {$gate eq $left && $gate eq $right} {
            rect m1 [expr {$cx - $half - 0.115}] [expr {$y1 + 0.05}] \
                [expr {$cx + $half + 0.115}] [expr {$y1 + 0.6}]
        } else {
            set y [land $below $gate $cx last]
            rect m1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] [expr {$y1 + 0.2}]
        }

        foreach x [list [expr {$cx - $half}] [expr {$cx + $half}]] net [list $left $right] {
            set y [land $above $net $x]
            rect m1 [expr {$x - 0.115}] $cy [expr {$x + 0.115}] $y
        }
    }
}

# Channels that hold a track of a net
proc holding {net} {
    set result {}
    foreach channel [lsort [array names ::order]] {
        if {$net in $::order($channel)} { lappend result $channel }
    }
    return $result
}

# Vertical m3 onto every track of a net in the channels named, and to any extra heights
proc trunk {net x channels {extra {}}} {
    set ys $extra
    foreach channel $channels {
        foreach i [lsearch -all -exact $::order($channel) $net] {
            via2 $x $::height($channel,$i)
            lappend ::reach($channel,$i) $x
            lappend ys $::height($channel,$i)
        }
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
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
proc pin {net layer x1 y1 x2 y2} {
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

# NMOS cascodes above their sinks, the ncasc diode in the middle
set spec(cascodes) [units DBABAXABABD [dict create \
    D [list DN2 $nfet 2 0.5 vssa vssa vssa] \
    A [list M10 $nfet 2 0.5 ncasc ref_tail nbias] \
    B [list M26 $nfet 2 0.5 ncasc pbias_sink pbias] \
    X [list M42 $nfet 2 0.5 ncasc ncasc_tail ncasc]]]

# Enable inverters and clamps to the west, the ncasc stack's foot in the middle
set spec(logic) [list \
    [list M2 $nfet 0.5 0.5 en vssa disable] \
    [list M4 $nfet 0.5 0.5 disable vssa enable] \
    [list M6 $nfet 1 0.5 disable vssa nbias] \
    [list M7 $nfet 1 0.5 disable vssa ncasc]]
set spec(foot) [list [list M43 $nfet 1 4 ncasc ncasc_tail vssa]]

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
    [list M9 $pfet 2 0.5 enable vdda pcasc]]

# PMOS sources with pbias units either side and the pcasc stack and its copy in the middle
set spec(sources) [units DAABXBAAD [dict create \
    D [list DP2 $pfet 4 1 vdda vdda vdda] \
    A [list M18 $pfet 4 1 pbias vdda pbias_tail] \
    B [list M34 $pfet 2 2 pcasc vdda pcasc_tail] \
    X [list M40 $pfet 2 2 pcasc vdda ncasc_feed]]]

# Start from an empty folder, because load would read an old top cell
file delete -force build/layout/kulamp_bias
file mkdir build/layout/kulamp_bias
cd build/layout/kulamp_bias
load kulamp_bias
snap internal

# West trunks for the enable logic, then the rings
set west {en 0.3 enable 1.2 disable 2.1}
set ringleft 2.8
set switchx [expr {$ringleft + 1.5}]

# Series switch up the west side, its gate just above the enable track
set y [channel n0 0.875 {enable - nbias}]
row switch $switchx [expr {$height(n0,0) + 0.35}] 0

# Sink row first, because the widest row sets the middle of every other
row sinks [expr {$switchx + [width $nfet 0.15] + 1.0}] [expr {$y + 0.6}] 0.5
lassign [extent sinks] x1 x2 y1 y2
set middle [expr {($x1 + $x2) / 2.0}]

# NMOS rows from vssa upwards
set y [channel n1 [expr {$y2 + 0.6}] {vssa ref_tail pbias_sink pcasc ncasc}]
row cascodes [center cascodes $middle 0.5] [expr {$y + 0.6}] 0.5
set y [channel n2 [expr {[lindex [extent cascodes] 3] + 0.6}] \
    {vssa ref_tail pbias_sink nbias pbias ncasc_tail ncasc en disable ncasc}]
row logic [expr {$switchx + [width $nfet 0.15] + 1.0}] [expr {$y + 0.6}] 0.5
row foot [center foot $middle 0.5] [expr {$y + 0.6}] 0.5
set y [channel n3 [expr {max([lindex [extent logic] 3], [lindex [extent foot] 3]) + 0.6}] \
    {vssa nbias ncasc_tail ncasc disable enable}]
set ntop [expr {max($y, [lindex [extent switch] 3]) + 0.8}]

# PMOS rows, cascodes then sources, from the n-ring's floor upwards
set pbottom [expr {$ntop + 1.6}]
set y [channel p0 [expr {$pbottom + 0.75}] {pcasc en disable enable}]
set left [center pcascodes $middle 0.3]
row pcascodes $left [expr {$y + 0.6}] 0.3
row inverters [expr {$left - 0.9 - 2 * [width $pfet 0.5]}] [expr {$y + 0.6}] 0.3
row pullups [expr {[lindex [extent pcascodes] 1] + 0.6}] [expr {$y + 0.6}] 0.3
set y [channel p1 [expr {[lindex [extent pcascodes] 3] + 0.6}] \
    {vdda pbias_tail pcasc_tail ncasc_feed ncasc pbias pcasc disable enable pbias pcasc}]
row sources [center sources $middle 0.3] [expr {$y + 0.6}] 0.3
set y [channel p2 [expr {[lindex [extent sources] 3] + 0.6}] {vdda pbias_tail pcasc_tail ncasc_feed}]
set ptop [expr {$y + 0.8}]

# Wire the rows into their channels
wire sinks n0 n1
wire cascodes n1 n2
wire logic n2 n3
wire foot n2 n3
wire pcascodes p0 p1
wire inverters p0 p1
wire pullups p0 p1
wire sources p1 p2

# Rings round both halves, 1.5 um clear of the widest row
set ringright 0
foreach name [array names spec] {
    set ringright [expr {max($ringright, [lindex [extent $name] 1] + 2.0)}]
}
ring p $ringleft 0.125 $ringright $ntop
ring n $ringleft $pbottom $ringright $ptop

# Supplies onto both sides of the rings
foreach {channel net} {n1 vssa n2 vssa n3 vssa p1 vdda p2 vdda} {
    land $channel $net [expr {$ringleft + 0.25}]
    land $channel $net [expr {$ringright - 0.25}]
}

# Series switch gate down to enable, and its nbias strip onto every nbias track
lassign $place(M5) x1 y1 x2 y2
set cx [expr {($x1 + $x2) / 2.0}]
set y [land n0 enable $cx]
rect m1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] [expr {$y1 + 0.2}]
foreach channel [holding nbias] {
    land $channel nbias [expr {$x2 - 0.145}]
}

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

# Middle of each matched row, where the ports leave
foreach name {sinks cascodes pcascodes sources} {
    lassign [extent $name] x1 x2 y1 y2
    set band($name) [expr {($y1 + $y2) / 2.0}]
}

# West trunks for the enable logic
foreach {net x} $west {
    trunk $net $x [holding $net]
}

# East trunks for the gate lines, each reaching its port
set east [expr {$ringright + 0.8}]
foreach {net name} {pbias sources pcasc pcascodes nbias sinks ncasc cascodes} {
    trunk $net $east [holding $net] $band($name)
    set trunkx($net) $east
    set east [expr {$east + 0.9}]
}
set edge [expr {$east - 0.6}]

# Paint each track across what it reaches
foreach key [array names reach] {
    if {$reach($key) eq ""} { continue }
    set y $height($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}] [expr {$y + 0.16}]
}

# Ports iref, vssa and vdda on m2 and en on its trunk at the west edge
lassign $place(M5) x1 y1 x2 y2
via1 [expr {$x1 + 0.145}] $band(sinks)
pin iref m2 0 [expr {$band(sinks) - 0.16}] [expr {$x1 + 0.275}] [expr {$band(sinks) + 0.16}]
foreach {net name} {vssa cascodes vdda sources} {
    via1 [expr {$ringleft + 0.25}] $band($name)
    pin $net m2 0 [expr {$band($name) - 0.25}] [expr {$ringleft + 0.38}] [expr {$band($name) + 0.25}]
}
set y [expr {($height(n2,[lsearch $order(n2) en]) + $height(p0,[lsearch $order(p0) en])) / 2.0}]
pin en m3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]

# Four gate lines on m2 at the east edge, which faces the core
foreach {net name} {nbias sinks ncasc cascodes pcasc pcascodes pbias sources} {
    via2 $trunkx($net) $band($name)
    pin $net m2 [expr {$trunkx($net) - 0.3}] [expr {$band($name) - 0.16}] $edge [expr {$band($name) + 0.16}]
}

# Make the labels ports and save under the block's name
select top cell
port makeall
box values 0 0 0 0
writeall force
gds write ../kulamp_bias.gds
quit -noprompt
