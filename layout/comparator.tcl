# DEVICE SIZES (um)
# Widths are per device, as in the schematics. The ABBA rows split each device into 2-finger units
# and need fingers of at least 1 um (W/nf).
set pair_w 48;   set pair_l 2.25; set pair_nf 8      ;# preamplifier pair M1/M2, ABBA over two rows, nf a multiple of 8
set ptail_w 24;  set ptail_l 1;   set ptail_nf 6     ;# preamplifier tail Mt
set bias_w 4;    set bias_l 1                        ;# bias diode Mb
set iso_w 4;     set iso_l 0.75;  set iso_nf 4       ;# isolation pair M1/M2, ABBA in one row, nf a multiple of 4
set itail_w 12;  set itail_l 1;   set itail_nf 3     ;# isolation tail Mt
set cn_w 4;      set cn_l 0.5                        ;# connect switches Mcnp/Mcnn, nfet_03v3_nvt
set cp_w 4;      set cp_l 0.35                       ;# connect switches Mcpp/Mcpn, pfet_01v8_lvt
set sn_w 1;      set sn_l 0.5                        ;# short switch Msn
set sp_w 1;      set sp_l 0.35                       ;# short switch Msp
set pload_w 1.41; set pload_l 56.9; set pload_seg 2    ;# preamplifier loads R1/R2, an even number of segments each
set iload_w 0.69; set iload_l 54.85; set iload_seg 4    ;# isolation loads R1/R2
set rbias_w 0.69; set rbias_l 2.44                      ;# Rb
set ck1p_w 0.84; set ck1n_w 0.42; set ck2p_w 2; set ck2n_w 1   ;# latch clock buffer
set reset_w 0.42; set xp_w 2; set xn_w 2; set in_w 4; set in_l 0.3; set tail_w 4
set setp_w 0.84; set setn_w 0.42; set norp_w 0.84; set norn_w 0.42
set lmin 0.15

# SETUP
drc off
snap internal
set top comparator
load $top
set cells {}

source [file join [file dirname [info script]] draw.tcl]

# ABBA ROWS
# Each letter of pattern is a 2-finger unit with its drain in the middle, so tails sit between units
# and at both ends. The end dummies tie gate, drain and source to the tail, which LVS drops.
# Drains of letter up rise on m3 to a bridge above the row, the other letter's fall to one below.
# The top gate track takes the gates of letter top, the bottom track the other letter's.
proc ccrow {kind x y wf l pattern up top} {
    if {$wf < 1.0} { puts stderr "ABBA row with $wf um fingers: the drain and tail vias need 1 um"; exit 1 }
    set units [string length $pattern]
    set nf [expr {2 * $units + 2}]
    set pitch [expr {$l + 0.29}]
    set box [place $kind $x $y [list w $wf l $l nf $nf viagb 100]]
    lassign $box x1 y1 x2 y2
    set yt [expr {$y + $wf / 2.0 + 0.275}]
    set yb [expr {$y - $wf / 2.0 - 0.275}]
    set yup [expr {$y2 + 0.5}]
    set ydown [expr {$y1 - 0.5}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}] }

    # tail track
    rect m2 [lindex $xs 0] [expr {$y - 0.38}] [lindex $xs end] [expr {$y - 0.12}]
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 1 || $i == 0 || $i == $nf} { via1 [lindex $xs $i] [expr {$y - 0.25}] }
    }

    # dummy gates onto the outer tails
    foreach side {0 1} {
        set xo [lindex $xs [expr {$side ? $nf : 0}]]
        set sign [expr {$side ? -1 : 1}]
        rect m1 [expr {$xo - $sign * 0.115}] [expr {$y + $wf / 2.0 - 0.3}] [expr {$xo + $sign * 0.6}] [expr {$yt + 0.115}]
    }

    # drains and gates by letter
    set bridge(up) {}
    set bridge(down) {}
    for {set u 0} {$u < $units} {incr u} {
        set letter [string index $pattern $u]
        set xd [lindex $xs [expr {2 * $u + 2}]]
        via1 $xd [expr {$y + 0.25}]
        via2 $xd [expr {$y + 0.25}]
        if {$letter eq $up} {
            rect m3 [expr {$xd - 0.2}] [expr {$y + 0.25}] [expr {$xd + 0.2}] $yup
            lappend bridge(up) $xd
        } else {
            rect m3 [expr {$xd - 0.2}] [expr {$y + 0.25}] [expr {$xd + 0.2}] $ydown
            lappend bridge(down) $xd
        }
        foreach k [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
            set xg [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
            via1 $xg [expr {$letter eq $top ? $yt : $yb}]
        }
    }
    foreach dir {up down} yy [list $yup $ydown] {
        hwire $yy [tcl::mathfunc::min {*}$bridge($dir)] [tcl::mathfunc::max {*}$bridge($dir)]
    }

    # gate tracks
    foreach yy [list $yt $yb] {
        rect m2 [lindex $xs 0] [expr {$yy - 0.13}] [lindex $xs end] [expr {$yy + 0.13}]
    }
    return [dict create box $box left [lindex $xs 0] right [lindex $xs end] \
        tail [expr {$y - 0.25}] gtop $yt gbottom $yb up $yup down $ydown \
        upx $bridge(up) downx $bridge(down)]
}

# FINGERED DEVICES
# Drains on an m2 track above the centre line, sources on one below, top gate contacts strapped in m1.
proc fingers {kind x y w l nf} {
    set wf [expr {double($w) / $nf}]
    set ring [expr {[string match *pfet* $kind] ? "viagt" : "viagb"}]
    set box [place $kind $x $y [list w $wf l $l nf $nf $ring 100]]
    set pitch [expr {$l + 0.29}]
    set poly [expr {[string match *pfet* $kind] ? 0.32 : 0.275}]
    set yt [expr {$y + $wf / 2.0 + $poly}]
    set dy [expr {min(0.6, $wf / 2.0 - 0.2)}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xd [expr {$x + ($i - $nf / 2.0) * $pitch}]
        lappend xs $xd
        via1 $xd [expr {$i % 2 ? $y - $dy : $y + $dy}]
    }
    foreach track [list [expr {$y + $dy}] [expr {$y - $dy}]] {
        rect m2 [lindex $xs 0] [expr {$track - 0.13}] [lindex $xs end] [expr {$track + 0.13}]
    }
    set half [expr {max(0.085, $l / 2.0 - 0.02)}]
    rect m1 [expr {$x - ($nf - 1) / 2.0 * $pitch - $half}] [expr {$yt - 0.115}] [expr {$x + ($nf - 1) / 2.0 * $pitch + $half}] [expr {$yt + 0.115}]
    return [dict create box $box left [lindex $xs 0] right [lindex $xs end] drain [expr {$y + $dy}] source [expr {$y - $dy}] gate $yt]
}

# RESISTOR ROWS
# Straight segments side by side; pattern letters A and B are the two resistors, D a dummy on avss.
# Each resistor's segments are joined in series, alternately at the top and the bottom, so that with
# an even count both ends come out at the bottom, where exits drop on m2 below the guard ring.
# A segment length such as 13.7125 um puts the joins off the 5 nm grid, where a via box shrinks to
# 0.255 um and via1_draw leaves it empty, so the join heights are snapped to the grid.
proc resrow {x y w l pattern} {
    set n [string length $pattern]
    set box [place sky130_fd_pr__res_high_po_0p35 $x $y [list w $w l $l nx $n viagb 100 viagt 100]]
    lassign $box x1 y1 x2 y2
    set pitch [expr {$w + 0.48}]
    set top [ongrid [expr {$y + $l / 2.0 + 1.0}]]
    set bottom [ongrid [expr {$y - $l / 2.0 - 1.0}]]
    set half [expr {$w / 2.0 - 0.05}]
    foreach letter {A B} { set at($letter) {} }
    for {set i 0} {$i < $n} {incr i} {
        set xs [expr {$x + ($i - ($n - 1) / 2.0) * $pitch}]
        set letter [string index $pattern $i]
        if {$letter eq "D"} {
            rect m1 [expr {$xs - $half}] [expr {$top + 0.9}] [expr {$xs + $half}] [expr {$y2 - 0.1}]
            rect m1 [expr {$xs - $half}] [expr {$bottom - 0.9}] [expr {$xs + $half}] [expr {$y1 + 0.1}]
        } else {
            lappend at($letter) $xs
        }
    }
    set exits {}
    foreach letter {A B} offset {0.45 -0.45} {
        set xs $at($letter)
        for {set k 0} {$k < [llength $xs] - 1} {incr k} {
            set yy [expr {$k % 2 ? $bottom + $offset : $top + $offset}]
            via1 [lindex $xs $k] $yy
            via1 [lindex $xs [expr {$k + 1}]] $yy
            rect m2 [lindex $xs $k] [expr {$yy - 0.13}] [lindex $xs [expr {$k + 1}]] [expr {$yy + 0.13}]
        }
        foreach xe [list [lindex $xs 0] [lindex $xs end]] {
            via1 $xe $bottom
            vwire $xe $bottom [expr {$y1 - 0.3}]
            lappend exits $xe
        }
    }
    return [dict create box $box exits $exits bottom [expr {$y1 - 0.3}]]
}


# PREAMPLIFIER PAIR
# Row a is ABBA and row b BAAB, A being M1 (drain pa_n, gate gp) and B M2 (drain pa_p, gate gn).
# In both rows the middle units' drains rise and the end units' fall, so each output has one
# bridge over its middle units and one over its end units, and both outputs carry the same wire.
set pair_wf [expr {double($pair_w) / $pair_nf}]
set pair_pattern [string repeat ABBA [expr {$pair_nf / 8}]]
set nvt sky130_fd_pr__nfet_03v3_nvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set switch_columns [list \
    [list [list $plvt $cp_w $cp_l gp cn_b topp 1] [list $nvt $cn_w $cn_l gp cn topp 1]] \
    [list [list $plvt $sp_w $sp_l gn sh_b gp 1] [list $nvt $sn_w $sn_l gp sh gn 0]] \
    [list [list $plvt $cp_w $cp_l gn cn_b topn 0] [list $nvt $cn_w $cn_l gn cn topn 0]]]
set sw_x 5.0
set pair_box [lindex [devcell sky130_fd_pr__nfet_01v8_lvt [list w $pair_wf l $pair_l nf [expr {$pair_nf + 2}] viagb 100]] 1]
set pair_x [expr {$sw_x + [width 1.4 $switch_columns] + 4.0 - [lindex $pair_box 0]}]
set pair_y 40.0
set rowa [ccrow sky130_fd_pr__nfet_01v8_lvt $pair_x $pair_y $pair_wf $pair_l $pair_pattern A A]
lassign [dict get $rowa box] x1 y1 x2 y2
set rowb_y [expr {$pair_y - ($y2 - $y1) - 2.6}]
set rowb [ccrow sky130_fd_pr__nfet_01v8_lvt $pair_x $rowb_y $pair_wf $pair_l [string map {A B B A} $pair_pattern] A B]
set pl [dict get $rowa left]
set pr [dict get $rowa right]

# ring taps joined in li
lassign [dict get $rowb box] bx1 by1 bx2 by2
foreach xx [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
    rect li [expr {$xx - 0.25}] [expr {$by2 - 0.25}] [expr {$xx + 0.25}] [expr {$y1 + 0.25}]
}

# gates to the left: gp outermost
set xgp [expr {$pl - 2.4}]
set xgn [expr {$pl - 1.4}]
foreach row [list $rowa $rowb] key {gtop gbottom} {
    set yy [dict get $row $key]
    rect m2 $xgp [expr {$yy - 0.13}] $pl [expr {$yy + 0.13}]
    via2 $xgp $yy
}
foreach row [list $rowa $rowb] key {gbottom gtop} {
    set yy [dict get $row $key]
    rect m2 $xgn [expr {$yy - 0.13}] $pl [expr {$yy + 0.13}]
    via2 $xgn $yy
}

# tail on the right
set xtail [expr {$pr + 1.4}]
foreach row [list $rowa $rowb] {
    set yy [dict get $row tail]
    rect m2 $pr [expr {$yy - 0.13}] $xtail [expr {$yy + 0.13}]
    via2 $xtail $yy
}

rect m3 [expr {$xgp - 0.2}] [dict get $rowb gbottom] [expr {$xgp + 0.2}] [dict get $rowa gtop]
rect m3 [expr {$xgn - 0.2}] [dict get $rowa gbottom] [expr {$xgn + 0.2}] [dict get $rowb gtop]

# PREAMPLIFIER TAIL AND BIAS
# Mt, Mb and Rb share one centre line, so the nbias strap over their top gate contacts is one m1 wire.
set ptail_wf [expr {double($ptail_w) / $ptail_nf}]
set bias_y [expr {$by1 - 1.0 - max($ptail_wf / 2.0 + 1.3, $rbias_l / 2.0 + 2.95)}]
set mt [fingers sky130_fd_pr__nfet_01v8 $pair_x $bias_y $ptail_w $ptail_l $ptail_nf]
lassign [dict get $mt box] tx1 ty1 tx2 ty2
rect li [expr {$tx1 + 0.25}] [expr {$ty2 - 0.25}] [expr {$tx1 + 0.75}] [expr {$by1 + 0.25}]
rect m2 [dict get $mt right] [expr {[dict get $mt drain] - 0.13}] $xtail [expr {[dict get $mt drain] + 0.13}]
via2 $xtail [dict get $mt drain]
rect m3 [expr {$xtail - 0.2}] [dict get $mt drain] [expr {$xtail + 0.2}] [dict get $rowa tail]
set xsink [expr {[dict get $mt left] + 0.6}]
vwire $xsink [dict get $mt source] [expr {$ty1 + 0.265}]
via1 $xsink [expr {$ty1 + 0.265}]

set mb_x [expr {$tx1 - 1.2 - $bias_l / 2.0 - 1.0}]
set mb [fingers sky130_fd_pr__nfet_01v8 $mb_x $bias_y $bias_w $bias_l 1]
lassign [dict get $mb box] mx1 my1 mx2 my2
rect li [expr {$mx2 - 0.45}] [expr {$bias_y - 0.5}] [expr {$tx1 + 0.45}] [expr {$bias_y + 0.5}]
vwire [expr {[dict get $mb right] + 0.1}] [dict get $mb source] [expr {$my1 + 0.265}]
via1 [expr {[dict get $mb right] + 0.1}] [expr {$my1 + 0.265}]

set rb_x [expr {$mx1 - 2.0}]
set rb [place sky130_fd_pr__res_high_po_0p35 $rb_x $bias_y [list w $rbias_w l $rbias_l nx 1 viagb 100]]
lassign $rb rx1 ry1 rx2 ry2
rect li [expr {$rx2 - 0.45}] [expr {$bias_y - 0.5}] [expr {$mx1 + 0.45}] [expr {$bias_y + 0.5}]
set ygate [dict get $mt gate]
rect m1 $pair_x [expr {$ygate - 0.115}] $rb_x [expr {$ygate + 0.115}]
set yrb [expr {$bias_y - $rbias_l / 2.0 - 1.0}]
via1 $rb_x $yrb
vwire $rb_x $yrb [dict get $mb drain]
rect m2 [expr {$rb_x - 0.13}] [expr {[dict get $mb drain] - 0.13}] [dict get $mb right] [expr {[dict get $mb drain] + 0.13}]
text ibias $rb_x [dict get $mb drain] m2
text nbias [expr {($rx2 + $mx1) / 2.0}] $ygate m1

# PREAMPLIFIER LOADS
# pa_n runs on from its bridge over row a, pa_p and avdd take tracks above it. The pitch is 2.4 um
# because the coupling between pa_p and pa_n counts twice in the output pole.
set yup [dict get $rowa up]
set ypa_n $yup
set ypa_p [expr {$yup + 2.4}]
set yvdd [expr {$yup + 4.0}]
set res_bottom [expr {$yup + 4.8}]
proc loads {x bottom w l segments} {
    set seg [expr {double($l) / $segments}]
    set pattern D[string repeat ABBA [expr {$segments / 2}]]D
    return [resrow $x [ongrid [expr {$bottom + $seg / 2.0 + 2.95}]] $w $seg $pattern]
}
set pload [loads $pair_x $res_bottom $pload_w $pload_l $pload_seg]
lassign [dict get $pload exits] ra_first ra_last rb_first rb_last
lassign [dict get $pload box] lx1 ly1 lx2 ly2
foreach xe [list $ra_first $rb_first] { vwire $xe [dict get $pload bottom] $yvdd; via2 $xe $yvdd }
vwire $ra_last [dict get $pload bottom] $ypa_n
via2 $ra_last $ypa_n
vwire $rb_last [dict get $pload bottom] $ypa_p
via2 $rb_last $ypa_p
rect li [expr {$lx1 + 0.25}] [expr {$y2 - 0.25}] [expr {$lx1 + 0.75}] [expr {$ly1 + 0.25}]

# pair outputs rise on m4 through both of their bridges
set xrise_p [expr {$pair_x - 1.0}]
set xrise_n [expr {$pair_x + 1.0}]
foreach xx [list $xrise_p $xrise_n] ylist [list [list [dict get $rowb down] [dict get $rowa down] $ypa_p] [list [dict get $rowb up] $yup]] {
    foreach yy $ylist { via3 $xx $yy }
    rect m4 [expr {$xx - 0.165}] [lindex $ylist 0] [expr {$xx + 0.165}] [lindex $ylist end]
}

# ISOLATION STAGE
# One ABBA row, A being M1 (drain la_n, gate pa_p) and B M2 (drain la_p, gate pa_n), over its tail.
set iso_wf [expr {double($iso_w) / $iso_nf}]
set itail_wf [expr {double($itail_w) / $itail_nf}]
set iso_half [expr {($iso_nf + 1) * ($iso_l + 0.29) + 1.2}]
set iso_x [expr {$xtail + 3.4 + $iso_half}]
set itail_y [expr {$ygate - $itail_wf / 2.0 - 0.275}]
set itail_x $iso_x
set it [fingers sky130_fd_pr__nfet_01v8 $itail_x $itail_y $itail_w $itail_l $itail_nf]
lassign [dict get $it box] ix1 iy1 ix2 iy2
rect m1 $pair_x [expr {$ygate - 0.115}] $itail_x [expr {$ygate + 0.115}]
set xsink [expr {[dict get $it left] + 0.6}]
vwire $xsink [dict get $it source] [expr {$iy1 + 0.265}]
via1 $xsink [expr {$iy1 + 0.265}]

set iso_y [expr {$iy2 + 1.5 + $iso_wf / 2.0 + 1.1}]
set isorow [ccrow sky130_fd_pr__nfet_01v8 $iso_x $iso_y $iso_wf $iso_l [string repeat ABBA [expr {$iso_nf / 4}]] A A]
lassign [dict get $isorow box] jx1 jy1 jx2 jy2
rect li [expr {$jx1 + 0.25}] [expr {$iy2 - 0.25}] [expr {$jx1 + 0.75}] [expr {$jy1 + 0.25}]
set il [dict get $isorow left]
set ir [dict get $isorow right]

# tail on the left, inside the gate drops
set xitail [expr {$ir + 1.4}]
set xtail2 [expr {$il - 0.5}]
foreach yy [list [dict get $isorow tail] [dict get $it drain]] xx [list $il [dict get $it left]] {
    rect m2 $xtail2 [expr {$yy - 0.13}] $xx [expr {$yy + 0.13}]
    via2 $xtail2 $yy
}
rect m3 [expr {$xtail2 - 0.2}] [dict get $it drain] [expr {$xtail2 + 0.2}] [dict get $isorow tail]

# gates from the pa tracks on the left, the lower track ending first
set xg_n [expr {$il - 2.4}]
set xg_p [expr {$il - 1.4}]
hwire $ypa_p $xrise_p $xg_p
hwire $ypa_n $xrise_n $xg_n
foreach xx [list $xg_p $xg_n] yy [list [dict get $isorow gtop] [dict get $isorow gbottom]] ytrack [list $ypa_p $ypa_n] {
    rect m2 $xx [expr {$yy - 0.13}] $il [expr {$yy + 0.13}]
    via2 $xx $yy
    rect m3 [expr {$xx - 0.2}] $yy [expr {$xx + 0.2}] $ytrack
}

# ISOLATION LOADS
set iload [loads $iso_x $res_bottom $iload_w $iload_l $iload_seg]
lassign [dict get $iload exits] ia_first ia_last ib_first ib_last
lassign [dict get $iload box] kx1 ky1 kx2 ky2
foreach xe [list $ia_first $ib_first] { vwire $xe [dict get $iload bottom] $yvdd; via2 $xe $yvdd }
rect li [expr {$kx1 + 0.25}] [expr {$jy2 - 0.25}] [expr {$kx1 + 0.75}] [expr {$ky1 + 0.25}]
hwire $yvdd $ra_first $ib_first

set latch_x [expr {max($xitail, $kx2) + 3.5}]

# la_n leaves on the A bridge over the row, la_p on the B bridge under it and an m4 hop at the right
set yla_n [dict get $isorow up]
set yla_p [expr {$yla_n + 1.6}]
vwire $ia_last [dict get $iload bottom] $yla_n
via2 $ia_last $yla_n
vwire $ib_last [dict get $iload bottom] $yla_p
via2 $ib_last $yla_p
hwire $yla_n [lindex [dict get $isorow upx] end] [expr {$latch_x - 2.2}]
hwire [dict get $isorow down] [lindex [dict get $isorow downx] end] $xitail
hwire $yla_p $ib_last [expr {$latch_x - 1.2}]
foreach yy [list [dict get $isorow down] $yla_p] { via3 $xitail $yy }
rect m4 [expr {$xitail - 0.165}] [dict get $isorow down] [expr {$xitail + 0.165}] $yla_p

# INPUT SWITCHES
# nfet_03v3_nvt row below its channel, pfet_01v8_lvt row above; gp on the left device, gn on the right
set ygn [expr {([dict get $rowa gbottom] + [dict get $rowb gtop]) / 2.0}]
set ysw_low [expr {$ygn - 5 * 0.8}]
set ysw_high [expr {$ygn + 4 * 0.8}]
set sw_yn [expr {$ysw_low - 0.8 - [lindex [lindex [devcell $nvt [list w $cn_w l $cn_l nf 1 viagb 100]] 1] 3] - 0.4}]
set sw_yp [expr {$ysw_high + 0.8 - [lindex [lindex [devcell $plvt [list w $cp_w l $cp_l nf 1 viagt 100]] 1] 1] + 0.4}]
columns $sw_x $sw_yp $sw_yn 1.4 $switch_columns
# The stack mirrors about the middle of gp and gn, with cn and cn_b below and sh and sh_b above. Only
# the drops of cn_b and sh cross the gate tracks, each over both gates, so the edges that open the
# short and close the connect switches put the same charge on gp and gn.
set ygp [expr {$ygn - 0.8}]
tracks [list cn $ysw_low cn_b [expr {$ysw_low + 0.8}] topp [expr {$ygn - 1.6}] gp $ygp gn $ygn \
    topn [expr {$ygn + 0.8}] sh [expr {$ysw_high - 0.8}] sh_b $ysw_high]
set xjog [expr {$xgp - 0.8}]
hwire $ygp $sw_x $xgp
hwire $ygn $sw_x $xjog
via2 $xjog $ygn
rect m2 $xjog [expr {$ygn - 0.13}] $xgn [expr {$ygn + 0.13}]
via2 $xgn $ygn
foreach net {topp topn cn sh cn_b sh_b} {
    lassign [dict get $spans $net] xa xb yy
    hwire $yy [expr {$sw_x - 1.0}] $xa
    text $net [expr {$sw_x - 1.0}] $yy m3
}

# STRONGARM LATCH
# Columns are listed from the axis outwards for the la_p side and mirrored for the la_n side, where
# every net takes its partner's name and drains face outwards. The clock buffer sits at the far end.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set half_side [list \
    [list [list $pfet $reset_w $lmin dp clk_i avdd 0] [list $nfet $in_w $in_l dp la_p ts 0]] \
    [list [list $pfet $reset_w $lmin xp clk_i avdd 0] {}] \
    [list [list $pfet $xp_w $lmin xp xn avdd 0] [list $nfet $xn_w $lmin xp xn dp 0]] \
    [list [list $pfet $setp_w $lmin setp xp avdd 0] [list $nfet $setn_w $lmin setp xp avss 0]] \
    [list [list $pfet $norp_w $lmin pb setp avdd 0] [list $nfet $norn_w $lmin outn setp avss 0]] \
    [list [list $pfet $norp_w $lmin outn outp pb 0] [list $nfet $norn_w $lmin outn outp avss 0]]]
set partner {xp xn xn xp dp dn dn dp la_p la_n la_n la_p setp setn setn setp outp outn outn outp pa pb pb pa}
proc mirror {column} {
    global partner
    set out {}
    foreach device $column {
        if {![llength $device]} { lappend out {}; continue }
        lassign $device kind w l drain gate source flip
        set nets [lmap net [list $drain $gate $source] { expr {[dict exists $partner $net] ? [dict get $partner $net] : $net} }]
        lappend out [list $kind $w $l {*}$nets [expr {1 - $flip}]]
    }
    return $out
}
set latch_columns [concat [lreverse $half_side] [list [list {} [list $nfet $tail_w $lmin ts clk_i avss 0]]] \
    [lmap column $half_side {mirror $column}] \
    [list [list [list $pfet $ck1p_w $lmin clk_b clk avdd 0] [list $nfet $ck1n_w $lmin clk_b clk avss 0]] \
          [list [list $pfet $ck2p_w $lmin clk_i clk_b avdd 0] [list $nfet $ck2n_w $lmin clk_i clk_b avss 0]]]]
set latch_nets {la_n la_p ts dp dn xp xn setp setn outn outp pa pb clk_i clk_b clk}
set latch_yn [expr {$yla_n - 0.6 - 0.35 - [tallest $latch_columns 1]}]
set ytop [expr {$yla_n + 0.8 * ([llength $latch_nets] + 1)}]
set latch_yp [expr {$ytop + 0.6 + 0.35 + [tallest $latch_columns 0]}]
set latch_end [columns $latch_x $latch_yp $latch_yn 1.4 $latch_columns]
# LATCH TRACKS
# Mirrored nets that stay in their own half share a height. xp, xn, outn and outp reach across the
# axis, so each pair swaps heights at the tail: one net steps up on m2 at the tail's drain, the
# other crosses over on m4 to the tail's source side. Both halves then see the same neighbours.
proc pinx {net xmin} {
    global pins
    set xs {}
    foreach pin $pins { if {[lindex $pin 0] eq $net && [lindex $pin 1] > $xmin} { lappend xs [lindex $pin 1] } }
    return [lsort -real $xs]
}
set xaxis [expr {([lindex [pinx la_p $latch_x] 0] + [lindex [pinx la_n $latch_x] 0]) / 2.0}]
set xstep [lindex [pinx ts $latch_x] 1]
set xover [expr {2 * $xaxis - $xstep}]
set ts_y [expr {$yla_p + 1.6}]
foreach {name step} {d 2.4 x 3.2 set 4.8 out 5.6 nor 7.2 clk_i 8.0 clk_b 8.8 clk 9.6} { set y($name) [expr {$yla_p + $step}] }
tracks [list la_n $yla_n la_p $yla_n ts $ts_y dp $y(d) dn $y(d) setp $y(set) setn $y(set) pa $y(nor) pb $y(nor) \
    clk_i $y(clk_i) clk_b $y(clk_b) clk $y(clk)]
foreach {up over low} [list xp xn $y(x) outn outp $y(out)] {
    set high [expr {$low + 0.8}]
    tracks [list $up $low $over $high] -1e9 $xaxis
    hwire $low [lindex [dict get $spans $up] 1] $xstep
    hwire $high [lindex [dict get $spans $over] 1] [expr {$xstep - 0.8}]
    tracks [list $up $high $over $low] $xaxis 1e9
    hwire $high $xstep [lindex [dict get $spans $up] 0]
    hwire $low $xover [lindex [dict get $spans $over] 0]
    via2 $xstep $low
    via2 $xstep $high
    vwire $xstep $low $high
    via3 [expr {$xstep - 0.8}] $high
    via3 $xover $low
    rect m4 [expr {$xstep - 0.965}] [expr {$high - 0.165}] [expr {$xover + 0.165}] [expr {$high + 0.165}]
    rect m4 [expr {$xover - 0.165}] $low [expr {$xover + 0.165}] [expr {$high + 0.165}]
}

# LATCH INPUTS
# Both inputs leave the isolation stage on m3, drop on m4 to runs below the latch nfet row and rise
# to their stubs at Min1 and Min2. Tracks in the channel would cross the drops of one half only.
set ybelow [expr {$latch_yn - [tallest $latch_columns 1]}]
foreach net {la_n la_p} xdrop [list [expr {$latch_x - 2.2}] [expr {$latch_x - 1.2}]] \
        ytrack [list $yla_n $yla_p] yrun [list [expr {$ybelow - 2.6}] [expr {$ybelow - 1.0}]] {
    set xgate [lindex [dict get $spans $net] 0]
    via3 $xdrop $ytrack
    hwire $yla_n [expr {$xgate - 0.4}] [expr {$xgate + 0.4}]
    via3 $xgate $yla_n
    rect m4 [expr {$xdrop - 0.165}] [expr {$yrun - 0.165}] [expr {$xdrop + 0.165}] $ytrack
    rect m4 [expr {$xdrop - 0.165}] [expr {$yrun - 0.165}] [expr {$xgate + 0.165}] [expr {$yrun + 0.165}]
    rect m4 [expr {$xgate - 0.165}] [expr {$yrun - 0.165}] [expr {$xgate + 0.165}] $yla_n
}

# SUPPLIES
# avdd: the loads' track, the switches' pfets and a latch rail above its pfets. avss: one rail
# under everything, reached by the rings of the switch and latch rows and of both tails.
set ylvdd [expr {$latch_yp + [tallest $latch_columns 0] + 1.0}]
tracks [list avdd $yvdd] -1e9 [expr {$latch_x - 1}]
tracks [list avdd $ylvdd] [expr {$latch_x - 1}] 1e9
hwire $yvdd $sw_x [expr {$latch_x - 1.5}]
rect m3 [expr {$latch_x - 1.7}] $yvdd [expr {$latch_x - 1.3}] $ylvdd
hwire $ylvdd [expr {$latch_x - 1.5}] $latch_end
lappend pins [list avss [expr {[dict get $mt left] + 0.6}] [expr {$ty1 + 0.265}]] [list avss [expr {[dict get $it left] + 0.6}] [expr {$iy1 + 0.265}]]
select top cell
set yvss [expr {[magic::i2u [lindex [box values] 1]] - 1.0}]
tracks [list avss $yvss]
hwire $yvss $sw_x $latch_end

# LABELS
text avdd $sw_x $yvdd m3
text avdd $latch_end $ylvdd m3
text avss $sw_x $yvss m3
foreach net {clk outp outn} {
    lassign [dict get $spans $net] xa xb yy
    hwire $yy $xb $latch_end
    text $net $latch_end $yy m3
}
text la_p [expr {$latch_x - 1.8}] $yla_p m3
text la_n [expr {$latch_x - 2.8}] $yla_n m3
text pa_p [expr {$xrise_p + 0.5}] $ypa_p m3
text pa_n [expr {$xrise_n + 0.5}] $ypa_n m3

# OUTPUT
# Two nets' m2 drops that overlap would short, so a clash stops the build before any GDS is written.
if {[clashes]} { puts stderr "m2 drops of different nets overlap"; exit 1 }
select top cell
puts "cell box (um): [lmap v [box values] {magic::i2u $v}]"
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
