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
set cut {0 {mcon 0.17 li m1} 1 {via1 0.26 m1 m2} 2 {via2 0.28 m2 m3} 3 {via3 0.32 m3 m4} 4 {via4 1.18 m4 m5}}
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

# CHANNEL
# Horizontal m2 tracks, one a net, with row N below and row P above. A net
# used on both sides has a track in each half, joined at the left end.
set tracks(N) {vss ib vbp1 vbp2 vgf snr sn vbn1r vbn2r fold vbn1 vbn2 vo tp_en tp_enb plate vtp vdd vbp1f}
set tracks(P) {vdd vbp1 vbp2 vbp1f vbn1r vbn2r vgr vgf fold vo casp s pz in plate ing tp_en tp_enb vtp vss}
set pitch 1.0
set width 0.5
set index 0
foreach side {N P} {
    foreach net $tracks($side) {
        set track($side,$net) [expr {1.0 + $index * $pitch}]
        incr index
    }
}
set channel_top [expr {1.0 + $index * $pitch}]
set gap 3.0

proc track {side net} { return $::track($side,$net) }

# m3 from a terminal at x y to the net's track; the terminal is on layer from.
proc drop {side net x y {from m2}} {
    set yt [track $side $net]
    if {$from eq "m2"} {
        set yv [expr {$side eq "N" ? $y + 0.3 : $y - 0.3}]
        vwire m2 $x $y $yv 0.42
        set y $yv
        via 2 $x $y
    }
    vwire m3 $x $y $yt 0.42
    via 2 $x $yt
}

set cursor(N) 0.0
set cursor(P) 0.0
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
    set dir [expr {$side eq "N" ? 1 : -1}]
    set x0 [expr {[advance $side [expr {2 * $hx + 3.2}]] + $hx + 2.2}]
    set y0 [expr {$side eq "N" ? -$::gap - $hy - 0.5 : $::channel_top + $::gap + $hy + 0.5}]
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
    set xs [expr {$x0 + $hx + 0.8}]
    set over [expr {$nf == 1 ? 0.13 : 0.2}]
    set lastd [expr {$left + 2 * ($nf / 2) * $dx + $over}]
    hwire m2 $xd $lastd [expr {$y0 + $yd}] $hb
    hwire m2 [expr {$left + $dx - $over}] $xs [expr {$y0 + $ys}] $hb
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
    drop $side $s $xs [expr {$y0 + $ys}]
    set ygate [expr {$y0 + $dir * $yg}]
    set xg [expr {$left + ($nf / 2 + 0.5) * $dx}]
    rect m1 [expr {$xg - 0.19}] [expr {$ygate - 0.16}] [expr {$xg + 0.19}] [expr {$ygate + 0.16}]
    rect via1 [expr {$xg - 0.13}] [expr {$ygate - 0.13}] [expr {$xg + 0.13}] [expr {$ygate + 0.13}]
    vwire m2 $xg [expr {$ygate - $dir * 0.2}] [expr {$ygate + $dir * 0.15}] 0.42
    drop $side $g $xg [expr {$ygate + $dir * 0.15}]
    set yring [expr {$y0 + $dir * $hy}]
    set xb [expr {$x0 - $hx - 1.6}]
    via 1 [expr {$x0 - $hx + 0.3}] $yring
    hwire m2 $xb [expr {$x0 - $hx + 0.3}] $yring 0.42
    drop $side $b $xb $yring
}

# MIM ARRAY
# Cf, Ctest and Cpz units in one array of 23 by 19 inside a ring of dummies.
# The centre column holds Cf (rows 0-4 and 14-18), Ctest (rows 5 and 13),
# six fillers and the middle Cpz unit, so each group is point-symmetric about
# the array centre. Top plates go up to m5 lanes, one a column; bottom plates
# join along rows on m3 and up the Cpz columns on m4. The ring and the fillers
# have both plates joined, the ring to vss and the fillers to s.
set unit {w 4.85 l 4.85}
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
# a stub into the gap above or below the unit.
proc plate_via {x y r} {
    set side [expr {$r in $::routing ? -1 : 1}]
    set yv [expr {$y + $side * 2.95}]
    rect m4 [expr {$x - 0.66}] [expr {$y + $side * 2.23}] [expr {$x + 0.66}] $yv
    via 4 $x $yv
}

# bottom contact of a unit out into a gap, as m4
proc strip_out {x y g} {
    set yg [gap_y $g]
    rect m4 [expr {$x + 2.855}] [expr {min($y, $yg) - 0.3}] [expr {$x + 3.335}] [expr {max($y, $yg) + 0.3}]
}

proc mim_array {} {
    global rows columns middle pxu pyu routing
    set width [expr {($columns + 2) * $pxu + 16}]
    set ::mim_x [expr {[advance P $width] + 6 + $pxu}]
    set ::mim_y [expr {$::channel_top + $::gap + 13 + $pyu}]
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set x [unit_x $c]; set y [unit_y $r]
            place sky130_fd_pr__cap_mim_m3_1 $x $y $::unit
            set kind [role $r $c]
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
            if {$kind in {cf ct}} { plate_via [expr {$x - 2.2}] $y $r }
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
    drop P pz $xpz $bus m3

    # in: the centre lane, down past the bus
    set xm [unit_x $middle]
    set xin [expr {$xm - 2.2}]
    vwire m5 $xin $low $lane_top 1.6
    via 4 $xin $low
    vwire m4 $xin $low [expr {$low - 1.2}] 0.6
    via 3 $xin [expr {$low - 1.2}]
    drop P in $xin [expr {$low - 1.2}] m3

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
    drop P vo $xv $low m3

    # s: from the last column's bottom contacts, out to the right
    set xs [expr {[unit_x $columns] + 3.355 + 1.5}]
    set xl [unit_x [expr {$columns - 1}]]
    strip_out $xl [unit_y 9] 9
    hwire m4 [expr {$xl + 2.855}] [expr {$xs + 0.3}] [gap_y 9] 0.6
    via 3 $xs [gap_y 9]
    drop P s $xs [gap_y 9] m3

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
    strip_out $xm [unit_y 5] 5
    strip_out $xm [unit_y 13] 12
    foreach g {5 12} {
        hwire m4 [expr {$xp - 0.3}] [expr {$xm + 3.335}] [gap_y $g] 0.6
    }
    vwire m4 $xp $low [expr {[gap_y 12] + 0.3}] 0.6
    via 3 $xp $low
    drop P plate $xp $low m3

    # ring to vss
    set xr [unit_x 2]
    vwire m3 $xr [track P vss] [expr {[unit_y -1] - 2.5}] 0.6
    via 2 $xr [track P vss]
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
    set x0 [expr {[advance P [expr {2 * $hx + 4}]] + $hx + 2}]
    set y0 [expr {$::channel_top + $::gap + $hy + 1.5}]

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
    drop P s $xl $ybot
    drop P pz $xr $ypz
    set ylow [expr {$y0 - ($m - 1) / 2.0 * $dy - $yg}]
    vwire m3 $xgate $ylow [expr {$y0 + ($m - 1) / 2.0 * $dy + $yg}] 0.42
    drop P vgf $xgate $ylow m3
    set xin [expr {$x0 + 10.145}]
    via 2 $xin [expr {$y0 + 0.4}]
    drop P in $xin [expr {$y0 + 0.4}] m3
}

reset_array

# TEST ROWS
mos N nfet_01v8 5 2 4 ib ib vss vss
mos N nfet_01v8 4 2 1 vbp1 ib vss vss
mos P pfet_01v8 2 1 1 vbp1 vbp1 vdd vdd
mos P pfet_01v8 2 1 12 vbn1r vbp1f vdd vdd

# TRACKS
set xend [expr {max($cursor(N), $cursor(P))}]
foreach side {N P} {
    foreach net $tracks($side) {
        hwire m2 -45 $xend [track $side $net] $width
    }
}
set xjoin -40.0
foreach net $tracks(N) {
    if {[lsearch $tracks(P) $net] < 0} continue
    vwire m3 $xjoin [track N $net] [track P $net] 0.42
    via 2 $xjoin [track N $net]
    via 2 $xjoin [track P $net]
    set xjoin [expr {$xjoin + 0.8}]
}

# PORT LABELS
foreach net {in ing pz vo vtp tp_en ib vdd vss} {
    set side [expr {[info exists track(N,$net)] ? "N" : "P"}]
    set y [track $side $net]
    box values -44.5um [grid [expr {$y - 0.2}]]um -44.0um [grid [expr {$y + 0.2}]]um
    label $net c m2
}

save
gds write build/layout/csa.gds
quit -noprompt
