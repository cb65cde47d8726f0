# usage: tclsh scripts/records.tcl RUN_FOLDER OUTPUT RUN_NAME
# RUN_FOLDER holds a signoff sim of the model and step benches at the four corners
# (make records); OUTPUT is the record document (Markdown), rewritten by this script.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model.tcl]
source [file join $root scripts splice.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/records.tcl RUN_FOLDER OUTPUT RUN_NAME"
    exit 2
}
lassign $argv run output run_name
set run [file normalize $run]
set osdi [file join $root build model pickup.osdi]
set work [file join $root build records]
set corners {tt ss_hot ss_cold ff_cold}
set names {rin cin vidle zt f0 q vth vs tau tlogic tquench tbusy gquench greset vddh vrst vdd}
set rates {1 2 5 10 20 30 50 70 100}
set photons 100
set currents {0.1 0.2 0.5 1.0 2.0}
set thresholds {50 100 150 200 250 300 350 400}

# MODEL RUN
# stimulus lines go in as they are; the SPAD is the bench model with peak current ipk (A),
# and largest is the longest time step, which the photon trains relax between photons
proc record_run {directory name parameters ipk stimulus stop {largest 50e-12}} {
    global root osdi
    file mkdir $directory
    model::simulate $directory $name [list [file join $root benches lib spad.spice]] [list \
        ".option method=gear reltol=1e-4 rshunt=1e9" [model::card $parameters] \
        "vvdd vdd 0 [dict get $parameters vdd]" $stimulus \
        "xspad anode trig imon spad ipk=$ipk" "nchan anode det signal channel" \
        ".control\npre_osdi $osdi\ntran 2p $stop 0 $largest\nset wr_singlescale\nset wr_vecnames" \
        "wrdata $name.dat imon det signal vdd\n.endc"]
    return [measure::read [file join $directory $name.dat]]
}

proc one_photon {} {
    return "vtrig trig 0 pwl(0 0 20n 0 20.01n 1 20.06n 1 20.07n 0)"
}

# Poisson arrivals at rate (per second), at least 100 ps apart so that the pulses stay ordered
proc photon_train {rate count seed} {
    expr {srand($seed)}
    set time 20e-9
    set points "0 0"
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        set gap [expr {-log(1.0 - rand()) / $rate}]
        set time [expr {$time + max($gap, 100e-12)}]
        lappend times $time
        append points [format " %.12e 0 %.12e 1 %.12e 1 %.12e 0" $time [expr {$time + 10e-12}] [expr {$time + 60e-12}] [expr {$time + 70e-12}]]
    }
    return [list "vtrig trig 0 pwl($points)" [expr {$time + 100e-9}]]
}

proc noise_of {run corner} {
    set path [file join $run spec step $corner post.log]
    set values [model::read_values $path {tia_noise_uv cmp_noise_uv}]
    return [expr {hypot([dict get $values tia_noise_uv], [dict get $values cmp_noise_uv]) * 1e-6}]
}

# RECORDS
set rows_rate {}
set rows_walk {}
set rows_jitter {}
set rows_check {}
foreach corner $corners {
    set parameters [model::read_values [file join $run spec model $corner parameters.txt] $names]
    set checked [model::read_values [file join $run spec model $corner command.log] {delay_error_ps transistor_delay_ns}]
    set directory [file join $work $corner]
    set vdd [dict get $parameters vdd]

    # time walk, and the dead time of a 1 mA photon
    foreach current $currents {
        set data [record_run $directory walk_$current $parameters [expr {$current * 1e-3}] [one_photon] 60e-9]
        lassign [model::step_delay $data [expr {$current * 1e-3}]] start detected
        set delay($corner,$current) [expr {$detected - $start}]
        if {$current == 1.0} {
            set time [measure::column $data time]
            set cleared [measure::first_crossing $time [measure::column $data det] [expr {0.5 * $vdd}] fall $detected]
            set dead($corner) [expr {$cleared - $start}]
        }
    }
    lappend rows_walk [list $corner {*}[lmap current $currents {format %.3f [expr {$delay($corner,$current) * 1e9}]}]]

    # count rate against photon rate, 1 mA photons
    set counts {}
    foreach rate $rates {
        lassign [photon_train [expr {$rate * 1e6}] $photons 7] stimulus stop
        set data [record_run $directory rate_$rate $parameters 1e-3 $stimulus $stop 0.5e-9]
        set time [measure::column $data time]
        set edges [llength [measure::crossings $time [measure::column $data det] [expr {0.5 * $vdd}] rise]]
        set duration [expr {$stop - 100e-9 - 20e-9}]
        set arrivals [expr {$photons / $duration}]
        set measured [expr {$edges / $duration / 1e6}]
        set predicted [expr {$arrivals / (1 + $arrivals * $dead($corner)) / 1e6}]
        lappend counts [list $rate [expr {$arrivals / 1e6}] $edges $measured $predicted]
    }
    set count_rate($corner) $counts

    # jitter estimate against threshold: transistor noise over the model's slope
    set noise [noise_of $run $corner]
    set row [list $corner [format %.0f [expr {$noise * 1e6}]]]
    foreach threshold $thresholds {
        set level [expr {[dict get $parameters vth] + ($threshold - 100) * 1e-3}]
        set cells {}
        foreach current {0.1 1.0} {
            set name jitter_${threshold}_$current
            set shifted [dict replace $parameters vth $level]
            set data [record_run $directory $name $shifted [expr {$current * 1e-3}] [one_photon] 30e-9]
            set time [measure::column $data time]
            set signal [measure::column $data signal]
            if {[measure::maximum $time $signal] <= $level} {
                lappend cells "not reached"
            } else {
                set slope [measure::slope $time $signal $level rise 2e-12 20e-9]
                lappend cells [format %.2f [expr {[measure::jitter $noise $slope] * 1e12}]]
            }
        }
        lappend row [join $cells " / "]
    }
    lappend rows_jitter $row
    lappend rows_check [list $corner [format %.3f [dict get $checked transistor_delay_ns]] [format %.0f [dict get $checked delay_error_ps]] [format %.2f [expr {$dead($corner) * 1e9}]]]
}

# DATA FOR THE PLOTS
set channel [open [file join $work count_rate.dat] w]
puts $channel "# [join [lmap corner $corners {list ${corner}_photon_mcps ${corner}_mcps ${corner}_formula_mcps}]]"
for {set i 0} {$i < [llength $rates]} {incr i} {
    set line {}
    foreach corner $corners {
        lassign [lindex $count_rate($corner) $i] -> arrivals -> measured predicted
        lappend line [format "%.4f %.4f %.4f" $arrivals $measured $predicted]
    }
    puts $channel [join $line]
}
close $channel
set channel [open [file join $work time_walk.dat] w]
puts $channel "# current_ma [join [lmap corner $corners {list ${corner}_ns}]]"
foreach current $currents {
    puts $channel "$current [join [lmap corner $corners {format %.4f [expr {$delay($corner,$current) * 1e9}]}]]"
}
close $channel

# DOCUMENT
proc table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows { append text "| [join $row { | }] |\n" }
    return $text
}

set text "# Records from the channel model

Generated by scripts/records.tcl from $run_name. Every figure below comes from the
Verilog-A model (models/pickup.va), with the parameters that the model bench extracted at each
corner in that run (tia_core, tia_amp and rnet extracted, the other leaves from their
schematics). The model was checked against the transistors on one figure only, the
delay on the 100 uA step at a 100 mV threshold (row model_delay). The photons here are the
SPAD bench model (2 pF, 200 ps rise), at 1 mA unless a column says otherwise.

## Model check

[table {Corner {Transistor delay (ns)} {Model error (ps)} {Model dead time, 1 mA (ns)}} $rows_check]
## Count rate

$photons Poisson photons at each set rate (fixed seed), counted as DET rising edges over the
span of the arrivals. The arrival rate is the photons over that span, and the formula is
n / (1 + n T) for that arrival rate n, with T the model's dead time from the table above.
The output rises above the formula at high rates because a photon that arrives during the
model's reset avalanches against the reset drive and is detected when the model re-arms.
The transistor sequencer quenches such an avalanche again without a DET edge when it comes
in the blind window after EN rises, which the model does not copy, so its counts at high
rates are optimistic.

"
foreach corner $corners {
    set rows {}
    foreach entry $count_rate($corner) {
        lassign $entry rate arrivals edges measured predicted
        lappend rows [list $rate [format %.2f $arrivals] $edges [format %.2f $measured] [format %.2f $predicted]]
    }
    append text "$corner:\n\n[table {{Set rate (Mcps)} {Arrivals (Mcps)} {DET edges} {Output (Mcps)} {Formula (Mcps)}} $rows]\n"
}
append text "## Time walk

Delay from half the avalanche current to DET at a 100 mV threshold, in ns.

[table [list Corner {*}[lmap current $currents {format "%s mA" $current}]] $rows_walk]
## Jitter estimate against threshold

The rms noise at the comparator input is the transistor figure of the step bench at the
same corner (TIA and comparator, 100 mV threshold), divided by the model's slope where its
comparator input crosses each threshold. Each cell gives the 100 uA step and the 1 mA photon,
in ps. The model has no output limit, so its slope at the higher thresholds with 1 mA is that
of a linear TIA and can be optimistic there.

[table [list Corner {Noise (uV rms)} {*}[lmap threshold $thresholds {format "%s mV" $threshold}]] $rows_jitter]"
set channel [open $output w]
puts -nonewline $channel $text
close $channel

# MODEL TABLE IN THE DATASHEET
set shown {
    rin "rin (ohm)" 1 %.1f cin "cin (fF)" 1e15 %.0f vidle "vidle (V)" 1 %.3f zt "zt (kOhm)" 1e-3 %.3f
    f0 "f0 (GHz)" 1e-9 %.3f q q 1 %.3f vth "vth (mV)" 1e3 %.1f vs "vs (mV)" 1e3 %.1f
    tau "tau (ps)" 1e12 %.0f tlogic "tlogic (ps)" 1e12 %.0f tquench "tquench (ns)" 1e9 %.2f
    tbusy "tbusy (ns)" 1e9 %.2f gquench "gquench (mS)" 1e3 %.2f greset "greset (mS)" 1e3 %.2f
}
set lines [list ".. list-table::" "   :header-rows: 1" "" "   * - Parameter"]
foreach corner $corners { lappend lines "     - $corner" }
foreach corner $corners {
    set values($corner) [model::read_values [file join $run spec model $corner parameters.txt] $names]
    set figures($corner) [model::read_values [file join $run spec model $corner command.log] {delay_ns transistor_delay_ns delay_error_ps}]
}
foreach {name label scale format} $shown {
    lappend lines "   * - $label"
    foreach corner $corners {
        lappend lines "     - [format $format [expr {[dict get $values($corner) $name] * $scale}]]"
    }
}
foreach {name label} {transistor_delay_ns "transistor delay (ns)" delay_ns "model delay (ns)" delay_error_ps "model error (ps)"} {
    lappend lines "   * - $label"
    foreach corner $corners {
        lappend lines "     - [dict get $figures($corner) $name]"
    }
}
set path [file join $root doc datasheet.rst]
splice $path ".. model begin" ".. model end" "\n[join $lines \n]\n"
puts "records: $output and the model table of $path from $run"
