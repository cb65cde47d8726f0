source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib channel.tcl]

namespace eval step {
    variable noise_low 1e3
    variable noise_high 20e9
}

# Delay from the 50% point of the input current to DET at VDD/2, and the jitter
# estimate: rms of V(OUTREF) - V(OUT) from .noise, combined with the comparator's
# first-stage noise referred to its input, over the slope of V(OUTREF) - V(OUT)
# where it crosses the trip level in the step transient.
proc step::figures {directory step_current trip_level} {
    variable noise_low
    variable noise_high

    set tran [measure::read [file join $directory step_tran.dat]]
    set time [measure::column $tran time]
    set current [measure::column $tran imon]
    set det [measure::column $tran det]
    set vdd [measure::at $time [measure::column $tran vdd] [lindex $time 0]]
    set signal [measure::difference [measure::column $tran outref] [measure::column $tran out]]

    set start [measure::first_crossing $time $current [expr {0.5 * $step_current}] rise]
    set detected [measure::first_crossing $time $det [expr {0.5 * $vdd}] rise $start]
    set slope [measure::slope $time $signal $trip_level rise 2e-12 $start]

    set noise [measure::read [file join $directory step_noise.dat]]
    set frequency [measure::column $noise frequency]
    set tia_rms [measure::rms_noise $frequency [measure::column $noise onoise_spectrum] $noise_low $noise_high]

    set comparator [measure::read [file join $directory step_cmpnoise.dat]]
    set frequency [measure::column $comparator frequency]
    set stage_rms [measure::rms_noise $frequency [measure::column $comparator onoise_spectrum] $noise_low $noise_high]
    set gain [measure::read [file join $directory step_cmpgain.dat]]
    set low_gain [lindex [measure::column $gain gain] 0]
    if {$low_gain <= 0} {
        error "step: comparator gain $low_gain is not positive"
    }
    set comparator_rms [expr {$stage_rms / $low_gain}]
    set total_rms [expr {hypot($tia_rms, $comparator_rms)}]

    return [dict create delay [expr {$detected - $start}] slope $slope tia_rms $tia_rms \
        comparator_rms $comparator_rms jitter [measure::jitter $total_rms $slope]]
}

proc step::density_at {directory hertz} {
    set noise [measure::read [file join $directory step_noise.dat]]
    return [measure::at [measure::column $noise frequency] [measure::column $noise onoise_spectrum] $hertz]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    # 100 uA step; the comparator trips where V(OUTREF) - V(OUT) crosses zero
    set result [step::figures $directory 100e-6 0.0]
    measure::report delay_ns [expr {[dict get $result delay] * 1e9}]
    measure::report jitter_ps [expr {[dict get $result jitter] * 1e12}]
    measure::report slope_mv_per_ps [expr {[dict get $result slope] * 1e-9}]
    measure::report tia_noise_uv [expr {[dict get $result tia_rms] * 1e6}]
    measure::report cmp_noise_uv [expr {[dict get $result comparator_rms] * 1e6}]
    measure::report noise_100mhz_nv [expr {[step::density_at $directory 100e6] * 1e9}]
    measure::report noise_500mhz_nv [expr {[step::density_at $directory 500e6] * 1e9}]

    # DEVICE STRESS
    set stress [channel::stress [measure::read [file join $directory step_stress.dat]]]
    measure::report stress_errors [expr {[llength [dict get $stress violations]] / 2}] %d
    measure::report hv_gate_max_v [dict get $stress hv_max]
    puts "# worst HV stress: [dict get $stress hv_worst] [format %.3f [dict get $stress hv_max]] V"
    measure::report lv_max_v [dict get $stress lv_max]
    puts "# worst LV stress: [dict get $stress lv_worst] [format %.3f [dict get $stress lv_max]] V"
    measure::report hbt_vce_max_v [dict get $stress hbt_max]
    foreach {name peak} [dict get $stress violations] {
        puts "# $name reached [format %.3f $peak] V"
    }
}
