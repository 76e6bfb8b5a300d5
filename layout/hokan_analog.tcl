# FLOORPLAN (um)
# The DAC sides sit either side of the comparator, turned so that its inputs face north. The top
# plates leave the DACs' inner edges at one height and reach the comparator's inputs on met3 just
# above it. The timing sits over the comparator, between the two switches at the DACs' north edges,
# and the drivers and the comparator's clock and output face south, towards the control.
set gap 7.0                    ;# DAC to comparator: ibias passes here, and the timing needs the width above
set switch_lift 1.6            ;# switch above the DAC's north edge
set jog_clear 4.0              ;# lowest sh/cn jog over the top-plate runs
set timing_shift 1.0           ;# keeps the timing's sh drop clear of the comparator's cn_b drop
set jog_pitch 0.8
set cn_lift 4.0                ;# the long cn and cn_b jogs ride this much higher over the topn run
set ring 5.0                   ;# supply ring outside the DACs

# SETUP
drc off
snap internal
set build build/layout
foreach leaf {cdac sample_switch track_timing comparator} { gds read $build/$leaf.gds }
set top hokan_analog
load $top
set cells {}
source [file join [file dirname [info script]] draw.tcl]

# LEAF PINS
# Written from each leaf's GDS by scripts/pins.py: its box and every label in its top cell.
proc pins {leaf} {
    global build
    set handle [open $build/$leaf.pins]
    set data [dict create]
    foreach line [split [string trim [read $handle]] \n] {
        if {[lindex $line 0] eq "box"} {
            dict set data box [lrange $line 1 end]
        } else {
            lassign $line name layer x y
            dict lappend data $name [list $x $y $layer]
        }
    }
    close $handle
    return $data
}

# Orientation as Magic names it: 90 turns clockwise, h mirrors east to west after the turn.
proc turn {orient x y} {
    switch $orient {
        0   { return [list $x $y] }
        h   { return [list [expr {-$x}] $y] }
        90  { return [list $y [expr {-$x}]] }
        90h { return [list [expr {-$y}] [expr {-$x}]] }
    }
}

# A leaf's box and pins with the lower left of its box at x y; put also places it there.
proc where {leaf orient x y} {
    set data [pins $leaf]
    lassign [dict get $data box] bx1 by1 bx2 by2
    set xs {}; set ys {}
    foreach {px py} [list $bx1 $by1 $bx2 $by2 $bx1 $by2 $bx2 $by1] {
        lassign [turn $orient $px $py] tx ty
        lappend xs $tx; lappend ys $ty
    }
    set dx [expr {$x - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {$y - [tcl::mathfunc::min {*}$ys]}]
    set placed [dict create box [list $x $y [expr {$x + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}] \
        [expr {$y + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]]]
    dict for {name places} $data {
        if {$name eq "box"} continue
        foreach place $places {
            lassign $place px py layer
            lassign [turn $orient $px $py] tx ty
            dict lappend placed $name [list [expr {$tx + $dx}] [expr {$ty + $dy}] $layer]
        }
    }
    return $placed
}

proc put {leaf orient x y} {
    set x [ongrid $x]
    set y [ongrid $y]
    box 0 0 0 0
    getcell $leaf $orient
    move to [um $x] [um $y]
    select clear
    return [where $leaf $orient $x $y]
}

proc pin {leaf name {index 0}} { return [lrange [lindex [dict get $leaf $name] $index] 0 1] }

# The place of a pin nearest one side: west -1 and east 1 along x (axis 0), south -1 and north 1 along y
proc edgepin {leaf name side {axis 0}} {
    set best {}
    foreach place [dict get $leaf $name] {
        if {![llength $best] || $side * ([lindex $place $axis] - [lindex $best $axis]) > 0} { set best $place }
    }
    return [lrange $best 0 1]
}

# WIRES
# Horizontal runs are the primitives' hwire; vertical ones overlap their ends by the same 0.2 um.
proc vrun {layer x y1 y2} { rect $layer [expr {$x - 0.2}] [expr {min($y1,$y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1,$y2) + 0.2}] }

# Vias from one metal to another at a point; a metal passed through gets a pad of its minimum area
proc stack {x y from to} {
    set levels {m1 m2 m3 m4}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    set x [ongrid $x]
    set y [ongrid $y]
    for {set i $first} {$i < $last} {incr i} {
        via[expr {$i + 1}] $x $y
        if {$i > $first} { centred $x $y 0.5 0.5; paint [lindex $levels $i] }
    }
}

# PLACEMENT
set dac_p [put cdac 0 0 0]
lassign [dict get $dac_p box] px1 py1 px2 py2
set width [expr {$px2 - $px1}]

set comparator_pins [pins comparator]
lassign [dict get $comparator_pins box] cx1 cy1 cx2 cy2
set comparator_w [expr {$cy2 - $cy1}]
set comparator_h [expr {$cx2 - $cx1}]
set xc [expr {$px2 + $gap}]
set ytop [lindex [pin $dac_p top 1] 1]   ;# height of the DACs' inner top-plate exits
set yct [expr {$ytop - 1.2}]
set comparator [put comparator 90 $xc [expr {$yct - $comparator_h}]]

set xn [expr {$xc + $comparator_w + $gap}]
set dac_n [put cdac h $xn $py1]
lassign [dict get $dac_n box] nx1 ny1 nx2 ny2

set timing_pins [pins track_timing]
lassign [dict get $timing_pins box] tx1 ty1 tx2 ty2
set xt [expr {($px2 + $xn) / 2.0 - ($tx2 - $tx1) / 2.0 + $timing_shift}]
set jog_base [expr {$ytop + $jog_clear}]
set yt [expr {$jog_base + $cn_lift + 4 * $jog_pitch + 1.0}]
set timing [put track_timing 0 $xt $yt]

# Each switch with its top-plate pin over its DAC's north exit
foreach side {p n} dac [list $dac_p $dac_n] orient {90h 90} {
    set probe [where sample_switch $orient 0 0]
    lassign [pin $probe top] sx sy
    lassign [pin $dac top 0] dx dy
    set switch_$side [put sample_switch $orient [expr {$dx - $sx}] [expr {$py2 + $switch_lift}]]
}

# TOP PLATES
# Inner exits on met4, a via to met3 just outside the DAC, then met3 to the comparator's input pins.
foreach net {topp topn} dac [list $dac_p $dac_n] dir {1 -1} {
    lassign [pin $dac top 1] ex ey
    lassign [pin $comparator $net] ix iy
    set xv [expr {$ex + $dir * 1.0}]
    hwire $ey $ex $xv m4
    stack $xv $ey m3 m4
    hwire $ey $xv $ix m3
    vrun m3 $ix $ey $iy
}

# North exits to the switches
foreach dac [list $dac_p $dac_n] switch [list $switch_p $switch_n] {
    lassign [pin $dac top 0] ex ey
    lassign [pin $switch top] sx sy
    set yv [expr {($ey + $sy) / 2.0}]
    vrun m4 $ex $ey $yv
    stack $ex $yv m2 m4
    vrun m2 $ex $yv $sy
}

# SHORT AND CONNECT
# Each net drops on met4 from the timing to its own jog height, crosses on met3 and drops on met4
# over the top-plate runs to the comparator's pin. The long cn runs take the jogs farthest from the
# top-plate runs below them.
set level 0
foreach net {sh_b sh cn cn_b} {
    lassign [pin $timing $net] ax ay
    lassign [pin $comparator $net] bx by
    set yj [expr {$jog_base + $level * $jog_pitch + ([string match cn* $net] ? $cn_lift : 0)}]
    vrun m4 $ax $ay $yj
    stack $ax $yj m3 m4
    hwire $yj $ax $bx m3
    stack $bx $yj m3 m4
    set yl [expr {$by + 0.6}]
    vrun m4 $bx $yj $yl
    stack $bx $yl m3 m4
    vrun m3 $bx $by $yl
    incr level
}

# A switch port leaves on met3 at the switch's north edge and rises there on met4 to a met3 line at
# height y. Returns the columns of both switches.
proc rise {net y} {
    global switch_p switch_n
    set xs {}
    foreach switch [list $switch_p $switch_n] {
        lassign [pin $switch $net] sx sy
        stack $sx $sy m3 m4
        vrun m4 $sx $sy $y
        stack $sx $y m3 m4
        lappend xs $sx
    }
    return $xs
}

# TRACK SIGNALS AND MODE
# trk, trk_b and boot run on met3 over the switches from side to side; trk and trk_b drop on met4
# to the timing, and boot rises to its pin beside trk_in.
set trk_level [expr {[lindex [dict get $switch_p box] 3] + 1.0}]
set ytrk(trk) $trk_level
set ytrk(trk_b) [expr {$trk_level + 0.9}]
set ytrk(boot) [expr {$trk_level + 1.8}]
foreach net {trk trk_b} {
    lassign [pin $timing $net] ax ay
    vrun m4 $ax $ay $ytrk($net)
    stack $ax $ytrk($net) m3 m4
    set xs [list $ax {*}[rise $net $ytrk($net)]]
    hwire $ytrk($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] m3
}
set boot_columns [rise boot $ytrk(boot)]
hwire $ytrk(boot) [tcl::mathfunc::min {*}$boot_columns] [tcl::mathfunc::max {*}$boot_columns] m3

# SUPPLY RING
# avss and avdd on met3 north and south, met4 down both sides; vrefp and vrefn on the south side only.
set ynorth(avss) [expr {$ytrk(boot) + 1.4}]
set ynorth(avdd) [expr {$ynorth(avss) + 1.0}]
set ysouth [expr {min([lindex [dict get $comparator box] 1], $py1) - 2.0}]
set order {avss avdd vrefp vrefn}
foreach net $order { set ybus($net) [expr {$ysouth - [lsearch $order $net] * 1.0}] }
foreach net $order index {0 1 2 3} {
    set xw($net) [expr {$px1 - $ring + $index * 1.0}]
    set xe($net) [expr {$nx2 + $ring - $index * 1.0}]
}
foreach net $order {
    hwire $ybus($net) $xw($net) $xe($net) m3
    set yup [expr {[info exists ynorth($net)] ? $ynorth($net) : $ybus($net)}]
    foreach x [list $xw($net) $xe($net)] {
        vrun m4 $x $ybus($net) [expr {max($yup, [lindex [edgepin $dac_p $net -1] 1])}]
        stack $x $ybus($net) m3 m4
    }
    if {[info exists ynorth($net)]} {
        hwire $ynorth($net) $xw($net) $xe($net) m3
        stack $xw($net) $ynorth($net) m3 m4
        stack $xe($net) $ynorth($net) m3 m4
    }
}

# DAC supplies leave on met3 to the ring
foreach net $order {
    foreach dac [list $dac_p $dac_n] x [list $xw($net) $xe($net)] side {-1 1} {
        lassign [edgepin $dac $net $side] sx sy
        hwire $sy $sx $x m3
        stack $x $sy m3 m4
    }
}

# Comparator rails from their south ends to the south buses
foreach net {avss avdd} {
    lassign [edgepin $comparator $net -1 1] rx ry
    set yend [expr {[lindex [dict get $comparator box] 1] + 0.2}]
    stack $rx $yend m3 m4
    vrun m4 $rx $yend $ybus($net)
    stack $rx $ybus($net) m3 m4
}

# Timing and switch supplies up to the north buses
foreach net {avss avdd} {
    lassign [pin $timing $net] rx ry
    set xo [expr {$rx - 0.6 - ($net eq "avdd" ? 0.8 : 0)}]
    hwire $ry $rx $xo m3
    stack $xo $ry m3 m4
    vrun m4 $xo $ry $ynorth($net)
    stack $xo $ynorth($net) m3 m4
    rise $net $ynorth($net)
}

# BIAS, CLOCK, OUTPUT AND INPUTS
lassign [pin $comparator ibias] bx by
set xbias [expr {[lindex [dict get $comparator box] 0] - $gap / 2.0}]
stack $bx $by m2 m4
hwire $by $bx $xbias m4
vrun m4 $xbias $by [expr {$ybus(vrefn) - 1.5}]
text ibias $xbias [expr {$ybus(vrefn) - 1.5}] m4

foreach net {clk outp} port {clk cmp} {
    lassign [pin $comparator $net] ox oy
    vrun m3 $ox $oy [expr {$oy - 1.0}]
    text $port $ox [expr {$oy - 1.0}] m3
}

lassign [pin $timing trk_in] ix iy
set xin [expr {$ix + 1.0}]
hwire $iy $ix $xin m3
stack $xin $iy m3 m4
vrun m4 $xin $iy [expr {$ynorth(avdd) + 1.5}]
text trk_in $xin [expr {$ynorth(avdd) + 1.5}] m4

set xboot [expr {$xin + 1.0}]
stack $xboot $ytrk(boot) m3 m4
vrun m4 $xboot $ytrk(boot) [expr {$ynorth(avdd) + 1.5}]
text boot $xboot [expr {$ynorth(avdd) + 1.5}] m4

foreach switch [list $switch_p $switch_n] net {vinp vinn} {
    lassign [pin $switch vin] vx vy
    vrun m2 $vx $vy [expr {$ynorth(avdd) + 1.5}]
    text $net $vx [expr {$ynorth(avdd) + 1.5}] m2
}

# Driver inputs labelled where they leave each DAC
foreach dac [list $dac_p $dac_n] prefix {p n} {
    foreach half {p n} port {r n} {
        for {set bit 0} {$bit < 7} {incr bit} {
            lassign [pin $dac r$half$bit] dx dy
            vrun m2 $dx $dy [expr {$dy - 0.6}]
            text $prefix$port$bit $dx [expr {$dy - 0.6}] m2
        }
    }
}
foreach net $order { text $net $xw($net) $ybus($net) m3 }

# OUTPUT
select top cell
puts "cell box (um): [lmap v [box values] {magic::i2u $v}]"
gds write $build/hokan_analog.gds
quit -noprompt
