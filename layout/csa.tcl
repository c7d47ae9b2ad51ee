# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/csa.tcl

file delete -force build/layout
file mkdir build/layout
drc off
snap internal
load csa -silent
cellname filepath csa build/layout
tech unlock *

# DRAWING PRIMITIVES
proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Via from m$level to the metal above, centred on x y, with pads on both metals.
set cut {1 {via1 0.26 m1 m2} 2 {via2 0.28 m2 m3} 3 {via3 0.32 m3 m4} 4 {via4 1.18 m4 m5}}
proc via {level x y} {
    lassign [dict get $::cut $level] type size lower upper
    set h [expr {$size / 2}]
    set p [expr {$level <= 2 ? 0.21 : $h + 0.07}]
    set q [expr {$level == 4 ? 0.8 : $p}]
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $q}] [expr {$y - $q}] [expr {$x + $q}] [expr {$y + $q}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Each distinct device is drawn once by its generator into a cell of its own,
# because the generators always draw at the origin of the edit cell.
proc place {device x y params} {
    set key [list $device $params]
    if {![info exists ::drawn($key)]} {
        set name csa_[string map {sky130_fd_pr__ ""} $device]_[array size ::drawn]
        set ::drawn($key) $name
        load $name -silent
        cellname filepath $name build/layout
        box values 0 0 0 0
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
        save
        load csa -silent
    }
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $::drawn($key) child 0 0
}

# CHANNELS
# Two bands, each a channel of horizontal m2 tracks (one a net) between a row
# below it (N) and a row above it (P): N2, channel 2, P2, then N1, channel 1,
# P1 upwards. A net used by several rows has a track in each, joined at the
# left end. A supply track keeps the filtered bias lines (vbn1, vbn2, vbp1f)
# apart from vo, fold and s: 33 fF from vo to vbp1f turned the loop's phase
# round at 300 Hz at ff_hot. The test-pulse enables run as a pair between vss
# and vtp, and swap places from one channel to the other so that the pair's
# crossings under the bias straps carry equal charge of opposite sign.
set tracks(N2) {vss vbn1 vbn2 vbp1f vdd vo vgf vgr snr sn snb2}
set tracks(P2) {vdd vbp1 vbp2 vbp1f vbn1r vbn2r vbn1 vbn2 vss tp_en tp_enb vtp plate s casp vo vgr}
set tracks(N1) {vss tp_enb tp_en vtp sn fold vo plate vdd vbp1f vbn1 vbn2 ib vbp1 vbp2 vgf vbn1r vbn2r snr snb2}
set tracks(P1) {fold vdd ing vss in vo s pz plate vgf}
set gap 3.0

# The supplies carry the CSA's 433 uA, so their tracks are 3 um wide. The
# input lies between vss and a wide space, to keep the test plate, pz and vo
# off it. The space between the channels holds rows P2 and N1.
set supplies {vdd vss}
set y 0.5
foreach {side space} {N2 0 P2 0 N1 38.0 P1 0} {
    set y [expr {$y + $space}]
    if {$side in {N2 N1}} { set channel($side) $y }
    foreach net $tracks($side) {
        set tw [expr {$net in $supplies ? 3.0 : 0.5}]
        set track($side,$net) [expr {$y + $tw / 2}]
        set track_width($side,$net) $tw
        set y [expr {$y + $tw + ($net eq "in" ? 3.0 : 0.5)}]
    }
    if {$side in {P2 P1}} { set channel($side) $y }
}

# A row below its channel faces up, a row above it faces down.
proc facing {side} { return [expr {[string index $side 0] eq "N" ? 1 : -1}] }

# centre of an item of half-height half, hung from its row's channel
proc origin {side half} {
    if {[facing $side] > 0} {
        return [expr {$::channel($side) - $::gap - $half - 0.5}]
    }
    return [expr {$::channel($side) + $::gap + $half + 0.5}]
}

proc track {side net} { return $::track($side,$net) }

# m3 from a terminal at x y to the net's track; the terminal is on layer from.
proc drop {side net x y {from m2} {offset 0.3} {width 0.42}} {
    set yt [track $side $net]
    if {$from eq "m2"} {
        set sign [facing $side]
        set yv [expr {$y + $sign * $offset}]
        vwire m2 $x [expr {$y - $sign * 0.21}] $yv $width
        set y $yv
        via 2 $x $y
    }
    vwire m3 $x $y $yt 0.42
    set h [expr {$::track_width($side,$net) / 2 - 0.15}]
    rect m3 [expr {$x - 0.21}] [expr {$yt - $h - 0.07}] [expr {$x + 0.21}] [expr {$yt + $h + 0.07}]
    rect via2 [expr {$x - 0.14}] [expr {$yt - max($h, 0.14)}] [expr {$x + 0.14}] [expr {$yt + max($h, 0.14)}]
    lappend ::used($side,$net) $x
}

foreach side {N2 P2 N1 P1} { set cursor($side) 0.0 }
proc advance {side width} {
    set x $::cursor($side)
    set ::cursor($side) [expr {$x + $width + $::gap}]
    return $x
}

# MOSFET
# One generator call with its guard ring, the drains and sources strapped by
# m2 bars (drains out to the left, sources to the right), the gate strapped at
# both ends, and m3 drops from each terminal to the channel.
proc mos {side model w l nf d g s b} {
    set w [expr {double($w)}]
    set pfet [string match pfet* $model]
    set gpc [expr {$pfet ? 0.32 : 0.275}]
    set dx [expr {$l + 0.29}]
    set hx [expr {$nf * $dx / 2 + 0.57}]
    set hy [expr {$w / 2 + $gpc + 0.51}]
    set dir [facing $side]
    set x0 [expr {[advance $side [expr {2 * $hx + 3.2}]] + $hx + 2.2}]
    set y0 [origin $side $hy]
    set ring [expr {$dir > 0 ? {viagt 100} : {viagb 100}}]
    place sky130_fd_pr__$model $x0 $y0 [dict merge [list w $w l $l nf $nf] $ring]

    set left [expr {$x0 - $nf * $dx / 2}]
    set right [expr {$x0 + $nf * $dx / 2}]
    if {$nf == 1} {
        set yd 0; set ys 0; set hb 0.4
    } else {
        set hb [expr {max(0.4, min($w / 2 - 0.3, 1.0))}]
        set yd [expr {$w / 4}]; set ys [expr {-$w / 4}]
    }
    set xd [expr {$x0 - $hx - 0.8}]
    set xs [expr {$nf == 1 ? $x0 + $dx / 2 : $x0 + $hx + 0.8}]
    set over [expr {$nf == 1 ? 0.13 : 0.2}]
    set lastd [expr {$left + 2 * ($nf / 2) * $dx + $over}]
    hwire m2 $xd $lastd [expr {$y0 + $yd}] $hb
    if {$nf > 1} { hwire m2 [expr {$left + $dx - $over}] $xs [expr {$y0 + $ys}] $hb }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$left + $j * $dx}]
        set y [expr {$y0 + ($j % 2 ? $ys : $yd)}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # gate bars and end straps
    set yg [expr {$w / 2 + $gpc}]
    foreach sign {1 -1} {
        hwire m1 [expr {$left - 0.51}] [expr {$right + 0.51}] [expr {$y0 + $sign * $yg}] 0.23
    }
    rect m1 [expr {$left - 0.51}] [expr {$y0 - $yg}] [expr {$left - 0.28}] [expr {$y0 + $yg}]
    rect m1 [expr {$right + 0.28}] [expr {$y0 - $yg}] [expr {$right + 0.51}] [expr {$y0 + $yg}]

    # drops
    drop $side $d $xd [expr {$y0 + $yd}]

    # more supply drops along a long source bar, about every 30 um
    if {$nf > 1 && $s in $::supplies} {
        set next [expr {$left + 30.0}]
        for {set j 2} {$j < $nf - 1} {incr j 2} {
            set x [expr {$left + $j * $dx}]
            if {$x >= $next && abs($x - $x0) > 5.0} {
                drop $side $s $x [expr {$y0 + $ys}]
                set next [expr {$x + 30.0}]
            }
        }
    }
    if {$nf == 1} {
        drop $side $s $xs $y0 m2 0.7 0.3
    } else {
        drop $side $s $xs [expr {$y0 + $ys}]
    }
    set ygate [expr {$y0 + $dir * $yg}]
    # A single finger takes its gate via beside the diffusion, clear of the
    # source and drain strips.
    if {$nf == 1} {
        set xg [expr {$right + 0.9}]
        rect m1 [expr {$right + 0.51}] [expr {$ygate - 0.16}] [expr {$xg + 0.19}] [expr {$ygate + 0.16}]
    } else {
        set xg [expr {$left + ($nf / 2 + 0.5) * $dx}]
    }
    rect m1 [expr {$xg - 0.19}] [expr {$ygate - 0.16}] [expr {$xg + 0.19}] [expr {$ygate + 0.16}]
    rect via1 [expr {$xg - 0.13}] [expr {$ygate - 0.13}] [expr {$xg + 0.13}] [expr {$ygate + 0.13}]
    vwire m2 $xg [expr {$ygate - $dir * 0.2}] [expr {$ygate + $dir * 0.15}] 0.42
    drop $side $g $xg [expr {$ygate + $dir * 0.15}]
    set yring [expr {$y0 + $dir * $hy}]
    set xb [expr {$x0 - $hx - 1.6}]
    via 1 [expr {$x0 - $hx + 0.15}] $yring
    hwire m2 $xb [expr {$x0 - $hx + 0.15}] $yring 0.42
    drop $side $b $xb $yring
}

# INPUT DEVICE
# W 1455 um as 291 fingers of 5 um, gate strapped at both ends.
mos P1 pfet_01v8 5 0.25 291 fold ing vdd vdd

# MIM ARRAY
# Cf, Ctest and Cpz units in one array of 23 by 19 inside a ring of dummies.
# The centre column holds Cf (rows 0-4 and 14-18), Ctest (rows 5 and 13),
# six fillers and the middle Cpz unit, so each group is point-symmetric about
# the array centre. Top plates go up to m5 lanes, one a column; bottom plates
# join along rows on m3 and up the Cpz columns on m4. The ring and the fillers
# have both plates joined, the ring to vss and the fillers to s.
set unit {w 4.85 l 4.85}
# Ctest's units are smaller, so that with the fringe and wiring of the extracted
# layout Ctest injects 50 fC on a 0.5 V step (xschem/csa.sch gives the reason).
set ct_unit {w 4.70 l 4.70}
set pxu 7.91
set pyu 6.45
set rows 19
set columns 23
set middle 11

# Gaps between rows that carry m4 out of the array, named by the row below.
# No top-plate via sits in them.
set routing {-1 5 9 12 18}

proc unit_x {c} { return [expr {$::mim_x + $c * $::pxu}] }
proc unit_y {r} { return [expr {$::mim_y + $r * $::pyu}] }
proc gap_y {g} { return [expr {[unit_y $g] + $::pyu / 2}] }

proc role {r c} {
    if {$r < 0 || $c < 0 || $r >= $::rows || $c >= $::columns} { return dummy }
    if {$c != $::middle} { return pz }
    if {$r <= 4 || $r >= 14} { return cf }
    if {$r == 5 || $r == 13} { return ct }
    if {$r == 9} { return pz }
    return filler
}

# A via4 may not sit on the MIM contact, so the top plate reaches it through
# a stub into the gap above or below the unit. The unit's top m4 ends 0.195 um
# inside its MIM of side a.
proc plate_via {x y r {a 4.85}} {
    set side [expr {$r in $::routing ? -1 : 1}]
    set yv [expr {$y + $side * 2.95}]
    rect m4 [expr {$x - 0.66}] [expr {$y + $side * ($a / 2 - 0.195)}] [expr {$x + 0.66}] $yv
    via 4 $x $yv
}

# bottom contact of a unit of side a out into a gap, as m4; the generator puts
# the contact's centre a/2 + 0.67 um right of the placed point
proc strip_out {x y g {a 4.85}} {
    set yg [gap_y $g]
    set xc [expr {$x + $a / 2 + 0.67}]
    rect m4 [expr {$xc - 0.24}] [expr {min($y, $yg) - 0.3}] [expr {$xc + 0.24}] [expr {max($y, $yg) + 0.3}]
}

proc mim_array {} {
    global rows columns middle pxu pyu routing
    set width [expr {($columns + 2) * $pxu + 16}]
    set ::mim_x [expr {[advance P1 $width] + 6 + $pxu}]
    set ::mim_y [expr {$::channel(P1) + $::gap + 13 + $pyu}]
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set x [unit_x $c]; set y [unit_y $r]
            set kind [role $r $c]
            place sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$kind eq "ct" ? $::ct_unit : $::unit}]
            if {$kind in {dummy filler}} {
                rect m4 [expr {$x + 1.5}] [expr {$y - 1.0}] [expr {$x + 2.9}] [expr {$y + 1.0}]
            }

            # bottom plates along rows and, in the ring, up the sides
            set right [role $r [expr {$c + 1}]]
            set ring_row [expr {$r < 0 || $r >= $rows}]
            if {$c < $columns && (($kind eq "dummy" && $right eq "dummy" && $ring_row) \
                    || ($kind in {pz filler} && $right in {pz filler}))} {
                rect m3 [expr {$x + 3.3}] [expr {$y - 2.625}] [expr {$x + $pxu - 3.3}] [expr {$y + 2.625}]
            }
            if {$r < $rows && ($c < 0 || $c >= $columns)} {
                rect m3 [expr {$x - 3.355}] [expr {$y + 2.6}] [expr {$x + 3.355}] [expr {$y + $pyu - 2.6}]
            }

            # bottom contacts up the Cpz columns and the Cf groups
            set above [role [expr {$r + 1}] $c]
            set blocked [expr {$r in {5 12} && $c < $middle}]
            if {$r >= 0 && $r < $rows - 1 && !$blocked && (($kind eq "pz" && $c != $middle) \
                    || ($kind eq "cf" && $above eq "cf"))} {
                rect m4 [expr {$x + 2.855}] [expr {$y + 2.5}] [expr {$x + 3.335}] [expr {$y + $pyu - 2.5}]
            }

            if {$kind eq "pz" && $c != $middle} { plate_via [expr {$x - 0.73}] $y $r }
            if {$kind eq "cf"} { plate_via [expr {$x - 2.2}] $y $r }
            if {$kind eq "ct"} { plate_via [expr {$x - 2.2}] $y $r [dict get $::ct_unit w] }
        }
    }

    # m5 lanes and the pz bus below the ring
    set bus [expr {[unit_y -1] - 5.0}]
    set low [expr {[unit_y -1] - 8.0}]
    set lane_top [expr {[unit_y [expr {$rows - 1}]] + 3.8}]
    for {set c 0} {$c < $columns} {incr c} {
        if {$c == $middle} continue
        vwire m5 [expr {[unit_x $c] - 0.73}] $bus $lane_top 1.6
        via 4 [expr {[unit_x $c] - 0.73}] $bus
    }
    hwire m4 [expr {[unit_x 0] - 1.5}] [expr {[unit_x [expr {$columns - 1}]] + 0.1}] $bus 1.4
    set xpz [expr {[unit_x 0] + 3.1}]
    via 3 $xpz $bus
    drop P1 pz $xpz $bus m3

    # in: the centre lane, down past the bus
    set xm [unit_x $middle]
    set xin [expr {$xm - 2.2}]
    vwire m5 $xin $low $lane_top 1.6
    via 4 $xin $low
    vwire m4 $xin $low [expr {$low - 1.2}] 0.6
    via 3 $xin [expr {$low - 1.2}]
    drop P1 in $xin [expr {$low - 1.2}] m3

    # middle Cpz unit: top plate over the gap to its right neighbour
    set ym [unit_y 9]
    set yg [gap_y 9]
    rect m4 [expr {$xm - 0.2}] [expr {$ym + 2.2}] [expr {$xm + 1.0}] [expr {$yg + 0.3}]
    hwire m4 [expr {$xm - 0.2}] [expr {[unit_x [expr {$middle + 1}]] + 0.2}] $yg 0.6
    rect m4 [expr {[unit_x [expr {$middle + 1}]] - 1.0}] [expr {[unit_y 9] + 2.2}] \
        [expr {[unit_x [expr {$middle + 1}]] + 0.2}] [expr {$yg + 0.3}]

    # vo: both Cf groups out to the right
    set xv [expr {[unit_x $columns] + 3.355 + 4.0}]
    strip_out $xm [unit_y 0] -1
    strip_out $xm [unit_y 18] 18
    foreach g {-1 18} {
        hwire m4 [expr {$xm + 2.855}] [expr {$xv + 0.3}] [gap_y $g] 0.6
    }
    vwire m4 $xv $low [expr {[gap_y 18] + 0.3}] 0.6
    via 3 $xv $low
    drop P1 vo $xv $low m3

    # s: from the last column's bottom contacts, out to the right
    set xs [expr {[unit_x $columns] + 3.355 + 1.5}]
    set xl [unit_x [expr {$columns - 1}]]
    strip_out $xl [unit_y 9] 9
    hwire m4 [expr {$xl + 2.855}] [expr {$xs + 0.3}] [gap_y 9] 0.6
    via 3 $xs [gap_y 9]
    drop P1 s $xs [gap_y 9] m3

    # The plate wires cut the s joins left of the centre, so s hops over
    # them on m5 in the first column.
    foreach {below above} {4 6 11 13} {
        set x [expr {[unit_x 0] + 3.1}]
        via 4 $x [gap_y $below]
        via 4 $x [gap_y $above]
        vwire m5 $x [gap_y $below] [gap_y $above] 1.6
    }

    # plate: both Ctest units out to the left
    set xp [expr {[unit_x -1] - 3.355 - 2.0}]
    strip_out $xm [unit_y 5] 5 [dict get $::ct_unit w]
    strip_out $xm [unit_y 13] 12 [dict get $::ct_unit w]
    foreach g {5 12} {
        hwire m4 [expr {$xp - 0.3}] [expr {$xm + 3.335}] [gap_y $g] 0.6
    }
    vwire m4 $xp $low [expr {[gap_y 12] + 0.3}] 0.6
    via 3 $xp $low
    drop P1 plate $xp $low m3

    # ring to vss
    drop P1 vss [unit_x 2] [expr {[unit_y -1] - 2.5}] m3
}

mim_array

# RESET ARRAY
# Mf and its 40 copies as 5 rows of 9 units (W 6 um, L 20 um) in one well
# tied to s, with a dummy at each row end and one more at each corner. Mf sits
# at the centre and the copies around it, so a linear gradient cancels. Each
# row has its own tap ring, because a ring round all five leaves the middle
# row more than 15 um from a tap (LU.3).
proc reset_array {} {
    set w 6.0; set l 20.0; set nf 11; set m 5
    set dx [expr {$l + 0.86}]
    set dy [expr {$w + 0.97 + 0.69 + 1.0}]
    set hx [expr {(($nf - 1) * $dx + $l + 0.58 + 0.85) / 2}]
    set hr [expr {($w + 0.97 + 0.69) / 2}]
    set hy [expr {($m - 1) * $dy / 2 + $hr}]
    set x0 [expr {[advance P1 [expr {2 * $hx + 4}]] + $hx + 2}]
    set y0 [expr {$::channel(P1) + $::gap + $hy + 1.5}]

    set yg [expr {$w / 2 + 0.32}]
    set reach [expr {$l / 2 + 0.145}]
    set xl [expr {$x0 - $hx - 1.0}]
    set xr [expr {$x0 + $hx + 1.0}]
    set xgate [expr {$x0 - 2 * $dx + 0.25}]
    for {set j 0} {$j < $m} {incr j} {
        set yr [expr {$y0 + ($j - ($m - 1) / 2.0) * $dy}]
        place sky130_fd_pr__pfet_01v8 $x0 $yr [list w $w l $l nf $nf doverlap 0 viagb 100]
        set first [expr {$j == 0 || $j == $m - 1 ? 2 : 1}]
        set last [expr {$nf - 1 - $first}]
        for {set k 0} {$k < $nf} {incr k} {
            set xc [expr {$x0 + ($k - ($nf - 1) / 2.0) * $dx}]
            set sign [expr {$k % 2 ? -1 : 1}]
            set xd [expr {$xc - $sign * $reach}]
            set xs [expr {$xc + $sign * $reach}]
            set dummy [expr {$k < $first || $k > $last}]
            set band [expr {$dummy ? -1.8 : ($j == 2 && $k == 5 ? 0.4 : 1.8)}]
            foreach {x b} [list $xs -1.8 $xd $band] {
                rect m1 [expr {$x - 0.13}] [expr {$yr + $b - 0.2}] [expr {$x + 0.13}] [expr {$yr + $b + 0.2}]
                rect via1 [expr {$x - 0.13}] [expr {$yr + $b - 0.13}] [expr {$x + 0.13}] [expr {$yr + $b + 0.13}]
            }
            # dummy gate to its source
            if {$dummy} {
                foreach side {1 -1} {
                    rect m1 [expr {$xc + $sign * 9.5}] [expr {$yr + $side * 2.6}] \
                        [expr {$xs + $sign * 0.13}] [expr {$yr + $side * ($yg + 0.115)}]
                }
            }
        }
        foreach side {1 -1} {
            set y [expr {$yr + $side * $yg}]
            set a [expr {$x0 + ($first - ($nf - 1) / 2.0) * $dx - $l / 2 + 0.02}]
            set b [expr {$x0 + ($last - ($nf - 1) / 2.0) * $dx + $l / 2 - 0.02}]
            hwire m1 $a $b $y 0.23
            via 1 [expr {$xgate - 0.5}] $y
            hwire m2 [expr {$xgate - 0.5}] $xgate $y 0.42
            via 2 $xgate $y
        }
        hwire m2 $xl [expr {$x0 + $hx - 0.3}] [expr {$yr - 1.8}] 0.8
        hwire m2 [expr {$x0 - $hx + 0.3}] $xr [expr {$yr + 1.8}] 0.8
        set yring [expr {$yr - $hr}]
        via 1 [expr {$x0 - $hx + 0.5}] $yring
        hwire m2 $xl [expr {$x0 - $hx + 0.5}] $yring 0.42
    }

    # one well across the rows
    rect nwell [expr {$x0 - $hx - 0.265}] [expr {$y0 - $hy - 0.265}] [expr {$x0 + $hx + 0.265}] [expr {$y0 + $hy + 0.265}]

    # collectors and drops
    set ytop [expr {$y0 + ($m - 1) / 2.0 * $dy + 2.2}]
    set ybot [expr {$y0 - $hy}]
    set ypz [expr {$y0 - ($m - 1) / 2.0 * $dy + 1.8}]
    vwire m2 $xl $ybot $ytop 0.6
    vwire m2 $xr $ypz $ytop 0.6
    drop P1 s $xl $ybot
    drop P1 pz $xr $ypz
    set ylow [expr {$y0 - ($m - 1) / 2.0 * $dy - $yg}]
    vwire m3 $xgate $ylow [expr {$y0 + ($m - 1) / 2.0 * $dy + $yg}] 0.42
    drop P1 vgf $xgate $ylow m3
    set xin [expr {$x0 + 10.145}]
    vwire m2 $xin [expr {$y0 + 0.61}] [expr {$y0 - 0.31}] 0.42
    via 2 $xin [expr {$y0 - 0.1}]
    drop P1 in $xin [expr {$y0 - 0.1}] m3
}

reset_array

# SERIES CHAIN
# The filter resistors: n devices in series as rows of shared-diffusion
# fingers, snaked from row to row on m2, every gate on one net.
proc chain {side model w l n rows gate a b body} {
    set w [expr {double($w)}]
    set pfet [string match pfet* $model]
    set gpc [expr {$pfet ? 0.32 : 0.275}]
    set nf [expr {$n / $rows}]
    set dx [expr {$l + 0.29}]
    set fh [expr {$w + 2 * ($gpc + 0.165)}]
    set dy [expr {$fh + 0.21}]
    set hx [expr {$nf * $dx / 2 + 0.57}]
    set hy [expr {(($rows - 1) * $dy + $fh + 0.69) / 2}]
    set dir [facing $side]
    set x0 [expr {[advance $side [expr {2 * $hx + 4.0}]] + $hx + 3.0}]
    set y0 [origin $side $hy]
    set ring [expr {$dir > 0 ? {viagt 100} : {viagb 100}}]
    place sky130_fd_pr__$model $x0 $y0 [dict merge [list w $w l $l nf $nf m $rows] $ring]

    set left [expr {$x0 - $nf * $dx / 2}]
    set right [expr {$x0 + $nf * $dx / 2}]
    set yg [expr {$w / 2 + $gpc}]
    for {set k 0} {$k < $rows} {incr k} {
        set y [expr {$y0 + ($k - ($rows - 1) / 2.0) * $dy}]
        set row_y($k) $y
        foreach sign {1 -1} {
            hwire m1 [expr {$left - 0.51}] [expr {$right + 0.51}] [expr {$y + $sign * $yg}] 0.23
        }
        foreach x [list $left $right] {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        if {$k > 0} {
            set x [expr {$k % 2 ? $right : $left}]
            vwire m2 $x [expr {$row_y([expr {$k - 1}]) - 0.21}] [expr {$y + 0.21}] 0.42
        }
    }
    set ylow [expr {$row_y(0) - $yg}]
    set yhigh [expr {$row_y([expr {$rows - 1}]) + $yg}]
    rect m1 [expr {$left - 0.51}] $ylow [expr {$left - 0.28}] $yhigh
    rect m1 [expr {$right + 0.28}] $ylow [expr {$right + 0.51}] $yhigh

    # ends, gate and body
    set last [expr {$rows - 1}]
    set xend [expr {$last % 2 ? $left : $right}]
    set xa [expr {$x0 - $hx - 0.8}]
    set xb [expr {$xend == $left ? $x0 - $hx - 1.6 : $x0 + $hx + 0.8}]
    hwire m2 $xa [expr {$left + 0.21}] $row_y(0) 0.42
    hwire m2 [expr {min($xb, $xend - 0.21)}] [expr {max($xb, $xend + 0.21)}] $row_y($last) 0.42
    drop $side $a $xa $row_y(0)
    drop $side $b $xb $row_y($last)
    set near [expr {$dir > 0 ? $last : 0}]
    set ygate [expr {$row_y($near) + $dir * $yg}]
    set xg [expr {$left + ($nf / 2 + 0.5) * $dx}]
    rect m1 [expr {$xg - 0.19}] [expr {$ygate - 0.16}] [expr {$xg + 0.19}] [expr {$ygate + 0.16}]
    rect via1 [expr {$xg - 0.13}] [expr {$ygate - 0.13}] [expr {$xg + 0.13}] [expr {$ygate + 0.13}]
    vwire m2 $xg [expr {$ygate - $dir * 0.2}] [expr {$ygate + $dir * 0.15}] 0.42
    drop $side $gate $xg [expr {$ygate + $dir * 0.15}]
    set yring [expr {$y0 + $dir * $hy}]
    set xbody [expr {$x0 - $hx - 2.4}]
    via 1 [expr {$x0 - $hx + 0.3}] $yring
    hwire m2 $xbody [expr {$x0 - $hx + 0.3}] $yring 0.42
    drop $side $body $xbody $yring
}

# POLY RESISTOR
# nx segments of the kit's high-resistance poly in series, joined at
# alternate ends on m1; the far end leaves on m2 round the side.
proc resistor {side width l nx a b} {
    set model [dict get {0.35 0p35 1.41 1p41 5.73 5p73} $width]
    set dx [expr {$width + 0.48}]
    set hx [expr {(($nx - 1) * $dx + $width + 1.13) / 2}]
    set hy [expr {$l / 2 + 2.645}]
    set dir [facing $side]
    set x0 [expr {[advance $side [expr {2 * $hx + 5.0}]] + $hx + 3.0}]
    set y0 [origin $side $hy]
    set ring [expr {$dir > 0 ? {viagt 100} : {viagb 100}}]
    place sky130_fd_pr__res_high_po_$model $x0 $y0 [dict merge [list w $width l $l nx $nx] $ring]

    set yend [expr {$l / 2 + 1.0}]
    set first [expr {$x0 - ($nx - 1) * $dx / 2}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set y [expr {$y0 + ($i % 2 ? $dir : -$dir) * $yend}]
        hwire m1 [expr {$first + $i * $dx}] [expr {$first + ($i + 1) * $dx}] $y 0.5
    }
    set ya [expr {$y0 + $dir * $yend}]
    set xlast [expr {$first + ($nx - 1) * $dx}]
    set yb [expr {$y0 + ($nx % 2 ? -$dir : $dir) * $yend}]
    via 1 $first $ya
    hwire m2 [expr {$x0 - $hx - 0.8}] $first $ya 0.42
    drop $side $a [expr {$x0 - $hx - 0.8}] $ya
    via 1 $xlast $yb
    hwire m2 $xlast [expr {$x0 + $hx + 0.8}] $yb 0.42
    drop $side $b [expr {$x0 + $hx + 0.8}] $yb
    set yring [expr {$y0 + $dir * $hy}]
    via 1 [expr {$x0 - $hx + 0.3}] $yring
    hwire m2 [expr {$x0 - $hx - 1.6}] [expr {$x0 - $hx + 0.3}] $yring 0.42
    drop $side vss [expr {$x0 - $hx - 1.6}] $yring
}

# FILTER CAPACITOR
# One MIM of side a. The top plate leaves through an m4 stub and a via3 kept
# 1.34 um from the MIM (capm.11); the bottom plate's own m3 runs to the track.
proc filter_cap {side a top bottom} {
    set a [expr {double($a)}]
    set h [expr {$a / 2 + 0.93}]
    set dir [facing $side]
    set x0 [expr {[advance $side [expr {2 * $h + 1.0}]] + $h + 0.5}]
    set y0 [origin $side [expr {$a / 2 + 2.5}]]
    place sky130_fd_pr__cap_mim_m3_1 $x0 $y0 [list w $a l $a]
    set xt [expr {$x0 - $a / 4}]
    set yv [expr {$y0 + $dir * ($a / 2 + 2.0)}]
    rect m4 [expr {$xt - 1.0}] [expr {$y0 + $dir * ($a / 2 - 0.195)}] [expr {$xt + 1.0}] $yv
    via 3 $xt $yv
    drop $side $top $xt $yv m3
    set xb [expr {$x0 + $a / 2 + 0.4}]
    drop $side $bottom $xb [expr {$y0 + $dir * ($a / 2 + 0.1)}] m3
}

# ROW N1: NMOS
mos N1 nfet_01v8 5 2 4 ib ib vss vss
mos N1 nfet_01v8 4 2 4 vbp1 ib vss vss
mos N1 nfet_01v8 4 2 1 vbp2 ib vss vss
mos N1 nfet_01v8 4 2 1 vgf ib vss vss
mos N1 nfet_01v8 16 4 1 vbn1r vbn1r snr vss
mos N1 nfet_01v8 4 8 1 vbn2r vbn2r snb2 vss
chain N1 nfet_01v8 0.42 19 20 4 vdd vbp1 vbp1f vss
mos N1 nfet_01v8 8.105 4 38 fold vbn1 sn vss
mos N1 nfet_01v8 10 1 8 vo vbn2 fold vss
mos N1 nfet_01v8 0.5 0.15 1 tp_enb tp_en vss vss
mos N1 nfet_01v8 2 0.15 1 plate tp_en vtp vss

# ROW P2: PMOS
mos P2 pfet_01v8_lvt 10 0.5 8 vss vo s s
mos P2 pfet_01v8 2 1 40 s vbp1f vdd vdd
mos P2 pfet_01v8 2 1 4 vbp1 vbp1 vdd vdd
mos P2 pfet_01v8 3 6 1 vbp2 vbp2 vdd vdd
mos P2 pfet_01v8 2 1 12 vbn1r vbp1f vdd vdd
mos P2 pfet_01v8 2 1 4 vbn2r vbp1f vdd vdd
chain P2 pfet_01v8_lvt 0.42 20 32 4 vss vbn1r vbn1 vdd
chain P2 pfet_01v8_lvt 0.42 20 20 4 vss vbn2r vbn2 vdd
mos P2 pfet_01v8 5 0.5 8 vo vbp2 casp vdd
mos P2 pfet_01v8 2 1 12 casp vbp1f vdd vdd
mos P2 pfet_01v8 5 0.25 2 vgr vgr vdd vdd
mos P2 pfet_01v8 1 0.15 1 tp_enb tp_en vdd vdd
mos P2 pfet_01v8 4 0.15 1 plate tp_enb vtp vdd
mos P2 pfet_01v8 4 0.15 1 plate tp_en vdd vdd

# ROW N2: RESISTORS AND FILTER CAPACITORS
resistor N2 1.41 35.4 1 vss snr
resistor N2 5.73 7.46 1 vss sn
resistor N2 0.35 35.57 7 vgf vgr
resistor N2 1.41 20 5 vss snb2
foreach {a top bottom} {28.28 vbn1 vdd 28.28 vbn1 vdd 28.28 vbn1 vdd 28.28 vbn1 vdd 28.28 vbn1 vdd
        22.36 vbn1 vss 22.36 vbn1 vss 29.98 vbp1f vdd 29.98 vbp1f vdd
        28.3 vbp1f vss 28.3 vbp1f vss 28.3 vbp1f vss 28.3 vbp1f vss
        28.28 vbn2 vdd 28.28 vbn2 vdd 30 vbn2 vss 27.4 vo vss} {
    filter_cap N2 $a $top $bottom
}

# TRACKS
# Each track runs from its drops to the left end, where the ports are
# labelled and the tracks of one net are joined by an m3 strap. The enables'
# straps sit between those of vss and vtp, because a tp_enb strap beside vbn1
# stepped the sink's filtered gate and put 0.7 fC into the input when tp_en
# rose. tp_enb runs out to the edge like the tp_en port, so that both cross
# the same straps.
set ports {in ing pz vo vtp tp_en ib vdd vss}
set rows {N2 P2 N1 P1}
set xjoin -60.0
set nets [lsort -unique [concat $tracks(N2) $tracks(P2) $tracks(N1) $tracks(P1)]]
set nets [lsearch -all -inline -not -regexp $nets {^tp_enb?$}]
set nets [linsert $nets [expr {[lsearch $nets vss] + 1}] tp_en tp_enb]
foreach net $nets {
    set sides [lmap side $rows { expr {[info exists used($side,$net)] ? $side : [continue]} }]
    if {[llength $sides] < 2} continue
    set jw [expr {$net in $supplies ? 2.0 : 0.42}]
    set low [lindex $sides 0]; set high [lindex $sides end]
    vwire m3 [expr {$xjoin + $jw / 2 - 0.21}] [expr {[track $low $net] - $track_width($low,$net) / 2}] \
        [expr {[track $high $net] + $track_width($high,$net) / 2}] $jw
    foreach side $sides {
        lappend used($side,$net) $xjoin
        set h [expr {max($track_width($side,$net) / 2 - 0.15, 0.14)}]
        rect via2 [expr {$xjoin - 0.14}] [expr {[track $side $net] - $h}] \
            [expr {$xjoin + $jw - 0.28}] [expr {[track $side $net] + $h}]
    }
    set xjoin [expr {$xjoin + $jw + 0.4}]
}
foreach side $rows {
    foreach net $tracks($side) {
        if {![info exists used($side,$net)]} continue
        set xs [lsort -real $used($side,$net)]
        set x1 [expr {$net in $ports || $net eq "tp_enb" ? -65.0 : [lindex $xs 0] - 0.3}]
        hwire m2 $x1 [expr {[lindex $xs end] + 0.3}] [track $side $net] $track_width($side,$net)
    }
}

# PORT LABELS
foreach net $ports {
    set side [lindex [lmap side $rows { expr {[info exists used($side,$net)] ? $side : [continue]} }] 0]
    set y [track $side $net]
    box values -64.5um [grid [expr {$y - 0.2}]]um -64.0um [grid [expr {$y + 0.2}]]um
    label $net c m2
}

save
gds write build/layout/csa.gds
quit -noprompt
