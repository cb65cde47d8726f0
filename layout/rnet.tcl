namespace path sg13g2

# Every device is placed by the bottom edge of its thick-oxide box, which lies 1.01 um
# outside the channel and 0.93 um beside the outer diffusion column. Rows of
# guard rings then abut and share one thick-oxide region.
set pitch 0.98
set toxside 0.93
set toxend 1.01

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Each transistor is drawn in its own cell, because the generators always draw at the
# origin. Its labels go, and the ring's metal is cut where the gate strap leaves, with
# 0.1 um of metal kept beyond the last contacts for their endcap. Gate straps at both
# ends keep the ring 0.41 um from the channel (pSD.j1).
proc hvnmos {name xleft w nf gate_up} {
    global pitch toxside toxend
    load $name
    box 0 0 0 0
    sg13_hv_nmos_draw [dict merge [sg13_hv_nmos_defaults] \
        [list w $w l 0.6 nf $nf guard 1 conn_gates 1 viagate 0 topc 1 botc 1]]
    box -20um -20um 20um 20um
    erase labels
    set edge [expr {($gate_up ? 1 : -1) * ($w / 2.0 + $toxend)}]
    set side [expr {$gate_up ? -1 : 1}]
    set y1 [expr {$edge + $side * 0.3}]
    set y2 [expr {$edge + $side * 0.55}]
    box -0.6um ${y1}um 0.6um ${y2}um
    erase m1
    set y1 [expr {$edge + $side * 0.34}]
    set y2 [expr {$edge + $side * 0.5}]
    box -0.6um ${y1}um -0.5um ${y2}um
    paint m1
    box 0.5um ${y1}um 0.6um ${y2}um
    paint m1
    select top cell
    set cellbox [box values]

    set half [expr {$nf * $pitch / 2.0 + $toxside}]
    set xc [expr {$xleft + $half}]
    set yc [expr {$w / 2.0 + $toxend}]
    load rnet
    box 0 0 0 0
    getcell $name
    move to [expr {$xc + [lindex $cellbox 0]}]um [expr {$yc + [lindex $cellbox 1]}]um
    return [list $xc [expr {$xleft + 2 * $half}] [expr {2 * $yc}]]
}

proc column {xc nf k} {
    global pitch
    return [expr {$xc + ($k - $nf / 2.0) * $pitch}]
}

# gate strap out to y through the window in the ring's metal
proc gate_riser {xc edge y} {
    set side [expr {$y > $edge ? -1 : 1}]
    rect m1 [expr {$xc - 0.15}] [expr {$edge + $side * 0.8}] [expr {$xc + 0.15}] $y
}

# R1 IN ITS OWN CELL
load rppd_1
box 0 0 0 0
rppd_draw [dict merge [rppd_defaults] {w 5.5 l 2.05 bar 0 guard 0}]

# DEVICES
load rnet
box 0 0 0 0
lassign [hvnmos mrd 0 10 9 1] mrd_x mrd_right mrd_top    ;# MRD 90u/0.6 ng=9
lassign [hvnmos mr $mrd_right 10 12 1] mr_x mr_right mr_top    ;# MR 120u/0.6 ng=12
lassign [hvnmos md $mr_right 20 8 0] md_x md_right md_top    ;# MD 160u/0.6 ng=8

# ANODE: every MRD column and MR's drains up to one wide Metal2 bus
set anode_low [expr {$mr_top + 1.0}]
set anode_high [expr {$anode_low + 3.0}]
for {set k 0} {$k <= 9} {incr k} {
    set x [column $mrd_x 9 $k]
    rect m2 [expr {$x - 0.1}] 5 [expr {$x + 0.1}] $anode_low
}
for {set k 0} {$k <= 12} {incr k 2} {
    set x [column $mr_x 12 $k]
    rect m2 [expr {$x - 0.1}] 5 [expr {$x + 0.1}] $anode_low
}
rect m2 0.3 $anode_low [expr {$mr_right - 0.3}] $anode_high

# RM: MR's sources and MD's drains down to a Metal2 bus under the row
set rm_high -0.8
set rm_low -2.3
for {set k 1} {$k < 12} {incr k 2} {
    set x [column $mr_x 12 $k]
    rect m2 [expr {$x - 0.1}] $rm_high [expr {$x + 0.1}] 5
}
for {set k 0} {$k <= 8} {incr k 2} {
    set x [column $md_x 8 $k]
    rect m2 [expr {$x - 0.1}] $rm_high [expr {$x + 0.1}] 10
}

# MD's gate strap joins RM below the ring
gate_riser $md_x 0 $rm_low
rect m1 [expr {$md_x - 0.3}] [expr {$rm_low + 0.25}] [expr {$md_x + 0.3}] [expr {$rm_high - 0.25}]
rect via1 [expr {$md_x - 0.2}] [expr {$rm_low + 0.35}] [expr {$md_x + 0.2}] [expr {$rm_high - 0.35}]

# MD's sources over its gate strap to a VSS bus on its ring
set vss_low [expr {$md_top + 0.3}]
set vss_high [expr {$md_top + 1.0}]
for {set k 1} {$k < 8} {incr k 2} {
    set x [column $md_x 8 $k]
    rect m2 [expr {$x - 0.1}] 12 [expr {$x + 0.1}] $vss_high
}
rect m1 [expr {$mr_right + 0.2}] [expr {$md_top + 0.25}] [expr {$md_right - 0.2}] $vss_high
foreach k {1 4 7} {
    set x [column $md_x 8 $k]
    rect m1 [expr {$x - 0.15}] [expr {$md_top - 0.45}] [expr {$x + 0.15}] $vss_high
}
rect m2 [expr {$mr_right + 0.2}] $vss_low [expr {$md_right - 0.2}] $vss_high
rect via1 [expr {$mr_right + 0.4}] [expr {$vss_low + 0.1}] [expr {$md_right - 0.4}] [expr {$vss_high - 0.1}]

# R1 beside MD: its lower head on the RM bus, its upper head is VRST
set r1_left [expr {$md_right + 1.2}]
box ${r1_left}um ${rm_low}um ${r1_left}um ${rm_low}um
getcell rppd_1
move to ${r1_left}um [expr {$rm_low - 0.2}]um
set r1_box [box values]
set r1_right [lindex $r1_box 2]
set r1_top [lindex $r1_box 3]
set r1_bottom [lindex $r1_box 1]
rect m2 [expr {$mr_x - 6}] $rm_low [expr {$md_right + 0.5}] $rm_high
rect m2 $md_right [expr {$r1_bottom + 0.005}] [expr {$r1_right - 0.07}] [expr {$r1_bottom + 0.375}]

# gates out over the ANODE bus on Metal1
set pad_low [expr {$anode_high + 0.6}]
set pad_high [expr {$pad_low + 0.6}]
gate_riser $mrd_x $mrd_top $pad_high
gate_riser $mr_x $mr_top $pad_high
rect m1 [expr {$mrd_x - 0.3}] $pad_low [expr {$mrd_x + 0.3}] $pad_high
rect m1 [expr {$mr_x - 0.3}] $pad_low [expr {$mr_x + 0.3}] $pad_high

# rings joined between neighbours
foreach edge [list $mrd_right $mr_right] {
    rect m1 [expr {$edge - 0.4}] 2 [expr {$edge + 0.4}] 9
}

# PORTS
proc port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
port ANODE m2 [expr {$mr_x - 1}] $anode_low [expr {$mr_x + 1}] $anode_high
port RG m1 [expr {$mr_x - 0.3}] $pad_low [expr {$mr_x + 0.3}] $pad_high
port RGB m1 [expr {$mrd_x - 0.3}] $pad_low [expr {$mrd_x + 0.3}] $pad_high
port VSS m1 [expr {$mr_right - 0.4}] 2 [expr {$mr_right + 0.4}] 9
port VRST m2 [expr {$r1_left + 1}] [expr {$r1_top - 0.3}] [expr {$r1_right - 1}] [expr {$r1_top - 0.1}]

select top cell
gds write build/layout/rnet.gds
quit -noprompt
