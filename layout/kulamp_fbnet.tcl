# kulamp_fbnet feedback string layout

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
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place a generated device with its bounding box's lower-left corner at x y
proc place {name generator x y args} {
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    move to [u $x]i [u $y]i
    select clear
}

# Tap ring with li and contacts all round, and m1 on the sides named
proc ring {kind x1 y1 x2 y2 sides} {
    set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set boxes [dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] \
        top [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
        left [list $x1 $y1 [expr {$x1 + 0.5}] $y2] \
        right [list [expr {$x2 - 0.5}] $y1 $x2 $y2]]
    dict for {side corners} $boxes {
        lassign $corners a b c d
        rect $tap $a $b $c $d
        rect li $a $b $c $d
    }
    dict for {side corners} $boxes {
        lassign $corners a b c d
        rect $contact [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
    }
    foreach side $sides {
        lassign [dict get $boxes $side] a b c d
        rect m1 $a $b $c $d
        rect mcon [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}

# Start from an empty folder, because load would read an old top cell
file delete -force build/layout/kulamp_fbnet
file mkdir build/layout/kulamp_fbnet
cd build/layout/kulamp_fbnet
load kulamp_fbnet
snap internal

# Set the outline, with the switch row below the capacitor field and the resistors under the field
set right 79.2
set ringleft 0.5
set ringright 78.8

# Set the row's levels and gate tracks
set fbbar 1.1
set nland 1.8
set nbottom 2.4
set pbottom 15.1
set pland 17.7
set ptop 18.9
set track(sel1) 7.5
set track(sel2) 8.0
set track(sel4) 8.5
set track(sel8) 9.0
set track(gain1) 9.5
set track(gain1_n) 10.0
set track(gain0) 10.5
set track(gain0_n) 11.0
set track(sel1_n) 11.5
set track(sel2_n) 12.0
set track(sel4_n) 12.5
set track(sel8_n) 13.0

# Set the field, one row of two MIM plates a unit, and node k's rail under the gap above row k.
# The columns stand 3.6 um apart, so that the macro's 1.6 um supply strap passes between them.
set fieldleft 2.5
set rowbottom 21.5
set rowpitch 18.96
set capwidth 30
set caplength 16.56
set capcolumns [list $fieldleft [expr {$fieldleft + 34.0}]]
set fieldright [expr {$fieldleft + 65.86}]
for {set k 0} {$k <= 8} {incr k} {
    set rail($k) [expr {$rowbottom + $rowpitch * $k - 0.6}]
}

# Order the resistor columns, a dummy at each end and R1 next to the middle. A unit is
# 5.73 um wide and 117.63 um long with its contact heads, the columns 6.5 um apart and
# centred under the field. Its m1 heads end 2.105 um inside its ends.
set units {0 8 6 4 1 2 3 5 7 0}
set resistornames {RD1 R8 R6 R4 R1 R2 R3 R5 R7 RD2}
set resistorlength 113.47
set resistorbottom [expr {($rail(0) + $rail(8)) / 2.0 - 117.63 / 2.0}]
set resistortop [expr {$resistorbottom + 117.63}]
set resistorx {}
for {set i 0} {$i < 10} {incr i} {
    lappend resistorx [expr {$fieldleft + 32.93 + 6.5 * ($i - 4.5)}]
}

# Set the switch columns and the node each one taps
set switchx {1 69.6 2 72.0 4 74.4 8 76.8}
set tapnode {1 8 2 4 4 2 8 1}

# Set the decoder columns, two code inverters and a NAND2 and inverter for each gain
set codes {1 {gain1_n gain0_n} 2 {gain1_n gain0} 4 {gain1 gain0_n} 8 {gain1 gain0}}
set inverterx {gain1 3.0 gain0 5.0}
set slicex {1 8.0 2 15.0 4 22.0 8 29.0}

# Lay MSN1 on its side left of the switch columns, its 7.5 um fingers along x. The
# generator stretches a 0.15 um finger's pitch to 0.185 + 0.295, and it alternates
# the gate contacts between the two ends, so no strip can leave past an end.
set wideleft 60.1
set widepitch 0.48
for {set k 0} {$k <= 4} {incr k} {
    set strip($k) [expr {$nbottom + 0.145 + $widepitch * $k}]
}

# Place the NMOS line with gates on top and the PMOS line with gates below, each device by its
# diffusion's bottom edge. The generator's poly ends 0.13 um past the diffusion, and a PMOS's
# n-well 0.5 um below it.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
proc nmos {name x w l} {
    place $name $::nfet [expr {$x - ($l + 0.58) / 2.0}] [expr {$::nbottom - 0.13}] \
        w $w l $l nf 1 guard 0 topc 1 botc 0
}
proc pmos {name x w l} {
    place $name $::pfet [expr {$x - ($l + 0.58) / 2.0 - 0.18}] [expr {$::pbottom - 0.5}] \
        w $w l $l nf 1 guard 0 topc 0 botc 1
}
foreach {input x} $inverterx {
    set index [expr {$input eq "gain1" ? 0 : 1}]
    nmos MIN$index $x 0.42 0.25
    pmos MIP$index $x 0.42 0.25
}
dict for {gain x} $slicex {
    nmos MDNB$gain $x 0.42 0.25
    pmos MDPB$gain $x 0.42 0.25
    nmos MDNA$gain [expr {$x + 2.0}] 0.42 0.25
    pmos MDPA$gain [expr {$x + 2.0}] 0.42 0.25
    nmos MSELN$gain [expr {$x + 4.0}] 0.42 0.25
    pmos MSELP$gain [expr {$x + 4.0}] 0.42 0.25
}
dict for {gain x} $switchx {
    if {$gain != 1} {
        nmos MSN$gain $x 1 0.15
    }
    pmos MSP$gain $x 2 0.15
}

# Place MSN1 turned clockwise, its poly's west end on wideleft and its diffusion on nbottom
box values [u $wideleft] [u $nbottom] [u $wideleft] [u $nbottom]
magic::gencell sky130::$nfet MSN1 w 7.5 l 0.15 nf 4 guard 0 topc 1 botc 0
select cell MSN1
clockwise 90
move to [u $wideleft]i [u $nbottom]i
select clear

# Extend a logic device's strip to its ring or to its landing
proc nstrip {x side to} {
    set xs [expr {$x + ($side eq "left" ? -0.27 : 0.27)}]
    if {$to eq "ring"} {
        rect m1 [expr {$xs - 0.115}] 0.25 [expr {$xs + 0.115}] $::nbottom
    } else {
        rect m1 [expr {$xs - 0.115}] $::nland [expr {$xs + 0.115}] $::nbottom
    }
    return $xs
}
proc pstrip {x side to} {
    set xs [expr {$x + ($side eq "left" ? -0.27 : 0.27)}]
    set top [expr {$::pbottom + 0.42}]
    if {$to eq "ring"} {
        rect m1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] [expr {$::ptop - 0.25}]
    } else {
        rect m1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] $::pland
    }
    return $xs
}

# Join a column's two gates and drop them onto their track
proc gate {x net} {
    rect m1 [expr {$x - 0.13}] [expr {$::nbottom + 0.58}] [expr {$x + 0.13}] [expr {$::pbottom - 0.205}]
    via1 $x $::track($net)
}

# Raise an output on m3 from the NMOS landing to the PMOS landing and its track
proc riser {x net} {
    via1 $x $::nland
    via2 $x $::nland
    via2 $x $::pland
    rect m3 [expr {$x - 0.2}] [expr {$::nland - 0.2}] [expr {$x + 0.2}] [expr {$::pland + 0.2}]
    via2 $x $::track($net)
}

# Wire the code inverters
foreach {input x} $inverterx {
    nstrip $x left ring
    pstrip $x left ring
    set xs [nstrip $x right land]
    pstrip $x right land
    via1 $xs $pland
    riser $xs ${input}_n
    gate $x $input
}

# Wire each NAND2 and its inverter
dict for {gain x} $slicex {
    lassign [dict get $codes $gain] first second
    set xa [expr {$x + 2.0}]
    set xi [expr {$x + 4.0}]
    nstrip $x left ring
    nstrip $x right land
    nstrip $xa left land
    rect m1 [expr {$x + 0.155}] [expr {$nland - 0.16}] [expr {$xa - 0.155}] [expr {$nland + 0.16}]
    set xs [nstrip $xa right land]
    pstrip $x left ring
    pstrip $x right land
    pstrip $xa left land
    pstrip $xa right ring
    rect m1 [expr {$x + 0.155}] [expr {$pland - 0.16}] [expr {$xa - 0.155}] [expr {$pland + 0.16}]
    via1 [expr {$xa - 0.27}] $pland
    rect m2 [expr {$xa - 0.4}] [expr {$pland - 0.16}] [expr {$xs + 0.2}] [expr {$pland + 0.16}]
    riser $xs sel${gain}_n
    gate $x $second
    gate $xa $first

    nstrip $xi left ring
    pstrip $xi left ring
    set xs [nstrip $xi right land]
    pstrip $xi right land
    via1 $xs $pland
    riser $xs sel$gain
    gate $xi sel${gain}_n
}

# Wire each transmission gate, its tap riser on the left and its fb riser on the right
dict for {gain x} $switchx {
    set lands [expr {$gain == 1 ? [list $pland] : [list $nland $pland]}]
    foreach y $lands {
        via1 [expr {$x - 0.22}] $y
        via1 [expr {$x + 0.22}] $y
        via2 [expr {$x - 0.55}] $y
        via2 [expr {$x + 0.55}] $y
        rect m2 [expr {$x - 0.75}] [expr {$y - 0.16}] [expr {$x - 0.09}] [expr {$y + 0.16}]
        rect m2 [expr {$x + 0.09}] [expr {$y - 0.16}] [expr {$x + 0.75}] [expr {$y + 0.16}]
    }
    foreach xs [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
        if {$gain != 1} {
            rect m1 [expr {$xs - 0.115}] $nland [expr {$xs + 0.115}] $nbottom
        }
        rect m1 [expr {$xs - 0.115}] [expr {$pbottom + 2.0}] [expr {$xs + 0.115}] $pland
    }
    if {$gain != 1} {
        rect m1 [expr {$x - 0.13}] [expr {$nbottom + 1.16}] [expr {$x + 0.13}] $track(sel$gain)
        via1 $x $track(sel$gain)
    }
    rect m1 [expr {$x - 0.13}] $track(sel${gain}_n) [expr {$x + 0.13}] [expr {$pbottom - 0.205}]
    via1 $x $track(sel${gain}_n)
    set fbx [expr {$x + 0.55}]
    rect m3 [expr {$fbx - 0.2}] [expr {$fbbar - 0.2}] [expr {$fbx + 0.2}] [expr {$pland + 0.2}]
    via2 $fbx $fbbar
    set tapx [expr {$x - 0.55}]
    set node [dict get $tapnode $gain]
    rect m3 [expr {$tapx - 0.2}] [expr {$nland - 0.2}] [expr {$tapx + 0.2}] [expr {$rail($node) + 0.2}]
    via2 $tapx $rail($node)
    set railend($node) [expr {$tapx + 0.2}]
}

# Strap MSN1's outer strips to the gain-1 tap riser and its inner strips to fb
set tapstrap [expr {$wideleft + 7.1}]
set fbstrap [expr {$wideleft + 6.3}]
foreach k {0 2 4} {
    via1 $tapstrap $strip($k)
}
foreach k {1 3} {
    via1 $fbstrap $strip($k)
}
rect m2 [expr {$tapstrap - 0.13}] [expr {$nland - 0.16}] [expr {$tapstrap + 0.13}] [expr {$strip(4) + 0.16}]
rect m2 [expr {$fbstrap - 0.13}] [expr {$fbbar - 0.16}] [expr {$fbstrap + 0.13}] [expr {$strip(3) + 0.16}]
set tapx [expr {[dict get $switchx 1] - 0.55}]
rect m2 [expr {$tapstrap - 0.13}] [expr {$nland - 0.16}] [expr {$tapx + 0.2}] [expr {$nland + 0.16}]
via2 $tapx $nland

# Join MSN1's gate contacts at each end and raise them to the sel1 track. Each bar
# keeps 0.16 um from the strips' ends, the generator's own spacing.
foreach {x1 x2 y} [list $wideleft [expr {$wideleft + 0.28}] [expr {$nbottom + 0.72}] \
                       [expr {$wideleft + 8.1}] [expr {$wideleft + 8.36}] [expr {$nbottom + 0.24}]] {
    rect m1 $x1 $y $x2 [expr {$track(sel1) + 0.16}]
    via1 [expr {($x1 + $x2) / 2.0}] $track(sel1)
}

# Run fb to the east edge
rect m2 [expr {$fbstrap - 0.13}] [expr {$fbbar - 0.16}] $right [expr {$fbbar + 0.16}]

# Draw the gate tracks
set spans [dict create gain1 {0 31.2} gain0 {0 29.2} gain1_n {3.07 17.2} gain0_n {5.07 22.2}]
dict for {gain x} $slicex {
    dict set spans sel${gain}_n [list [expr {$x + 2.07}] [expr {[dict get $switchx $gain] + 0.2}]]
    dict set spans sel$gain [list [expr {$x + 4.07}] [expr {[dict get $switchx $gain] + 0.2}]]
}
dict for {net span} $spans {
    lassign $span x1 x2
    rect m2 $x1 [expr {$track($net) - 0.16}] $x2 [expr {$track($net) + 0.16}]
}

# Draw the tap rings with m1 on the sides away from the gates
ring p $ringleft 0.125 $ringright 6.9 {bottom left right}
ring n $ringleft 13.7 $ringright $ptop {top left right}

# Tie the rings to vdda and vssa
via1 0.75 16.0
rect m2 0.0 15.84 0.95 16.16
via1 0.75 3.5
via2 0.75 3.5
rect m3 0.55 3.3 0.95 [expr {$rail(0) + 0.2}]
via2 0.75 $rail(0)

# Place the resistor units
foreach x $resistorx name $resistornames {
    place $name sky130_fd_pr__res_high_po_5p73 [expr {$x - 2.865}] $resistorbottom l $resistorlength guard 0
}

# Wire unit k from node k-1 at its bottom to node k at its top, and the dummies to vssa, each
# strip on m1 from its head to its node's rail. A unit is shorter than rails 1 and 7 are apart,
# so a strip that would end beside the other head stops 0.5 um short of it, and m2 joins it to
# its rail.
set bottomhead [expr {$resistorbottom + 2.105}]
set tophead [expr {$resistortop - 2.105}]
foreach x $resistorx unit $units {
    set bottom [expr {$resistorbottom + 1.0}]
    set top [expr {$resistortop - 1.0}]
    if {$unit == 0} {
        rect m1 [expr {$x - 0.3}] [expr {$rail(0) - 0.16}] [expr {$x + 0.3}] $top
        via1 $x $rail(0)
        continue
    }
    set below $rail([expr {$unit - 1}])
    set above $rail($unit)
    set belowland [expr {min($below, $tophead - 0.5)}]
    set aboveland [expr {max($above, $bottomhead + 0.5)}]
    rect m1 [expr {$x - 0.3}] [expr {min($bottom, $belowland - 0.16)}] [expr {$x + 0.3}] [expr {max($bottom, $belowland + 0.16)}]
    rect m1 [expr {$x - 0.3}] [expr {min($top, $aboveland - 0.16)}] [expr {$x + 0.3}] [expr {max($top, $aboveland + 0.16)}]
    foreach level [list $below $above] land [list $belowland $aboveland] {
        via1 $x $land
        rect m2 [expr {$x - 0.13}] [expr {min($level, $land) - 0.16}] [expr {$x + 0.13}] [expr {max($level, $land) + 0.16}]
    }
}

# Place the capacitor rows
for {set k 1} {$k <= 8} {incr k} {
    set y [expr {$rowbottom + $rowpitch * ($k - 1)}]
    foreach x $capcolumns side {A B} {
        place CU$k$side sky130_fd_pr__cap_mim_m3_1 $x [expr {$y - 0.2}] w $capwidth l $caplength
    }
}

# Join each row's bottom plates under it, and top the field with the out bar
for {set k 0} {$k <= 8} {incr k} {
    set y [expr {$rowbottom + $rowpitch * $k}]
    rect m3 $fieldleft [expr {$y - 0.8}] $fieldright [expr {$y - 0.2}]
}

# Strap each top plate up to the next bar
for {set k 1} {$k <= 8} {incr k} {
    set top [expr {$rowbottom + $rowpitch * ($k - 1) + 16.0}]
    set next [expr {$rowbottom + $rowpitch * $k}]
    foreach x $capcolumns {
        set middle [expr {$x + 0.2 + $capwidth / 2.0}]
        rect m4 [expr {$middle - 1.0}] $top [expr {$middle + 1.0}] [expr {$next - 0.25}]
        via3 [expr {$middle - 0.5}] [expr {$next - 0.55}]
        via3 [expr {$middle + 0.5}] [expr {$next - 0.55}]
    }
}

# Draw the node rails, each dropped onto its bar
for {set k 0} {$k <= 8} {incr k} {
    set x1 [expr {$k == 0 ? 0.0 : $fieldleft + 2.0}]
    set x2 [expr {$k == 8 ? $right : [info exists railend($k)] ? $railend($k) : $fieldright - 3.0}]
    rect m2 $x1 [expr {$rail($k) - 0.16}] $x2 [expr {$rail($k) + 0.16}]
    via2 [expr {$fieldleft + 8.0}] $rail($k)
    via2 [expr {$fieldright - 9.0}] $rail($k)
}

# Label the ports at the block's edges
foreach {net x y} [list vdda 0.0 16.0 vssa 0.0 $rail(0) gain1 0.0 $track(gain1) gain0 0.0 $track(gain0) \
                       fb [expr {$right - 0.3}] $fbbar out [expr {$right - 0.3}] $rail(8)] {
    box values [u $x] [u [expr {$y - 0.16}]] [u [expr {$x + 0.3}]] [u [expr {$y + 0.16}]]
    label $net c metal2
}
select top cell
port makeall

# Save under the block's name, since the device cells carry hashed names
select top cell
box values 0 0 0 0
writeall force
gds write ../kulamp_fbnet.gds
quit -noprompt
