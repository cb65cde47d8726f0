units microns
load tia_amp

# Device in its own cell, with its stripes at xc + (k - nf/2) * pitch and its gate bar
# on one side. The generator centres the whole device on the cell origin, so the gate
# centre sits 0.095 um away from it, towards the side without the poly contact.
proc device {name type xc gc w l nf side} {
    if {$side eq "top"} {
        set params {topc 1 botc 0}
        set yc [expr {$gc + 0.095}]
    } else {
        set params {topc 0 botc 1}
        set yc [expr {$gc - 0.095}]
    }
    load tia_amp_$name
    set defaults [sg13g2::${type}_defaults]
    sg13g2::${type}_draw [dict merge $defaults $params \
        [list w $w l $l nf $nf conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]]
    load tia_amp
    getcell tia_amp_$name child 0 0 parent $xc $yc
    identify $name
}

proc stripe {xc pitch nf k} {
    return [expr {$xc + ($k - $nf / 2.0) * $pitch}]
}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# via1 column on a 0.26 um Metal1 stripe; the kit's via procedure reads the box in internal units
proc via {x y0 y1} {
    box values [expr {$x - 0.105}] $y0 [expr {$x + 0.105}] $y1
    units internal
    sg13g2::via1_draw vert
    units microns
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Metal1 extension of a stripe
proc riser {x y0 y1} {
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# DEVICES
# MENA, M2: one column, SS between them on Metal1
set xa 4.58
device mena sg13_lv_nmos $xa 3.72 5 0.13 8 bot
device m2 sg13_lv_nmos $xa 9.5 5 0.2 8 top

# MD below MENB, MENB's FB stripe drops onto MD's gate
device md sg13_lv_nmos 10.0 1.95 1.5 0.2 7 top
device menb sg13_lv_nmos 10.96 5.5 3 0.13 2 top

# PMOS row, every poly contact on y = 13.6
device mpc sg13_lv_pmos 4.0 14.82 2 0.25 10 bot
device mp1 sg13_lv_pmos 8.3 15.07 2.5 0.13 2 bot
device mp2 sg13_lv_pmos 10.45 15.07 2.5 0.13 4 bot
device mpu sg13_lv_pmos 12.35 14.32 1 0.13 1 bot

# SUBSTRATE AND WELL TAPS
rect psc 0.8 0.15 12.6 0.45
rect psd 0.73 0.08 12.67 0.52
rect m1 0.4 0.0 13.0 0.6
rect nwell 0.2 13.2 13.4 17.7
rect nsc 0.8 16.75 12.6 17.05
rect nsd 0.73 16.68 12.67 17.12
rect m1 0.4 16.6 13.0 17.2

# VSS
# MENA's sources reach the rail on Metal2 across its own EN bar
foreach k {0 2 4 6 8} {
    set x [stripe $xa 0.51 8 $k]
    via $x 1.6 2.1
    via $x 0.2 0.4
    rect m2 [expr {$x - 0.15}] 0.15 [expr {$x + 0.15}] 2.15
}
foreach k {1 3 5 7} {
    riser [stripe 10.0 0.58 7 $k] 0.3 1.3
}

# SS
rect m1 2.1 6.45 7.05 6.85
foreach k {1 3 5 7} {
    riser [stripe $xa 0.51 8 $k] 6.1 6.6
}
foreach k {0 2 4 6 8} {
    riser [stripe $xa 0.58 8 $k] 6.7 7.1
}

# X1
# M2's drains join the PMOS drains over one Metal2 run above MPC's centre stripe
foreach k {1 3 5 7} {
    via [stripe $xa 0.58 8 $k] 11.25 11.65
}
rect m2 2.69 11.2 6.47 11.7
rect m2 3.8 11.2 4.2 15.6
foreach k {1 3 5 7 9} {
    via [stripe 4.0 0.63 10 $k] 15.3 15.6
}
via 8.3 15.3 15.6
riser 8.3 13.6 14.0
rect m1 8.7 13.52 9.6 13.68
riser 12.605 14.6 15.65
via 12.605 15.3 15.6
rect m2 1.33 15.25 12.75 15.65

# VDD
foreach k {0 2 4 6 8 10} {
    riser [stripe 4.0 0.63 10 $k] 15.7 16.7
}
foreach x {7.79 8.81 9.43 10.45 11.47} {
    riser $x 16.2 16.7
}
riser 12.095 14.7 16.7

# FB
foreach k {1 3} {
    via [stripe 10.45 0.51 4 $k] 14.1 14.4
}
rect m2 9.79 14.05 11.11 14.45
rect m2 10.81 6.15 11.11 14.45
via 10.96 6.2 6.7
riser 10.96 2.9 4.1

# FD
foreach k {0 2 4 6} {
    via [stripe 10.0 0.58 7 $k] 1.8 2.1
}
rect m2 7.82 1.75 11.62 2.15
rect m2 11.32 1.75 11.62 4.7
via 10.45 4.35 4.65
via 11.47 4.35 4.65
rect m2 10.3 4.3 11.62 4.7

# EN
rect m1 6.6 0.92 7.45 1.08
via 7.3 0.9 1.1
rect m1 11.4 7.14 13.0 7.3
via 12.85 7.12 7.32
rect m1 12.3 13.52 13.0 13.68
via 12.85 13.45 13.65
rect m2 7.15 0.8 13.0 1.2
rect m2 12.7 0.8 13.0 13.8

# PORTS
port_label XS m1 2.3 12.14 2.5 12.3 1
port_label FB m2 10.81 9.0 11.11 9.3 2
port_label X1 m2 3.8 13.0 4.2 13.3 3
port_label EN m2 12.7 10.0 13.0 10.3 4
port_label PT m1 1.0 13.52 1.2 13.68 5
port_label VDD m1 0.5 16.7 0.8 17.1 6
port_label VSS m1 0.5 0.1 0.8 0.5 7

gds write build/layout/tia_amp.gds
quit -noprompt
