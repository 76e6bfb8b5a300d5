# SETUP
drc off
snap internal
set top track_timing
load $top
set cells {}

source [file join [file dirname [info script]] draw.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

proc inverter {input output wn wp {l 0.15}} {
    global nfet pfet
    return [list [list $pfet $wp $l $output $input avdd 0] [list $nfet $wn $l $output $input avss 0]]
}

# COLUMNS
# Sizes (um) as in the schematic. The columns follow the chain from the connect drivers in the west
# to the track gates in the east, so every stage drives a neighbour. The long returns are cn_s1,
# which acts only when tracking starts, and trk_in, which the control drives. The cn driver is
# drawn as two halves in parallel to keep the pfet row low.
set timing_columns [list \
    [inverter trk_in trk_in_b 1.5 3] \
    [inverter cn cn_s1 0.42 0.84 0.5] \
    [inverter cn cn_b 7 3] \
    [inverter cn_pre_b cn 1 8] \
    [inverter cn_pre_b cn 1 8] \
    [list [list $pfet 1.25 0.15 cn_pre_b trk_in_b avdd 0] [list $nfet 1.5 0.15 cn_x trk_in_b avss 1]] \
    [list [list $pfet 1.25 0.15 cn_pre_b sh_sense avdd 0] [list $nfet 1.5 0.15 cn_pre_b sh_sense cn_x 0]] \
    [inverter sh_s1 sh_sense 0.75 1] \
    [inverter sh_b sh_s1 0.42 0.5 0.25] \
    [inverter sh sh_b 0.42 12] \
    [inverter sh_d5 sh 4.5 0.84] \
    [inverter sh_d4 sh_d5 0.7 3] \
    [inverter sh_d3 sh_d4 0.5 0.42] \
    [inverter sh_d2 sh_d3 0.6 0.7] \
    [inverter sh_d1 sh_d2 0.5 0.42 0.18] \
    [list [list $pfet 1.1 0.15 sh_d1 trk_in avdd 0] [list $nfet 6 0.15 sh_d1 trk avss 0]] \
    [inverter trk_b trk 1.0 8] \
    [list [list $pfet 1 0.15 trk_b cn_s1 avdd 0] [list $nfet 4 0.15 trk_b_x cn_s1 avss 1]] \
    [list [list $pfet 10 0.15 trk_b trk_in avdd 0] [list $nfet 4 0.15 trk_b trk_in trk_b_x 0]]]

# TRACK HEIGHTS
# Track number from the nfet side, 0.8 um apart. Nets on one height have spans at least a column
# apart, and the two long nets take the top tracks.
set heights {
    trk_in_b 0 cn_x 0 sh_s1 0 sh_b 0 sh 0 sh_d5 0 sh_d4 0 sh_d3 0 sh_d2 0 sh_d1 0 trk 0 trk_b 0
    cn 1 sh_sense 1 trk_b_x 1
    cn_b 2 cn_pre_b 2
    trk_in 3
    cn_s1 4
}
set ntracks 5

# ROWS
# Every pfet has its gate edge on one line above the channel and every nfet on one line below, so
# a small device's drops stay short however tall its row neighbours are.
set x0 2.0
set yedge_n 0.0
set yt0 [expr {$yedge_n + 0.95}]
set ytop [expr {$yt0 + 0.8 * ($ntracks - 1)}]
set yedge_p [expr {$ytop + 0.95}]
set x $x0
foreach column $timing_columns {
    set one [list $column]
    set x [columns $x [expr {$yedge_p + [tallest $one 0]}] [expr {$yedge_n - [tallest $one 1]}] 1.4 $one]
}
set xend $x

set ytracks {}
foreach {net k} $heights { lappend ytracks $net [expr {$yt0 + 0.8 * $k}] }
tracks $ytracks

# SUPPLIES
set xwest [expr {$x0 - 1.0}]
set xeast [expr {$xend - 1.4 + 0.6}]
set yvdd [expr {$yedge_p + 2 * [tallest $timing_columns 0] + 1.0}]
set yvss [expr {$yedge_n - 2 * [tallest $timing_columns 1] - 1.0}]
tracks [list avdd $yvdd avss $yvss]
hwire $yvdd $xwest $xeast
hwire $yvss $xwest $xeast

# trk_in from the east edge
lassign [dict get $spans trk_in] xa xb yy
hwire $yy $xb $xeast

# NORTH EXITS
# trk and trk_b rise on m4 at their drivers, run west over the avdd rail and leave at the middle of
# the cell, so that both switches see the same run. trk_b rises east of trk and runs above it, and
# the two runs are 1.5 um apart to keep their coupling low.
set xc [expr {($xwest + $xeast) / 2.0}]
set ynorth [expr {$yvdd + 3.5}]
foreach net {trk trk_b} xx [list [expr {$xc - 0.45}] [expr {$xc + 0.45}]] yrun [list [expr {$yvdd + 1.0}] [expr {$yvdd + 2.5}]] {
    lassign [dict get $spans $net] xa xb yy
    via3 $xb $yy
    rect m4 [expr {$xb - 0.165}] $yy [expr {$xb + 0.165}] [expr {$yrun + 0.165}]
    rect m4 $xx [expr {$yrun - 0.165}] $xb [expr {$yrun + 0.165}]
    rect m4 [expr {$xx - 0.165}] [expr {$yrun - 0.165}] [expr {$xx + 0.165}] $ynorth
    dict set exits $net [list $xx [expr {$ynorth - 0.2}] m4]
}

# SOUTH EXITS
# The switch clocks drop on m4 at the west end of their tracks towards the comparator. cn_b has no
# other pin on its track, so each stub is lengthened to the m3 minimum area.
set ysouth [expr {$yvss - 1.0}]
foreach net {cn cn_b sh sh_b} {
    lassign [dict get $spans $net] xa xb yy
    hwire $yy [expr {$xa - 0.2}] [expr {$xa + 0.2}]
    via3 $xa $yy
    rect m4 [expr {$xa - 0.165}] $ysouth [expr {$xa + 0.165}] $yy
    dict set exits $net [list $xa [expr {$ysouth + 0.2}] m4]
}

# LABELS
dict set exits trk_in [list $xeast [lindex [dict get $spans trk_in] 2] m3]
dict set exits avdd [list $xwest $yvdd m3]
dict set exits avss [list $xwest $yvss m3]
dict for {net where} $exits { text $net {*}$where }

# OUTPUT
# Two nets' m2 drops that overlap would short, so a clash stops the build before any GDS is written.
if {[clashes]} { puts stderr "m2 drops of different nets overlap"; exit 1 }
select top cell
puts "cell box (um): [lmap v [box values] {magic::i2u $v}]"
dict for {net where} $exits { puts "label $net [lindex $where 2] [format {%.3f %.3f} {*}[lrange $where 0 1]]" }
file mkdir build/layout
gds write build/layout/track_timing.gds
quit -noprompt
