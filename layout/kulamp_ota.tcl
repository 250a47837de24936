# kulamp_ota core layout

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
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Gate contact below a gate of 0.15 um whose poly ends at y, beside the gate at x
proc gatecontact {gate x y} {
    set yc [expr {$y - 0.145}]
    rect poly [expr {min($gate - 0.075, $x - 0.165)}] [expr {$yc - 0.165}] \
        [expr {max($gate + 0.075, $x + 0.165)}] [expr {$yc + 0.165}]
    rect li [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
    rect pc [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$yc - 0.145}] [expr {$x + 0.115}] [expr {$yc + 0.145}]
    return $yc
}

# Tell whether a resistor is a snake of an even number of fingers, with both ends at its foot
proc snaked {spec} {
    set parameters [lindex $spec 2]
    return [expr {[dict exists $parameters snake] && [dict get $parameters snake]}]
}

# List the nets that a row sends down to the channel below it, or up to the one above.
# Strips that leave downwards take the lowest track for the first such net and the highest,
# nearest the row, for the others, so that fb's strips stay short.
proc nets {name way} {
    set result {}
    set low {}
    foreach spec $::spec($name) {
        if {[lindex $spec 0] eq "gap"} { continue }
        set down [lrange $spec 3 3]
        set up {}
        set ends [lrange $spec 4 5]
        if {[snaked $spec]} { lassign [list [concat $down $ends] {}] down ends }
        foreach net $ends {
            if {$net in $::downward} { lappend low $net } else { lappend up $net }
        }
        foreach net [expr {$way eq "down" ? $down : $up}] {
            if {$net ni $result} { lappend result $net }
        }
    }
    if {$way eq "up"} { return $result }
    set low [lmap net $::downward { expr {$net in $low ? $net : [continue]} }]
    return [concat [lrange $low 0 0] $result [lrange $low 1 end]]
}

# Set a channel of m2 tracks: nets from below low, shared nets, nets from above high.
# Each amplifier input gets a spare track on either side, because every fF on the
# feedback side (fb and the gate it drives) slows the wake-up's last settling.
proc channel {name y below above} {
    set strips [expr {$below eq "" ? {} : [nets $below up]}]
    set gates [expr {$above eq "" ? {} : [nets $above down]}]
    set order {}
    foreach net $strips { if {$net ni $gates} { lappend order $net } }
    foreach net $strips { if {$net in $gates} { lappend order $net } }
    foreach net $gates { if {$net ni $order} { lappend order $net } }
    set y [expr {$y + 0.25}]
    set clear 1
    foreach net $order {
        set quiet [expr {$net in $::quiet}]
        if {$quiet && !$clear} { set y [expr {$y + $::spare}] }
        set ::track($name,$net) $y
        set ::reach($name,$net) {}
        lappend ::channels($net) $name
        set y [expr {$y + 0.5}]
        if {$quiet} { set y [expr {$y + $::spare}] }
        set clear $quiet
    }
    if {$below ne ""} { set ::above($below) $name }
    if {$above ne ""} { set ::below($above) $name }
    return [expr {$y - 0.25}]
}

# Place a row of devices left to right, bottom-aligned at y
proc row {name y {gap 1.0}} {
    set x $::left
    set top $y
    foreach spec $::spec($name) {
        if {[lindex $spec 0] eq "gap"} {
            set x [expr {$x + [lindex $spec 1]}]
            continue
        }
        lassign $spec device generator parameters
        box values [u $x] [u $y] [u $x] [u $y]
        magic::gencell sky130::$generator $device {*}$parameters
        select cell $device
        move to [u $x]i [u $y]i
        select cell $device
        lassign [box values] x1 y1 x2 y2
        select clear
        set ::place($device) [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        set x [expr {$x2 / 200.0 + $gap}]
        set top [expr {max($top, $y2 / 200.0)}]
    }
    set ::right($name) $x
    return $top
}

# Drop a via onto a net's track and widen the track to reach it
proc land {channel net x} {
    set y $::track($channel,$net)
    via1 $x $y
    lappend ::reach($channel,$net) $x
    return $y
}

# Wire a row's gates down and its strips up to the channels
proc wire {name} {
    foreach spec $::spec($name) {
        if {[lindex $spec 0] eq "gap"} { continue }
        lassign $spec device generator parameters gate even odd
        lassign $::place($device) x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        if {[snaked $spec]} {
            # Contact both ends, which the kit leaves on li, and drop them to the channel below
            regexp {(\d)p(\d+)$} $generator - units decimals
            set half [expr {"$units.$decimals" / 2.0}]
            foreach x [list [expr {$x1 + $half}] [expr {$x2 - $half}]] net [list $gate $even] {
                rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y1 + 1.86}]
                set y [land $::below($name) $net $x]
                rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y1 + 1.92}]
            }
            continue
        }
        if {[string match *res* $generator]} {
            set y [land $::above($name) $even $cx]
            rect m1 [expr {$cx - 0.13}] [expr {$y2 - 1.0}] [expr {$cx + 0.13}] $y
            set y [land $::below($name) $gate $cx]
            rect m1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] [expr {$y1 + 1.0}]
            continue
        }
        set nf [dict get $parameters nf]
        set pitch [expr {[dict get $parameters l] + 0.29}]
        set half [expr {max($nf * $pitch / 2.0 - 0.145, 0.145)}]
        lassign [list [expr {$y1 - 0.25}] [expr {$y1 + 0.27}] $::below($name) $::above($name)] \
            outer inner gatechannel stripchannel
        if {[dict get $parameters botc]} {
            rect m1 [expr {$cx - $half}] $outer [expr {$cx + $half}] $inner
            set y [land $gatechannel $gate $cx]
            rect m1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] $outer
        } else {
            # Contact the gate under its upward strip, clear of the downward one
            set x [expr {$cx + ($even in $::downward ? 0.5 : -0.5) * $pitch}]
            set yc [gatecontact $cx $x $y1]
            set y [land $gatechannel $gate $x]
            rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yc
        }
        set cy [expr {($y1 + $y2) / 2.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $odd : $even}]
            if {$net in $::downward} {
                set y [land $gatechannel $net $x]
                rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y1 + 0.5}]
                continue
            }
            set y [land $stripchannel $net $x]
            rect m1 [expr {$x - 0.115}] $cy [expr {$x + 0.115}] $y
        }
    }
}

# Tap ring with li all round and m1 on its left and right sides only,
# so that strips and gate stubs cross its top and bottom on m1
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

# Tap strip across a region between rows, so every diffusion lies near a tap
proc strip {kind y} {
    lappend ::strips $kind $y
    return [expr {$y + 0.5}]
}

proc strips {x1 x2 y1 y2} {
    foreach {kind y} $::strips {
        if {$y < $y1 || $y >= $y2} { continue }
        set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
        rect $tap $x1 $y $x2 [expr {$y + 0.5}]
        rect li $x1 $y $x2 [expr {$y + 0.5}]
        rect [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}] \
            [expr {$x1 + 0.165}] [expr {$y + 0.165}] [expr {$x2 - 0.165}] [expr {$y + 0.335}]
    }
}

# Device parameters (finger width, length, fingers), gates at the bottom
proc fet {w l nf} { return [list w $w l $l nf $nf guard 0 topc 0 botc 1] }
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# Amplifier inputs, their spacing from other wires, and those that leave the input swap downwards
set quiet {inp gatea gateb fb}
set spare 0.5
set downward {inp fb}

# Rows: {name generator parameters gate even-strips odd-strips}
# Snake resistors have both ends at the foot. Magic extracts a snake shorter than its fingers add
# up to, so their finger lengths are set to extract at the schematic's length (four of 7.48 um
# give 24 um).
set res0p35 sky130_fd_pr__res_high_po_0p35
set res2p85 sky130_fd_pr__res_high_po_2p85
set spec(resistors) [list \
    [list RSO $res2p85 {l 7.48 nx 4 snake 1 guard 0} vssa so] \
    [list RSM $res2p85 {l 7.48 nx 4 snake 1 guard 0} vssa sm] \
    [list RZP $res0p35 {l 4.6 guard 0} zp out] \
    [list RZN $res0p35 {l 4.6 guard 0} zn out]]

set spec(sinks) [list \
    [list MENN $nfet [fet 0.5 0.15 1] en vssa enb] \
    [list MFPS $nfet [fet 6 0.15 1] en fpd gn] \
    [list MCGN $nfet [fet 1 0.5 1] enb vssa gn] \
    [list MCMG $nfet [fet 1 0.5 1] enb vssa mg] \
    [list MCNG $nfet [fet 1 0.5 1] enb vssa ngate] \
    [list MCOUT $nfet [fet 2 0.5 1] enb vssa out] \
    [list MPSK $nfet [fet 1.94 1 1] nbias vssa pgate] \
    [list DS1 $nfet [fet 4.25 0.7 1] vssa vssa vssa]]
foreach {unit side} {1 o 1 m 2 o 2 m 3 m 3 o 4 m 4 o} {
    lappend spec(sinks) [list MS${side}$unit $nfet [fet 4.25 0.7 4] mg s$side fold$side]
}
lappend spec(sinks) [list DS2 $nfet [fet 4.25 0.7 1] vssa vssa vssa] \
    [list MNS2 $nlvt [fet 5 0.5 1] ngate nmid ngate] \
    [list MNS1 $nlvt [fet 3 2 1] nmid vssa nmid] \
    [list MKN $nfet [fet 0.5 0.5 1] chop vssa keep] \
    [list MSN $nfet [fet 0.5 0.5 1] keep vssa swap]

set spec(cascodes) [list [list DN1 $nlvt [fet 8.125 2 1] vssa vssa vssa]]
foreach {unit side} {1 o 1 m 2 m 2 o} {
    lappend spec(cascodes) [list MNC[string toupper $side]$unit $nlvt [fet 8.125 2 4] ncasc fold$side cn$side]
}
lappend spec(cascodes) [list DN2 $nlvt [fet 8.125 2 1] vssa vssa vssa]

# NMOS stack swap next to the cascodes' drains, packed closer than the row's gap to keep its width
foreach {unit gate from to} {1 keep cno gn 2 swap cno mx 3 swap cnm gn 4 keep cnm mx} {
    if {$unit > 1} { lappend spec(cascodes) {gap -0.45} }
    lappend spec(cascodes) [list MWN$unit $nfet [fet 8 0.15 1] $gate $from $to]
}
lappend spec(cascodes) \
    [list MON $nlvt [fet 8 2 15] gn vssa out] \
    [list MFN $nlvt [fet 8 0.5 5] ngate gn gp] \
    [list MFN2 $nlvt [fet 8 0.5 5] ngate mg fa] \
    [list MX $nlvt [fet 7 0.5 10] ngate mx mg]

# Input swap under the pair, in a bay of the p-tap ring, then the floating devices' own wells.
# The kit's generator staggers the gate contacts of short multi-finger devices onto both ends,
# where they would meet the strips, so each switch is drawn as single fingers that mirror about
# the group's middle.
set spec(floating) {}
foreach {unit gate from to} {1 keep inp gatea 2 swap inp gateb 3 swap fb gatea 4 keep fb gateb} {
    set inputswap($unit) [list $gate $from $to]
}

# Turn the fingers so that neighbours share a strip, and abut them on it, because the junctions
# on fb and the gates load the feedback node as much as the wires do. Switches 2 and 3 share no
# strip, so gatea faces gateb across a gap.
# Input strips leave downwards and gate strips upwards, each with m1 over only the 60% of the
# finger at its own end, which saves 1 fF a finger across an off switch. The bare li adds about
# 4 Ohm to each side of a switch. Abutted fingers leave no room for the kit's gate contacts, so
# the script draws its own under each upward strip.
set previous 0
foreach {unit finger} {1 a 2 a 3 a 4 a 4 b 3 b 2 b 1 b 1 c 2 c 3 c 4 c 4 d 3 d 2 d 1 d} {
    lassign $inputswap($unit) gate from to
    set sides [expr {$unit % 2 ? [list $to $from] : [list $from $to]}]
    if {$finger in {b d}} { set sides [lreverse $sides] }
    if {$previous * $unit == 6} {
        lappend spec(floating) [list gap [expr {$spare - 0.5}]]
    } elseif {$previous} {
        lappend spec(floating) {gap -1.29}
    }
    set metal [expr {[lindex $sides 0] in $downward ? {viasrc -60 viadrn +60} : {viasrc +60 viadrn -60}}]
    lappend spec(floating) [list MWI$unit$finger $nfet \
        [list w 10 l 0.15 nf 1 guard 0 topc 0 botc 0 {*}$metal] $gate {*}$sides]
    set previous $unit
}
lappend spec(floating) {gap 5.0} \
    [list MFP $plvt [fet 8 1 14] pgate gp fpd] {gap 5.0} \
    [list MFP2 $plvt [fet 8 1 28] pgate fa mg] {gap 5.0} \
    [list MPS2 $plvt [fet 8 1 2] pgate pmid pgate]

# Source resistors of the PMOS sources beside the wells, on the substrate, as two-finger snakes
lappend spec(floating) {gap 3.0} \
    [list RTM $res2p85 {l 4.58 nx 2 snake 1 guard 0} vdda stm] \
    [list RTO $res2p85 {l 4.58 nx 2 snake 1 guard 0} vdda sto] \
    [list RT $res2p85 {l 6.08 nx 2 snake 1 guard 0} vdda stl] \
    [list RNS $res0p35 {l 10.53 nx 2 snake 1 guard 0} vdda sns]

# Input pair: ABBA over BAAB with dummies at both ends of each row
proc pair {order} {
    set result [list [list DP[incr ::dummies] $::plvt [fet 5.3125 2 1] vdda vdda vdda]]
    foreach side [split $order ""] {
        set unit [incr ::units($side)]
        if {$side eq "A"} {
            lappend result [list MINP$unit $::plvt [fet 5.3125 2 4] gatea tail foldo]
        } else {
            lappend result [list MFB$unit $::plvt [fet 5.3125 2 4] gateb tail foldm]
        }
    }
    lappend result [list DP[incr ::dummies] $::plvt [fet 5.3125 2 1] vdda vdda vdda]
}

# Tail beside the lower half of the pair, where the core is widest, at about the pair's finger width
set spec(pair1) [concat [pair ABBA] [list \
    [list MPS1 $plvt [fet 4 1 1] pmid pss pmid] \
    [list MT $pfet [fet 4.64 2 28] pbias stl tail]]]
set spec(pair2) [concat [pair BAAB] [list [list MOP $plvt [fet 8 1 16] gp ps out]]]

set spec(switches) [list \
    [list MENP $pfet [fet 1 0.15 1] en vdda enb] \
    [list MPSH $pfet [fet 2.5 0.35 1] enb vdda pss] \
    [list MNSS $pfet [fet 3.88 1 1] pbias sns nsc] \
    [list MNSC $pfet [fet 6 0.5 2] pcasc nsc ngate] \
    [list MCPG $pfet [fet 1 0.5 1] en vdda pgate] \
    [list MCGP $pfet [fet 1 0.5 1] en vdda gp] \
    [list MHD $pfet [fet 5 0.35 20] enb vdda ps] \
    [list DC1 $pfet [fet 10 0.5 1] vdda vdda vdda] \
    [list MCO1 $pfet [fet 10 0.5 5] pcasc topo cpo] \
    [list MCM1 $pfet [fet 10 0.5 5] pcasc topm cpm] \
    [list MCM2 $pfet [fet 10 0.5 5] pcasc topm cpm] \
    [list MCO2 $pfet [fet 10 0.5 5] pcasc topo cpo] \
    [list DC2 $pfet [fet 10 0.5 1] vdda vdda vdda]]

# PMOS stack swap beside the cascodes, whose drains it takes in the channel above, then its driver
foreach {unit gate from to} {1 swap cpo gp 2 keep cpo fa 3 keep cpm gp 4 swap cpm fa} {
    lappend spec(switches) [list MWP$unit $pfet [fet 9 0.35 4] $gate $from $to]
}
lappend spec(switches) \
    [list MKP $pfet [fet 1 0.5 1] chop vdda keep] \
    [list MSP $pfet [fet 1 0.5 1] keep vdda swap]

set spec(sources) [list [list DT1 $pfet [fet 15.33 2 1] vdda vdda vdda]]
foreach {unit side} {1 O 1 M 2 O 2 M 3 M 3 O 4 M 4 O} {
    set net [string tolower $side]
    lappend spec(sources) [list MT$side$unit $pfet [fet 15.33 2 3] pbias st$net top$net]
}
lappend spec(sources) [list DT2 $pfet [fet 15.33 2 1] vdda vdda vdda]

# Start from an empty folder, because load would read an old top cell
file delete -force build/layout/kulamp_ota
file mkdir build/layout/kulamp_ota
cd build/layout/kulamp_ota
load kulamp_ota
snap internal
set left 3.0

# Stack the rows and channels from vssa upwards
set y [channel n0 2.0 "" resistors]
set y [row resistors [expr {$y + 1.5}] 3.0]
set y [channel n1 [expr {$y + 0.6}] resistors sinks]
set y [strip p [expr {$y + 0.3}]]
set y [row sinks [expr {$y + 0.8}]]
set y [channel n2 [expr {$y + 0.6}] sinks cascodes]
set y [strip p [expr {$y + 0.3}]]
set y [row cascodes [expr {$y + 0.8}]]
set y [channel n3 [expr {$y + 0.6}] cascodes ""]
set ntop [expr {$y + 1.0}]

set y [channel w0 [expr {$ntop + 1.0}] "" floating]
set wbottom [expr {$y + 0.3}]
set y [row floating [expr {$y + 1.9}]]
set y [channel w1 [expr {$y + 0.6}] floating ""]
set wtop [expr {$y + 1.0}]

# The n-well is full width up to the tap between the pair's rows, and narrower above it,
# to leave the corner that the bias block fills
set pbottom [expr {$wtop + 2.5}]
set y [channel p0 [expr {$pbottom + 1.0}] "" pair1]
set y [strip n [expr {$y + 0.3}]]
set y [row pair1 [expr {$y + 0.8}]]
set y [channel p1 [expr {$y + 0.6}] pair1 pair2]
set pmiddle [expr {$y + 0.3}]
set y [expr {$pmiddle + 0.5}]
set y [row pair2 [expr {$y + 0.8}]]
set y [channel p2 [expr {$y + 0.6}] pair2 switches]
set y [strip n [expr {$y + 0.3}]]
set y [row switches [expr {$y + 0.8}]]
set y [channel p3 [expr {$y + 0.6}] switches sources]
set y [strip n [expr {$y + 0.3}]]
set y [row sources [expr {$y + 0.8}]]
set y [channel p4 [expr {$y + 0.6}] sources ""]
set ptop [expr {$y + 1.0}]

foreach name {resistors sinks cascodes floating pair1 pair2 switches sources} {
    wire $name
}

# Widest row of each region sets its ring
foreach {region names} {n {resistors sinks cascodes} wide {pair1} narrow {pair2 switches sources}} {
    set width 0
    foreach name $names { set width [expr {max($width, $right($name))}] }
    set ringright($region) [expr {$width + 0.5}]
}

# Tap rings: p-tap round the NMOS, n-tap round the PMOS in two parts
ring p 0.5 0.5 $ringright(n) $ntop
ring n 0.5 $pbottom $ringright(wide) [expr {$pmiddle + 0.5}]
ring n 0.5 $pmiddle $ringright(narrow) $ptop
strips 0.5 $ringright(n) 0 $ntop
strips 0.5 $ringright(wide) $pbottom $pmiddle
strips 0.5 $ringright(narrow) $pmiddle $ptop
land n2 vssa 0.75
land p4 vdda 0.75

# Own n-wells for the floating devices, tied to their sources
foreach {device net} {MFP gp MFP2 fa MPS2 pmid} {
    lassign $place($device) x1 y1 x2 y2
    ring n [expr {$x1 - 1.6}] $wbottom [expr {$x2 + 1.6}] $wtop
    land w1 $net [expr {$x1 - 1.35}]
}

# Bay of the p-tap ring round the input swap, which shares the ring's top side and so its vssa tie
lassign $place(MWI1d) - - x2
ring p 0.5 [expr {$ntop - 0.5}] [expr {$x2 + 1.6}] $wtop

# Miller capacitors at the NMOS region's east end, low enough that the bias block's gate lines
# cross the core on m4 above them. CCP stands higher than CCN, so that its strap passes over CCN.
set capright [expr {$ringright(wide) + 1.0}]
foreach {cap y} {CCP 21.4 CCN 5.0} {
    box values [u $capright] [u $y] [u $capright] [u $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $cap w 24.5 l 24.5
    select cell $cap
    lassign [box values] x1 y1 x2 y2
    move e [expr {[u $capright] - $x2}]i
    select cell $cap
    set place($cap) [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    set capright [expr {[lindex $place($cap) 0] - 1.5}]
}

# Bottom plates straight up from their tracks
foreach {cap net} {CCN zn CCP zp} {
    lassign $place($cap) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    lappend reach(n0,$net) $x
    via2 $x $track(n0,$net)
    rect m3 [expr {$x - 0.2}] $track(n0,$net) [expr {$x + 0.2}] [expr {$y1 + 0.1}]
}

# Vertical m3 trunk for every net on more than one track
set x 3.5
foreach net [lsort [array names channels]] {
    set ys {}
    foreach channel $channels($net) { lappend ys $track($channel,$net) }
    if {$net in {gp gn}} {
        set cap [expr {$net eq "gp" ? "CCP" : "CCN"}]
        lassign $place($cap) x1 y1 x2 y2
        set ycap [expr {$net eq "gp" ? $y2 - 1.5 : ($y1 + $y2) / 2.0}]
        lappend ys $ycap
        via3 $x $ycap
        rect m4 [expr {$x - 0.3}] [expr {$ycap - 0.3}] [expr {$x1 + 2.0}] [expr {$ycap + 0.3}]
    } elseif {[llength $ys] < 2} {
        continue
    }

    # Keep a free slot either side of an input's trunk
    set apart [expr {$net in $quiet}]
    if {$apart} { set x [expr {$x + 0.9}] }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach channel $channels($net) {
        via2 $x $track($channel,$net)
        lappend reach($channel,$net) $x
    }
    set x [expr {$x + ($apart ? 1.8 : 0.9)}]
}

# Paint each track across what it reaches
foreach key [array names reach] {
    if {$reach($key) eq ""} { continue }
    lassign [split $key ,] channel net
    set y $track($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}] [expr {$y + 0.16}]
}

# Label the ports on their first track
foreach net {vdda vssa en chop inp fb out pbias pcasc nbias ncasc} {
    set key [lindex $channels($net) 0],$net
    set x [tcl::mathfunc::min {*}$reach($key)]
    box values [u $x] [u [expr {$track($key) - 0.16}]] [u [expr {$x + 0.3}]] [u [expr {$track($key) + 0.16}]]
    label $net c metal2
}

# Stop if anything has grown into the corner that the bias block takes, 41 um by 56 um
select top cell
lassign [lmap value [box values] {expr {$value / 200.0}}] - - x2 y2
if {$ringright(narrow) + 0.4 > $x2 - 41.0 || $pmiddle + 0.9 > $y2 - 56.0} {
    error "the rows reach into the bias block's corner of [format {%.2f %.2f} $x2 $y2]"
}

# Save under the block's name; the device cells carry hashed names
select top cell
box values 0 0 0 0
writeall force
gds write ../kulamp_ota.gds
quit -noprompt
