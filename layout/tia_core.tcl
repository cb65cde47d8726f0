# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hbar {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vbar {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# one cut between two metals, with pads on both
proc via {level x y} {
    set lower [list m1 m2 m3 m4 m5]
    set upper [list m2 m3 m4 m5 m6]
    set index [expr {$level - 1}]
    if {$level == 5} {
        rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        return
    }
    rect [lindex $lower $index] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect [lindex $upper $index] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# intermediate pads are widened to the minimum metal area
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
        }
    }
}

proc pin {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

proc device {cell generator parameters} {
    load $cell
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
}

proc place {cell x y {orientation 0}} {
    load tia_core
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
}

# Strip k of a MOS of nf fingers; even strips are drains, odd ones sources
proc strip {x nf l k {mirror 1}} {
    return [expr {$x + $mirror * ($k - $nf / 2.0) * ($l + 0.38)}]
}

# Drain and source straps on Metal2 across the strips of a placed MOS, with a cut on
# each strip of their own net. Returns the bar ends {dx1 dx2 dy sx1 sx2 sy gy}.
# A device with gate contacts at one end only has its strips 0.095 um below its origin.
proc straps {x y w l nf {mirror 1} {offset 0.33} {width 0.3} {both 0}} {
    set centre [expr {$both ? $y : $y - 0.095}]
    set dy [expr {$centre + $offset}]
    set sy [expr {$centre - $offset}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip $x $nf $l $k $mirror]
        if {$k % 2 == 0} {
            lappend drains $sx
            via 1 $sx $dy
        } else {
            lappend sources $sx
            via 1 $sx $sy
        }
    }
    set dx2 [expr {[tcl::mathfunc::max {*}$drains] + 0.15}]
    set dx1 [expr {[tcl::mathfunc::min {*}$drains] - 0.15}]
    set sx1 [expr {[tcl::mathfunc::min {*}$sources] - 0.15}]
    set sx2 [expr {[tcl::mathfunc::max {*}$sources] + 0.15}]
    hbar m2 $dx1 $dx2 $dy $width
    hbar m2 $sx1 $sx2 $sy $width
    return [list $dx1 $dx2 $dy $sx1 $sx2 $sy [expr {$y + $w / 2.0 + ($both ? 0.22 : 0.125)}]]
}

# Metal2 over a whole gate row and on to x, taller than the row so that it leaves no notch
proc gate_bus {x gy l nf to} {
    set span [expr {$nf / 2.0 * ($l + 0.38) + 0.1}]
    hbar m2 [expr {min($x - $span, $to)}] [expr {max($x + $span, $to)}] $gy 0.4
}

set mos {topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100}
# gates contacted at both ends keep the pSD edges clear of the poly ends
set both {topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100}

# DEVICES
device unit_m3 sg13_lv_nmos [dict merge $mos {w 1.5 l 0.2 nf 3 guard 0}]
device unit_m6 sg13_lv_nmos [dict merge $mos {w 1.6 l 0.2 nf 3 guard 0}]
device unit_mfr sg13_lv_nmos [dict merge $mos {w 1.5 l 0.2 nf 3 guard 0}]
device dummy sg13_lv_nmos [dict merge $mos {w 1.5 l 0.2 nf 1 guard 0}]
device hv1 sg13_hv_nmos [dict merge $both {w 5 l 0.45 nf 8 guard 1}]
device hv2 sg13_hv_nmos [dict merge $both {w 5 l 0.45 nf 2 guard 1}]
device mxk sg13_lv_pmos [dict merge $both {w 4 l 0.13 nf 2 guard 1}]
device mib sg13_lv_pmos [dict merge $both {w 2 l 0.5 nf 15 guard 1}]
device mcl sg13_lv_nmos [dict merge $both {w 2 l 0.13 nf 2 guard 1}]
device mclp sg13_lv_pmos [dict merge $both {w 4 l 0.13 nf 2 guard 1}]
device mpc sg13_lv_pmos [dict merge $both {w 2 l 1 nf 12 guard 1}]
device rppd_1 rppd {w 1 l 21 bar 0 guard 0}
device rppd_2 rppd {w 3 l 4 bar 0 guard 0}
for {set i 1} {$i <= 8} {incr i} {
    device rhigh_$i rhigh {w 0.5 l 46 bar 0 guard 0}
}
device cap_cc cap_cmim {w 26 l 26}
device cap_cr cap_cmim {w 26 l 26}

load tia_core

# MATCHED ROW
# MFR, M3 and M6 in units of three fingers, mirrored about the row centre, so that
# each has its centroid at x = 29.1; a dummy at each end on DFR
set row {mfr m3 m6 m3 m3 m6 m3 mfr}
set unit_width {mfr 1.5 m3 1.5 m6 1.6}
set drain_track {mfr -4.6 m3 -3.0 m6 -3.8}
for {set i 0} {$i < 8} {incr i} {
    set kind [lindex $row $i]
    set x [expr {20 + 2.6 * $i}]
    set mirror [expr {$i < 4 ? 1 : -1}]
    place unit_$kind $x 0 [expr {$mirror == 1 ? "0" : "h"}]
    set w [dict get $unit_width $kind]
    set bars [straps $x 0 $w 0.2 3 $mirror]
    set via_x [expr {$x - $mirror * 0.29}]
    via 2 $via_x [lindex $bars 2]
    vbar m3 $via_x [lindex $bars 2] [dict get $drain_track $kind]
    via 3 $via_x [dict get $drain_track $kind]
    set gate_top [expr {$kind eq "mfr" ? 2.8 : 2.0}]
    vbar m2 $x [lindex $bars 6] $gate_top
}
place dummy 18.1 0 h
place dummy 40.1 0
foreach {x mirror outer} {18.1 -1 17.0 40.1 1 41.2} {
    set drain [expr {$x - $mirror * 0.29}]
    set source [expr {$x + $mirror * 0.29}]
    via 1 $drain 0.235
    hbar m2 [expr {$drain - 0.3}] [expr {$drain + 0.3}] 0.235
    via 1 $source -0.425
    via 2 $drain 0.235
    vbar m3 $drain 0.235 -4.6
    via 3 $drain -4.6
    # dummy gate to VSS
    hbar m2 $outer $x 0.875
    vbar m2 $outer 0.875 -0.425
    vbar m1 $outer -0.425 -1.6
    via 1 $outer -0.425
}

# row sources, substrate taps and gate buses
hbar m2 16.85 41.35 -0.425
box values 16.6um -1.68um 41.4um -1.52um
sg13g2::subconn_draw
hbar m1 15.85 42.35 -1.6
vbar m1 42.2 -1.6 -14.0
stack 1 3 42.2 -14.0
hbar m2 22.45 35.75 2.0
hbar m2 19.85 43.65 2.8

# drain tracks
hbar m4 14.35 35.8 -3.0 0.4
hbar m4 24.75 57.6 -3.8 0.4
hbar m4 17.9 41.75 -4.6 0.4

# HV CASCODES
place hv1 6 0
place hv2 6 -9
set hv1 [straps 6 0 5 0.45 8 1 1.2 0.4 1]
set hv2 [straps 6 -9 5 0.45 2 1 1.2 0.4 1]
hbar m2 0.5 [lindex $hv1 1] [lindex $hv1 2] 0.4
hbar m2 0.5 [lindex $hv2 1] [lindex $hv2 2] 0.4
vbar m3 0.8 [lindex $hv1 2] [lindex $hv2 2]
via 2 0.8 [lindex $hv1 2]
via 2 0.8 [lindex $hv2 2]
hbar m2 [lindex $hv1 3] 13.15 [lindex $hv1 5] 0.4
hbar m2 [lindex $hv2 3] 15.65 [lindex $hv2 5] 0.4
gate_bus 6 [lindex $hv1 6] 0.45 8 11.15
gate_bus 6 [lindex $hv2 6] 0.45 2 11.15
vbar m3 11.0 [lindex $hv1 6] [lindex $hv2 6]
via 2 11.0 [lindex $hv1 6]
via 2 11.0 [lindex $hv2 6]
via 2 15.5 [lindex $hv2 5]
vbar m3 15.5 [lindex $hv2 5] -3.0
via 3 15.5 -3.0
# substrate rings to the VSS rail
vbar m1 6 -3.1 -5.9
vbar m1 6 -12.1 -14.0
stack 1 3 6 -14.0

# CLAMP AND SINK SWITCHES
place mxk 13.5 8
set mxk [straps 13.5 8 4 0.13 2 1 0.33 0.3 1]
via 2 13.0 [lindex $mxk 2]
vbar m3 13.0 [lindex $mxk 2] [lindex $hv1 5]
via 2 13.0 [lindex $hv1 5]
hbar m2 [lindex $mxk 3] 14.65 [lindex $mxk 5]
via 2 14.5 [lindex $mxk 5]
vbar m3 14.5 [lindex $mxk 5] -3.0
via 3 14.5 -3.0
gate_bus 13.5 [lindex $mxk 6] 0.13 2 20.15

place mcl 24 6
set mcl [straps 24 6 2 0.13 2 1 0.33 0.3 1]
hbar m2 23.45 [lindex $mcl 4] [lindex $mcl 5]
via 2 24.5 [lindex $mcl 2]
vbar m3 24.5 [lindex $mcl 2] 2.0
via 2 24.5 2.0
via 2 23.6 [lindex $mcl 5]
vbar m3 23.6 [lindex $mcl 5] 2.8
via 2 23.6 2.8
gate_bus 24 [lindex $mcl 6] 0.13 2 22.0
hbar m1 16.0 23.0 5.0
vbar m1 16.0 5.0 -1.6

place mclp 30 7
set mclp [straps 30 7 4 0.13 2 1 0.33 0.3 1]
hbar m2 [lindex $mclp 3] 30.9 [lindex $mclp 5]
via 2 29.5 [lindex $mclp 2]
vbar m3 29.5 [lindex $mclp 2] 2.8
via 2 29.5 2.8
via 2 30.75 [lindex $mclp 5]
vbar m3 30.75 [lindex $mclp 5] 2.0
via 2 30.75 2.0
gate_bus 30 [lindex $mclp 6] 0.13 2 19.85
vbar m3 20.0 [lindex $mclp 6] [lindex $mxk 6]
via 2 20.0 [lindex $mclp 6]
via 2 20.0 [lindex $mxk 6]

# BIAS SOURCES
place mib 25 13
set mib [straps 25 13 2 0.5 15 1 0.33 0.3 1]
hbar m2 16.35 [lindex $mib 1] [lindex $mib 2]
via 2 16.5 [lindex $mib 2]
vbar m3 16.5 [lindex $mib 2] -3.0
via 3 16.5 -3.0
hbar m2 [lindex $mib 3] 33.65 [lindex $mib 5]
via 2 33.5 [lindex $mib 5]
vbar m3 33.5 [lindex $mib 5] 16.5

place mpc 44 13
set mpc [straps 44 13 2 1 12 1 0.33 0.3 1]
via 2 52.4 [lindex $mpc 2]
hbar m2 [lindex $mpc 0] 52.55 [lindex $mpc 2]
vbar m3 52.4 [lindex $mpc 2] -3.8
via 3 52.4 -3.8
via 2 50.9 [lindex $mpc 5]
hbar m2 [lindex $mpc 3] 51.05 [lindex $mpc 5]
vbar m3 50.9 [lindex $mpc 5] 16.5
gate_bus 25 [lindex $mib 6] 0.5 15 44
gate_bus 44 [lindex $mpc 6] 1 12 44

# nwell rings to the VDD rail
vbar m1 13.5 10.62 16.5
vbar m1 25 14.62 16.5
vbar m1 44 14.62 16.5
hbar m1 31.0 33.2 7.0
vbar m1 33.2 7.0 16.5
foreach x {13.5 25 44 33.2} {
    stack 1 3 $x 16.5
}

# RESISTORS
place rppd_1 56 5
via 2 56 15.78
vbar m3 56 15.78 16.5
via 2 56 -5.78
vbar m3 56 -5.78 -3.8
via 3 56 -3.8

place rppd_2 42.5 6.5
via 2 43.5 8.74
vbar m3 43.5 8.74 2.8
via 2 43.5 2.8
via 2 41.5 4.26
vbar m3 41.5 4.26 -4.6
via 3 41.5 -4.6

# RA and RB in four segments each, interleaved A B B A A B B A
set segment_x {}
for {set i 0} {$i < 8} {incr i} {
    set x [expr {119 + 1.4 * $i}]
    lappend segment_x $x
    place rhigh_[expr {$i + 1}] $x 2
}
set top 25.28
set bottom -21.28
proc segment {i} { return [lindex $::segment_x $i] }
proc head {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.225}] [expr {$x + 0.3}] [expr {$y + 0.225}]
}
foreach i {0 3 4 7} {
    head [segment $i] $top
}
foreach i {2 5 6 7} {
    head [segment $i] $bottom
}
foreach {a b} {0 3 4 7} {
    via 2 [segment $a] $top
    via 2 [segment $b] $top
    hbar m3 [segment $a] [segment $b] $top
}
foreach {a b} {2 5} {
    via 2 [segment $a] $bottom
    via 2 [segment $b] $bottom
    hbar m3 [segment $a] [segment $b] $bottom
}
hbar m2 [segment 3] [segment 4] $bottom 0.37
hbar m2 [segment 1] [segment 2] $top 0.37
hbar m2 [segment 5] [segment 6] $top 0.37
vbar m2 [segment 0] $bottom -23.0
vbar m2 [segment 1] $bottom -23.0
vbar m2 [segment 6] $bottom -22.6
vbar m2 [segment 7] $bottom -24.0
stack 2 4 [segment 6] -22.5
stack 2 4 [segment 7] -24.0

# CAPACITORS
place cap_cc 72 2
place cap_cr 100 2
# CC top plate (XO) out to the left, bottom plate (OUT) down
hbar m6 56.5 60.0 -3.8 2.0
stack 4 6 57.0 -3.8
vbar m5 72 -11.0 -24.5 1.0
via 4 72 -24.0
hbar m4 72 [segment 7] -24.0 0.4
# CR top plate (OUTREF) out to the right, bottom plate to VSS
hbar m6 112.0 117.0 -8.0 2.0
stack 4 6 116.0 -8.0
vbar m4 116.0 -8.0 -22.5 0.4
hbar m4 116.0 [segment 6] -22.5 0.4
vbar m5 100 -11.0 -14.5 1.0
stack 3 5 100 -14.0

# SUPPLY RAILS
hbar m3 10.0 57.0 16.5 0.6
hbar m3 0.0 101.0 -14.0 0.6

# PORTS
pin ANODE m3 0.8 -3.0
pin XS m3 13.0 3.0
pin FB m2 27.0 2.0
pin XK m4 20.0 -3.0
pin XO m4 45.0 -3.8
pin OUT m4 90.0 -24.0
pin OUTREF m4 116.0 -15.0
pin VTHP m2 [segment 0] -22.8
pin VTHN m2 [segment 1] -22.8
pin EN m3 20.0 9.6
pin ENB m2 22.2 [lindex $mcl 6]
pin VCAS m3 11.0 -2.0
pin FBREP m2 42.0 2.8
pin PT m2 34.0 [lindex $mib 6]
pin VDD m3 30.0 16.5
pin VSS m3 50.0 -14.0

gds write build/layout/tia_core.gds
quit -noprompt
