# DEVICE SIZES (um)
set mn_w 50;  set mn_l 0.5;  set mn_nf 5     ;# native MN, 10 um fingers
set mp_w 1;   set mp_l 0.35                  ;# MP
set gap_well 1.0                             ;# MP's nwell to MN's ring
set cb_side 23                               ;# bootstrap MIM, 1.07 pF

# SETUP
drc off
snap internal
set top sample_switch
load $top
set cells {}

source [file join [file dirname [info script]] draw.tcl]

# Via column over a diffusion strip: one tall via1 box, which Magic fills with cuts
proc viastack {x y height} { centred $x $y 0.26 $height; sky130::via1_draw }

# PLACEMENT
# MN in the middle and MP to its west. vin joins the MN strips at their north ends and leaves to
# the west, top joins them at their south ends and leaves to the east. Feeding the strips from
# opposite ends keeps the bars short where they cross the other net's strips. Buses across the
# middle of the fingers measured 1.4 fF more between top and vin.
set xn 9.0
set yn 8.0
set mn_wf [expr {double($mn_w) / $mn_nf}]
set mn [place sky130_fd_pr__nfet_03v3_nvt $xn $yn [list w $mn_wf l $mn_l nf $mn_nf viagb 100]]
lassign $mn nx1 ny1 nx2 ny2

set bar_h 0.8
set ybar_vin [expr {$yn + $mn_wf / 2.0 - 0.6}]
set ybar_top [expr {$yn - $mn_wf / 2.0 + 0.6}]

set mp_params [list w $mp_w l $mp_l nf 1 viagb 100]
set mp_half [lindex [devcell sky130_fd_pr__pfet_01v8_lvt $mp_params] 1 2]
set xp [expr {$nx1 - $gap_well - $mp_half}]
set yp $ybar_top
set mp [place sky130_fd_pr__pfet_01v8_lvt $xp $yp $mp_params]
lassign $mp px1 py1 px2 py2

# MN STRIPS
# Strips alternate from the west edge: vin, top, vin, top, vin, top.
set pitch [expr {$mn_l + 0.29}]
set strips {}
for {set i 0} {$i <= $mn_nf} {incr i} { lappend strips [expr {$xn + ($i - $mn_nf / 2.0) * $pitch}] }
foreach xs $strips net [lrepeat [expr {($mn_nf + 1) / 2}] vin top] {
    viastack $xs [expr {$net eq "vin" ? $ybar_vin : $ybar_top}] [expr {$bar_h - 0.1}]
}

# MN gate strap along the bottom contacts
set ygate_n [expr {$yn - $mn_wf / 2.0 - 0.275}]
set half_gate [expr {($mn_nf - 1) / 2.0 * $pitch + 0.23}]
rect m1 [expr {$xn - $half_gate}] [expr {$ygate_n - 0.115}] [expr {$xn + $half_gate}] [expr {$ygate_n + 0.115}]

# MP EXITS
# Drain and source leave sideways in m1, vin to the west and top to the east.
lassign [sideways $xp $yp $mp_l $px1 $px2] xl xr
set ygate_p [expr {$yp - $mp_w / 2.0 - 0.32}]
via1 $xp $ygate_p
set yspare [expr {$yp + $mp_w / 2.0 + 0.32}]
rect m1 [expr {$xp - 0.2}] [expr {$yspare - 0.115}] [expr {$xp + 0.2}] [expr {$yspare + 0.115}]
set yring_p [expr {$py1 + 0.265}]
set xvdd [expr {$xp - 0.6}]
via1 $xvdd $yring_p

# BARS
set xeast [expr {$nx2 + 0.3}]
set xvin_end [expr {[lindex $strips end-1] + 0.13}]
rect m2 [expr {$xl - 0.13}] [expr {$ybar_vin - $bar_h / 2.0}] $xvin_end [expr {$ybar_vin + $bar_h / 2.0}]
vwire $xl $yp $ybar_vin
rect m2 [expr {$xr - 0.13}] [expr {$ybar_top - $bar_h / 2.0}] $xeast [expr {$ybar_top + $bar_h / 2.0}]

# SOUTH EXITS
# MN's gate, MP's gate and the two rings leave south on m2, rise to m4 and drop to the bootstrap rows.
set ysouth [expr {$ny1 - 0.7}]
set yring_n [expr {$ny1 + 0.325}]
set xvss [expr {$xn + 1.6}]
via1 $xn $ygate_n
via1 $xvss $yring_n
vwire $xn $ysouth $ygate_n
vwire $xvss $ysouth $yring_n
vwire $xp $ysouth $ygate_p
vwire $xvdd $ysouth $yring_p

# BOOTSTRAP ROWS
# Two rows of columns under MN, each a pfet row over an nfet row with m3 tracks between them: the
# thick-oxide devices next to MN, whose gate they drive, and the 1.8 V mode logic below them. The
# thick pfets' wells sit on boost, so their rings route to the boost track.
set thick_n sky130_fd_pr__nfet_g5v0d10v5
set thick_p sky130_fd_pr__pfet_g5v0d10v5
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set thick_columns [list \
    [list [list $thick_p 2 0.5 boost charge avdd 0 boost] [list $thick_n 2 0.5 charge trk_b avss 0]] \
    [list [list $thick_p 0.42 0.5 charge boot_b gate 0 boost] [list $thick_n 1 0.5 charge clamp avss 0]] \
    [list [list $thick_p 4 0.5 gate trk_b boost 0 boost] [list $thick_n 4 0.5 gate trk_b avss 0]] \
    [list {} [list $thick_n 4 0.5 gate trk_b avss 0]] \
    [list {} [list $thick_n 4 0.5 bottom charge vin 0]]]
set logic_columns [list \
    [list [list $pfet 0.84 0.15 boot_b boot avdd 0] [list $nfet 0.84 0.15 boot_b boot avss 0]] \
    [list [list $pfet 0.84 0.15 clamp trk avdd 0] [list $nfet 1.5 0.15 clamp trk clamp_x 0]] \
    [list [list $pfet 0.84 0.15 clamp boot avdd 0] [list $nfet 1.5 0.15 clamp_x boot avss 0]] \
    [list [list $pfet 0.84 0.15 pgate boot trk_b 0] [list $nfet 0.84 0.15 pgate boot_b trk_b 0]] \
    [list [list $pfet 0.84 0.15 pgate boot_b avdd 0] {}] \
    [list {} [list $nfet 1 0.15 bottom clamp avss 0]]]

# Row geometry: gate edges on one line per row, tracks 0.8 um apart between the rows, the body
# track above the pfets and avss below the nfets.
set xrow [expr {$nx2 - [width 2.0 $thick_columns] + 2.0}]
proc rowpair {x ytop gap list names} {
    global verticals
    set hp [tallest $list 0]
    set hn [tallest $list 1]
    set ybody [expr {$ytop - 0.5}]
    set yedge_p [expr {$ybody - 1.0 - 2 * $hp}]
    set yt0 [expr {$yedge_p - 0.95}]
    set yedge_n [expr {$yt0 - 0.8 * ([llength $names] - 1) - 0.95}]
    set yvss [expr {$yedge_n - 2 * $hn - 1.0}]
    foreach column $list {
        set one [list $column]
        set x [columns $x [expr {$yedge_p + [tallest $one 0]}] [expr {$yedge_n - [tallest $one 1]}] $gap $one]
    }
    set ytracks {}
    foreach net $names { lappend ytracks $net [expr {$yt0 - 0.8 * [lsearch $names $net]}] }
    return [list $ybody $ytracks $yvss $x]
}

# The nets that reach 1.8 V devices (boot_b, clamp, trk_b) keep vin between them and the boosted ones.
set thick_nets {charge gate bottom vin boot_b clamp trk_b}
lassign [rowpair $xrow [expr {$ysouth - 1.2}] 2.0 $thick_columns $thick_nets] ybody_a tracks_a yvss_a xend_a
set yavdd_a [expr {$ybody_a + 0.8}]
tracks $tracks_a
tracks [list boost $ybody_a avdd $yavdd_a avss $yvss_a]

set spans_a $spans
set pins {}

set logic_nets {bottom trk boot boot_b pgate clamp clamp_x trk_b}
lassign [rowpair $xrow [expr {$yvss_a - 1.0}] 1.4 $logic_columns $logic_nets] yavdd_b tracks_b yvss_b xend_b
tracks $tracks_b
tracks [list avdd $yavdd_b avss $yvss_b]
set spans_b $spans

# BOOTSTRAP CAPACITOR
# North of MN, beyond the vin bar, turned so that its lower plate's m4 strip faces west.
set cb [devcell sky130_fd_pr__cap_mim_m3_1 [list w $cb_side l $cb_side]]
lassign [lindex $cb 1] cbx1 cby1 cbx2 cby2
set xcb [expr {$nx2 - $cbx2}]
set ycb [expr {$ny2 + 2.0 - $cby1}]
box 0 0 0 0
getcell [lindex $cb 0] 180 child 0 0 parent [um $xcb] [um $ycb]
set cb_south [expr {$ycb + $cby1}]
set cb_west [expr {$xcb - $cbx2}]

# COLUMNS
# Every net that joins rows, the capacitor or the switch runs on m4 in its own column and lands on its
# m3 tracks, each track lengthened to the column.
proc land {spans net x} {
    lassign [dict get $spans $net] xa xb yy
    hwire $yy [expr {min($xa, $x)}] [expr {max($xb, $x)}]
    via3 $x $yy
    return $yy
}
proc column {x y1 y2} { rect m4 [expr {$x - 0.15}] [expr {min($y1,$y2) - 0.2}] [expr {$x + 0.15}] [expr {max($y1,$y2) + 0.2}] }
proc stack_m2_m4 {x y} { via2 $x $y; centred $x $y 0.5 0.5; paint m3; via3 $x $y }

set xcol(bottom) [expr {$cb_west + 0.24}]
set xcol(boost) [expr {$cb_west + 3.0}]
set xcol(vin) [expr {$xcol(boost) + 1.0}]
foreach net {clamp boot_b avdd trk_b} index {0 1 2 3} { set xcol($net) [expr {$xcol(vin) + 1.0 + $index * 1.0}] }

# capacitor plates: the top plate's m4 sheet from the south, the lower plate's strip from below
set ya [land $spans_a boost $xcol(boost)]
column $xcol(boost) $ya [expr {$cb_south + 1.0}]
set ya [land $spans_a bottom $xcol(bottom)]
set yb [land $spans_b bottom $xcol(bottom)]
column $xcol(bottom) $yb [expr {$cb_south + 1.0}]

# input: the vin bar runs west to the cell edge, where the pin is
set ya [land $spans_a vin $xcol(vin)]
column $xcol(vin) $ya $ybar_vin
stack_m2_m4 $xcol(vin) $ybar_vin
set xwest [expr {min($xrow, $cb_west) - 1.2}]
rect m2 $xwest [expr {$ybar_vin - 0.15}] $xl [expr {$ybar_vin + 0.15}]

# rows to each other and to the pins
foreach net {clamp boot_b trk_b} {
    column $xcol($net) [land $spans_a $net $xcol($net)] [land $spans_b $net $xcol($net)]
}
column $xcol(avdd) [land $spans_a avdd $xcol(avdd)] [land $spans_b avdd $xcol(avdd)]

# switch to rows: MN's gate and ring, MP's gate and ring
foreach net {gate avss pgate} x [list $xn $xvss $xp] {
    stack_m2_m4 $x $ysouth
    set spans [expr {$net eq "pgate" ? $spans_b : $spans_a}]
    column $x $ysouth [land $spans $net $x]
}
lassign [dict get $spans_a avdd] xa xb yavdd_a
vwire $xvdd $yavdd_a $ysouth
via2 $xvdd $yavdd_a
hwire $yavdd_a $xb $xvdd

# PINS AND LABELS
# The ports that the core brings in run west on their m3 tracks to the cell's west edge, where the
# core rises from them; the bootstrap nets are labelled on their tracks so that they keep their
# names through extraction.
set xpin $xwest
set labels {}
foreach net {trk_b avdd avss trk boot} spans [list $spans_a $spans_a $spans_a $spans_b $spans_b] {
    lassign [dict get $spans $net] xa xb yy
    hwire $yy $xpin $xa
    lappend labels $net $xpin $yy m3
}

# The logic row's avss joins the pin on m2 at the west edge. m4 stays off the cell's south end,
# where the core's trk_in and boot runs pass the n-side switch.
lassign [dict get $spans_b avss] xa xb yvss_b
hwire $yvss_b $xpin $xa
set xjoin [expr {$xpin + 0.4}]
vwire $xjoin $yvss_b $yvss_a
via2 $xjoin $yvss_b
via2 $xjoin $yvss_a
lappend labels vin $xwest $ybar_vin m2 top [expr {$xeast - 0.2}] $ybar_top m2
foreach {name x y layer} $labels { text $name $x $y $layer }
foreach {net spans} [list gate $spans_a boost $spans_a charge $spans_a bottom $spans_a pgate $spans_b clamp $spans_b boot_b $spans_b] {
    lassign [dict get $spans $net] xa xb yy
    text $net $xa $yy m3
}

# OUTPUT
# Two nets' m2 drops that overlap would short, so a clash stops the build before any GDS is written.
if {[clashes]} { puts stderr "m2 drops of different nets overlap"; exit 1 }
select top cell
puts "cell box (um): [lmap v [box values] {magic::i2u $v}]"
foreach {name x y layer} $labels { puts "label $name $layer [format {%.3f %.3f} $x $y]" }
file mkdir build/layout
gds write build/layout/sample_switch.gds
quit -noprompt
