source [file join [file dirname [info script]] lib measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable spad_cap 2e-12
    variable step_current 100e-6
    variable avalanche_current 1e-3
}

# RUN A DECK
# The deck is written into the run folder and includes the corner's header and netlist.
# ngspice reads the project's relative includes from the root and writes its data in the folder.
proc model::simulate {directory name includes {lines {}}} {
    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts $channel "channel model: $name"
    puts $channel ".control\ncd $directory\n.endc"
    foreach line $lines { puts $channel $line }
    foreach path $includes { puts $channel ".include $path" }
    puts $channel ".end"
    close $channel
    set log [file join $directory $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "model: ngspice failed on $name ($message), see $log"
    }
    set text [read [set channel [open $log]]][close $channel]
    if {[regexp -line {^.*(Error|error:|ERROR|aborted|singular|Timestep too small).*$} $text line]} {
        error "model: $name: $line"
    }
}

# model card of the channel with the given parameters
proc model::card {parameters} {
    set card ".model channel pickup"
    dict for {name value} $parameters { append card " $name=$value" }
    return $card
}

# NAME = VALUE FILE
proc model::read_values {path names} {
    if {![file readable $path]} {
        error "model: no value file $path"
    }
    set channel [open $path]
    set values [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?$} $value]} {
                close $channel
                error "model: $path: $name is '$value', not a number"
            }
            dict set values $name $value
        }
    }
    close $channel
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model: $path has no $name"
        }
    }
    return $values
}

# TWO-POLE FIT
# H = zt / (1 + s / (q w0) + s^2 / w0^2), with zt the magnitude at the reference frequency
# below the poles. f0 and q are fitted by least squares on the complex response from the
# reference up to where the magnitude has fallen to a tenth, by a grid search that narrows
# five times around its best point.
proc model::two_pole_error {band zt f0 q} {
    set sum 0.0
    foreach {f re im} $band {
        set x [expr {$f / $f0}]
        set dre [expr {1 - $x * $x}]
        set dim [expr {$x / $q}]
        set den [expr {$dre * $dre + $dim * $dim}]
        set mre [expr {$zt * $dre / $den}]
        set mim [expr {-$zt * $dim / $den}]
        set sum [expr {$sum + ($mre - $re) ** 2 + ($mim - $im) ** 2}]
    }
    return $sum
}

proc model::two_pole {frequency real imaginary reference} {
    if {[llength $frequency] < 3 || [llength $frequency] != [llength $real] || [llength $real] != [llength $imaginary]} {
        error "model: two-pole fit needs equal columns of at least three points"
    }
    if {$reference < [lindex $frequency 0] || $reference > [lindex $frequency end]} {
        error "model: reference frequency $reference lies outside the sweep"
    }
    set zt [expr {hypot([measure::at $frequency $real $reference], [measure::at $frequency $imaginary $reference])}]
    set start [expr {atan2([measure::at $frequency $imaginary $reference], [measure::at $frequency $real $reference])}]
    if {$zt <= 0} {
        error "model: transimpedance $zt is not positive"
    }
    set band {}
    foreach f $frequency re $real im $imaginary {
        if {$f < $reference} continue
        if {hypot($re, $im) < 0.1 * $zt} break
        lappend band $f $re $im
    }
    if {[llength $band] < 15 || [lindex $band end-2] == [lindex $frequency end]} {
        error "model: the response does not fall to a tenth of zt within the sweep"
    }
    set low [expr {log($reference)}]
    set high [expr {log([lindex $frequency end])}]
    set qlow [expr {log(0.1)}]
    set qhigh [expr {log(10.0)}]
    set points 24
    for {set round 0} {$round < 6} {incr round} {
        set best {}
        for {set i 0} {$i <= $points} {incr i} {
            set f0 [expr {exp($low + ($high - $low) * $i / $points)}]
            for {set k 0} {$k <= $points} {incr k} {
                set q [expr {exp($qlow + ($qhigh - $qlow) * $k / $points)}]
                set error [two_pole_error $band $zt $f0 $q]
                if {$best eq {} || $error < [lindex $best 0]} {
                    set best [list $error $f0 $q]
                }
            }
        }
        lassign $best -> f0 q
        set span [expr {2.0 * ($high - $low) / $points}]
        set qspan [expr {2.0 * ($qhigh - $qlow) / $points}]
        set low [expr {log($f0) - $span}]
        set high [expr {log($f0) + $span}]
        set qlow [expr {log($q) - $qspan}]
        set qhigh [expr {log($q) + $qspan}]
    }
    return [dict create zt $zt f0 $f0 q $q start $start]
}

# COMPARATOR FIT
# The model's comparator integrates tanh(u / vs) with time constant tau into an output c that
# the c^9 term holds within -1 and 1. From its rest level c0 before a step it crosses zero
# after tau times the integral of dx / (T + x^9) from 0 to -c0, T = tanh(u / vs). The ratio of
# the delays at two overdrives rises with vs, so a bisection on vs fits it.
proc model::rest_level {level} {
    return [expr {($level < 0 ? -1 : 1) * pow(abs($level), 1.0 / 9)}]
}

proc model::crossing_time {rest overdrive vs} {
    set level [expr {tanh($overdrive / $vs)}]
    set top [expr {-[rest_level [expr {tanh($rest / $vs)}]]}]
    set steps 400
    set width [expr {$top / $steps}]
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {$i * $width}]
        set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight / ($level + pow($x, 9))}]
    }
    return [expr {$sum * $width / 3}]
}

proc model::comparator {rest low_overdrive low_delay high_overdrive high_delay} {
    if {$rest >= 0 || $low_overdrive <= 0 || $high_overdrive <= $low_overdrive} {
        error "model: the rest input must be negative and the overdrives positive and in rising order"
    }
    if {$low_delay <= 0 || $high_delay <= 0} {
        error "model: comparator delays must be positive"
    }
    set ratio [expr {$low_delay / $high_delay}]
    set lower [expr {1e-4 * $low_overdrive}]
    set upper [expr {1e4 * $high_overdrive}]
    foreach scale [list $lower $upper] bound {lower upper} {
        set bound_ratio [expr {[crossing_time $rest $low_overdrive $scale] / [crossing_time $rest $high_overdrive $scale]}]
        if {($bound eq "lower" && $ratio < $bound_ratio) || ($bound eq "upper" && $ratio > $bound_ratio)} {
            error "model: delay ratio $ratio lies outside what the comparator model gives"
        }
    }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {sqrt($lower * $upper)}]
        set middle_ratio [expr {[crossing_time $rest $low_overdrive $middle] / [crossing_time $rest $high_overdrive $middle]}]
        if {$middle_ratio < $ratio} { set lower $middle } else { set upper $middle }
    }
    set vs [expr {sqrt($lower * $upper)}]
    return [dict create vs $vs tau [expr {$high_delay / [crossing_time $rest $high_overdrive $vs]}]]
}

# DELAY ON THE STEP
# from half the step current to DET at half the supply
proc model::step_delay {data step_current} {
    set time [measure::column $data time]
    set vdd [lindex [measure::column $data vdd] 0]
    set start [measure::first_crossing $time [measure::column $data imon] [expr {0.5 * $step_current}] rise]
    set detected [measure::first_crossing $time [measure::column $data det] [expr {0.5 * $vdd}] rise $start]
    return [list $start $detected]
}

# EXTRACTION AND COMPARISON
proc model::run {directory header netlist} {
    variable root
    variable spad_cap
    variable step_current
    variable avalanche_current
    set cells [list $header $netlist [file join $root spice tia.spice] [file join $root spice pickup.spice]]

    # TIA: input resistance, two poles, threshold
    # The model's input pole (rin with the anode loads) is taken out of the measured response
    # before the two poles are fitted; the current into the TIA itself is not used, because
    # it has a zero near 2.5 GHz where the cascode's own capacitance takes the current.
    simulate $directory tia [concat $cells [file join $root benches model tia.sp]] [list ".param vthn=0.2 vth=0.1"]
    set op [read_values [file join $directory tia_op.txt] {vidle_v vrst_v vth_idle_v cmp_offset_v}]
    set ac [measure::read [file join $directory tia_ac.dat]]
    set frequency [measure::column $ac frequency]
    set rin [measure::at $frequency [measure::column $ac impedance_re] 1e6]
    set loads [expr {[measure::at $frequency [measure::column $ac loads_im] 30e6] / (2 * 3.141592653589793 * 30e6)}]
    set cin [expr {$loads - $spad_cap}]
    if {$rin <= 0 || $cin < 0} {
        error "model: input resistance $rin or anode load $cin out of range"
    }
    set real {}
    set imaginary {}
    foreach f $frequency re [measure::column $ac signal_re] im [measure::column $ac signal_im] {
        set pole [expr {2 * 3.141592653589793 * $f * $rin * $loads}]
        lappend real [expr {$re - $im * $pole}]
        lappend imaginary [expr {$im + $re * $pole}]
    }
    set fit [two_pole $frequency $real $imaginary 30e6]
    if {abs([dict get $fit start]) > 0.3} {
        error "model: the TIA's phase at 30 MHz is [dict get $fit start] rad, not near zero"
    }
    set vth [expr {[dict get $op vth_idle_v] - [dict get $op cmp_offset_v]}]

    # COMPARATOR: delay at two overdrives
    simulate $directory cmp [concat $cells [file join $root benches model cmp.sp]]
    set tran [measure::read [file join $directory cmp_tran.dat]]
    set time [measure::column $tran time]
    set half [expr {0.5 * [lindex [measure::column $tran vdd] 0]}]
    set edge 2.01e-9
    set offset [dict get $op cmp_offset_v]
    set low [expr {[measure::first_crossing $time [measure::column $tran detc_low] $half rise $edge] - $edge}]
    set high [expr {[measure::first_crossing $time [measure::column $tran detc_high] $half rise $edge] - $edge}]
    set comparator [comparator [expr {$offset - 0.03}] [expr {0.02 + $offset}] $low [expr {0.1 + $offset}] $high]

    # CHANNEL: logic delay and busy phases on a 1 mA avalanche, transistor delay on the step
    set channel_deck [file join $root benches model channel.sp]
    simulate $directory avalanche [concat $cells $channel_deck] \
        [list ".param ipk=$avalanche_current" ".control\nset output = avalanche.dat\n.endc"]
    set channel [measure::read [file join $directory avalanche.dat]]
    set time [measure::column $channel time]
    set half [expr {0.5 * [lindex [measure::column $channel vdd] 0]}]
    if {[catch {step_delay $channel $avalanche_current} times]} {
        error "model: the transistor channel gives no DET on a 1 mA avalanche ($times)"
    }
    lassign $times start detected
    set compared [measure::first_crossing $time [measure::column $channel detc] $half rise $start]
    set reset [measure::first_crossing $time [measure::column $channel ron] $half rise $detected]
    set rearmed [measure::first_crossing $time [measure::column $channel busy] $half fall $detected]
    set anode [measure::column $channel anode]
    set vidle [dict get $op vidle_v]
    set top [measure::maximum $time $anode $detected $reset]
    set rise10 [measure::first_crossing $time $anode [expr {$vidle + 0.1 * ($top - $vidle)}] rise $detected]
    set rise90 [measure::first_crossing $time $anode [expr {$vidle + 0.9 * ($top - $vidle)}] rise $detected]
    set fall90 [measure::first_crossing $time $anode [expr {$vidle + 0.9 * ($top - $vidle)}] fall $reset]
    set fall10 [measure::first_crossing $time $anode [expr {$vidle + 0.1 * ($top - $vidle)}] fall $reset]
    set capacitance [expr {$spad_cap + $cin}]
    set parameters [dict create \
        rin $rin cin $cin vidle $vidle zt [dict get $fit zt] f0 [dict get $fit f0] q [dict get $fit q] \
        vth $vth vs [dict get $comparator vs] tau [dict get $comparator tau] \
        tlogic [expr {$detected - $compared}] tquench [expr {$reset - $detected}] tbusy [expr {$rearmed - $detected}] \
        gquench [expr {$capacitance * log(9) / ($rise90 - $rise10)}] \
        greset [expr {$capacitance * log(9) / ($fall10 - $fall90)}] \
        vddh $::env(SIGNOFF_VDDH) vrst [dict get $op vrst_v] vdd $::env(SIGNOFF_VDD)]

    # no transistor delay when the channel gives no DET on the step, so the error row gets no value
    simulate $directory step [concat $cells $channel_deck] \
        [list ".param ipk=$step_current" ".control\nset output = step.dat\n.endc"]
    set transistor {}
    if {![catch {step_delay [measure::read [file join $directory step.dat]] $step_current} times]} {
        lassign $times start detected
        set transistor [expr {$detected - $start}]
    }

    # MODEL ON THE SAME STEP
    set channel [open [file join $directory parameters.txt] w]
    dict for {name value} $parameters { puts $channel "$name = $value" }
    close $channel
    simulate $directory model [list $header [file join $root benches model model.sp]] \
        [list [card $parameters] ".param ipk=$step_current"]
    set data [measure::read [file join $directory model_tran.dat]]
    set time [measure::column $data time]
    set det [measure::column $data det]
    set half [expr {0.5 * [lindex [measure::column $data vdd] 0]}]
    set start [measure::first_crossing $time [measure::column $data imon] [expr {0.5 * $step_current}] rise]
    set rises [measure::crossings $time $det $half rise $start]
    if {[llength $rises] == 0} {
        # the delay is then longer than the rest of the run, which is what the row is given
        set delay [expr {[lindex $time end] - $start}]
        return [dict create parameters $parameters transistor $transistor model $delay model_busy {} bound 1]
    }
    set detected [lindex $rises 0]
    set delay [expr {$detected - $start}]

    # the model must clear, restore the anode and re-arm before the run ends
    set falls [llength [measure::crossings $time $det $half fall]]
    set restore [expr {[lindex [measure::column $data anode] end] - $vidle}]
    if {[llength $rises] != 1 || $falls != 1 || abs($restore) > 0.01} {
        error "model: [llength $rises] DET rises and $falls falls on one step, anode [expr {$restore * 1e3}] mV from idle at the end"
    }
    set model_busy [expr {[measure::first_crossing $time $det $half fall $detected] - $detected}]
    return [dict create parameters $parameters transistor $transistor model $delay model_busy $model_busy bound 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDH} {
        if {![info exists env($name)]} {
            puts stderr "model: $name is not set"
            exit 1
        }
    }
    set osdi [file join $model::root build model pickup.osdi]
    if {![file readable $osdi]} {
        puts stderr "model: no $osdi (make model)"
        exit 1
    }
    if {[catch {model::run $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)} result]} {
        puts stderr $result
        exit 1
    }
    set parameters [dict get $result parameters]
    set transistor [dict get $result transistor]
    if {[dict get $result bound]} {
        puts "# the model gives no DET on the step: delay_ns is the rest of the run, a lower bound"
    } elseif {$transistor ne {}} {
        measure::report delay_error_ps [expr {abs([dict get $result model] - $transistor) * 1e12}]
    }
    if {$transistor eq {}} {
        puts "# the transistor channel gives no DET on the step, so there is no delay error"
    } else {
        measure::report transistor_delay_ns [expr {$transistor * 1e9}]
    }
    measure::report delay_ns [expr {[dict get $result model] * 1e9}]
    measure::report rin_ohm [dict get $parameters rin]
    measure::report zt_kohm [expr {[dict get $parameters zt] * 1e-3}]
    measure::report f0_ghz [expr {[dict get $parameters f0] * 1e-9}]
    measure::report q [dict get $parameters q]
    measure::report vth_mv [expr {[dict get $parameters vth] * 1e3}]
    measure::report cmp_vs_mv [expr {[dict get $parameters vs] * 1e3}]
    measure::report cmp_tau_ps [expr {[dict get $parameters tau] * 1e12}]
    measure::report busy_ns [expr {[dict get $parameters tbusy] * 1e9}]
    if {![dict get $result bound]} {
        measure::report model_busy_ns [expr {[dict get $result model_busy] * 1e9}]
    }
}
