# usage: tclsh scripts/plots.tcl RUN_FOLDER
# RUN_FOLDER is a signoff output folder such as build/signoff/pickup; the PNG files go to doc/
set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER"
    exit 2
}
set run [file normalize [lindex $argv 0]]
if {[auto_execok gnuplot] eq {}} {
    puts stderr "error: gnuplot not found"
    exit 1
}

proc require {path} {
    if {![file readable $path]} {
        puts stderr "error: no $path"
        exit 1
    }
    return $path
}

proc gnuplot {script} {
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

# columns of a wrdata file by vector name, from 1 as gnuplot counts
proc columns {path names} {
    set channel [open $path]
    set header [regexp -all -inline {\S+} [gets $channel]]
    close $channel
    set numbers {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            puts stderr "error: no column $name in $path"
            exit 1
        }
        lappend numbers [expr {$index + 1}]
    }
    return $numbers
}

# PHOTON CYCLE AT TT
set cycle [require [file join $run spec cycle tt cycle.dat]]
lassign [columns $cycle {v(anode) v(xchan.vrst) v(det) v(busy) v(xchan.detc)}] anode vrst det busy detc
gnuplot "
set terminal png size 900,560 font ',10'
set output '[file join $root doc cycle_tt.png]'
set multiplot layout 2,1 title 'Photon cycle at tt (schematic, cycle bench)'
set grid
set xrange \[29:50\]
set ylabel 'V'
plot '$cycle' u (\$1*1e9):$anode w l lw 2 t 'ANODE', '' u (\$1*1e9):$vrst w l t 'VRST'
set xlabel 'time (ns)'
plot '$cycle' u (\$1*1e9):$det w l lw 2 t 'DET', '' u (\$1*1e9):(\$$busy+1.5) w l lw 2 t 'BUSY + 1.5 V', '' u (\$1*1e9):(\$$detc+3) w l t 'DETC + 3 V'
unset multiplot
"

# HOLD-OFF AGAINST CODE AT TT
set log [require [file join $run spec train tt post.log]]
set channel [open $log]
set rows {}
while {[gets $channel line] >= 0} {
    if {[regexp {^holdoff_([0-7])_ns = (\S+)} $line -> code value]} {
        lappend rows "$code $value"
    }
}
close $channel
if {[llength $rows] != 8} {
    puts stderr "error: $log holds [llength $rows] hold-off codes, not 8"
    exit 1
}
set data [file join $run holdoff_tt.dat]
set channel [open $data w]
puts $channel [join $rows \n]
close $channel
gnuplot "
set terminal png size 600,400 font ',10'
set output '[file join $root doc holdoff_tt.png]'
set title 'Hold-off against HOTRIM, HOMIN low, tt (schematic, train bench)'
set grid
set xlabel 'HOTRIM code'
set ylabel 'hold-off (ns)'
set xrange \[-0.5:7.5\]
set yrange \[0:*\]
plot '$data' u 1:2 w lp pt 7 lw 2 notitle
"
puts "doc/cycle_tt.png and doc/holdoff_tt.png from $run"
