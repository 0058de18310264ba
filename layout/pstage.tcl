# ======================================================================
# pstage.tcl    power switches and damped decoupling in Magic
# ======================================================================
# Run headless from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pstage.tcl
# Writes pstage.mag, its device cells and pstage.gds into LAYOUT_DIR
# (default build/layout).

drc off
snap internal
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# A cell left by an earlier run would be read by load and drawn over
foreach cell {pstage sw_q1 sw_q2p sw_q2n sw_q3 sw_q4 decap damp} {
    file delete -force $cell.mag
}

# ----------------------------------------------------------------------
# Geometry helpers (um, on the 5 nm grid)
# ----------------------------------------------------------------------
proc u {x} { expr {int(round($x * 200.0))} }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] \
               [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}

# Ring of one layer, width w, outer edge on the given box
proc ring {layer x0 y0 x1 y1 w} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
    rect $layer $x0 [expr {$y1 - $w}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
    rect $layer [expr {$x1 - $w}] $y0 $x1 $y1
}

# Tap ring, diffusion 0.41 um wide with its contact strip in the middle
proc tapring {diff cont x0 y0 x1 y1} {
    ring $diff $x0 $y0 $x1 $y1 0.41
    ring $cont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] \
               [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] 0.17
    ring locali [expr {$x0 + 0.04}] [expr {$y0 + 0.04}] \
                [expr {$x1 - 0.04}] [expr {$y1 - 0.04}] 0.33
}

# ----------------------------------------------------------------------
# Switch cells from the kit's generator
# ----------------------------------------------------------------------
# Fingers of 10 um and L = 0.5 um, nf across and rows stacked. The
# guard ring is the body tap, and only its side towards the body net's
# spine gets metal, so gate bars can leave across the other sides.
set W      10.0
set PITCH  0.79
set GTP(n) 0.275
set GTP(p) 0.32

# Bounding box of the edit cell, in um, saved with the cell
proc measure {cell} {
    select top cell
    set ::cellbox($cell) [lmap v [box values] {expr {$v / 200.0}}]
    save $cell
}

proc device {cell kind nf rows tie} {
    global W
    load $cell
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults] \
        [list w $W l 0.5 nf $nf m $rows]]
    dict set p viagt [expr {$tie eq "top" ? 100 : 0}]
    dict set p viagb [expr {$tie eq "bottom" ? 100 : 0}]
    sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_draw $p
    set f [property FIXED_BBOX]
    set ::ringy($cell) [list [expr {[lindex $f 1] / 200.0}] [expr {[lindex $f 3] / 200.0}]]
    set ::info($cell) [list $kind $nf $rows $tie]
    measure $cell
}

device sw_q1  p 100 2 top
device sw_q2p p 100 2 top
device sw_q2n n 60  2 bottom
device sw_q3  n 100 2 bottom
device sw_q4  n 100 1 bottom

# ----------------------------------------------------------------------
# Decoupling and damping resistor cells
# ----------------------------------------------------------------------
load decap
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 30 l 30 nx 11 ny 10 bconnect 0 tconnect 0}]
measure decap

load damp
box values 0 0 0 0
sky130::sky130_fd_pr__res_generic_po_draw [dict merge \
    [sky130::sky130_fd_pr__res_generic_po_defaults] {w 60 l 2 guard 0}]
measure damp

# ----------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------
load pstage
box values 0 0 0 0

proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    lassign $::cellbox($cell) x0 y0 x1 y1
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# Row centres, relative to the cell origin
proc rowy {cell r} {
    global W GTP
    lassign $::info($cell) kind nf rows
    set dy [expr {$W + 2 * $GTP($kind) + 0.54}]
    expr {($r - ($rows - 1) / 2.0) * $dy}
}

# Via1 to every finger column, the upper half of each row for even
# columns and the lower half for odd ones, and the two met2 halves
proc strap {cell x y} {
    global W PITCH
    lassign $::info($cell) kind nf rows
    set hw [expr {$W / 2.0}]
    set xl [expr {$x - $nf / 2.0 * $PITCH - 0.3}]
    set xr [expr {$x + $nf / 2.0 * $PITCH + 0.3}]
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y + [rowy $cell $r]}]
        rect metal2 $xl [expr {$yc + 0.2}] $xr [expr {$yc + $hw}]
        rect metal2 $xl [expr {$yc - $hw}] $xr [expr {$yc - 0.2}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xc [expr {$x + ($k - $nf / 2.0) * $PITCH}]
            if {$k % 2 == 0} {
                set v0 [expr {$yc + 0.45}]
                set v1 [expr {$yc + $hw - 0.1}]
            } else {
                set v0 [expr {$yc - $hw + 0.1}]
                set v1 [expr {$yc - 0.45}]
            }
            rect metal1 [expr {$xc - 0.13}] [expr {$v0 - 0.05}] [expr {$xc + 0.13}] [expr {$v1 + 0.05}]
            rect via1   [expr {$xc - 0.13}] $v0 [expr {$xc + 0.13}] $v1
        }
    }
}

# Met3 comb teeth over one cell. Even columns (upper halves) go up to
# the spine above, odd columns (lower halves) down to the spine below.
proc teeth {cell x y ytop ybot} {
    global W PITCH
    lassign $::info($cell) kind nf rows
    set hw [expr {$W / 2.0}]
    set xl [expr {$x - $nf / 2.0 * $PITCH - 0.3}]
    set xr [expr {$x + $nf / 2.0 * $PITCH + 0.3}]
    set ylo [expr {$y + [rowy $cell 0] - $hw}]
    set yhi [expr {$y + [rowy $cell [expr {$rows - 1}]] + $hw}]
    set count [expr {int(round(($xr - $xl) / 10.0))}]
    set gap 1.0
    set tw [expr {round(($xr - $xl - ($count - 1) * $gap) / $count * 200.0) / 200.0}]
    for {set t 0} {$t < $count} {incr t} {
        set tx0 [expr {$xl + $t * ($tw + $gap)}]
        set tx1 [expr {$tx0 + $tw}]
        if {$t % 2 == 0} {
            rect metal3 $tx0 $ylo $tx1 $ytop
        } else {
            rect metal3 $tx0 $ybot $tx1 $yhi
        }
        for {set r 0} {$r < $rows} {incr r} {
            set yc [expr {$y + [rowy $cell $r]}]
            if {$t % 2 == 0} {
                rect via2 [expr {$tx0 + 0.2}] [expr {$yc + 0.4}] [expr {$tx1 - 0.2}] [expr {$yc + $hw - 0.2}]
            } else {
                rect via2 [expr {$tx0 + 0.2}] [expr {$yc - $hw + 0.2}] [expr {$tx1 - 0.2}] [expr {$yc - 0.4}]
            }
        }
    }
}

# Body tie: the guard ring side with metal, stacked up into the spine
proc bodytie {cell x y} {
    lassign $::info($cell) kind nf rows tie
    lassign $::ringy($cell) rlo rhi
    lassign $::cellbox($cell) bx0 by0 bx1 by1
    set yr [expr {$y + ($tie eq "top" ? $rhi : $rlo)}]
    set x0 [expr {$x + $bx0 + 1.0}]
    set x1 [expr {$x + $bx1 - 1.0}]
    rect metal1 $x0 [expr {$yr - 0.25}] $x1 [expr {$yr + 0.25}]
    rect via1   $x0 [expr {$yr - 0.13}] $x1 [expr {$yr + 0.13}]
    rect metal2 $x0 [expr {$yr - 0.3}] $x1 [expr {$yr + 0.3}]
    rect via2   $x0 [expr {$yr - 0.14}] $x1 [expr {$yr + 0.14}]
}

# Gate bars over the poly contact rows, from x0 to x1
proc gatebars {cell y x0 x1} {
    global W GTP
    lassign $::info($cell) kind nf rows
    set off [expr {$W / 2.0 + $GTP($kind)}]
    set y0 [expr {$y + [rowy $cell 0] - $off}]
    rect metal1 $x0 [expr {$y0 - 0.115}] $x1 [expr {$y0 + 0.115}]
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y + [rowy $cell $r]}]
        if {$r < $rows - 1} {
            set yn [expr {$y + [rowy $cell [expr {$r + 1}]]}]
            rect metal1 $x0 [expr {$yc + $off - 0.115}] $x1 [expr {$yn - $off + 0.115}]
        } else {
            rect metal1 $x0 [expr {$yc + $off - 0.115}] $x1 [expr {$yc + $off + 0.115}]
        }
    }
    list [expr {$y0 - 0.115}] [expr {$y + [rowy $cell [expr {$rows - 1}]] + $off + 0.115}]
}

proc rowspan {cell y} {
    global W
    lassign $::info($cell) kind nf rows
    list [expr {$y + [rowy $cell 0] - $W / 2.0}] [expr {$y + [rowy $cell [expr {$rows - 1}]] + $W / 2.0}]
}

proc height {cell} { lassign $::cellbox($cell) x0 y0 x1 y1; expr {$y1 - $y0} }
proc left   {cell} { lindex $::cellbox($cell) 0 }
proc bottom {cell} { lindex $::cellbox($cell) 1 }

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# Four bands from VIN at the top to VSS at the bottom, with a met3
# spine between bands: VIN, CFP, LX, CFN, VSS. Each band lists its cells
# from left to right on one centre line. A Q2N cell is set 9 um further
# out than the others, which keeps Q2P's n-well clear of the deep n-well.
#
# Metal follows the kit's current densities at 90 C (met1 and met2
# 2.8 mA/um average and 6.1 mA/um rms, met3 and met4 6.8 and 14.9) for
# 60 mA continuous and 150 mA peak: 12 um spines, teeth of about 9 um,
# 15 um met4 columns. A met2 half row only carries the current of the
# fingers between two teeth.
set GAPX   3.0
set GAPY   14.0
set DNW    2.0

set bands {
    {sw_q1 sw_q1 sw_q1}
    {sw_q2p sw_q2p sw_q2p sw_q2n sw_q2n}
    {sw_q3 sw_q3}
    {sw_q4 sw_q4}
}

set ytop 0.0
set placed {}
foreach band $bands {
    set h 0.0
    foreach cell $band { set h [expr {max($h, [height $cell])}] }
    set yc [expr {$ytop - $h / 2.0}]
    set x 0.0
    set row {}
    foreach cell $band {
        if {$cell eq "sw_q2n"} { set x [expr {$x + 12.0 - $GAPX}] }
        set cx [expr {$x - [left $cell]}]
        set cy [expr {$yc - ([bottom $cell] + [height $cell] / 2.0)}]
        set bb [place $cell $cx $cy]
        lappend row [list $cell $cx $cy $bb]
        set x [expr {[lindex $bb 2] + $GAPX}]
    }
    lappend placed $row
    set ytop [expr {$ytop - $h - $GAPY}]
}

# Row extents per band, and right edge of the switches
set xright 0.0
set bandspan {}
foreach row $placed {
    set lo 1e9
    set hi -1e9
    foreach item $row {
        lassign $item cell cx cy bb
        lassign [rowspan $cell $cy] a b
        set lo [expr {min($lo, $a)}]
        set hi [expr {max($hi, $b)}]
        set xright [expr {max($xright, [lindex $bb 2])}]
    }
    lappend bandspan [list $lo $hi]
}

# Spines: VIN above band 1, then between bands, VSS below band 4
set SPINE 12.0
set nets {VIN CFP LX CFN VSS}
set spines {}
lappend spines [list [expr {[lindex $bandspan 0 1] + 0.4}] [expr {[lindex $bandspan 0 1] + 0.4 + $SPINE}]]
for {set i 0} {$i < 3} {incr i} {
    lappend spines [list [expr {[lindex $bandspan [expr {$i + 1}] 1] + 0.4}] [expr {[lindex $bandspan $i 0] - 0.4}]]
}
lappend spines [list [expr {[lindex $bandspan 3 0] - 0.4 - $SPINE}] [expr {[lindex $bandspan 3 0] - 0.4}]]

# ----------------------------------------------------------------------
# Source and drain straps, combs and body ties
# ----------------------------------------------------------------------
for {set i 0} {$i < 4} {incr i} {
    set above [expr {[lindex $spines $i 0] + 1.0}]
    set below [expr {[lindex $spines [expr {$i + 1}] 1] - 1.0}]
    foreach item [lindex $placed $i] {
        lassign $item cell cx cy bb
        strap $cell $cx $cy
        teeth $cell $cx $cy $above $below
        bodytie $cell $cx $cy
    }
}

for {set i 0} {$i < 5} {incr i} {
    lassign [lindex $spines $i] lo hi
    set x1 [expr {$xright + 6.0}]
    rect metal3 -10.0 $lo $x1 $hi
}

# ----------------------------------------------------------------------
# Isolated p-wells of Q2N and Q3
# ----------------------------------------------------------------------
# Deep n-well 2 um round the device cells, its n-well ring tied to VIN,
# then a p+ ring at VSS. Both rings are local interconnect only, so the
# gate bars can cross them, and are tied on their top sides.
set ties {}
proc isolate {x0 y0 x1 y1} {
    global DNW
    set d0 [expr {$x0 - $DNW}]
    set e0 [expr {$y0 - $DNW}]
    set d1 [expr {$x1 + $DNW}]
    set e1 [expr {$y1 + $DNW}]
    rect dnwell $d0 $e0 $d1 $e1
    rect pwell [expr {$d0 + 1.1}] [expr {$e0 + 1.1}] [expr {$d1 - 1.1}] [expr {$e1 - 1.1}]
    ring nwell [expr {$d0 - 0.5}] [expr {$e0 - 0.5}] [expr {$d1 + 0.5}] [expr {$e1 + 0.5}] 1.6
    tapring mvnsd mvnsc [expr {$d0 - 0.1}] [expr {$e0 - 0.1}] [expr {$d1 + 0.1}] [expr {$e1 + 0.1}]
    set p0 [expr {$d0 - 2.1}]
    set q0 [expr {$e0 - 2.1}]
    set p1 [expr {$d1 + 2.1}]
    set q1 [expr {$e1 + 2.1}]
    tapring mvpsd mvpsc $p0 $q0 $p1 $q1
    lappend ::ties [list VIN [expr {$d0 + 1.0}] [expr {$e1 + 0.1 - 0.205}] $d1]
    lappend ::ties [list VSS [expr {$p0 + 1.0}] [expr {$q1 - 0.205}] $p1]
}

set a [lindex $placed 1 3 3]
set b [lindex $placed 1 4 3]
isolate [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $b 3]
set a [lindex $placed 2 0 3]
set b [lindex $placed 2 1 3]
isolate [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $b 3]

# ----------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------
# Straps on the left at x = -8 to -6.5. Q2N's strap is on the right and
# reaches the left edge by met2 in the channel between bands 2 and 3.
set XPORT -16.0
proc gatestrap {name cells sx0 sx1 bx0 bx1 ypad} {
    global XPORT W PITCH
    set lo 1e9
    set hi -1e9
    foreach item $cells {
        lassign $item cell cx cy
        lassign [gatebars $cell $cy $bx0 $bx1] a b
        set lo [expr {min($lo, $a)}]
        set hi [expr {max($hi, $b)}]
    }
    set lo [expr {min($lo, $ypad - 0.5)}]
    set hi [expr {max($hi, $ypad + 0.5)}]
    rect metal1 $sx0 $lo $sx1 $hi
    rect via1   $sx0 [expr {$ypad - 0.4}] $sx1 [expr {$ypad + 0.4}]
    rect metal2 $XPORT [expr {$ypad - 0.5}] $sx1 [expr {$ypad + 0.5}]
    box values [u $XPORT] [u [expr {$ypad - 0.5}]] [u [expr {$XPORT + 1.0}]] [u [expr {$ypad + 0.5}]]
    label $name c metal2
}

proc lastfinger {item} {
    global PITCH
    lassign $item cell cx
    lassign $::info($cell) kind nf
    expr {$cx + $nf / 2.0 * $PITCH + 0.3}
}
proc firstfinger {item} {
    global PITCH
    lassign $item cell cx
    lassign $::info($cell) kind nf
    expr {$cx - $nf / 2.0 * $PITCH - 0.3}
}

set band1 [lindex $placed 0]
set band2 [lindex $placed 1]
set band3 [lindex $placed 2]
set band4 [lindex $placed 3]
proc mid {item} { lassign $item cell cx cy; return $cy }

gatestrap G1  $band1 -8.0 -6.5 -8.0 [lastfinger [lindex $band1 end]] [mid [lindex $band1 0]]
gatestrap G2P [lrange $band2 0 2] -8.0 -6.5 -8.0 [lastfinger [lindex $band2 2]] [mid [lindex $band2 0]]
gatestrap G3  $band3 -8.0 -6.5 -8.0 [lastfinger [lindex $band3 end]] [mid [lindex $band3 0]]
gatestrap G4  $band4 -8.0 -6.5 -8.0 [lastfinger [lindex $band4 end]] [mid [lindex $band4 0]]

set channel [expr {([lindex $placed 1 3 3 1] + [lindex $placed 2 0 3 3]) / 2.0}]
set gx0 [expr {$xright + 5.5}]
set gx1 [expr {$xright + 7.0}]
lassign [gatebars sw_q2n [mid [lindex $band2 3]] [firstfinger [lindex $band2 3]] $gx1] a b
rect metal1 $gx0 [expr {$channel - 0.5}] $gx1 $b
rect via1   $gx0 [expr {$channel - 0.4}] $gx1 [expr {$channel + 0.4}]
rect metal2 $XPORT [expr {$channel - 0.5}] $gx1 [expr {$channel + 0.5}]
box values [u $XPORT] [u [expr {$channel - 0.5}]] [u [expr {$XPORT + 1.0}]] [u [expr {$channel + 0.5}]]
label G2N c metal2

# ----------------------------------------------------------------------
# N-well guard ring at VIN round the stage
# ----------------------------------------------------------------------
# It collects the electrons that Q4's drain injects when CFN is held at
# -0.7 V by its body diode in a dead time.
set gr [list -12.5 [expr {[lindex $spines 4 0] + 3.0}] [expr {$xright + 11.0}] [expr {[lindex $spines 0 1] - 3.0}]]
lassign $gr g0 h0 g1 h1
ring nwell $g0 $h0 $g1 $h1 2.0
tapring mvnsd mvnsc [expr {$g0 + 0.6}] [expr {$h0 + 0.6}] [expr {$g1 - 0.6}] [expr {$h1 - 0.6}]
ring viali [expr {$g0 + 0.72}] [expr {$h0 + 0.72}] [expr {$g1 - 0.72}] [expr {$h1 - 0.72}] 0.17
ring metal1 [expr {$g0 + 0.55}] [expr {$h0 + 0.55}] [expr {$g1 - 0.55}] [expr {$h1 - 0.55}] 0.51
set yt [expr {$h1 - 0.805}]
rect via1   -9.5 [expr {$yt - 0.13}] [expr {$g1 - 1.0}] [expr {$yt + 0.13}]
rect metal2 -9.5 [expr {$yt - 0.3}] [expr {$g1 - 1.0}] [expr {$yt + 0.3}]
rect via2   -9.5 [expr {$yt - 0.14}] [expr {$g1 - 1.0}] [expr {$yt + 0.14}]

# ----------------------------------------------------------------------
# VSS and VIN columns on met4
# ----------------------------------------------------------------------
set vss0 [expr {$xright + 14.0}]
set vss1 [expr {$xright + 29.0}]
set vin0 [expr {$xright + 32.0}]
set vin1 [expr {$xright + 47.0}]
lassign [lindex $spines 0] vinlo vinhi
lassign [lindex $spines 4] vsslo vsshi
rect metal3 $vss0 $vsslo $vss1 $vsshi
rect via3   [expr {$vss0 + 0.5}] [expr {$vsslo + 0.5}] [expr {$vss1 - 0.5}] [expr {$vsshi - 0.5}]
rect metal3 $vss0 $vinlo $vin1 $vinhi
rect via3   [expr {$vin0 + 0.5}] [expr {$vinlo + 0.5}] [expr {$vin1 - 0.5}] [expr {$vinhi - 0.5}]
rect metal4 $vss0 $vsslo $vss1 [expr {$vinlo - 2.0}]

foreach tie $ties {
    lassign $tie net x0 y x1
    set c0 [expr {$net eq "VIN" ? $vin0 : $vss0}]
    set c1 [expr {$net eq "VIN" ? $vin1 : $vss1}]
    rect viali  $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect metal1 [expr {$x0 - 0.1}] [expr {$y - 0.25}] [expr {$x1 + 0.1}] [expr {$y + 0.25}]
    rect via1   $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    rect metal2 $x0 [expr {$y - 0.3}] $c1 [expr {$y + 0.3}]
    rect metal3 [expr {$c0 + 0.5}] [expr {$y - 0.6}] [expr {$c1 - 0.5}] [expr {$y + 0.6}]
    rect via2   [expr {$c0 + 1.0}] [expr {$y - 0.14}] [expr {$c1 - 1.0}] [expr {$y + 0.14}]
    rect via3   [expr {$c0 + 1.0}] [expr {$y - 0.3}] [expr {$c1 - 1.0}] [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------
# Decoupling beside Q1 and its damping resistor
# ----------------------------------------------------------------------
# The MIM units share one met3 bottom plane (DAMP). Their top plates
# are joined by met4 columns clear of the bottom-plate contacts and a
# bar above the array, which meets the VIN column. The resistor sits below, its
# lower terminal on the VSS spine.
lassign $cellbox(decap) m0 n0 m1 n1
set mx [expr {$vin1 + 2.0 - $m0}]
set my [expr {$vsshi + 14.0 - $n0}]
lassign [place decap $mx $my] c0 d0 c1 d1
rect metal3 $c0 $d0 $c1 $d1
for {set i 0} {$i < 11} {incr i} {
    set px [expr {$c0 + $i * 33.06}]
    rect metal4 [expr {$px + 0.4}] $d0 [expr {$px + 30.0}] [expr {$d1 + 5.5}]
}
rect metal4 $vin0 [expr {$d1 + 0.5}] $c1 [expr {$d1 + 5.5}]
rect metal4 $vin0 [expr {min($d0, [lindex $ties 0 2] - 1.0)}] $vin1 [expr {$d1 + 5.5}]

set rx [expr {$c0 + 35.0}]
set ry [expr {$vsshi + 2.0}]
place damp $rx $ry
foreach {yt net} [list [expr {$ry - 2.985}] VSS [expr {$ry + 2.985}] DAMP] {
    rect metal1 [expr {$rx - 29.5}] [expr {$yt - 0.3}] [expr {$rx + 29.5}] [expr {$yt + 0.3}]
    rect via1   [expr {$rx - 29.5}] [expr {$yt - 0.13}] [expr {$rx + 29.5}] [expr {$yt + 0.13}]
    rect metal2 [expr {$rx - 29.5}] [expr {$yt - 0.3}] [expr {$rx + 29.5}] [expr {$yt + 0.3}]
    rect via2   [expr {$rx - 29.5}] [expr {$yt - 0.14}] [expr {$rx + 29.5}] [expr {$yt + 0.14}]
}
rect metal3 [expr {$rx - 30.0}] [expr {$ry + 2.985 - 0.5}] [expr {$rx + 30.0}] $d0

# ----------------------------------------------------------------------
# Spines and port labels
# ----------------------------------------------------------------------
rect metal3 -10.0 $vinlo $vin1 $vinhi
rect metal3 -10.0 $vsslo [expr {$rx + 30.0}] $vsshi
rect metal3 $vss0 $vsslo [expr {$rx + 30.0}] [expr {$ry - 2.985 + 0.5}]

foreach net $nets spine $spines {
    lassign $spine lo hi
    box values [u -10.0] [u $lo] [u -8.0] [u $hi]
    label $net c metal3
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
select top cell
writeall force
gds write pstage
quit -noprompt
