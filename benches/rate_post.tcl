source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib channel.tcl]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [measure::read [file join $directory rate.dat]]

# events as in rate.sp
set events {{3e-9 armhigh}}
for {set photon 0} {$photon < 8} {incr photon} {
    lappend events [list [expr {(31 + 20 * $photon) * 1e-9}] photon]
}
set result [channel::check $data $events {20e-9 30e-9}]

# a restore is missed when a photon's cycle does not end armed and within 20 mV of idle
set missed [expr {8 - [llength [dict get $result dead_times]]}]
foreach error [dict get $result rearm_errors] {
    if {abs($error) > $channel::idle_tolerance} { incr missed }
}
measure::report missed_restores $missed %d
measure::report errors [dict get $result errors] %d
set photons {}
foreach event $events {
    if {[lindex $event 1] eq "photon"} { lappend photons [lindex $event 0] }
}
foreach value [channel::thresholds $data $photons] {
    measure::report threshold_at_photon_mv [expr {$value * 1e3}]
}
channel::diagnostics $result
