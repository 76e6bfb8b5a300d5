# ARRAY SIZES (um)
# The pitch is 4.05 um rather than the 3.78 um minimum, because every plate reaches 0.405 um past
# its capm so that a via2 fits clear of the capm, and Magic's capm.11 keeps other plates 1.34 um away.
set unit 2.3                   ;# cap_mim_m3_1, 12 fF
set plate 0.405                ;# bottom plate past capm
set dummy_plate 0.2            ;# keeps the dummy plates under met3's 3 um wide-metal width
set pitch 4.05
set strap 0.33                 ;# top-plate met4 over the capm contact strip
set exit_w 0.3                 ;# top-plate spine and exits
set line_w 0.14                ;# bottom-plate met2 lines
set line_pitch 0.35
set ring_out 3.3               ;# avss met3 ring, from the outer dummy centres

# SETUP
drc off
snap internal
set top cdac
load $top
set cells {}

set here [file dirname [info script]]
source [file join $here draw.tcl]

# SITE MAP
set sites [exec python3 [file join $here .. cells cdac.py] --sites]
set last 0
foreach {name net row column} $sites {
    set last [expr {max($last, $row)}]
    set at($row,$column) $net
}
set middle [expr {$last / 2}]
set half [expr {$plate + $unit / 2.0}]
proc sx {column} { global pitch; return [expr {$column * $pitch}] }
proc sy {row} { global pitch last; return [expr {($last - $row) * $pitch}] }
set xmid [expr {[sx $middle] + $pitch / 2.0}]   ;# north exit and spine, between columns 8 and 9
set yexit [expr {[sy $middle] - $pitch / 2.0}]  ;# east exit, between rows 8 and 9
set xedge [expr {[sx $last] + $ring_out + 0.7}]
set yedge [expr {[sy 0] + $ring_out + 0.7}]

# UNIT CELLS
# The kit's generator puts the bottom-plate contact on met4 beside the plate. That met4 would sit
# next to the top plate and the contact would not fit the pitch, so it is erased, and the plates
# are reached from met2 below. Active units keep a centred contact strip, dummies one at an edge.
proc mimcell {name ccov plate} {
    global top unit
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $unit l $unit ccov $ccov bot_surround $plate]]
    select clear
    box values -100um -100um 100um 100um
    select area mimcap
    lassign [lmap v [select bbox] {magic::i2u $v}] x1 y1 x2 y2
    box values [um [expr {$x2 + $plate}]] [um [expr {$y1 - 2}]] [um [expr {$x2 + 5}]] [um [expr {$y2 + 2}]]
    erase m3
    erase via3
    erase m4
    select clear
    load $top
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
set centre(active) [mimcell cdac_active 10 $plate]
set centre(dummy) [mimcell cdac_dummy -10 $dummy_plate]

# dummy strip on the east side, turned to each side
array set turn {E 0 S 90 W 180 N 270}
array set step {E {1 0} W {-1 0} N {0 1} S {0 -1}}
proc unit {cell x y orient} {
    global centre
    lassign $centre($cell) cx cy
    box 0 0 0 0
    getcell cdac_$cell $orient child [um $cx] [um $cy] parent [um $x] [um $y]
}

# ACTIVE UNITS
for {set row 1} {$row < $last} {incr row} {
    for {set column 1} {$column < $last} {incr column} { unit active [sx $column] [sy $row] 90 }
}

# DUMMY RING
# Each dummy's top plate is reached on its outer side, so its met4 stays 3 um from the top plate.
# Beside the two exits the dummies keep their strips on the side away from the exit instead.
set flank [dict create 0,$middle W 0,[expr {$middle + 1}] E $middle,$last N [expr {$middle + 1}],$last S]
foreach {name net row column} $sites {
    if {![string match D_* $name]} continue
    set out [expr {$row == 0 ? "N" : $row == $last ? "S" : $column == 0 ? "W" : "E"}]
    set side [expr {[dict exists $flank $row,$column] ? [dict get $flank $row,$column] : $out}]
    set x [sx $column]
    set y [sy $row]
    unit dummy $x $y $turn($side)

    # strip out to a via3 over the ring
    lassign $step($out) ox oy
    lassign $step($side) kx ky
    set shift [expr {$side eq $out ? 0 : 0.79}]
    set start [expr {$side eq $out ? 0.79 : 0.5}]
    set xs [expr {$x + $kx * $shift}]
    set ys [expr {$y + $ky * $shift}]
    rect m4 [expr {$xs + $ox * $start - abs($oy) * 0.165}] [expr {$ys + $oy * $start - abs($ox) * 0.165}] \
        [expr {$xs + $ox * 2.16 + abs($oy) * 0.165}] [expr {$ys + $oy * 2.16 + abs($ox) * 0.165}]
    via3 [expr {$xs + $ox * 2.0}] [expr {$ys + $oy * 2.0}]
}

# avss ring over the dummies' outer plate edges, open where the exits cross it. The pieces each
# side of an exit end where the flanking dummies' strips do, and a met1 jumper joins them under the
# east exit.
set lo [expr {-$ring_out}]
set hi [expr {[sx $last] + $ring_out}]
set edge [expr {$unit / 2.0 + $dummy_plate}]
set inner [expr {[sx $last] + $edge}]
set gap [expr {$pitch / 2.0 + 0.5}]
rect m3 $lo $lo -$edge $hi
rect m3 $lo $lo $hi -$edge
rect m3 $lo $inner [expr {$xmid - $gap}] $hi
rect m3 [expr {$xmid + $gap}] $inner $hi $hi
rect m3 $inner $lo $hi [expr {$yexit - $gap}]
rect m3 $inner [expr {$yexit + $gap}] $hi $hi
set xring [expr {($inner + $hi) / 2.0}]
foreach yy [list [expr {$yexit - $gap - 0.4}] [expr {$yexit + $gap + 0.4}]] {
    via2 $xring $yy
    via1 $xring $yy
}
rect m1 [expr {$xring - 0.15}] [expr {$yexit - $gap - 0.55}] [expr {$xring + 0.15}] [expr {$yexit + $gap + 0.55}]

# TOP PLATE
# row straps, then the spine and the two exits
# Rows 8 and 9 stop at their last contact strip, to keep away from the dummies beside the exit.
for {set row 1} {$row < $last} {incr row} {
    set east [expr {$row == $middle || $row == $middle + 1 ? $unit / 2.0 - 0.195 : $half}]
    rect m4 [expr {[sx 1] - $half}] [expr {[sy $row] - $strap / 2.0}] [expr {[sx [expr {$last - 1}]] + $east}] [expr {[sy $row] + $strap / 2.0}]
}
rect m4 [expr {$xmid - $exit_w / 2.0}] [sy [expr {$last - 1}]] [expr {$xmid + $exit_w / 2.0}] $yedge
set xjog [expr {[sx [expr {$last - 2}]] + $pitch / 2.0}]
rect m4 [expr {$xjog - $exit_w / 2.0}] [expr {$yexit - $exit_w / 2.0}] [expr {$xjog + $exit_w / 2.0}] [sy $middle]
rect m4 [expr {$xjog - $exit_w / 2.0}] [expr {$yexit - $exit_w / 2.0}] $xedge [expr {$yexit + $exit_w / 2.0}]
text top $xmid [expr {$yedge - 0.2}] m4
text top [expr {$xedge - 0.2}] $yexit m4

# BOTTOM-PLATE LINES
# one met2 line a net and column, under the plates
# The static units' lines take the side of their column that faces the spine.
set order {bot_rp6 bot_rp5 bot_rp4 bot_rp3 bot_rp2 bot_rp1 bot_rp0 vrefp vrefn bot_rn0 bot_rn1 bot_rn2 bot_rn3 bot_rn4 bot_rn5 bot_rn6}
foreach net $order {
    set level($net) [expr {$net eq "vrefp" || $net eq "vrefn" ? 7 : 6 - [string index $net end]}]
    set ytrack($net) [expr {-4.2 - 0.8 * $level($net)}]
    set taps($net) {}
}
set yband [expr {$unit / 2.0 + 0.1 + 0.14}]
for {set column 1} {$column < $last} {incr column} {
    set nets {}
    for {set row 1} {$row < $last} {incr row} {
        if {[lsearch $nets $at($row,$column)] < 0} { lappend nets $at($row,$column) }
    }
    set nets [lsort -command {apply {{a b} { global order; expr {[lsearch $order $a] - [lsearch $order $b]}}}} $nets]
    set n [llength $nets]
    for {set k 0} {$k < $n} {incr k} {
        set net [lindex $nets $k]
        set xl [expr {[sx $column] + ($k - ($n - 1) / 2.0) * $line_pitch}]
        set ytop {}
        for {set row 1} {$row < $last} {incr row} {
            if {$at($row,$column) ne $net} continue
            via2 $xl [expr {[sy $row] - $yband}]
            if {$ytop eq ""} { set ytop [expr {[sy $row] - $yband}] }
        }
        rect m2 [expr {$xl - $line_w / 2.0}] $ytrack($net) [expr {$xl + $line_w / 2.0}] $ytop
        via2 $xl $ytrack($net)
        lappend taps($net) $xl
        set lineat($column,$net) $xl
    }
}

# SHIELDS
# Each active unit has met1 under the gap south of its plate and met2 under the gap on its side
# towards the middle column, both on its own bottom plate, so that the straps' fringe across the
# gaps ends on the DAC and not on the substrate. The met2 pieces meet under the row straps and
# cover the breaks in the met1, so no break between two units' shields lies open to a strap.
set slot [expr {$pitch - 2 * $half}]
set outer [expr {$pitch - $half - $unit / 2.0 - $dummy_plate}]
set ynorth [expr {[sy 1] + $half + $outer}]
set ysouth [expr {[sy [expr {$last - 1}]] - $half - $outer}]
proc side_shield {x y1 y2 yvia dir width} {
    set x2 [expr {$x + $dir * $width}]
    rect m2 $x $y1 $x2 $y2
    via1 [expr {($x + $x2) / 2.0}] $yvia
}
for {set row 1} {$row < $last} {incr row} {
    for {set column 1} {$column < $last} {incr column} {
        set x [sx $column]
        set y [sy $row]
        set dir [expr {$column <= $middle ? 1 : -1}]
        set shared [expr {$column == $middle || $column == $middle + 1}]
        set border [expr {$column == 1 || $column == $last - 1}]
        set width [expr {$shared ? ($slot - 0.14) / 2.0 : $slot}]
        set yvia [expr {$y - $half - $slot / 2.0}]

        # met1 south, with the corner and the gap to the dummies on the array's edges
        set near [expr {$x - $dir * ($half + ($border ? $outer : 0))}]
        set far [expr {$x + $dir * ($half + ($shared ? $width : $slot - 0.14))}]
        set low [expr {$row == $last - 1 ? $ysouth : $y - $pitch + $half - 0.2}]
        rect m1 $near $low $far [expr {$y - $half + 0.2}]
        if {$row == 1} {
            rect m1 $near [expr {$y + $half - 0.2}] $far $ynorth
            via1 [expr {$x + $dir * ($half + $width / 2.0)}] [expr {$y + $half + $outer / 2.0}]
        }
        via1 $lineat($column,$at($row,$column)) $yvia

        # met2 from this row's strap down to the next
        set y1 [expr {$row == $last - 1 ? $ysouth : [sy [expr {$row + 1}]] + 0.07}]
        set y2 [expr {$row == 1 ? $ynorth : $y - 0.07}]
        side_shield [expr {$x + $dir * $half}] $y1 $y2 $yvia $dir $width
        if {$border} { side_shield [expr {$x - $dir * $half}] $y1 $y2 $yvia [expr {-$dir}] $outer }
    }
}

# DRIVERS
# pfet over nfet for each half-group, rn columns mirrored about the middle
set file [open [file join $here .. cells cdac.sch]]
set sch [read $file]
close $file
foreach {all name l w nf} [regexp -all -inline {name=(M[NP]_R[PN]\d)\nL=([\d.]+)\nW=([\d.]+)\nnf=(\d+)} $sch] {
    set size($name) [list $l $w $nf]
}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
proc params {kind name} {
    global size
    lassign $size($name) l w nf
    set ring [expr {[string match *pfet* $kind] ? "viagt" : "viagb"}]
    return [list w [ongrid [expr {double($w) / $nf}]] l $l nf $nf $ring 100]
}

# A stripe's via1 takes its extra met1 along the stripe and its extra met2 along the track, because
# at the 0.48 um finger pitch via1_draw's wider met1 comes too close to the next stripe.
proc stripevia {x y} {
    centred $x $y 0.26 0.26
    paint via1
    centred $x $y 0.26 0.36
    paint m1
    centred $x $y 0.36 0.26
    paint m2
}

# via2 and via3 stacked on a met3 pad large enough for met3.6
proc stack {x y} {
    via2 $x $y
    via3 $x $y
    centred $x $y 0.5 0.5
    paint m3
}

proc extent {kind name} { return [lindex [devcell $kind [params $kind $name]] 1] }
proc drift {kind name} {
    lassign [params $kind $name] - wf - - - nf
    return [expr {$nf > 1 ? min(0.6, $wf / 2.0 - 0.2) : 0}]
}

# Source vias sit on the rail's height and drains rise at xe. At L = 0.15 the generator's fingers
# are 0.48 um apart and take their gate contacts at alternate ends, so both rows of contacts are
# strapped and the straps are joined on met2 beyond the far stripe.
proc driver {kind name x y xe} {
    set p [string match *pfet* $kind]
    lassign [params $kind $name] - wf - l - nf
    set box [place $kind $x $y [params $kind $name]]
    lassign $box x1 y1 x2 y2
    set pitch [expr {$l + 0.33}]
    set dy [drift $kind $name]
    set dir [expr {$xe > $x ? 1 : -1}]
    set poly [expr {$p ? 0.32 : 0.275}]
    set ytop [ongrid [expr {$y + $wf / 2.0 + $poly}]]
    set ybottom [ongrid [expr {$y - $wf / 2.0 - $poly}]]
    if {$nf > 1} {
        set xs {}
        for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}] }
        for {set i 0} {$i <= $nf} {incr i} {
            set xx [lindex $xs $i]
            if {$i % 2} { stripevia $xx [expr {$y + $dy}] } else { stripevia $xx [expr {$y - $dy}]; via2 $xx [expr {$y - $dy}] }
        }
        rect m2 [lindex $xs 0] [expr {$y - $dy - 0.13}] [lindex $xs end] [expr {$y - $dy + 0.13}]
        set far [expr {$dir > 0 ? [lindex $xs 0] : [lindex $xs end]}]
        rect m2 $far [expr {$y + $dy - 0.13}] $xe [expr {$y + $dy + 0.13}]
        set ydrain [expr {$y + $dy}]

        set xlink [expr {$far - $dir * 0.5}]
        set reach [expr {($nf - 1) / 2.0 * $pitch + 0.085}]
        foreach yc [list $ytop $ybottom] {
            rect m1 [expr {$dir > 0 ? $xlink - 0.18 : $x - $reach}] [expr {$yc - 0.115}] \
                [expr {$dir > 0 ? $x + $reach : $xlink + 0.18}] [expr {$yc + 0.115}]
            via1 $xlink $yc
        }
        vwire $xlink $ybottom $ytop
    } else {
        set sd [expr {$l / 2.0 + 0.145}]
        set xsource [expr {$dir > 0 ? $x1 - 0.35 : $x2 + 0.35}]
        rect m1 [expr {$x - $dir * ($sd + 0.115)}] [expr {$y - 0.15}] $xsource [expr {$y + 0.15}]
        rect m1 [expr {$x + $dir * ($sd + 0.115)}] [expr {$y - 0.15}] $xe [expr {$y + 0.15}]
        via1 $xsource $y
        via2 $xsource $y
        via1 $xe $y
        set ydrain [expr {$y + 0.8}]
        vwire $xe $y $ydrain
        foreach yc [list $ytop $ybottom] { rect m1 [expr {$x - 0.2}] [expr {$yc - 0.115}] [expr {$x + 0.2}] [expr {$yc + 0.115}] }
    }
    stack $xe $ydrain

    # gate out past the ring on the channel side, ring tap on the far side
    set yg [expr {$p ? $y1 - 0.35 : $y2 + 0.35}]
    rect m1 [expr {$x - 0.15}] [expr {$p ? $ybottom : $ytop}] [expr {$x + 0.15}] $yg
    via1 $x $yg
    set yring [expr {$p ? $y2 - 0.265 : $y1 + 0.265}]
    via1 $x $yring
    return [dict create box $box drain $ydrain gate $yg ring $yring]
}

set columns {}
foreach bit {6 5 4 3 2 1 0} {
    set width 0
    foreach kind [list $pfet $nfet] name [list MP_RP$bit MN_RP$bit] {
        lassign [extent $kind $name] x1 y1 x2 y2
        set width [expr {max($width, $x2 - $x1)}]
    }
    lappend columns $bit $width
}

# heights: pfet tops under the avdd rail, nfet tops 1.4 um under the pfet above
set yavdd [expr {$ytrack(vrefp) - 1.1}]
set ptop 0
foreach {bit width} $columns {
    lassign [extent $pfet MP_RP$bit] x1 y1 x2 y2
    set ptop [expr {max($ptop, [drift $pfet MP_RP$bit] + $y2)}]
}
set yvrefp [ongrid [expr {$yavdd - 0.6 - $ptop}]]
set yvrefn 1e9
foreach {bit width} $columns {
    lassign [extent $pfet MP_RP$bit] px1 py1 px2 py2
    lassign [extent $nfet MN_RP$bit] nx1 ny1 nx2 ny2
    set bottom [expr {$yvrefp + [drift $pfet MP_RP$bit] + $py1}]
    set yvrefn [expr {min($yvrefn, $bottom - 1.4 - [drift $nfet MN_RP$bit] - $ny2)}]
}
set yvrefn [ongrid $yvrefn]
set nbottom 1e9
foreach {bit width} $columns {
    lassign [extent $nfet MN_RP$bit] x1 y1 x2 y2
    set nbottom [expr {min($nbottom, $yvrefn + [drift $nfet MN_RP$bit] + $y1)}]
}
set yavss [ongrid [expr {$nbottom - 0.9}]]
set ypin [expr {$yavss - 1.2}]

set left -1.4
foreach {bit width} $columns {
    foreach side {rp rn} sign {1 -1} {
        set xc [expr {$xmid + $sign * ($left + $width / 2.0 - $xmid)}]
        set xe [expr {$xc + $sign * ($width / 2.0 + 0.4)}]
        set xw [expr {$xc - $sign * ($width / 2.0 + 0.8)}]
        set name [string toupper $side]$bit
        set mp [driver $pfet MP_$name $xc [expr {$yvrefp + [drift $pfet MP_$name]}] $xe]
        set mn [driver $nfet MN_$name $xc [expr {$yvrefn + [drift $nfet MN_$name]}] $xe]
        set net bot_$side$bit
        rect m4 [expr {$xe - 0.165}] [dict get $mn drain] [expr {$xe + 0.165}] $ytrack($net)
        via3 $xe $ytrack($net)
        lappend taps($net) $xe
        vwire $xc [dict get $mn gate] [dict get $mp gate]
        rect m2 $xw [expr {[dict get $mn gate] - 0.13}] $xc [expr {[dict get $mn gate] + 0.13}]
        vwire $xw [dict get $mn gate] $ypin
        text $side$bit $xw [expr {$ypin + 0.2}] m2
        vwire $xc [dict get $mp ring] $yavdd
        via2 $xc $yavdd
        vwire $xc [dict get $mn ring] $yavss
        via2 $xc $yavss
    }
    set left [expr {$left + $width + 1.7}]
}

# CHANNEL AND RAILS
# The rp and rn nets of a group share a track height, because their lines never overlap in x.
set xwest -1.9
set xeast [expr {2 * $xmid - $xwest}]
lappend taps(vrefp) $xwest
lappend taps(vrefn) $xeast
foreach net $order {
    set x1 [tcl::mathfunc::min {*}$taps($net)]
    set x2 [tcl::mathfunc::max {*}$taps($net)]
    hwire $ytrack($net) $x1 $x2
    text $net [expr {($x1 + $x2) / 2.0}] $ytrack($net) m3
}

# static lines down to their rails on met4
foreach xx [list $xwest $xeast] net {vrefp vrefn} rail [list $yvrefp $yvrefn] {
    via3 $xx $ytrack($net)
    via3 $xx $rail
    rect m4 [expr {$xx - 0.165}] $rail [expr {$xx + 0.165}] $ytrack($net)
}
foreach net {avdd vrefp vrefn avss} yy [list $yavdd $yvrefp $yvrefn $yavss] {
    hwire $yy [expr {$net eq "avss" ? -$ring_out : $xwest}] $xeast m3 0.5
    text $net [expr {$xwest + 1.0}] $yy m3
}

# avss rail up to the ring on met2, west of everything else
set xdown [expr {0.3 - $ring_out}]
set yup [expr {-($edge + $ring_out) / 2.0}]
via2 $xdown $yup
via2 $xdown $yavss
vwire $xdown $yavss $yup

# OUTPUT
select top cell
puts "cell box (um): [lmap v [box values] {magic::i2u $v}]"
file mkdir build/layout
gds write build/layout/cdac.gds
quit -noprompt
