# Predictive rail comparator layout

# Work in um on the 5 nm grid, which is Magic's internal unit
snap internal
drc off

# Start from an empty cell, because load would read the last run's comparator.mag and draw over it
file delete -force comparator.mag
load comparator
box values 0 0 0 0

proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Make each device cell once from the kit's generators and place it by its origin
array set cells {}
proc device {instance generator params x y} {
    global cells
    set key "$generator $params"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::$generator {*}$params]
        load comparator
    }
    box values 0 0 0 0
    getcell $cells($key) child 0 0 parent [grid $x] [grid $y]
    identify $instance
}

# Paint contacts with their metal enclosures
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Route channels with metal2 running vertically and metal3 horizontally
array set tracks {}
proc vwire {x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc attach {net x ytrack} {
    global tracks
    via2 $x $ytrack
    lappend tracks($net,$ytrack) $x
}

# Drop from a metal1 terminal at (x, y) to the net's track
proc tap {net x y ytrack} {
    via1 $x $y
    vwire $x $y $ytrack
    attach $net $x $ytrack
}

proc draw_tracks {} {
    global tracks
    foreach key [array names tracks] {
        lassign [split $key ,] net y
        set xs [lsort -real $tracks($key)]
        rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
}

# Join a net's tracks at the given heights with a metal2 trunk
proc trunk {net x heights {foot {}}} {
    set ys $heights
    if {$foot ne {}} {lappend ys $foot}
    set ys [lsort -real $ys]
    vwire $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.3
    foreach y $heights {
        attach $net $x $y
    }
}

# Label a port or probed net on its metal
proc pin {net layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
}

# Give the terminal offsets of a generator MOS cell centred on its origin
# Source and drain strips sit l/2 + 0.145 either side, the gate contacts above and below.
proc mos_geometry {type w l} {
    if {$type eq "p"} {
        return [dict create strip [expr {$l / 2.0 + 0.145}] gate [expr {$w / 2.0 + 0.32}] \
            ring [expr {$w / 2.0 + 1.01}] ringx [expr {$l / 2.0 + 0.815}] outer [expr {$l / 2.0 + 0.96}]]
    }
    return [dict create strip [expr {$l / 2.0 + 0.145}] gate [expr {$w / 2.0 + 0.275}] \
        ring [expr {$w / 2.0 + 0.965}] ringx [expr {$l / 2.0 + 0.815}] outer [expr {$l / 2.0 + 0.96}]]
}

# Tie the strip on one side (-1 left, +1 right) to the device's own ring
proc tie_strip {type w l x y side} {
    set g [mos_geometry $type $w $l]
    set inner [expr {$x + $side * [dict get $g strip]}]
    set outer [expr {$x + $side * ([dict get $g ringx] + 0.145)}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.15}] [expr {max($inner, $outer)}] [expr {$y + 0.15}]
    mcon [expr {$x + $side * [dict get $g ringx]}] $y
}

# Tie the gate on one end (-1 bottom, +1 top) to the ring
proc tie_gate {type w l x y end} {
    set g [mos_geometry $type $w $l]
    set gate [expr {$y + $end * [dict get $g gate]}]
    set ring [expr {$y + $end * [dict get $g ring]}]
    rect metal1 [expr {$x - 0.15}] [expr {min($gate, $ring)}] [expr {$x + 0.15}] [expr {max($gate, $ring)}]
    mcon $x $ring
}

proc dummy_mos {instance type w l x y} {
    device $instance sky130_fd_pr__[string index $type 0]fet_g5v0d10v5 [list w $w l $l] $x $y
    tie_strip $type $w $l $x $y -1
    tie_strip $type $w $l $x $y 1
    tie_gate $type $w $l $x $y [expr {$type eq "p" ? 1 : -1}]
}

# Join neighbouring rings of one row on local interconnect
proc bridge {xleft xright y} {
    rect locali $xleft [expr {$y - 0.15}] $xright [expr {$y + 0.15}]
}

# Place a metal-1 strap between two trunks, top end to the tail gates and bottom end to the bias
proc strap {name x y gateX biasX} {
    device $name sky130_fd_pr__res_generic_m1 {w 0.5 l 5} $x $y
    via1 $x [expr {$y + 2.64}]
    rect metal2 $gateX [expr {$y + 2.51}] $x [expr {$y + 2.77}]
    via1 $x [expr {$y - 2.64}]
    rect metal2 $x [expr {$y - 2.77}] $biasX [expr {$y - 2.51}]
}

# Set the rows and the channels' track heights
# NMOS stubs drop to the channel below their row, PMOS stubs rise to the one above.
set rowN 16.0
set rowP 26.8
# The two divider nodes keep a quiet track between them. The second stage's nets reuse heights
# whose tracks stay clear of its span, and coil_div's neighbours stay empty there.
set levelsN {outb 2 out 3 amp_b 4 tail_n 5 coil_div 6 bias 7 ref_div 8 tail_gate 9 vss 10
    tail_n2 5 bias2 6 tail_gate2 9}
set levelsP {rail_3v6 33 ref_div 34 bias 35 coil_div 36 tail_gate 37 tail_p 38 amp_b 39 out 40 outb 41
    tail_gate2 38 tail_p2 39 bias2 40}

# bias reaches the second stage on the PMOS channel's top height, which is free left of the
# inverters. On its own height it would run beside coil_div's track, which goes on to xc_lead.
set biasBranchY 41

# amp and amp2, the two stages' high-impedance outputs, run alone between the rows, because each
# femtofarad on amp delayed turn-on at rail_1v2 by about 0.8 ns. They share the height, amp
# ending at the second stage's amp2 half and amp2 starting at its bias2 half.
set ampY 21.2

# Give a drain or gate its track, amp and amp2 between the rows and the rest in the row's channel
proc row_tap {net x y levels} {
    global ampY
    if {$net in {amp amp2}} {
        tap $net $x $y $ampY
    } else {
        tap $net $x $y [dict get $levels $net]
    }
}

# Place the input pairs common-centroid, dummy A B B A dummy
# A is the coil input and B the reference input. Mirrored units keep the centroids together.
set unit 5.02
set pairCentre 34.0
set pairX {}
for {set k 0} {$k < 6} {incr k} {
    lappend pairX [expr {$pairCentre + ($k - 2.5) * $unit}]
}
set roles {dummy coil ref ref coil dummy}
set sides {0 -1 -1 1 1 0}

foreach x $pairX role $roles side $sides k {0 1 2 3 4 5} {
    set gN [mos_geometry n 5 2.5]
    set gP [mos_geometry p 5 2.5]
    if {$role eq "dummy"} {
        dummy_mos xn_dummy$k n 5 2.5 $x $rowN
        dummy_mos xp_dummy$k p 5 2.5 $x $rowP
        continue
    }
    set suffix [expr {$k < 3 ? "a" : "b"}]
    set drain [expr {$role eq "coil" ? "bias" : "amp"}]
    set gateNet ${role}_div
    set sx [expr {$x + $side * [dict get $gN strip]}]
    set dx [expr {$x - $side * [dict get $gN strip]}]

    # Place an NMOS unit, two of which in parallel make the 10/2.5 device
    device xn_${role}_$suffix sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 2.5} $x $rowN
    tap tail_n $sx $rowN [dict get $levelsN tail_n]
    row_tap $drain $dx $rowN $levelsN
    tap $gateNet $x [expr {$rowN - [dict get $gN gate]}] [dict get $levelsN $gateNet]

    # Place a PMOS unit in the tail_p well with its source tied to the well
    device xp_${role}_$suffix sky130_fd_pr__pfet_g5v0d10v5 {w 5 l 2.5} $x $rowP
    tie_strip p 5 2.5 $x $rowP $side
    row_tap $drain $dx $rowP $levelsP
    tap $gateNet $x [expr {$rowP + [dict get $gP gate]}] [dict get $levelsP $gateNet]
    if {$k == 1} {
        tap tail_p $sx $rowP [dict get $levelsP tail_p]
    }
}

# Bridge the pair rings, NMOS to vss and PMOS to tail_p
set ringHalf [dict get [mos_geometry n 5 2.5] ringx]
set lastRing [expr {[lindex $pairX 5] + 2.21}]
for {set k 0} {$k < 5} {incr k} {
    set left [expr {[lindex $pairX $k] + $ringHalf}]
    set right [expr {[lindex $pairX [expr {$k + 1}]] - $ringHalf}]
    bridge $left $right $rowN
    bridge $left $right $rowP
}

# Place the tails left of the pairs, each source tied to its ring
set xnTail [expr {[lindex $pairX 0] - 2.21 - 0.6 - 1.96}]
device xn_tail sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 2} $xnTail $rowN
tie_strip n 1 2 $xnTail $rowN -1
tap vss [expr {$xnTail - 1.145}] $rowN [dict get $levelsN vss]
tap tail_n [expr {$xnTail + 1.145}] $rowN [dict get $levelsN tail_n]
tap tail_gate $xnTail [expr {$rowN - [dict get [mos_geometry n 1 2] gate]}] [dict get $levelsN tail_gate]
bridge [expr {$xnTail + 1.815}] [expr {[lindex $pairX 0] - $ringHalf}] $rowN

# The rail_3v6 well of xp_tail stands 4 um clear of the tail_p well.
set xpTail [expr {[lindex $pairX 0] - 2.21 - 4.0 - 1.96}]
device xp_tail sky130_fd_pr__pfet_g5v0d10v5 {w 2 l 2} $xpTail $rowP
tie_strip p 2 2 $xpTail $rowP -1
tap rail_3v6 [expr {$xpTail - 1.145}] $rowP [dict get $levelsP rail_3v6]
tap tail_p [expr {$xpTail + 1.145}] $rowP [dict get $levelsP tail_p]
tap tail_gate $xpTail [expr {$rowP + [dict get [mos_geometry p 2 2] gate]}] [dict get $levelsP tail_gate]

# Draw the divider arrays
# Each string is a chain of equal units, interleaved about the centre unit with a dummy at
# either end. Links alternate between the top and bottom ends of the units.
set pitch 1.17
set ringBottom 52.0
set levelsB {link_a 51 link_b 50 link_c 49 vss 48 coil 47 coil_div 46 ref 45 ref_div 44 lead 43}
set pattern ABCABCABCABABCABCABBBACBACBABACBACBACBA

# Drop xr_load's ends straight to the rows
# The amp end lands on amp's track between the rows and the bias end on bias's branch to the
# second stage. Routed along the channel under the arrays, amp would run beside coil_div and ref_div.
set drops [dict create amp $ampY bias $biasBranchY]

# Draw one array, where strings maps a pattern letter to {first-net last-net flipped}
# A flipped string starts with a top link, so both its ends lie at the bottom. The array returns
# its right edge, its rail_3v6 height and the x of the pattern's first and last units.
proc res_array {name length x0 pattern strings dummies} {
    global pitch ringBottom levelsB drops
    set h [expr {$length / 2.0 - 0.08}]
    set yc [expr {$ringBottom + $h + 2.81}]
    set nx [expr {[string length $pattern] + 2 * $dummies}]
    set half [expr {$nx * $pitch / 2.0}]
    set xc [expr {$x0 + $half + 0.41}]
    device $name sky130_fd_pr__res_high_po_0p69 [list l $length nx $nx guard 1] $xc $yc
    set top [expr {$yc + $h + 1.2}]
    set bottom [expr {$yc - $h - 1.2}]
    set ringTop [expr {$yc + $h + 2.81}]
    set topLevels [dict create link_a [expr {$ringTop + 1}] link_b [expr {$ringTop + 2}] \
        link_c [expr {$ringTop + 3}] rail_3v6 [expr {$ringTop + 4}]]

    # Collect each string's unit positions
    array set slots {}
    for {set k 0} {$k < [string length $pattern]} {incr k} {
        lappend slots([string index $pattern $k]) [expr {$xc + ($k + $dummies - ($nx - 1) / 2.0) * $pitch}]
    }

    foreach letter [array names slots] {
        lassign [dict get $strings $letter] firstNet lastNet flipped
        set xs $slots($letter)
        set n [llength $xs]
        set track link_[string tolower $letter]
        for {set j 1} {$j < $n} {incr j} {
            set xa [lindex $xs [expr {$j - 1}]]
            set xb [lindex $xs $j]
            set atTop [expr {($j % 2 == 0) != $flipped}]
            set link ${name}_${letter}$j
            if {$atTop} {
                set y [dict get $topLevels $track]
                tap $link $xa $top $y
                tap $link $xb $top $y
            } else {
                set y [dict get $levelsB $track]
                tap $link $xa $bottom $y
                tap $link $xb $bottom $y
            }
        }

        # Join the string's ends to their nets
        foreach net [list $firstNet $lastNet] x [list [lindex $xs 0] [lindex $xs end]] end {first last} {
            if {$end eq "first"} {
                set atBottom $flipped
            } else {
                set atBottom [expr {(($n - 1) % 2 == 0) != $flipped}]
            }
            if {$atBottom && [dict exists $drops $net]} {
                tap $net $x $bottom [dict get $drops $net]
            } elseif {$atBottom} {
                tap $net $x $bottom [dict get $levelsB $net]
            } else {
                tap $net $x $top [dict get $topLevels $net]
            }
        }
    }

    # Tie the dummies and the ring to vss through the left dummy
    set ringLeft [expr {$xc - $half - 0.325}]
    set ringRight [expr {$xc + $half + 0.325}]
    if {$dummies} {
        set dl [expr {$xc - ($nx - 1) / 2.0 * $pitch}]
        set dr [expr {$xc + ($nx - 1) / 2.0 * $pitch}]
        foreach y [list $top $bottom] {
            rect metal1 [expr {$ringLeft - 0.145}] [expr {$y - 0.15}] $dl [expr {$y + 0.15}]
            mcon $ringLeft $y
            rect metal1 $dr [expr {$y - 0.15}] [expr {$ringRight + 0.145}] [expr {$y + 0.15}]
            mcon $ringRight $y
        }
        tap vss $dl $bottom [dict get $levelsB vss]
    } else {
        mcon $ringLeft $bottom
        tap vss $ringLeft $bottom [dict get $levelsB vss]
    }
    set firstX [expr {$xc + ($dummies - ($nx - 1) / 2.0) * $pitch}]
    set lastX [expr {$firstX + ([string length $pattern] - 1) * $pitch}]
    return [list [expr {$xc + $half + 0.41}] [dict get $topLevels rail_3v6] $firstX $lastX]
}

# Draw the coil divider, 66 um units, 14:15:10 for xr_coil_in, xr_coil_up, xr_coil_dn
set arrayLeft 12.0
lassign [res_array xr_coil 66 $arrayLeft $pattern \
    {A {coil coil_div 1} B {rail_3v6 coil_div 0} C {coil_div vss 1}} 1] coilRight coilRail

# Draw the amp load, six 66 um units for l=396
# It stands next to the coil divider, the nearest place to amp's track, and sets where the second
# stage goes below it.
lassign [res_array xr_load 66 [expr {$coilRight + 2.0}] AAAAAA {A {amp bias 1}} 0] loadRight loadRail loadAmpX loadBiasX

# Draw the phase-lead resistor, four 79.25 um units for l=317
lassign [res_array xr_lead 79.25 [expr {$loadRight + 2.0}] AAAA {A {coil lead 1}} 0] leadRight

# Draw the reference divider, 120 um units in the same ratios
lassign [res_array xr_ref 120 [expr {$leadRight + 2.0}] $pattern \
    {A {ref ref_div 1} B {rail_3v6 ref_div 0} C {ref_div vss 1}} 1] refRight refRail

# Place the second stage between the pairs and the inverters
# The bias2 half's gate sits under xr_load's bias end, which drops onto it. The amp end drops
# just left of the amp2 half's ring, so amp's track stops at the amp2 half's gates.
set g2N [mos_geometry n 5 1]
set g2P [mos_geometry p 5 1]
set step2 [expr {2 * [dict get $g2N outer] + 0.6}]
set xBias2 [expr {$loadBiasX + 0.05}]
set xAmp2 [expr {$xBias2 - $step2}]
if {$loadAmpX + 0.5 > $xAmp2 - [dict get $g2P outer]} {
    error "xr_load's amp end lands on the amp2 half"
}

# Raise the last coil unit's bias drain to bias's branch
set lastDrain [expr {[lindex $pairX 4] - [dict get [mos_geometry p 5 2.5] strip]}]
vwire $lastDrain [dict get $levelsP bias] $biasBranchY
attach bias $lastDrain $biasBranchY

# Place the matched halves side by side in one orientation, sources on the left
foreach x [list $xAmp2 $xBias2] gateNet {amp bias} drain {bias2 amp2} {
    set sx [expr {$x - [dict get $g2N strip]}]
    set dx [expr {$x + [dict get $g2N strip]}]

    # Place the NMOS half with its source on tail_n2
    device xn_${gateNet}2 sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 1} $x $rowN
    tap tail_n2 $sx $rowN [dict get $levelsN tail_n2]
    row_tap $drain $dx $rowN $levelsN

    # Place the PMOS half in the tail_p2 well with its source tied to the well
    device xp_${gateNet}2 sky130_fd_pr__pfet_g5v0d10v5 {w 5 l 1} $x $rowP
    tie_strip p 5 1 $x $rowP -1
    row_tap $drain $dx $rowP $levelsP

    # Take amp's gates in between the rows and bias's out to the channels
    if {$gateNet eq "amp"} {
        row_tap amp [expr {$x - 0.05}] [expr {$rowN + [dict get $g2N gate]}] $levelsN
        row_tap amp [expr {$x - 0.05}] [expr {$rowP - [dict get $g2P gate]}] $levelsP
        tap tail_p2 $sx $rowP [dict get $levelsP tail_p2]
    } else {
        tap bias [expr {$x - 0.05}] [expr {$rowN - [dict get $g2N gate]}] [dict get $levelsN bias]
        tap bias [expr {$x - 0.05}] [expr {$rowP + [dict get $g2P gate]}] $biasBranchY
    }
}
set ring2 [dict get $g2N ringx]
bridge [expr {$xAmp2 + $ring2}] [expr {$xBias2 - $ring2}] $rowN
bridge [expr {$xAmp2 + $ring2}] [expr {$xBias2 - $ring2}] $rowP
set stage2Right [expr {$xBias2 + [dict get $g2N outer]}]

# Place xn_tail2 left of the pair, its source tied to its ring
set gTailN [mos_geometry n 0.5 2]
set xnTail2 [expr {$xAmp2 - [dict get $g2N outer] - 0.6 - [dict get $gTailN outer]}]
device xn_tail2 sky130_fd_pr__nfet_g5v0d10v5 {w 0.5 l 2} $xnTail2 $rowN
tie_strip n 0.5 2 $xnTail2 $rowN -1
tap tail_n2 [expr {$xnTail2 + [dict get $gTailN strip]}] $rowN [dict get $levelsN tail_n2]
tap tail_gate2 $xnTail2 [expr {$rowN - [dict get $gTailN gate]}] [dict get $levelsN tail_gate2]
bridge [expr {$lastRing - 0.145}] [expr {$xnTail2 - [dict get $gTailN ringx]}] $rowN
bridge [expr {$xnTail2 + [dict get $gTailN ringx]}] [expr {$xAmp2 - $ring2}] $rowN

# The rail_3v6 well of xp_tail2 stands 4 um clear of the tail_p well and of the tail_p2 well.
set gTailP [mos_geometry p 1 2]
set xpTail2 [expr {$lastRing + 4.0 + [dict get $gTailP outer]}]
if {$xpTail2 + [dict get $gTailP outer] + 4.0 > $xAmp2 - [dict get $g2P outer]} {
    error "xp_tail2's well is under 4 um from the tail_p2 well"
}
device xp_tail2 sky130_fd_pr__pfet_g5v0d10v5 {w 1 l 2} $xpTail2 $rowP
tie_strip p 1 2 $xpTail2 $rowP -1
tap rail_3v6 [expr {$xpTail2 - [dict get $gTailP strip]}] $rowP [dict get $levelsP rail_3v6]
tap tail_p2 [expr {$xpTail2 + [dict get $gTailP strip]}] $rowP [dict get $levelsP tail_p2]
tap tail_gate2 $xpTail2 [expr {$rowP + [dict get $gTailP gate]}] [dict get $levelsP tail_gate2]

# Place the output inverters right of the second stage
# Each gate contact sits 0.05 um off centre, toward the tied source, to clear the drain stub.
set invN {xn_inv1 1 1 amp2 amp_b xn_inv2 2 0.5 amp_b out xn_inv3 2 0.5 out outb}
set invP {xp_inv1 2 1 amp2 amp_b xp_inv2 4 0.5 amp_b out xp_inv3 4 0.5 out outb}
set x $stage2Right
foreach {name w l gateNet drainNet} $invN {
    set g [mos_geometry n $w $l]
    set half [dict get $g outer]
    set previous $x
    set x [expr {$x + 0.6 + $half}]
    device $name sky130_fd_pr__nfet_g5v0d10v5 [list w $w l $l] $x $rowN
    tie_strip n $w $l $x $rowN -1
    tap $drainNet [expr {$x + [dict get $g strip]}] $rowN [dict get $levelsN $drainNet]
    set gateY [expr {$rowN - [dict get $g gate]}]
    if {$gateNet eq "amp2"} {
        set gateY [expr {$rowN + [dict get $g gate]}]
    }
    row_tap $gateNet [expr {$x - 0.05}] $gateY $levelsN
    bridge [expr {$previous - 0.145}] [expr {$x - [dict get $g ringx]}] $rowN
    if {$name eq "xn_inv1"} {
        tap vss [expr {$x - [dict get $g strip]}] $rowN [dict get $levelsN vss]
    }
    set x [expr {$x + $half}]
}
set rightN $x

# The inverter PMOS share one rail_3v6 well, 4 um clear of the tail_p2 well.
set x [expr {$stage2Right + 3.4}]
set first 1
foreach {name w l gateNet drainNet} $invP {
    set g [mos_geometry p $w $l]
    set half [dict get $g outer]
    set previous $x
    set x [expr {$x + 0.6 + $half}]
    device $name sky130_fd_pr__pfet_g5v0d10v5 [list w $w l $l] $x $rowP
    tie_strip p $w $l $x $rowP -1
    tap $drainNet [expr {$x + [dict get $g strip]}] $rowP [dict get $levelsP $drainNet]
    set gateY [expr {$rowP + [dict get $g gate]}]
    if {$gateNet eq "amp2"} {
        set gateY [expr {$rowP - [dict get $g gate]}]
    }
    row_tap $gateNet [expr {$x - 0.05}] $gateY $levelsP
    if {$first} {
        tap rail_3v6 [expr {$x - [dict get $g strip]}] $rowP [dict get $levelsP rail_3v6]
        set first 0
    } else {
        bridge [expr {$previous - 0.145}] [expr {$x - [dict get $g ringx]}] $rowP
    }
    set x [expr {$x + $half}]
}
set rightP $x

# Place the capacitors right of the transistor rows
set capX [expr {max($rightN, $rightP) + 6.0}]

# Take a top plate out on metal4 to a via stack
# The stack's metal3 keeps 2 um from the MIM layer, because capm.11 asks 1.34 um from unrelated metal3.
proc stack {x yplate y} {
    rect metal4 [expr {$x - 0.3}] [expr {min($yplate, $y) - 0.3}] [expr {$x + 0.3}] [expr {max($yplate, $y) + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
    via2 $x $y
}

# Give the half width of a MIM's bottom plate, which reaches 0.93 um past the top plate's half width
proc plate_half {w} {
    return [expr {$w / 2.0 + 0.93}]
}

# Connect xc_lead, top plate to lead and bottom plate to coil_div
set leadWidth 9
set leadHalf [plate_half $leadWidth]
set leadCapX [expr {$capX + $leadHalf}]
set leadCapY 21.6
device xc_lead sky130_fd_pr__cap_mim_m3_1 [list w $leadWidth l 11.8] $leadCapX $leadCapY
set xLeadTop [expr {$leadCapX - 3.0}]
stack $xLeadTop [expr {$leadCapY + 5.0}] [expr {$leadCapY + 8.0}]
vwire $xLeadTop [expr {$leadCapY + 8.0}] [dict get $levelsB lead] 0.3
attach lead $xLeadTop [dict get $levelsB lead]
set xLeadBottom [expr {$leadCapX - $leadHalf - 0.37}]
rect metal3 [expr {$leadCapX - $leadHalf - 0.67}] [expr {$leadCapY + 4.6}] [expr {$leadCapX - $leadHalf}] [expr {$leadCapY + 5.4}]
via2 $xLeadBottom [expr {$leadCapY + 5.0}]
vwire $xLeadBottom [expr {$leadCapY + 5.0}] [dict get $levelsP coil_div] 0.3
attach coil_div $xLeadBottom [dict get $levelsP coil_div]

# Connect xc_bias, top plate to bias and bottom plate to vss
set biasCapX [expr {$leadCapX + $leadHalf + 2.0 + [plate_half 4]}]
set biasCapY 21.6
device xc_bias sky130_fd_pr__cap_mim_m3_1 {w 4 l 4} $biasCapX $biasCapY
set xBiasTop [expr {$biasCapX - 1.0}]
stack $xBiasTop [expr {$biasCapY - 1.5}] [expr {$biasCapY - 4.2}]
vwire $xBiasTop [expr {$biasCapY - 4.2}] [dict get $levelsN bias] 0.3
attach bias $xBiasTop [dict get $levelsN bias]
set xBiasBottom [expr {$biasCapX - 3.3}]
rect metal3 [expr {$biasCapX - 3.6}] [expr {$biasCapY - 0.4}] [expr {$biasCapX - 2.93}] [expr {$biasCapY + 0.4}]
via2 $xBiasBottom $biasCapY
vwire $xBiasBottom $biasCapY [dict get $levelsN vss] 0.3
attach vss $xBiasBottom [dict get $levelsN vss]

# Connect xc_bias2, top plate to bias2 and bottom plate to vss
# It sits in the NMOS row's gap left of xn_tail2, clear of every channel's metal3.
set bias2CapY $rowN
set bias2Half [plate_half 3]
set bias2CapX [expr {$xnTail2 - [dict get $gTailN outer] - 1.0 - $bias2Half}]
device xc_bias2 sky130_fd_pr__cap_mim_m3_1 {w 3 l 3} $bias2CapX $bias2CapY
set xBias2Top [expr {$bias2CapX - 1.0}]
stack $xBias2Top [expr {$bias2CapY - 1.0}] [expr {$bias2CapY - 3.7}]
vwire $xBias2Top [expr {$bias2CapY - 3.7}] [dict get $levelsN bias2] 0.3
attach bias2 $xBias2Top [dict get $levelsN bias2]
set xBias2Bottom [expr {$bias2CapX - $bias2Half - 0.37}]
rect metal3 [expr {$bias2CapX - $bias2Half - 0.67}] [expr {$bias2CapY - 0.4}] [expr {$bias2CapX - $bias2Half}] [expr {$bias2CapY + 0.4}]
via2 $xBias2Bottom $bias2CapY
vwire $xBias2Bottom $bias2CapY [dict get $levelsN vss] 0.3
attach vss $xBias2Bottom [dict get $levelsN vss]

# Run the trunks left of the rows, joining the channels and the arrays
# rstrap sits between the tail_gate and bias trunks, so each end reaches its own trunk.
set trunkX 2.0
set trunkStep 0.9
set topRail [expr {max($coilRail, $refRail)}]
trunk tail_gate $trunkX [list [dict get $levelsN tail_gate] [dict get $levelsP tail_gate]]
set strapX [expr {$trunkX + $trunkStep}]
set biasX [expr {$trunkX + 2 * $trunkStep}]
trunk bias $biasX [list [dict get $levelsN bias] [dict get $levelsP bias]]
trunk coil_div [expr {$trunkX + 3 * $trunkStep}] [list [dict get $levelsN coil_div] [dict get $levelsP coil_div] [dict get $levelsB coil_div]]
trunk ref_div [expr {$trunkX + 4 * $trunkStep}] [list [dict get $levelsN ref_div] [dict get $levelsP ref_div] [dict get $levelsB ref_div]]
trunk vss [expr {$trunkX + 5 * $trunkStep}] [list [dict get $levelsN vss] [dict get $levelsB vss]] 0.8
trunk rail_3v6 [expr {$trunkX + 6 * $trunkStep}] [list [dict get $levelsP rail_3v6] $coilRail $refRail]
trunk coil [expr {$trunkX + 7 * $trunkStep}] [list [dict get $levelsB coil]] 1.5
trunk ref [expr {$trunkX + 8 * $trunkStep}] [list [dict get $levelsB ref]] 1.5

# Place rstrap, the metal-1 strap from bias to the tail gates
set strapY 21.0
strap rstrap $strapX $strapY $trunkX $biasX

# Run the second stage's trunks right of the pairs, with rstrap2 between them
# They stand in the 4 um between the tail_p well and xp_tail2's well, where amp's track only crosses them.
set trunk2X [expr {$lastRing + 0.84}]
trunk tail_gate2 $trunk2X [list [dict get $levelsN tail_gate2] [dict get $levelsP tail_gate2]]
set bias2X [expr {$trunk2X + 2 * $trunkStep}]
trunk bias2 $bias2X [list [dict get $levelsN bias2] [dict get $levelsP bias2]]
strap rstrap2 [expr {$trunk2X + $trunkStep}] $strapY $trunk2X $bias2X

# Run the inverter nets' trunks right of the rows
set rightX [expr {max($rightN, $rightP) + 1.0}]
trunk amp_b $rightX [list [dict get $levelsN amp_b] [dict get $levelsP amp_b]]
trunk out [expr {$rightX + 0.9}] [list [dict get $levelsN out] [dict get $levelsP out]]
trunk outb [expr {$rightX + 1.8}] [list [dict get $levelsN outb] [dict get $levelsP outb]]

draw_tracks

# Draw the substrate ring around the block and tie it to vss
set blockRight [expr {max($refRight, $biasCapX + 2.93) + 1.5}]
set blockTop [expr {$topRail + 1.5}]
foreach {x1 y1 x2 y2} [list 0 0 $blockRight 0.6 0 [expr {$blockTop - 0.6}] $blockRight $blockTop \
        0 0 0.6 $blockTop [expr {$blockRight - 0.6}] 0 $blockRight $blockTop] {
    rect mvpsubdiff $x1 $y1 $x2 $y2
}
rect mvpsubdiffcont 0.6 0.215 [expr {$blockRight - 0.6}] 0.385
rect mvpsubdiffcont 0.6 [expr {$blockTop - 0.385}] [expr {$blockRight - 0.6}] [expr {$blockTop - 0.215}]
rect mvpsubdiffcont 0.215 0.6 0.385 [expr {$blockTop - 0.6}]
rect mvpsubdiffcont [expr {$blockRight - 0.385}] 0.6 [expr {$blockRight - 0.215}] [expr {$blockTop - 0.6}]
rect locali 0.215 0.215 [expr {$blockRight - 0.215}] 0.385
rect locali 0.215 [expr {$blockTop - 0.385}] [expr {$blockRight - 0.215}] [expr {$blockTop - 0.215}]
rect locali 0.215 0.215 0.385 [expr {$blockTop - 0.215}]
rect locali [expr {$blockRight - 0.385}] 0.215 [expr {$blockRight - 0.215}] [expr {$blockTop - 0.215}]
rect mcon 0.6 0.215 [expr {$blockRight - 0.6}] 0.385
rect metal1 0.1 0.1 [expr {$blockRight - 0.1}] 0.5
via1 [expr {$trunkX + 5 * $trunkStep}] 0.3
vwire [expr {$trunkX + 5 * $trunkStep}] 0.3 2.0 0.3

# Label the ports and the nets that the loop bench probes
pin coil metal2 [expr {$trunkX + 7 * $trunkStep}] 1.8
pin ref metal2 [expr {$trunkX + 8 * $trunkStep}] 1.8
pin out metal2 [expr {$rightX + 0.9}] 20.0
pin outb metal2 [expr {$rightX + 1.8}] 20.0
pin rail_3v6 metal2 [expr {$trunkX + 6 * $trunkStep}] 45.0
pin vss metal2 [expr {$trunkX + 5 * $trunkStep}] 20.0
pin bias metal2 $biasX 20.0
pin tail_gate metal2 $trunkX 20.0
pin bias2 metal2 $bias2X 20.0
pin tail_gate2 metal2 $trunk2X 20.0

set index 1
foreach port {coil ref out outb rail_3v6 vss} {
    select clear
    findlabel $port
    port make $index
    incr index
}

# Write the cell
select top cell
drc on
drc check
drc catchup
puts "comparator: [drc list count total] Magic DRC errors"
puts [drc listall why]
save comparator
gds write comparator.gds
puts "comparator: wrote comparator.gds"
quit -noprompt
