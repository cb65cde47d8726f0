set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib channel.tcl]
source [file join $root benches step_post.tcl]
source [file join $root benches model.tcl]

set passed 0
set failed 0

proc check {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "wrong error: $message"
    }
}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        error "$value is not within [expr {$tolerance * 100}]% of $expected"
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

# JITTER KNOWN ANSWER
# kT/C of 1 kOhm and 1 pF (TIA stand-in) and of 1 kOhm and 4 pF (comparator stand-in,
# unity gain), over a ramp of 0.5 mV/ps: sqrt(kT/1p + kT/4p) / 0.5 mV/ps
set jitter_dir [file join $scratch jitter]
file mkdir $jitter_dir
set boltzmann 1.380649e-23
set kelvin 300.15
set tia_expected [expr {sqrt($boltzmann * $kelvin / 1e-12)}]
set comparator_expected [expr {sqrt($boltzmann * $kelvin / 4e-12)}]
set jitter_expected [expr {hypot($tia_expected, $comparator_expected) / 0.5e9}]

check "ngspice runs the known-answer case" {
    if {[auto_execok ngspice] eq {}} { error "ngspice not found" }
    set here [pwd]
    cd $jitter_dir
    set status [catch {exec ngspice -b [file join $root tests cases jitter_rc.sp] > ngspice.log 2>@1} message]
    cd $here
    if {$status} { error "ngspice failed: $message" }
}
check "kT/C noise of the TIA stand-in" {
    near [dict get [step::figures $jitter_dir 100e-6 0.0] tia_rms] $tia_expected 0.02
}
check "kT/C noise of the comparator stand-in" {
    near [dict get [step::figures $jitter_dir 100e-6 0.0] comparator_rms] $comparator_expected 0.02
}
check "jitter of a known ramp" {
    near [dict get [step::figures $jitter_dir 100e-6 0.0] jitter] $jitter_expected 0.03
}
check "slope of a known ramp" {
    near [dict get [step::figures $jitter_dir 100e-6 0.0] slope] 0.5e9 0.01
}
check "delay from the 50% current point to DET" {
    near [dict get [step::figures $jitter_dir 100e-6 0.0] delay] 0.505e-9 0.01
}
check "a step current twice as large moves the delay" {
    set delay [dict get [step::figures $jitter_dir 200e-6 0.0] delay]
    if {abs($delay - 0.505e-9) < 20e-12} { error "delay $delay did not move" }
}
check "the wrong edge is refused" {
    set tran [measure::read [file join $jitter_dir step_tran.dat]]
    set signal [measure::difference [measure::column $tran outref] [measure::column $tran out]]
    expect_error {measure::slope [measure::column $tran time] $signal 0.0 fall} "*no fall crossing*"
}
check "a falling ramp gives a negative slope and the same jitter" {
    set time {0 1e-9 2e-9}
    set slope [measure::slope $time {0.3 0.2 0.1} 0.2 fall 1e-12]
    near $slope -1e8 0.01
    near [measure::jitter 1e-4 $slope] 1e-12 0.01
}

# KIT RESISTOR NOISE
# The kit's rppd is an r3_cmc device, so its thermal noise in .noise is checked against 4kTR
# with R from the operating point. The models load as signoff loads them: the kit's OSDI
# files from .spiceinit in the run folder and the typical resistor library in the deck.
set rppd_dir [file join $scratch rppd]
file mkdir $rppd_dir
proc printed {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "$path prints no $name"
    }
    return $value
}
check "rppd of R_OUT's size makes 4kTR of noise" {
    if {[auto_execok ngspice] eq {}} { error "ngspice not found" }
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set osdi [lsort [glob -nocomplain [file join $kit osdi *.osdi]]]
    if {[llength $osdi] == 0} { error "no OSDI models under $kit" }
    set init {"set num_threads=1" "set ng_nomodcheck"}
    foreach path $osdi { lappend init "osdi $path" }
    write_file [file join $rppd_dir .spiceinit] "[join $init \n]\n"
    set channel [open [file join $root tests cases rppd_noise.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set deck [linsert $lines 1 ".lib [file join $kit models cornerRES.lib] res_typ"]
    write_file [file join $rppd_dir run.sp] [join $deck \n]
    set here [pwd]
    cd $rppd_dir
    set status [catch {exec ngspice -b run.sp > ngspice.log 2>@1} message]
    cd $here
    if {$status} { error "ngspice failed: $message" }
    set log [file join $rppd_dir ngspice.log]
    set resistance [printed $log rppd_ohm]
    set density [printed $log density_v]
    set kelvin [printed $log kelvin]
    near [printed $log density_hz] 1e3 1e-6
    # the size of R_OUT gives about 3.9 kOhm at 260 ohm/sq
    near $resistance 3900 0.2
    near $density [expr {sqrt(4 * $boltzmann * $kelvin * $resistance)}] 0.10
}

# MISSING OR GARBLED INPUT
proc copy_case {name} {
    global jitter_dir scratch
    set target [file join $scratch $name]
    file delete -force $target
    file copy $jitter_dir $target
    return $target
}
check "missing noise file fails" {
    set broken [copy_case missing]
    file delete [file join $broken step_noise.dat]
    expect_error {step::figures $broken 100e-6 0.0} "*no data file*"
}
foreach {name file text pattern} {
    garbled step_noise.dat "frequency onoise_spectrum\n1e3 4e-9\n1e4 abc\n2e10 1e-9\n" "*not a number*"
    short step_noise.dat "frequency onoise_spectrum\n1e3 4e-9\n1e4\n2e10 1e-9\n" "*fields*"
    column step_noise.dat "frequency inoise_spectrum\n1e3 4e-9\n2e10 1e-9\n" "*no column onoise_spectrum*"
    band step_noise.dat "frequency onoise_spectrum\n1e3 4e-9\n1e9 1e-9\n" "*spans*"
    negative step_noise.dat "frequency onoise_spectrum\n1e3 4e-9\n2e10 -1e-9\n" "*negative*"
    empty step_tran.dat "" "*header*"
} {
    check "$name input fails" {
        set broken [copy_case $name]
        write_file [file join $broken $file] [subst -nocommands -novariables $text]
        expect_error {step::figures $broken 100e-6 0.0} $pattern
    }
}

# WINDOW MEASUREMENTS
check "maximum and minimum in both orders" {
    set time {0 1 2 3}
    if {[measure::maximum $time {1 5 2 3}] != 5 || [measure::maximum $time {5 1 2 3}] != 5} { error "maximum" }
    if {[measure::maximum $time {1 2 3 7}] != 7} { error "maximum at the end" }
    if {[measure::minimum $time {4 -2 3 1}] != -2 || [measure::minimum $time {-2 4 3 1}] != -2} { error "minimum" }
}
check "average of a ramp" {
    near [measure::average {0 1 2} {0 1 2} 0 2] 1.0 1e-9
    near [measure::average {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-9
    expect_error {measure::average {0 1 2} {0 1 2} 1 3} "*leaves the run*"
}
check "crossings by edge" {
    set time {0 1 2 3 4}
    set square {0 1 1 0 0}
    set rises [measure::crossings $time $square 0.5 rise]
    set falls [measure::crossings $time $square 0.5 fall]
    if {$rises ne {0.5} || $falls ne {2.5}} { error "rise $rises fall $falls" }
}
check "overlap of two pulses" {
    set time {0 1 2 3 4 5}
    near [measure::overlap $time {0 1 1 1 0 0} 0.5 {0 0 1 1 1 0} 0.5] 2.0 1e-9
    if {[measure::overlap $time {1 1 0 0 0 0} 0.5 {0 0 0 1 1 0} 0.5] != 0} { error "disjoint pulses overlap" }
}

# CHANNEL OUTCOMES
# a clean photon cycle drawn by hand, then the same with one fault at a time; the stress
# tables are cut down to one device of each kind for these cases
set full_tables [list $channel::hv_devices $channel::lv_devices $channel::lv_extra_nodes $channel::hbt_devices]
proc small_tables {} {
    set channel::hv_devices {xmq qg anode vddh}
    set channel::lv_devices {xml1 set sa 0}
    set channel::lv_extra_nodes {xs}
    set channel::hbt_devices {xqa k8 e8}
}
proc full_tables {} {
    global full_tables
    lassign $full_tables channel::hv_devices channel::lv_devices channel::lv_extra_nodes channel::hbt_devices
}

# columns of a data dictionary from a list of rows
proc columns {names rows} {
    set data [dict create]
    set index 0
    foreach name $names {
        set values {}
        foreach row $rows { lappend values [lindex $row $index] }
        dict set data $name $values
        incr index
    }
    return $data
}

proc synthetic_cycle {args} {
    set faults $args
    set names {time anode det busy detc arm qg rg rm vdd vddh ivdd ivddh en vql
        v(qg) v(anode) v(vddh) v(set) v(sa) v(xs) v(k8) v(e8)}
    set rows {}
    for {set step 0} {$step <= 300} {incr step} {
        set t [expr {$step * 0.1e-9}]
        set anode 0.5
        set det 0.0
        set busy [expr {$t < 3e-9 ? 1.2 : 0.0}]
        set detc 0.0
        set qg 3.3
        set rg 0.0
        set en [expr {$t < 10.4e-9 || $t >= 17e-9 ? 1.2 : 0.0}]
        if {$t < 3e-9} { set en 0.0 }
        if {$t >= 10.3e-9 && $t < 13e-9} { set detc 1.2 }
        if {$t >= 10.4e-9 && $t < 13e-9} { set det 1.2 }
        if {$t >= 10.4e-9 && $t < 19e-9} { set busy 1.2 }
        if {$t >= 10.6e-9 && $t < 13e-9} { set qg 0.0; set anode 3.3 }
        if {$t >= 13.3e-9 && $t < 16e-9} { set rg 3.3 }
        if {$t >= 13.3e-9 && $t < 16.2e-9} { set anode 0.47 }
        if {$t >= 16.2e-9 && $t < 17e-9} { set anode 0.46 }
        if {$t < 3e-9} { set qg 0.0; set anode 3.3 }
        if {"extra_det" in $faults && $t >= 25e-9 && $t < 26e-9} { set det 1.2; set detc 1.2 }
        if {"overlap" in $faults && $t >= 13e-9 && $t < 13.3e-9} { set qg 0.0; set rg 3.3 }
        if {"low_anode" in $faults && $t >= 19e-9} { set anode 0.45 }
        if {"stuck_en" in $faults && $t >= 10.4e-9} { set en 0.0 }
        set lv [expr {"high_lv" in $faults && $t >= 12e-9 && $t < 12.5e-9 ? 1.8 : 0.5}]
        set sa [expr {"high_lv_pair" in $faults && $t >= 12e-9 && $t < 12.5e-9 ? -0.6 : 0.0}]
        set gate [expr {"high_hv" in $faults && $t >= 12e-9 && $t < 12.5e-9 ? -0.2 : $qg}]
        set rm [expr {$rg > 1 ? $anode : 0.45}]
        # VQL high, and RM pulled low during the quench, drive MR's gate through the off level
        if {"gate_blip" in $faults && $rg < 1} {
            set rg 0.6
            if {$t >= 11e-9 && $t < 12e-9} { set rm 0.1 }
        }
        set vql [expr {"drift" in $faults ? 0.3 + 0.01 * $t / 30e-9 : 0.3}]
        set collector [expr {"high_vce" in $faults && $t >= 12e-9 && $t < 12.5e-9 ? 2.9 : 2.0}]
        lappend rows [list $t $anode $det $busy $detc 1.2 $qg $rg $rm 1.2 3.3 -1e-3 -1e-5 $en $vql \
            $gate $anode 3.3 1.2 $sa $lv $collector 0.3]
    }
    return [columns $names $rows]
}
small_tables
set cycle_events {{3e-9 armhigh} {10.2e-9 photon}}
check "a clean cycle has no error" {
    set result [channel::check [synthetic_cycle] $cycle_events {4e-9 9e-9}]
    if {[dict get $result errors] != 0} { error "errors [dict get $result errors]: [dict get $result notes]" }
    near [lindex [dict get $result dead_times] 0] 8.8e-9 0.01
    near [dict get $result static_power] 1.233e-3 0.001
    near [dict get $result vql_drift] 0.0 1e-12
}
check "the restore error is the largest deviation from MR off to EN rising" {
    # MR off at 16 ns, EN high at 17 ns: the anode sits 30 mV, then 40 mV below idle
    set result [channel::check [synthetic_cycle] $cycle_events {4e-9 9e-9}]
    near [lindex [dict get $result restores] 0] -0.04 0.01
}
check "a drive dip before the reset does not open the restore window" {
    set result [channel::check [synthetic_cycle gate_blip] $cycle_events {4e-9 9e-9}]
    near [lindex [dict get $result restores] 0] -0.04 0.01
}
foreach fault {extra_det overlap high_lv high_lv_pair high_hv high_vce low_anode stuck_en} {
    check "a cycle with $fault counts an error" {
        set result [channel::check [synthetic_cycle $fault] $cycle_events {4e-9 9e-9}]
        if {[dict get $result errors] < 1} { error "no error counted" }
    }
}
check "the worst HV stress names its device" {
    set result [channel::check [synthetic_cycle high_hv] $cycle_events {4e-9 9e-9}]
    near [dict get $result stress hv_max] 3.5 1e-9
    if {[dict get $result stress hv_worst] ne "xmq gate-source"} { error "worst [dict get $result stress hv_worst]" }
}
check "the worst LV stress names its node or pair" {
    set result [channel::check [synthetic_cycle high_lv] $cycle_events {4e-9 9e-9}]
    near [dict get $result stress lv_max] 1.8 1e-9
    if {[dict get $result stress lv_worst] ne "xs against VSS"} { error "worst [dict get $result stress lv_worst]" }
    set result [channel::check [synthetic_cycle high_lv_pair] $cycle_events {4e-9 9e-9}]
    near [dict get $result stress lv_max] 1.8 1e-9
    if {[dict get $result stress lv_worst] ne "xml1 gate-drain"} { error "worst [dict get $result stress lv_worst]" }
}
check "the worst HBT stress names its device, below and above the limit" {
    set result [channel::check [synthetic_cycle] $cycle_events {4e-9 9e-9}]
    near [dict get $result stress hbt_max] 1.7 1e-9
    set result [channel::check [synthetic_cycle high_vce] $cycle_events {4e-9 9e-9}]
    near [dict get $result stress hbt_max] 2.6 1e-9
    if {[dict get $result stress hbt_worst] ne "xqa collector-emitter"} { error "worst [dict get $result stress hbt_worst]" }
    expect_error {channel::check [dict remove [synthetic_cycle] v(e8)] $cycle_events {4e-9 9e-9}} "*no column v(e8)*"
}
check "VQL drift over the idle window" {
    set result [channel::check [synthetic_cycle drift] $cycle_events {4e-9 9e-9}]
    near [dict get $result vql_drift] [expr {0.01 * 5.0 / 30.0}] 0.01
}
foreach column {v(sa) v(qg) en vql} {
    check "a cycle without $column fails" {
        set data [dict remove [synthetic_cycle] $column]
        expect_error {channel::check $data $cycle_events {4e-9 9e-9}} "*no column*"
    }
}
check "a photon with no detection counts an error" {
    set result [channel::check [synthetic_cycle] {{3e-9 armhigh} {10.2e-9 photon} {22e-9 photon}} {4e-9 9e-9}]
    if {[dict get $result errors] < 1} { error "no error counted" }
}
full_tables

# RESTORE WINDOW
# idle 0.5 V; a dip inside the window and a larger one outside it
check "a deviation inside the window is found with its sign" {
    set time {0 1 2 3 4 5 6 7 8}
    near [measure::deviation $time {0.5 0.5 0.2 0.5 0.45 0.5 0.5 0.5 0.5} 0.5 3 6] -0.05 1e-9
    near [measure::deviation $time {0.5 0.5 0.9 0.5 0.56 0.5 0.5 0.5 0.5} 0.5 3 6] 0.06 1e-9
}
check "the larger of two deviations of opposite sign, in both orders" {
    set time {0 1 2 3 4 5 6}
    near [measure::deviation $time {0.5 0.42 0.5 0.53 0.5 0.5 0.5} 0.5 0 6] -0.08 1e-9
    near [measure::deviation $time {0.5 0.53 0.5 0.42 0.5 0.5 0.5} 0.5 0 6] -0.08 1e-9
    near [measure::deviation $time {0.5 0.58 0.5 0.47 0.5 0.5 0.5} 0.5 0 6] 0.08 1e-9
    near [measure::deviation $time {0.5 0.47 0.5 0.58 0.5 0.5 0.5} 0.5 0 6] 0.08 1e-9
}
check "the window edges are interpolated" {
    near [measure::deviation {0 1 2} {0.5 0.3 0.5} 0.5 0.5 1.5] -0.2 1e-9
    near [measure::deviation {0 2} {0.5 0.3} 0.5 0.0 1.0] -0.1 1e-9
    expect_error {measure::deviation {0 1 2} {0 0 0} 0 1 3} "*leaves the run*"
    expect_error {measure::deviation {0 1 2} {0 0 0} 0 1 1} "*empty window*"
}

# STRESS TABLES AND DECKS
check "every table node is written by the decks' include" {
    set path [file join $root benches lib channel_save.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {$text ne [channel::save_text]} {
        error "$path differs from the tables: tclsh benches/lib/channel.tcl > $path"
    }
}
check "every channel deck includes and writes the vector list" {
    foreach bench {cycle train rate startup step} {
        set channel [open [file join $root benches $bench.sp]]
        set text [read $channel]
        close $channel
        if {![string match "*.include benches/lib/channel_save.spice*" $text]} { error "$bench.sp lacks the include" }
        if {![regexp {wrdata \S+ \$channel_vectors} $text]} { error "$bench.sp does not write channel_vectors" }
    }
}
check "the tables name every HV device of the netlists" {
    set devices {}
    foreach {device gate drain source} $channel::hv_devices { lappend devices $device }
    set count 0
    foreach {cell instance} {bias xchan.xbias tia_core xchan.xtia.xcore qdrv xchan.xquench
        rdrv xchan.xresetdrv rnet xchan.xresetnet} {
        set channel [open [file join $root build netlist $cell.spice]]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(X\S+)\s.*\ssg13_hv_(nmos|pmos)\s} $line -> name]} {
                incr count
                if {"$instance.[string tolower $name]" ni $devices} { error "$cell $name is not in the table" }
            }
        }
        close $channel
    }
    if {$count != [llength $devices]} {
        error "$count HV devices in the netlists, [llength $devices] in the table"
    }
}

check "the tables name every HBT of the netlists" {
    set devices {}
    foreach {device collector emitter} $channel::hbt_devices { lappend devices $device }
    set count 0
    foreach {cell instance} {bias xchan.xbias tia_core xchan.xtia.xcore qdrv xchan.xquench
        rdrv xchan.xresetdrv rnet xchan.xresetnet} {
        set channel [open [file join $root build netlist $cell.spice]]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(X\S+)\s.*\snpn13G2} $line -> name]} {
                incr count
                if {"$instance.[string tolower $name]" ni $devices} { error "$cell $name is not in the table" }
            }
        }
        close $channel
    }
    if {$count != [llength $devices]} {
        error "$count HBTs in the netlists, [llength $devices] in the table"
    }
}

check "hold-off steps out of order are counted" {
    if {[channel::nonmonotonic {1 2 3 4}] != 0} { error "rising codes counted" }
    if {[channel::nonmonotonic {1 3 2 4}] != 1} { error "one step down not counted once" }
    if {[channel::nonmonotonic {4 3 2 1}] != 3} { error "falling codes not counted" }
    if {[channel::nonmonotonic {1 1 2}] != 1} { error "an equal step not counted" }
}
check "VDD-absent current is read at the end of its window" {
    # a discharge of 30 uA decaying to zero, then a steady 2 uA fed from VDDH
    set time {}
    set supply {}
    for {set step 0} {$step <= 200} {incr step} {
        set t [expr {$step * 1e-9}]
        lappend time $t
        lappend supply [expr {30e-6 * exp(-$t / 20e-9) + 2e-6}]
    }
    near [channel::absent_current $time $supply 0 200e-9] 2e-6 0.01
    near [channel::absent_current $time [lreverse $supply] 0 200e-9] 3.0e-5 0.4
    expect_error {channel::absent_current $time $supply 190e-9 200e-9} "*shorter than*"
}

# RE-ARM TIMING
check "avalanche class from BUSY at its onset" {
    set time {0 1e-9 2e-9 3e-9 10e-9}
    set busy {1.2 1.2 1.2 0.0 0.0}
    if {[channel::avalanche_class $time $busy 0.6 4e-9] ne "timed"} { error "armed onset not timed" }
    if {[channel::avalanche_class $time $busy 0.6 2.2e-9] ne "race"} { error "onset just before BUSY fell not a race" }
    if {[channel::avalanche_class $time $busy 0.6 0.5e-9] ne "blind"} { error "blind onset not blind" }
    expect_error {channel::avalanche_class $time $busy 0.6 20e-9} "*outside the run*"
}
check "DET edges matched to their avalanches" {
    set avalanches {{10e-9 timed} {20e-9 blind} {30e-9 race} {40e-9 timed}}
    set result [channel::attribute {10.9e-9 30.8e-9 40.7e-9} $avalanches 1.5e-9]
    if {[dict get $result errors] != 0} { error "clean edges counted: [dict get $result notes]" }
    near [lindex [dict get $result delays] 0] 0.9e-9 0.01
    near [lindex [dict get $result delays] 2] 0.7e-9 0.01
    set reversed [channel::attribute {40.7e-9 30.8e-9 10.9e-9} [lreverse $avalanches] 1.5e-9]
    if {[dict get $reversed delays] ne [dict get $result delays]} { error "order changes the result" }
}
check "late, blind, doubled and missed DET edges are counted" {
    set avalanches {{10e-9 timed} {20e-9 blind} {40e-9 timed}}
    if {[dict get [channel::attribute {13.1e-9 40.5e-9} $avalanches 1.5e-9] errors] != 1} { error "late edge" }
    if {[dict get [channel::attribute {10.5e-9 21e-9 40.5e-9} $avalanches 1.5e-9] errors] != 1} { error "blind edge" }
    if {[dict get [channel::attribute {10.5e-9 10.9e-9 40.5e-9} $avalanches 1.5e-9] errors] != 1} { error "second edge" }
    if {[dict get [channel::attribute {10.5e-9} $avalanches 1.5e-9] errors] != 1} { error "missed avalanche" }
    if {[dict get [channel::attribute {5e-9 10.5e-9 40.5e-9} $avalanches 1.5e-9] errors] != 1} { error "edge before any avalanche" }
    expect_error {channel::attribute {10.5e-9} {{10e-9 armed}} 1.5e-9} "*unknown avalanche class*"
}

check "threshold met by each photon" {
    set data [dict create time {0 1e-9 2e-9 3e-9 4e-9} v(xchan.out) {0.30 0.30 0.29 0.24 0.10} v(xchan.outref) {0.20 0.20 0.20 0.20 0.20}]
    set values [channel::thresholds $data {2.05e-9 4e-9} 50e-12]
    near [lindex $values 0] 0.090 0.001
    near [lindex $values 1] -0.093 0.001
    set swapped [dict create time {0 1e-9 2e-9 3e-9 4e-9} v(xchan.out) {0.20 0.20 0.20 0.20 0.20} v(xchan.outref) {0.30 0.30 0.29 0.24 0.10}]
    near [lindex [channel::thresholds $swapped {2.05e-9} 50e-12] 0] -0.090 0.001
    expect_error {channel::thresholds [dict remove $data v(xchan.outref)] {2e-9}} "*no column*"
    expect_error {channel::thresholds $data {0.01e-9}} "*outside the run*"
}

# MODEL FITS
# a two-pole response of 2 kOhm, 800 MHz and q 0.6 (and 0.9, above the Butterworth q), sampled
# as the AC sweep is, must come back within 1 %
proc two_pole_response {zt f0 q} {
    set frequency {}
    set real {}
    set imaginary {}
    for {set i 0} {$i <= 160} {incr i} {
        set f [expr {1e6 * pow(10, $i / 40.0)}]
        set x [expr {$f / $f0}]
        set dre [expr {1 - $x * $x}]
        set dim [expr {$x / $q}]
        set den [expr {$dre * $dre + $dim * $dim}]
        lappend frequency $f
        lappend real [expr {$zt * $dre / $den}]
        lappend imaginary [expr {-$zt * $dim / $den}]
    }
    return [list $frequency $real $imaginary]
}

check "two-pole fit returns a known response" {
    foreach q {0.6 0.9} {
        lassign [two_pole_response 2000 800e6 $q] frequency real imaginary
        set fit [model::two_pole $frequency $real $imaginary 30e6]
        near [dict get $fit zt] 2000 0.01
        near [dict get $fit f0] 800e6 0.01
        near [dict get $fit q] $q 0.01
    }
    lassign [two_pole_response 2000 400e6 0.6] frequency real imaginary
    near [dict get [model::two_pole $frequency $real $imaginary 30e6] f0] 400e6 0.01
}

check "two-pole fit refuses short, unequal or unfalling data" {
    lassign [two_pole_response 2000 800e6 0.6] frequency real imaginary
    expect_error {model::two_pole [lrange $frequency 0 1] [lrange $real 0 1] [lrange $imaginary 0 1] 30e6} "*at least three*"
    expect_error {model::two_pole $frequency [lrange $real 0 end-1] $imaginary 30e6} "*equal columns*"
    expect_error {model::two_pole $frequency $real $imaginary 1e3} "*outside the sweep*"
    expect_error {model::two_pole [lrange $frequency 0 60] [lrange $real 0 60] [lrange $imaginary 0 60] 30e6} "*does not fall*"
}

# delays of the model's own comparator equation at 20 and 100 mV, worked out for vs = 50 mV
# and tau = 250 ps, must give those values back, and a swapped pair must fail
check "comparator fit returns a known comparator" {
    set low [expr {250e-12 * [model::crossing_time -0.03 0.02 0.05]}]
    set high [expr {250e-12 * [model::crossing_time -0.03 0.1 0.05]}]
    if {$low <= 1.5 * $high} { error "the known case has too little spread: $low, $high" }
    set fit [model::comparator -0.03 0.02 $low 0.1 $high]
    near [dict get $fit vs] 0.05 0.01
    near [dict get $fit tau] 250e-12 0.01
    set fast [model::comparator -0.03 0.02 [expr {0.5 * $low + 0.5 * $high}] 0.1 $high]
    if {[dict get $fast vs] >= 0.05} { error "a smaller spread must give a smaller vs" }
    expect_error {model::comparator -0.03 0.02 $high 0.1 $low} "*outside what the comparator model gives*"
    expect_error {model::comparator -0.03 0.1 $low 0.02 $high} "*rising order*"
    expect_error {model::comparator 0.03 0.02 $low 0.1 $high} "*rest input must be negative*"
    expect_error {model::comparator -0.03 0.02 0 0.1 $high} "*must be positive*"
}

# the crossing integral against its closed form for a large T, where x^9 is small: 1 / T
check "comparator crossing integral" {
    near [model::crossing_time -1e3 1e3 1e-3] [expr {1.0 / 1.0}] 0.12
    set slow [model::crossing_time -0.1 0.001 0.05]
    set quick [model::crossing_time -0.1 0.1 0.05]
    if {$slow <= $quick} { error "a smaller overdrive must be slower" }
}

check "step delay from the step's half to DET at half the supply" {
    set data [dict create time {0 1e-9 2e-9 3e-9 4e-9} imon {0 0 100e-6 100e-6 100e-6} det {0 0 0 1.2 1.2} vdd {1.2 1.2 1.2 1.2 1.2}]
    lassign [model::step_delay $data 100e-6] start detected
    near $start 1.5e-9 0.001
    near $detected 2.5e-9 0.001
    expect_error {model::step_delay [dict remove $data det] 100e-6} "*no column*"
    expect_error {model::step_delay [dict create time {0 1e-9} imon {0 0} det {0 0} vdd {1.2 1.2}] 100e-6} "*no rise crossing*"
}

check "value files must hold every name as a number" {
    set path [file join $scratch values.txt]
    write_file $path "vidle_v = 0.48\nvrst_v = 0.43\n"
    near [dict get [model::read_values $path {vidle_v vrst_v}] vrst_v] 0.43 0.001
    expect_error {model::read_values $path {vidle_v cmp_offset_v}} "*has no cmp_offset_v*"
    write_file $path "vidle_v = nan\n"
    expect_error {model::read_values $path {vidle_v}} "*not a number*"
    expect_error {model::read_values [file join $scratch none.txt] {vidle_v}} "*no value file*"
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
