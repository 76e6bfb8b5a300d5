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
# Sizes (um) as in the schematic. The order follows the chain from sh1 to the track gates, so the
# weak delay stages drive short tracks, and the one long return is trk, whose driver also carries
# both sampling switches. Each transmission gate takes two half-empty columns, because its pfet
# gate drops to avss and its nfet gate rises to avdd, and in one column the two drops would overlap.
set timing_columns [list \
    [inverter trk sh_d1 0.42 0.84 0.31] \
    [inverter sh_d1 sh_d2 0.42 0.84 0.31] \
    [inverter sh_d2 sh_d3 1 2] \
    [list [list $pfet 1 0.15 sh_d2m avss sh_d2 1] {}] \
    [list {} [list $nfet 1 0.15 sh_d2m avdd sh_d2 1]] \
    [inverter sh_d2m sh_b 2 4] \
    [inverter sh_d3 sh 2 4] \
    [inverter sh sh_s1 0.42 0.84 0.2] \
    [inverter sh_s1 sh_sense 0.42 0.84 0.2] \
    [list [list $pfet 4 0.15 cn_pre sh_sense cn_x 0] [list $nfet 2 0.15 cn_pre sh_sense avss 0]] \
    [list [list $pfet 4 0.15 cn_x trk_in_buf avdd 1] [list $nfet 2 0.15 cn_pre trk_in_buf avss 0]] \
    [inverter trk_in_b trk_in_buf 0.5 1] \
    [inverter trk_in trk_in_b 1.5 3] \
    [inverter cn_pre cn_pre_b 1 2] \
    [inverter cn_pre_b cn 2 4] \
    [list [list $pfet 1 0.15 cn_pre_d avss cn_pre 1] {}] \
    [list {} [list $nfet 1 0.15 cn_pre_d avdd cn_pre 1]] \
    [inverter cn_pre_d cn_b 2 4] \
    [inverter cn cn_s1 0.42 0.84 0.5] \
    [list [list $pfet 6 0.15 trk_b cn_s1 avdd 0] [list $nfet 4 0.15 trk_b_x cn_s1 avss 1]] \
    [list [list $pfet 6 0.15 trk_b trk_in avdd 0] [list $nfet 4 0.15 trk_b trk_in trk_b_x 0]] \
    [inverter trk_b trk 2.5 8]]

# TRACK HEIGHTS
# Track number from the nfet side, 0.8 um apart. Nets on one height have spans at least a column
# apart, and nets with pins in one row only take the track nearest that row.
set heights {
    sh_d1 0 sh_d3 0 sh_s1 0 trk_in_buf 0 cn_pre_b 0 cn_pre_d 0 cn_s1 0 trk_b_x 0
    trk 1
    sh_d2 2 sh 2 sh_sense 2 trk_b 2
    sh_d2m 3 cn_pre 3 cn_b 3
    sh_b 4 trk_in_b 4 cn 4
    cn_x 5 trk_in 5
}
set ntracks 6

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
# trk and trk_b rise on m4 at the middle of the cell, so that both switches see the same run.
set xc [expr {($xwest + $xeast) / 2.0}]
set ynorth [expr {$yvdd + 1.0}]
set ysouth [expr {$yvss - 1.0}]
foreach net {trk_b trk} xx [list [expr {$xc - 0.45}] [expr {$xc + 0.45}]] {
    lassign [dict get $spans $net] xa xb yy
    hwire $yy [expr {min($xa, $xx)}] [expr {max($xb, $xx)}]
    via3 $xx $yy
    rect m4 [expr {$xx - 0.165}] $yy [expr {$xx + 0.165}] $ynorth
    dict set exits $net [list $xx [expr {$ynorth - 0.2}] m4]
}

# SOUTH EXITS
# The switch clocks drop on m4 at their driver's drain towards the comparator. cn_b and sh_b have no
# other pin on their tracks, so each stub is lengthened to the m3 minimum area.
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
