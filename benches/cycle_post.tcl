source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib channel.tcl]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [measure::read [file join $directory cycle.dat]]

# events as in cycle.sp
set events {{3e-9 armhigh} {31e-9 photon} {48e-9 photon}}
set result [channel::check $data $events {20e-9 30e-9}]

measure::report errors [dict get $result errors] %d
measure::report static_power_mw [expr {[dict get $result static_power] * 1e3}]
if {[llength [dict get $result dead_times]] > 0} {
    measure::report dead_time_ns [expr {[lindex [dict get $result dead_times] 0] * 1e9}]
}
# worst restore error over both photons
if {[llength [dict get $result restores]] > 0} {
    set restore 0.0
    foreach value [dict get $result restores] {
        if {abs($value) > abs($restore)} { set restore $value }
    }
    measure::report restore_error_mv [expr {abs($restore) * 1e3}]
    measure::report restore_error_signed_mv [expr {$restore * 1e3}]
}
foreach value [channel::thresholds $data {31e-9 48e-9}] {
    measure::report threshold_at_photon_mv [expr {$value * 1e3}]
}
channel::diagnostics $result
