# DEVICE SIZES (um)
set mn_w 50;  set mn_l 0.5;  set mn_nf 5     ;# native MN, 10 um fingers
set mp_w 1;   set mp_l 0.35                  ;# MP
set gap_well 1.0                             ;# MP's nwell to MN's ring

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
# trk and trk_b stay east of the vin column, and avss leaves east of trk.
set ysouth [expr {$ny1 - 0.7}]
set yring_n [expr {$ny1 + 0.325}]
set xvss [expr {$xn + 1.6}]
via1 $xn $ygate_n
via1 $xvss $yring_n
vwire $xn $ysouth $ygate_n
vwire $xvss $ysouth $yring_n
vwire $xp $ysouth $ygate_p
vwire $xvdd $ysouth $yring_p

# LABELS
set ylabel [expr {$ysouth + 0.3}]
set labels [list vin [expr {$xl + 0.2}] $ybar_vin top [expr {$xeast - 0.2}] $ybar_top \
    trk $xn $ylabel trk_b $xp $ylabel avdd $xvdd $ylabel avss $xvss $ylabel]
foreach {name x y} $labels { text $name $x $y m2 }

# OUTPUT
select top cell
puts "cell box (um): [lmap v [box values] {magic::i2u $v}]"
foreach {name x y} $labels { puts "label $name m2 [format {%.3f %.3f} $x $y]" }
file mkdir build/layout
gds write build/layout/sample_switch.gds
quit -noprompt
