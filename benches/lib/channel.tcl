namespace eval channel {
    variable lv_limit 1.65
    variable hv_limit 3.3
    variable anode_quenched 1.9
    variable idle_tolerance 0.020
    variable detect_window 1.5e-9
    variable quench_window 8e-9
    variable mq_on 0.65
    variable mr_on 0.7
}

# raw ngspice columns of the channel deck, by role
namespace eval channel {
    variable roles {
        anode v(anode) det v(det) busy v(busy) arm v(arm) vdd v(vdd) vddh v(vddh)
        ivdd i(vvdd) ivddh i(vvddh) detc v(xchan.detc) qg v(xchan.qg) rg v(xchan.rg)
        rm v(xchan.xresetnet.rm) vcas v(xchan.vcas)
    }
    variable lv_nodes {
        v(xchan.xtia.xs) v(xchan.xtia.fb) v(xchan.out) v(xchan.outref) v(xchan.vrst) v(xchan.fbrep)
    }
}

# role names, lv_* copies of the LV nodes and hv_* gate stresses from raw columns
proc channel::derive {data} {
    variable roles
    variable lv_nodes
    foreach {role raw} $roles {
        if {![dict exists $data $role] && [dict exists $data $raw]} {
            dict set data $role [dict get $data $raw]
        }
    }
    foreach node $lv_nodes {
        if {[dict exists $data $node]} {
            dict set data lv_$node [dict get $data $node]
        }
    }
    if {![dict exists $data vcas]} {
        return $data
    }
    set anode [measure::column $data anode]
    set rg [measure::column $data rg]
    set absolute {}
    foreach a $anode g $rg { lappend absolute [expr {abs($a - $g)}] }
    dict set data hv_mr_gd $absolute
    set absolute {}
    foreach a $anode c [measure::column $data vcas] { lappend absolute [expr {abs($a - $c)}] }
    dict set data hv_cascode_gd $absolute
    dict set data hv_mq_gs [measure::difference [measure::column $data vddh] [measure::column $data qg]]
    dict set data hv_mr_gs [measure::difference $rg [measure::column $data rm]]
    return $data
}

# Columns of the data: anode det busy detc qg rg rm vdd vddh ivdd ivddh, plus lv_*
# (LV nodes) and hv_* (HV gate stresses). Events are {time kind} pairs, kind one of
# photon, ignored (a photon that must not be detected), race (a photon just before BUSY falls,
# which may be timed or not), armlow and armhigh.
proc channel::check {data events idle_window} {
    variable lv_limit
    variable hv_limit
    variable anode_quenched
    variable idle_tolerance
    variable detect_window
    variable quench_window
    variable mq_on
    variable mr_on

    set data [derive $data]
    set time [measure::column $data time]
    set anode [measure::column $data anode]
    set det [measure::column $data det]
    set busy [measure::column $data busy]
    set detc [measure::column $data detc]
    set qg [measure::column $data qg]
    set rg [measure::column $data rg]
    set rm [measure::column $data rm]
    set vdd [measure::column $data vdd]
    set vddh [measure::column $data vddh]
    set end [lindex $time end]
    lassign $idle_window idle_from idle_to

    set errors 0
    set notes {}

    # IDLE
    set half [expr {0.5 * [measure::average $time $vdd $idle_from $idle_to]}]
    set idle [measure::average $time $anode $idle_from $idle_to]
    set power {}
    foreach v $vdd i [measure::column $data ivdd] vh $vddh ih [measure::column $data ivddh] {
        lappend power [expr {-$v * $i - $vh * $ih}]
    }
    set static_power [measure::average $time $power $idle_from $idle_to]

    set photons {}
    set ignored {}
    set races {}
    set armlow {}
    set armhigh {}
    foreach event $events {
        lassign $event at kind
        switch -- $kind {
            photon { lappend photons $at }
            ignored { lappend ignored $at }
            race { lappend races $at }
            armlow { lappend armlow $at }
            armhigh { lappend armhigh $at }
            default { error "channel: unknown event kind $kind" }
        }
    }
    if {[llength $armhigh] == 0} {
        error "channel: no armhigh event"
    }
    set first_arm [lindex [lsort -real $armhigh] 0]

    # DETECTIONS
    set det_rises [measure::crossings $time $det $half rise $first_arm $end]
    set busy_falls [measure::crossings $time $busy $half fall $first_arm $end]
    set rg_level [expr {0.5 * ([measure::maximum $time $rg] + [measure::minimum $time $rg])}]
    set rg_falls [measure::crossings $time $rg $rg_level fall $first_arm $end]
    set qg_level [expr {0.5 * ([measure::maximum $time $qg] + [measure::minimum $time $qg])}]
    set qg_falls [measure::crossings $time $qg $qg_level fall $first_arm $end]
    set detc_rises [measure::crossings $time $detc $half rise $first_arm $end]

    set expected [expr {[llength $photons] + [race_edges $time $det $half $races]}]
    if {[llength $det_rises] != $expected} {
        incr errors [expr {abs([llength $det_rises] - $expected)}]
        lappend notes "[llength $det_rises] DET edges for [llength $photons] photons"
    }

    set dead_times {}
    set restores {}
    set detc_to_mq {}
    set sorted [lsort -real -index 0 $events]
    foreach at $photons {
        set next $end
        set next_kind end
        foreach other $sorted {
            if {[lindex $other 0] > $at && [lindex $other 1] ni {ignored race}} {
                lassign $other next next_kind
                break
            }
        }
        if {[llength [measure::crossings $time $det $half rise $at [expr {$at + $detect_window}]]] == 0} {
            incr errors
            lappend notes "photon at $at: no DET edge"
        }
        if {[measure::maximum $time $anode $at [expr {min($end, $at + $quench_window)}]] < $anode_quenched} {
            incr errors
            lappend notes "photon at $at: anode never reached $anode_quenched V"
        }
        # a cycle cut short by ARM falling has no end of its own
        if {$next_kind eq "armlow"} continue
        set fall {}
        foreach candidate $busy_falls {
            if {$candidate > $at && $candidate <= $next} { set fall $candidate; break }
        }
        if {$fall eq {}} {
            incr errors
            lappend notes "photon at $at: BUSY did not fall before $next"
        } else {
            lappend dead_times [expr {$fall - $at}]
        }
        foreach candidate $rg_falls {
            if {$candidate > $at && $candidate <= $next} {
                lappend restores [expr {[measure::at $time $anode $candidate] - $idle}]
                break
            }
        }
        foreach candidate $detc_rises {
            if {$candidate >= $at && $candidate <= $next} {
                foreach q $qg_falls {
                    if {$q >= $candidate && $q <= $next} {
                        lappend detc_to_mq [expr {$q - $candidate}]
                        break
                    }
                }
                break
            }
        }
    }
    foreach at $ignored {
        if {[llength [measure::crossings $time $det $half rise $at [expr {$at + $detect_window}]]] > 0} {
            incr errors
            lappend notes "ignored photon at $at was detected"
        }
    }

    # COMPARATOR EDGES WITH NO PHOTON
    set arm [measure::column $data arm]
    foreach rise $detc_rises {
        if {[measure::at $time $busy $rise] > $half || [measure::at $time $arm $rise] < $half} continue
        set explained 0
        foreach at [concat $photons $races] {
            if {$rise >= $at && $rise <= $at + $detect_window} { set explained 1 }
        }
        if {!$explained} {
            incr errors
            lappend notes "DETC edge at $rise with no photon"
        }
    }

    # ANODE AT RE-ARM
    set rearm_errors {}
    foreach fall $busy_falls {
        # BUSY also falls with its supply, which is no re-arm
        if {[measure::at $time $vdd $fall] < 1.8 * $half} continue
        # an avalanche that raced BUSY is already lifting the anode
        set racing 0
        foreach at $races {
            if {$fall >= $at && $fall <= $at + $detect_window} { set racing 1 }
        }
        if {$racing} continue
        set error [expr {[measure::at $time $anode $fall] - $idle}]
        lappend rearm_errors $error
        if {abs($error) > $idle_tolerance} {
            incr errors
            lappend notes "anode [format %.1f [expr {$error * 1e3}]] mV from idle when BUSY fell at $fall"
        }
    }

    # GATED OFF
    foreach at $armlow {
        set check [expr {$at + 3e-9}]
        if {$check < $end && [measure::at $time $busy $check] < $half} {
            incr errors
            lappend notes "BUSY low 3 ns after ARM fell at $at"
        }
        if {$check < $end && [measure::at $time $anode $check] < $anode_quenched} {
            incr errors
            lappend notes "anode below $anode_quenched V 3 ns after ARM fell at $at"
        }
    }

    # DEVICE LIMITS
    set lv_max -inf
    set hv_max -inf
    foreach name [dict keys $data] {
        if {[string match lv_* $name]} {
            set peak [measure::maximum $time [dict get $data $name]]
            set lv_max [expr {max($lv_max, $peak)}]
            if {$peak > $lv_limit} {
                incr errors
                lappend notes "$name reached [format %.3f $peak] V"
            }
        } elseif {[string match hv_* $name]} {
            set peak [measure::maximum $time [dict get $data $name]]
            set hv_max [expr {max($hv_max, $peak)}]
            if {$peak > $hv_limit} {
                incr errors
                lappend notes "$name reached [format %.3f $peak] V"
            }
        }
    }
    if {$lv_max == -inf || $hv_max == -inf} {
        error "channel: the data holds no lv_* or no hv_* column"
    }

    # QUENCH AND RESET TOGETHER
    set mq_drive [measure::difference $vddh $qg]
    set mr_drive [measure::difference $rg $rm]
    set overlap [measure::overlap $time $mq_drive $mq_on $mr_drive $mr_on]
    if {$overlap > 0} {
        incr errors
        lappend notes "MQ and MR on together for [format %.1f [expr {$overlap * 1e12}]] ps"
    }

    return [dict create errors $errors notes $notes idle $idle static_power $static_power \
        dead_times $dead_times restores $restores rearm_errors $rearm_errors \
        detc_to_mq $detc_to_mq lv_max $lv_max hv_max $hv_max overlap $overlap \
        det_edges [llength $det_rises]]
}

proc channel::diagnostics {result} {
    measure::report idle_anode_v [dict get $result idle]
    measure::report det_edges [dict get $result det_edges] %d
    foreach value [dict get $result detc_to_mq] {
        measure::report detc_to_mq_ns [expr {$value * 1e9}]
    }
    measure::report lv_max_v [dict get $result lv_max]
    measure::report hv_gate_max_v [dict get $result hv_max]
    measure::report overlap_ps [expr {[dict get $result overlap] * 1e12}]
    foreach note [dict get $result notes] {
        puts "# $note"
    }
}

# codes whose hold-off is not longer than the code before
proc channel::nonmonotonic {holdoffs} {
    set count 0
    set previous {}
    foreach value $holdoffs {
        if {$previous ne {} && $value <= $previous} { incr count }
        set previous $value
    }
    return $count
}

# current into the VDD pin fed from VDDH: the mean over the last span of a window in which
# VDD is absent, after its own decoupling has discharged into the pin; positive is into the pin
proc channel::absent_current {time supply from to {span 20e-9}} {
    if {$to - $span < $from} {
        error "channel: window $from to $to is shorter than $span"
    }
    return [measure::average $time $supply [expr {$to - $span}] $to]
}

# largest current drawn from VDDH (the source's branch current is negative when it supplies)
proc channel::vddh_peak {data} {
    set peak 0.0
    foreach current [measure::column $data i(vvddh)] {
        set peak [expr {max($peak, -$current)}]
    }
    return $peak
}

# DET edges that race photons gave within the detection window
proc channel::race_edges {time det half races} {
    variable detect_window
    set count 0
    foreach at $races {
        if {[llength [measure::crossings $time $det $half rise $at [expr {$at + $detect_window}]]] > 0} {
            incr count
        }
    }
    return $count
}

# Class of an avalanche for the timing check: timed when the channel is armed at its onset,
# race when BUSY falls less than race_window after it (either outcome is allowed), blind otherwise
proc channel::avalanche_class {time busy half onset {race_window 1.2e-9}} {
    if {[measure::at $time $busy $onset] < $half} {
        return timed
    }
    if {[llength [measure::crossings $time $busy $half fall $onset [expr {$onset + $race_window}]]] > 0} {
        return race
    }
    return blind
}

# Match every DET edge to the latest avalanche that starts before it. Avalanches are
# {onset class} pairs. An edge is wrong when it is more than window after its avalanche,
# has none, or belongs to a blind avalanche; a timed avalanche with no edge is missed.
proc channel::attribute {det_rises avalanches window} {
    set sorted [lsort -real -index 0 $avalanches]
    foreach avalanche $sorted {
        lassign $avalanche onset class
        if {$class ni {timed race blind}} {
            error "channel: unknown avalanche class $class"
        }
        set edges($onset) 0
    }
    set errors 0
    set notes {}
    set delays {}
    foreach rise [lsort -real $det_rises] {
        set owner {}
        foreach avalanche $sorted {
            if {[lindex $avalanche 0] <= $rise} { set owner $avalanche }
        }
        if {$owner eq {}} {
            incr errors
            lappend notes "DET edge at $rise with no avalanche before it"
            continue
        }
        lassign $owner onset class
        set delay [expr {$rise - $onset}]
        incr edges($onset)
        if {$class eq "blind"} {
            incr errors
            lappend notes "DET edge at $rise for the blind avalanche at $onset"
        } elseif {$delay > $window} {
            incr errors
            lappend notes "DET edge at $rise is [format %.2f [expr {$delay * 1e9}]] ns after its avalanche"
        } elseif {$edges($onset) > 1} {
            incr errors
            lappend notes "second DET edge at $rise for the avalanche at $onset"
        } else {
            lappend delays $delay
        }
    }
    foreach avalanche $sorted {
        lassign $avalanche onset class
        if {$class eq "timed" && $edges($onset) == 0} {
            incr errors
            lappend notes "avalanche at $onset was not timed"
        }
    }
    return [dict create errors $errors notes $notes delays $delays]
}
