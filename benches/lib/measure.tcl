namespace eval measure {
    namespace export *
}

# READ DATA
# ngspice wrdata with wr_singlescale and wr_vecnames: one header, then columns
# Every procedure raises an error rather than return a guess, so that missing,
# short or garbled data gives no figure.
proc measure::read {path} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [lindex $names 0] ni {time frequency}} {
        close $channel
        error "measure: $path has no time or frequency column in its header"
    }
    set columns [llength $names]
    foreach name $names { set data($name) {} }
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $columns} {
            close $channel
            error "measure: $path line $row has [llength $fields] fields, expected $columns"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                close $channel
                error "measure: $path line $row: '$value' is not a number"
            }
            lappend data($name) $value
        }
    }
    close $channel
    if {[llength $data([lindex $names 0])] < 2} {
        error "measure: $path holds fewer than two rows"
    }
    set result [dict create]
    foreach name $names { dict set result [string tolower $name] $data($name) }
    return $result
}

proc measure::column {data name} {
    set key [string tolower $name]
    if {![dict exists $data $key]} {
        error "measure: no column $name (have [dict keys $data])"
    }
    return [dict get $data $key]
}

# CROSSINGS
# times where v passes level, linearly interpolated; edge rise, fall or either
proc measure::crossings {time values level edge {from -inf} {to inf}} {
    if {$edge ni {rise fall either}} {
        error "measure: edge must be rise, fall or either, not $edge"
    }
    set found {}
    set previous_time [lindex $time 0]
    set previous [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        set up [expr {$previous < $level && $v >= $level}]
        set down [expr {$previous > $level && $v <= $level}]
        if {($up && $edge ne "fall") || ($down && $edge ne "rise")} {
            set at [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($v - $previous)}]
            if {$at >= $from && $at <= $to} {
                lappend found $at
            }
        }
        set previous_time $t
        set previous $v
    }
    return $found
}

proc measure::first_crossing {time values level edge {from -inf} {to inf}} {
    set found [crossings $time $values $level $edge $from $to]
    if {[llength $found] == 0} {
        error "measure: no $edge crossing of $level between $from and $to"
    }
    return [lindex $found 0]
}

# VALUE AT A TIME
proc measure::at {time values when} {
    if {$when < [lindex $time 0] || $when > [lindex $time end]} {
        error "measure: time $when lies outside the run"
    }
    set previous_time [lindex $time 0]
    set previous [lindex $values 0]
    foreach t $time v $values {
        if {$t >= $when} {
            if {$t == $previous_time} { return $v }
            return [expr {$previous + ($v - $previous) * ($when - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous $v
    }
    return $previous
}

# WINDOW STATISTICS
# time-weighted mean by the trapezoid rule over [from, to]
proc measure::average {time values from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    if {$from < [lindex $time 0] || $to > [lindex $time end]} {
        error "measure: window $from to $to leaves the run"
    }
    set area 0.0
    set previous_time $from
    set previous [at $time $values $from]
    foreach t $time v $values {
        if {$t <= $from} continue
        if {$t >= $to} break
        set area [expr {$area + 0.5 * ($v + $previous) * ($t - $previous_time)}]
        set previous_time $t
        set previous $v
    }
    set last [at $time $values $to]
    set area [expr {$area + 0.5 * ($last + $previous) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

proc measure::maximum {time values {from -inf} {to inf}} {
    set best -inf
    foreach t $time v $values {
        if {$t >= $from && $t <= $to && $v > $best} { set best $v }
    }
    if {$best == -inf} {
        error "measure: no sample between $from and $to"
    }
    return $best
}

proc measure::minimum {time values {from -inf} {to inf}} {
    set negated {}
    foreach v $values { lappend negated [expr {-$v}] }
    return [expr {-[maximum $time $negated $from $to]}]
}

# values minus reference where its magnitude is largest over [from, to], with its sign
proc measure::deviation {time values reference from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    if {$from < [lindex $time 0] || $to > [lindex $time end]} {
        error "measure: window $from to $to leaves the run"
    }
    set worst [expr {[at $time $values $from] - $reference}]
    set last [expr {[at $time $values $to] - $reference}]
    if {abs($last) > abs($worst)} { set worst $last }
    foreach t $time v $values {
        if {$t <= $from} continue
        if {$t >= $to} break
        set deviation [expr {$v - $reference}]
        if {abs($deviation) > abs($worst)} { set worst $deviation }
    }
    return $worst
}

# time during which both conditions hold: a above level_a and b above level_b
proc measure::overlap {time a level_a b level_b} {
    set total 0.0
    set previous_time [lindex $time 0]
    set previous_on 0
    foreach t $time va $a vb $b {
        if {$previous_on} {
            set total [expr {$total + $t - $previous_time}]
        }
        set previous_on [expr {$va > $level_a && $vb > $level_b}]
        set previous_time $t
    }
    return $total
}

# element-wise difference of two columns
proc measure::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "measure: columns of unequal length"
    }
    set result {}
    foreach x $a y $b { lappend result [expr {$x - $y}] }
    return $result
}

# NOISE
# rms of a noise density (V/rtHz) over [low, high], trapezoid on the power density;
# the sweep may stop one point short of either end (1%), as ngspice's dec sweeps do
proc measure::rms_noise {frequency density low high} {
    if {[lindex $frequency 0] > 1.01 * $low || [lindex $frequency end] < 0.99 * $high} {
        error "measure: noise data spans [lindex $frequency 0] to [lindex $frequency end] Hz, not $low to $high"
    }
    set power 0.0
    set previous_f {}
    foreach f $frequency d $density {
        if {$d < 0} {
            error "measure: negative noise density $d at $f Hz"
        }
        if {$previous_f ne {} && $f > $low && $previous_f < $high} {
            set power [expr {$power + 0.5 * ($d * $d + $previous_d * $previous_d) * ($f - $previous_f)}]
        }
        set previous_f $f
        set previous_d $d
    }
    return [expr {sqrt($power)}]
}

# slope of values where they cross level on the given edge, over +-span seconds
proc measure::slope {time values level edge {span 2e-12} {from -inf} {to inf}} {
    if {$edge ni {rise fall}} {
        error "measure: slope needs edge rise or fall, not $edge"
    }
    set at [first_crossing $time $values $level $edge $from $to]
    set before [at $time $values [expr {$at - $span}]]
    set after [at $time $values [expr {$at + $span}]]
    return [expr {($after - $before) / (2.0 * $span)}]
}

# rms noise over slope: the timing jitter of a threshold crossing
proc measure::jitter {noise_rms slope} {
    if {$slope == 0} {
        error "measure: zero slope"
    }
    return [expr {$noise_rms / abs($slope)}]
}

# PRINTING
proc measure::report {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
