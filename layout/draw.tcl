# DRAWING PRIMITIVES
# Shared by the layout scripts. Each script sets top and cells, and loads its top cell, before it
# sources this file.
proc um {v} { return [format %.3fum $v] }
proc ongrid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc centred {x y w h} {
    box values [um [expr {$x - $w/2.0}]] [um [expr {$y - $h/2.0}]] [um [expr {$x + $w/2.0}]] [um [expr {$y + $h/2.0}]]
}

proc via1 {x y} { centred $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.32 0.32; sky130::via3_draw }

# vertical m2 and horizontal m3 of the routing grid
proc vwire {x y1 y2} { rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
proc hwire {y x1 x2 {layer m3} {width 0.4}} {
    rect $layer [expr {min($x1,$x2) - 0.2}] [expr {$y - $width/2.0}] [expr {max($x1,$x2) + 0.2}] [expr {$y + $width/2.0}]
}

proc text {name x y layer} {
    centred $x $y 0.1 0.1
    label $name c $layer
}

# One kit generator output per kind and size; devcell returns its name and box about its centre.
# Names carry the block's own name, because the analog core reads every block into one library.
proc devcell {kind params} {
    global cells top
    set params [dict merge [sky130::${kind}_defaults] $params]
    set name [string map {. p} [join [list $top[string range $kind 13 end] {*}[dict values [dict filter $params key w l nf nx viag*]]] _]]
    if {[lsearch $cells $name] < 0} {
        lappend cells $name
        load $name
        box 0 0 0 0
        sky130::${kind}_draw $params
    }
    load $name
    select top cell
    set bbox [lmap v [box values] {magic::i2u $v}]
    load $top
    return [list $name $bbox]
}

proc place {kind x y params} {
    lassign [devcell $kind $params] name bbox
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
    lassign $bbox x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Drain and source of a one-finger device leave sideways in m1 to a via1 beyond its box at x1 and x2
proc sideways {x y l x1 x2} {
    set sd [expr {$l / 2.0 + 0.145}]
    set xl [expr {$x1 - 0.35}]
    set xr [expr {$x2 + 0.35}]
    rect m1 [expr {$x - $sd - 0.115}] [expr {$y - 0.15}] $xl [expr {$y + 0.15}]
    rect m1 [expr {$x + $sd + 0.115}] [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
    via1 $xl $y
    via1 $xr $y
    return [list $xl $xr]
}

# SINGLE DEVICES
# Drain and source leave sideways in m1 at mid-height, the gate towards the channel between the
# nfet and pfet rows, and the ring's m1 strip on the far side. Each exit ends in a via1.
# A device's body pin is its ring, on avdd or avss unless body names another net. The thick-oxide
# devices' rings sit further in from their boxes, behind the wider well and implant margins.
set pins {}
set verticals {}
set spans {}
proc single {kind x y w l drain gate source {flip 0} {body ""}} {
    global pins
    set p [string match *pfet* $kind]
    set box [place $kind $x $y [list w $w l $l nf 1 [expr {$p ? "viagt" : "viagb"}] 100]]
    lassign $box x1 y1 x2 y2
    lassign [sideways $x $y $l $x1 $x2] xl xr
    set thick [string match *g5v0d10v5 $kind]
    if {$p} {
        set pad [expr {$y - $w / 2.0 - 0.32}]
        set yg [expr {$y1 - 0.35}]
        set yring [expr {$y2 - ($thick ? 0.475 : 0.265)}]
    } else {
        set pad [expr {$y + $w / 2.0 + 0.275}]
        set yg [expr {$y2 + 0.35}]
        set yring [expr {$y1 + ($thick ? 0.325 : 0.265)}]
    }
    rect m1 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] $yg
    set spare [expr {$p ? $y + $w / 2.0 + 0.32 : $y - $w / 2.0 - 0.275}]
    rect m1 [expr {$x - 0.2}] [expr {$spare - 0.115}] [expr {$x + 0.2}] [expr {$spare + 0.115}]
    via1 $x $yg
    via1 $x $yring
    if {$flip} { lassign [list $drain $source] source drain }
    if {$body eq ""} { set body [expr {$p ? "avdd" : "avss"}] }
    lappend pins [list $drain $xl $y] [list $gate $x $yg] [list $source $xr $y] [list $body $x $yring]
    return $box
}

# Columns of single devices from x: each column is {pfet nfet}, either may be {}, and each device
# is {kind w l drain gate source flip ?body?}. A column's pfet and nfet share drain and gate nets where
# they can, so that their m2 drops into the channel stay apart.
proc halfwidth {device} {
    lassign $device kind w l
    set ring [expr {[string match *pfet* $kind] ? "viagt" : "viagb"}]
    lassign [lindex [devcell $kind [list w $w l $l nf 1 $ring 100]] 1] x1 y1 x2 y2
    return [expr {($x2 - $x1) / 2.0}]
}

proc columns {x yp yn gap list} {
    foreach column $list {
        set half 0
        foreach device $column { if {[llength $device]} { set half [expr {max($half, [halfwidth $device])}] } }
        set x [expr {$x + $half}]
        foreach device $column yy [list $yp $yn] {
            if {[llength $device]} { single {*}[lrange $device 0 0] $x $yy {*}[lrange $device 1 end] }
        }
        set x [expr {$x + $half + $gap}]
    }
    return $x
}

proc width {gap list} {
    set total 0
    foreach column $list {
        set half 0
        foreach device $column { if {[llength $device]} { set half [expr {max($half, [halfwidth $device])}] } }
        set total [expr {$total + 2 * $half + $gap}]
    }
    return $total
}

# Half-height of the tallest pfet (side 0) or nfet (side 1) in a list of columns
proc tallest {list side} {
    set half 0
    foreach column $list {
        set device [lindex $column $side]
        if {![llength $device]} continue
        lassign $device kind w l
        set ring [expr {$side ? "viagb" : "viagt"}]
        set half [expr {max($half, [lindex [lindex [devcell $kind [list w $w l $l nf 1 $ring 100]] 1] 3])}]
    }
    return $half
}

# Tracks: every pin of a net drops on m2 to the net's m3 track
proc tracks {ytracks {xmin -1e9} {xmax 1e9}} {
    global pins verticals spans
    foreach {net yy} $ytracks {
        set xs {}
        foreach pin $pins {
            lassign $pin name px py
            if {$name ne $net || $px < $xmin || $px > $xmax} continue
            vwire $px $py $yy
            via2 $px $yy
            lappend xs $px
            lappend verticals [list $net $px [expr {min($py,$yy)}] [expr {max($py,$yy)}]]
        }
        if {[llength $xs]} {
            set span [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yy]
            hwire $yy {*}[lrange $span 0 1]
            dict set spans $net $span
        }
    }
}

proc clashes {} {
    global verticals
    set found 0
    set n [llength $verticals]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $verticals $i] na xa a1 a2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $verticals $j] nb xb b1 b2
            if {$na ne $nb && abs($xa - $xb) < 0.55 && $a1 < $b2 + 0.2 && $b1 < $a2 + 0.2} {
                puts "CLASH $na $nb at x $xa $xb"
                incr found
            }
        }
    }
    return $found
}
