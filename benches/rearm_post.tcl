source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib channel.tcl]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [measure::read [file join $directory rearm.dat]]

# photons of the pairs in rearm.sp; each first photon must find the channel armed
set firsts {21e-9 51e-9 81e-9}
set seconds {24e-9 26.8e-9 58.3e-9 90.3e-9}
set avalanche_level 0.1e-3
set quench_limit 10e-9

set time [measure::column $data time]
set busy [measure::column $data v(busy)]
set det [measure::column $data v(det)]
set imon [measure::column $data v(imon)]
set half [expr {0.5 * [measure::average $time [measure::column $data v(vdd)] 10e-9 20e-9]}]
set end [lindex $time end]
set errors 0
set notes {}

# PHOTONS AND AVALANCHES
set triggers [measure::crossings $time [measure::column $data v(trig)] 0.5 rise]
if {[llength $triggers] != 8} {
    error "rearm: [llength $triggers] photons in the run, expected 8"
}
set onsets [measure::crossings $time $imon $avalanche_level rise 3e-9 $end]
set avalanches {}
set events {{3e-9 armhigh}}
foreach trigger $triggers {
    # the one-shot photon just after re-arm must be timed as well
    set first 1
    foreach at $seconds {
        if {abs($trigger - $at) < 0.1e-9} { set first 0 }
    }
    set onset {}
    foreach candidate $onsets {
        if {$candidate >= $trigger && $candidate <= $trigger + 1e-9} { set onset $candidate; break }
    }
    if {$onset eq {}} {
        if {$first} {
            incr errors
            lappend notes "photon at $trigger: no avalanche"
        }
        lappend events [list $trigger ignored]
        continue
    }
    set class [channel::avalanche_class $time $busy $half $onset]
    if {$first && $class ne "timed"} {
        incr errors
        lappend notes "photon at $trigger: the channel had not re-armed"
    }
    lappend avalanches [list $onset $class]
    puts "# photon at [format %.2f [expr {$trigger * 1e9}]] ns: avalanche $class"

    # QUENCH
    set stop [measure::crossings $time $imon $avalanche_level fall $onset [expr {min($end, $onset + $quench_limit)}]]
    if {[llength $stop] == 0} {
        incr errors
        lappend notes "avalanche at $onset not quenched within [expr {$quench_limit * 1e9}] ns"
    } else {
        measure::report avalanche_ns [expr {([lindex $stop 0] - $onset) * 1e9}]
    }

    if {$first || $class eq "timed"} {
        lappend events [list $trigger photon]
    } elseif {$class eq "race"} {
        lappend events [list $trigger race]
    } else {
        lappend events [list $trigger ignored]
    }
}

# TIMING OF EVERY DET EDGE
set det_rises [measure::crossings $time $det $half rise 3e-9 $end]
set timing [channel::attribute $det_rises $avalanches $channel::detect_window]
incr errors [dict get $timing errors]
set notes [concat $notes [dict get $timing notes]]

# RE-ARMED AT THE END
if {[measure::at $time $busy $end] > $half} {
    incr errors
    lappend notes "BUSY still high at the end of the run"
}

set result [channel::check $data $events {10e-9 20e-9}]
incr errors [dict get $result errors]

measure::report errors $errors %d
foreach delay [dict get $timing delays] {
    measure::report det_delay_ns [expr {$delay * 1e9}]
}
channel::diagnostics $result
foreach note $notes {
    puts "# $note"
}
