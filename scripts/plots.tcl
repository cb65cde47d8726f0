# usage: tclsh scripts/plots.tcl RUN_FOLDER RECORDS_FOLDER RUN_NAME
# RUN_FOLDER is a signoff output folder with the cycle and train benches at tt, such as
# build/signoff/pickup; RECORDS_FOLDER is build/records after make records, whose run
# holds the step bench; the PNG files go to doc/
set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER RECORDS_FOLDER RUN_NAME"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set records [file normalize [lindex $argv 1]]
set run_name [lindex $argv 2]
source [file join $root scripts splice.tcl]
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
set terminal png size 900,560 font ',10' noenhanced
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
set terminal png size 600,400 font ',10' noenhanced
set output '[file join $root doc holdoff_tt.png]'
set title 'Hold-off against HOTRIM, HOMIN low, tt (schematic, train bench)'
set grid
set xlabel 'HOTRIM code'
set ylabel 'hold-off (ns)'
set xrange \[-0.5:7.5\]
set yrange \[0:*\]
plot '$data' u 1:2 w lp pt 7 lw 2 notitle
"
# STEP RESPONSE AT TT
set step [require [file join $records run spec step tt step_tran.dat]]
lassign [columns $step {imon det outref out}] imon det outref out
gnuplot "
set terminal png size 900,560 font ',10' noenhanced
set output '[file join $root doc step_tt.png]'
set multiplot layout 2,1 title '100 uA step at a 100 mV threshold, tt (step bench)'
set grid
set xrange \[19.5:23\]
set ylabel 'V'
plot '$step' u (\$1*1e9):$out w l lw 2 t 'OUT', '' u (\$1*1e9):$outref w l lw 2 t 'OUTREF (trip where they cross)'
set xlabel 'time (ns)'
plot '$step' u (\$1*1e9):(\$$imon*1e4) w l lw 2 t 'avalanche current (x 10 kOhm)', '' u (\$1*1e9):$det w l lw 2 t 'DET'
unset multiplot
"

# NOISE DENSITY AT TT
set noise [require [file join $records run spec step tt step_noise.dat]]
lassign [columns $noise {onoise_spectrum}] density
gnuplot "
set terminal png size 600,400 font ',10' noenhanced
set output '[file join $root doc noise_tt.png]'
set title 'Output noise density, OUTREF - OUT, armed, tt (step bench, .noise)'
set grid
set logscale xy
set xlabel 'frequency (Hz)'
set ylabel 'nV/sqrt(Hz)'
plot '$noise' u 1:(\$$density*1e9) w l lw 2 notitle
"

# COUNT RATE AND TIME WALK FROM THE MODEL
set rate [require [file join $records count_rate.dat]]
gnuplot "
set terminal png size 600,400 font ',10' noenhanced
set output '[file join $root doc count_rate.png]'
set title 'Output count rate, 1 mA photons (model, make records)'
set grid
set logscale xy
set xlabel 'photon arrival rate (Mcps)'
set ylabel 'output rate (Mcps)'
set xrange \[0.7:150\]
set yrange \[0.7:150\]
set key left top
plot '$rate' u 1:2 w lp pt 7 lw 2 t 'tt', '' u 4:5 w lp pt 5 t 'ss_hot', '' u 7:8 w lp pt 9 t 'ss_cold', '' u 10:11 w lp pt 11 t 'ff_cold', '' u 1:3 w l dt 2 t 'n / (1 + n T), tt'
"
set walk [require [file join $records time_walk.dat]]
gnuplot "
set terminal png size 600,400 font ',10' noenhanced
set output '[file join $root doc time_walk.png]'
set title 'Delay against avalanche current, 100 mV threshold (model, make records)'
set grid
set logscale x
set xlabel 'avalanche current (mA)'
set xrange \[0.08:2.5\]
set ylabel 'delay to DET (ns)'
plot '$walk' u 1:2 w lp pt 7 lw 2 t 'tt', '' u 1:3 w lp pt 5 t 'ss_hot', '' u 1:4 w lp pt 9 t 'ss_cold', '' u 1:5 w lp pt 11 t 'ff_cold'
"
# RUN NAME IN THE DATASHEET
splice [file join $root doc datasheet.rst] ".. plots begin" ".. plots end" "\nThe plots below were made from $run_name.\n"
puts "doc/cycle_tt.png and holdoff_tt.png from $run; step_tt.png, noise_tt.png, count_rate.png and time_walk.png from $records"
