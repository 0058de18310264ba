# ======================================================================
# gdrv.tcl    break-before-make gate driver in Magic
# ======================================================================
# Run headless from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gdrv.tcl
# Writes gdrv.mag, its device cells and gdrv.gds into LAYOUT_DIR
# (default build/layout).

drc off
snap internal
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

proc u {x} { expr {int(round($x * 200.0))} }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] \
               [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
# name, type, drain, gate, source, W (total), L, nf; the body is VIN for
# p-type and VSS for n-type devices. The order keeps the sensing and
# delay nets short: low-side sensing, high-side request, high-side
# taper, high-side sensing, low-side request and low-side taper.
set devices {
    {MPSL    p LOOFF   GL      VIN         2 1    1}
    {MNSL    n LOOFF   GL      VSS         4 0.5  1}
    {MPD11   p LOOFF1  LOOFF   VIN         2 0.5  1}
    {MND11   n LOOFF1  LOOFF   VSS         2 1    1}
    {MPD12   p LOOFFD  LOOFF1  VIN         2 1    1}
    {MND12   n LOOFFD  LOOFF1  VSS         2 0.5  1}
    {MPHS1   p NHS     IN      VIN         3 0.5  1}
    {MPHS2   p NHS     EN      VIN         3 0.5  1}
    {MPHS3   p NHS     LOOFF   VIN         3 0.5  1}
    {MPHS4   p NHS     LOOFFD  VIN         3 0.5  1}
    {MNHS1   n NHS     IN      HS_S1       6 0.5  1}
    {MNHS2   n HS_S1   EN      HS_S2       6 0.5  1}
    {MNHS3   n HS_S2   LOOFF   HS_S3       6 0.5  1}
    {MNHS4   n HS_S3   LOOFFD  VSS         6 0.5  1}
    {MPA     p HA      NHS     VIN         8 0.5  1}
    {MNA     n HA      NHS     VSS         4 0.5  1}
    {MPB     p HB      HA      VIN        16 0.5  1}
    {MNB     n HB      HA      VSS         8 0.5  1}
    {MPC     p HC      HB      VIN        60 0.5  2}
    {MNC     n HC      HB      VSS        30 0.5  1}
    {MPGHP   p GHP     HC      VIN       240 0.5 24}
    {MNGHP   n GHP     HC      VSS        30 0.5  3}
    {MPD     p HD      HA      VIN        30 0.5  1}
    {MND     n HD      HA      VSS        15 0.5  1}
    {MPGHN   p GHN     HD      VIN        30 0.5  3}
    {MNGHN   n GHN     HD      VSS        60 0.5  6}
    {MPSH    p PHON    GHP     VIN         4 0.5  1}
    {MNSH    n PHON    GHP     VSS         2 1    1}
    {MPNR1   p NR_S    PHON    VIN         8 0.5  1}
    {MPNR2   p HIOFF   GHN     NR_S        8 0.5  1}
    {MNNR1   n HIOFF   PHON    VSS         2 0.5  1}
    {MNNR2   n HIOFF   GHN     VSS         2 0.5  1}
    {MPD21   p HIOFF1  HIOFF   VIN         2 0.5  1}
    {MND21   n HIOFF1  HIOFF   VSS         2 1    1}
    {MPD22   p HIOFFD  HIOFF1  VIN         3 0.5    1}
    {MND22   n HIOFFD  HIOFF1  VSS         2 0.5  1}
    {MPINV   p INB     IN      VIN         2 0.5  1}
    {MNINV   n INB     IN      VSS         1 0.5  1}
    {MPLS1   p NLS     INB     VIN         3 0.5  1}
    {MPLS2   p NLS     EN      VIN         3 0.5  1}
    {MPLS3   p NLS     HIOFF   VIN         3 0.5  1}
    {MPLS4   p NLS     HIOFFD  VIN         3 0.5  1}
    {MNLS1   n NLS     INB     LS_S1       6 0.5  1}
    {MNLS2   n LS_S1   EN      LS_S2       6 0.5  1}
    {MNLS3   n LS_S2   HIOFF   LS_S3       6 0.5  1}
    {MNLS4   n LS_S3   HIOFFD  VSS         6 0.5  1}
    {MPE     p LE      NLS     VIN        12 0.5  1}
    {MNE     n LE      NLS     VSS         6 0.5  1}
    {MPF     p LF      LE      VIN        60 0.5  2}
    {MNF     n LF      LE      VSS        30 0.5  1}
    {MPGL    p GL      LF      VIN        60 0.5  6}
    {MNGL    n GL      LF      VSS       120 0.5 12}
}
set ports {IN EN VIN VSS GHP GHN GL}

# A cell left by an earlier run would be read by load and drawn over
foreach cell [concat gdrv [lmap dev $devices {string tolower [lindex $dev 0]}]] {
    file delete -force $cell.mag
}

# Rectangles of one layer in a saved cell, in um
proc layerboxes {cell layer} {
    set fh [open $cell.mag]
    set found {}
    set inside 0
    foreach line [split [read $fh] "\n"] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend found [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
        }
    }
    close $fh
    return $found
}

# One cell for each device from the kit's generator, gate contacts below the
# fingers and metal on the lower side of its guard ring
proc device {name kind w l nf} {
    set cell [string tolower $name]
    load $cell
    box values 0 0 0 0
    set finger [expr {$w / double($nf)}]
    set p [dict merge [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults] \
        [list w $finger l $l nf $nf m 1 topc 0 botc 1 viagt 0 viagb 100]]
    sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_draw $p
    select top cell
    set ::bbox($cell) [lmap v [box values] {expr {$v / 200.0}}]
    set ::ring($cell) [lmap v [property FIXED_BBOX] {expr {$v / 200.0}}]
    save $cell
    set ::columns($cell) [lsort -real -index 0 [layerboxes $cell mv${kind}diffc]]
    set ::gates($cell) [layerboxes $cell polycont]
    return $cell
}

# ----------------------------------------------------------------------
# Row of devices with four met3 stubs to the right of each
# ----------------------------------------------------------------------
# From each device, its drain and source are strapped on met2 above the
# guard ring, the gate bar and the ring's lower side run out on met1,
# and four met3 stubs (body, gate, source, drain) go down to the
# channel, where every net has one met2 track.
set stubs {}
set x 0.0
foreach dev $devices {
    lassign $dev name kind drain gate source w l nf
    set cell [device $name $kind $w $l $nf]
    lassign $bbox($cell) bx0 by0 bx1 by1
    set cx [expr {$x - $bx0}]
    set cy [expr {-$by0}]
    load gdrv
    box values [u $cx] [u $cy] [u $cx] [u $cy]
    getcell $cell child 0 0

    set right [expr {$cx + $bx1}]
    set xb [expr {$right + 0.5}]
    set xg [expr {$right + 1.3}]
    set xs [expr {$right + 2.1}]
    set xd [expr {$right + 2.9}]
    lassign $ring($cell) r0 rlo r1 rhi
    set ytop [expr {$cy + $rhi}]
    set yd [expr {$ytop + 0.9}]
    set ys [expr {$ytop + 1.8}]

    # Drain and source straps
    set k 0
    set d0 1e9
    set s0 1e9
    foreach column $columns($cell) {
        lassign $column a b c d
        set xc [expr {$cx + ($a + $c) / 2.0}]
        set yb [expr {$cy + $b}]
        set yv [expr {$k % 2 == 0 ? $yd : $ys}]
        rect metal1 [expr {$xc - 0.13}] $yb [expr {$xc + 0.13}] [expr {$yv + 0.2}]
        rect via1   [expr {$xc - 0.13}] [expr {$yv - 0.13}] [expr {$xc + 0.13}] [expr {$yv + 0.13}]
        if {$k % 2 == 0} { set d0 [expr {min($d0, $xc)}] } else { set s0 [expr {min($s0, $xc)}] }
        incr k
    }
    rect metal2 [expr {$d0 - 0.2}] [expr {$yd - 0.25}] [expr {$xd + 0.2}] [expr {$yd + 0.25}]
    rect metal2 [expr {$s0 - 0.2}] [expr {$ys - 0.25}] [expr {$xs + 0.2}] [expr {$ys + 0.25}]
    rect via2   [expr {$xd - 0.15}] [expr {$yd - 0.15}] [expr {$xd + 0.15}] [expr {$yd + 0.15}]
    rect via2   [expr {$xs - 0.15}] [expr {$ys - 0.15}] [expr {$xs + 0.15}] [expr {$ys + 0.15}]

    # Gate bar and the ring's lower side
    set g0 1e9
    set yg 0.0
    foreach contact $gates($cell) {
        lassign $contact a b c d
        set g0 [expr {min($g0, $cx + $a)}]
        set yg [expr {$cy + ($b + $d) / 2.0}]
    }
    set yb [expr {$cy + $rlo}]
    rect metal1 [expr {$g0 - 0.06}] [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
    rect metal1 [expr {$cx + $r0}] [expr {$yb - 0.115}] $xb [expr {$yb + 0.115}]
    foreach {xv yv} [list $xg $yg $xb $yb] {
        rect metal1 [expr {$xv - 0.16}] [expr {$yv - 0.2}] [expr {$xv + 0.16}] [expr {$yv + 0.2}]
        rect via1   [expr {$xv - 0.13}] [expr {$yv - 0.13}] [expr {$xv + 0.13}] [expr {$yv + 0.13}]
        rect metal2 [expr {$xv - 0.2}] [expr {$yv - 0.25}] [expr {$xv + 0.2}] [expr {$yv + 0.25}]
        rect via2   [expr {$xv - 0.15}] [expr {$yv - 0.15}] [expr {$xv + 0.15}] [expr {$yv + 0.15}]
    }

    set body [expr {$kind eq "p" ? "VIN" : "VSS"}]
    lappend stubs [list $body $xb $yb] [list $gate $xg $yg] [list $source $xs $ys] [list $drain $xd $yd]
    set x [expr {$right + 3.6}]
}
set xend $x

# ----------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------
# VIN and VSS first and wider, then the nets in order of appearance.
set nets {VIN VSS}
foreach stub $stubs {
    set net [lindex $stub 0]
    if {$net ni $nets} { lappend nets $net }
}

set ytrack [expr {-1.4}]
foreach net $nets {
    set half [expr {$net in {VIN VSS} ? 0.6 : 0.25}]
    set yt [expr {$ytrack - $half}]
    set ytrack [expr {$ytrack - 2 * $half - 0.5}]
    set lo 1e9
    set hi -1e9
    foreach stub $stubs {
        lassign $stub name xv yv
        if {$name ne $net} continue
        set lo [expr {min($lo, $xv)}]
        set hi [expr {max($hi, $xv)}]
        rect metal3 [expr {$xv - 0.2}] [expr {$yt - 0.25}] [expr {$xv + 0.2}] [expr {$yv + 0.25}]
        rect via2   [expr {$xv - 0.15}] [expr {$yt - 0.15}] [expr {$xv + 0.15}] [expr {$yt + 0.15}]
    }
    if {$net in $ports} { set lo -3.0 }
    rect metal2 [expr {$lo - 0.3}] [expr {$yt - $half}] [expr {$hi + 0.3}] [expr {$yt + $half}]
    if {$net in $ports} {
        box values [u -3.3] [u [expr {$yt - $half}]] [u -2.3] [u [expr {$yt + $half}]]
        label $net c metal2
    }
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
select top cell
writeall force
gds write gdrv
quit -noprompt
