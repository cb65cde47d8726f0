# usage: tclsh scripts/results.tcl RUN_FOLDER "RUN NAME"
# Copies the run's spec/table.md into README.md and its per-corner values into
# doc/datasheet.rst, between their results markers, naming the run.
set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/results.tcl RUN_FOLDER \"RUN NAME\""
    exit 2
}
lassign $argv run name
source [file join $root scripts splice.tcl]

proc slurp {path} {
    if {![file readable $path]} {
        puts stderr "error: no $path"
        exit 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}


# ROW TO BENCH: the about text (or name) of each row and the bench of its figure
set benches {}
foreach config {signoff/pickup.limits.toml signoff/pickup.toml} {
    foreach spec [lrange [split [regsub -all {\[\[spec\]\]} [slurp [file join $root $config]] "\x02"] "\x02"] 1 end] {
        set spec [lindex [split [regsub -all {\n\[} $spec "\x03"] "\x03"] 0]
        if {![regexp -line {^name = "([^"]+)"} $spec -> row] || ![regexp -line {^figure = "([^".]+)\.} $spec -> bench]} {
            puts stderr "error: a row of $config has no name or figure"
            exit 1
        }
        set label $row
        regexp -line {^about = "([^"]+)"} $spec -> label
        dict set benches $label $bench
    }
}

# the leaves that each bench simulated from their extracted layouts
proc drawn {run bench} {
    set cells [lindex [lsort [glob -nocomplain [file join $run spec $bench * cells.spice]]] 0]
    if {$cells eq ""} {
        return "not run"
    }
    set leaves [regexp -all -inline -line {^\* (\S+), extracted by Magic$} [slurp $cells]]
    set names {}
    foreach {line leaf} $leaves { lappend names $leaf }
    if {$names eq ""} {
        return "schematic"
    }
    return "[join [lsort $names] {, }] extracted, other leaves schematic"
}

# the model bench runs the Verilog-A model with parameters taken from the leaves it simulated
proc source_of {run bench} {
    if {$bench eq "model"} {
        return "model, parameters from [drawn $run $bench]"
    }
    return [drawn $run $bench]
}

# README: the run's own table, with the netlists of each row's bench
set lines {}
foreach line [split [string trim [slurp [file join $run spec table.md]]] \n] {
    set label [string trim [lindex [split $line |] 1]]
    if {$label eq "Row"} {
        lappend lines "$line Netlists |"
    } elseif {[string match "|---*" $line]} {
        lappend lines "$line---|"
    } elseif {[dict exists $benches $label]} {
        lappend lines "$line [source_of $run [dict get $benches $label]] |"
    } else {
        puts stderr "error: row '$label' of table.md is in no configuration"
        exit 1
    }
}
splice [file join $root README.md] "<!-- results begin -->" "<!-- results end -->" \
    "Figures from $name. signoff calls a row 'on the schematic' while any leaf of its bench is a schematic; the last column names the leaves that were simulated from their extracted layouts.\n\n[join $lines \n]"

# DATASHEET: every row with its limit, worst value and corner from table.md, its value at
# each corner (worst of the samples where a row has them) and the netlists it came from
set corners {tt ss_hot ss_cold ff_cold}
foreach line [lrange [split [string trim [slurp [file join $run spec values.csv]]] \n] 1 end] {
    lassign [split $line ,] row where value unit netlist
    if {[string is double -strict $value] == 0} continue
    set corner [lindex [split $where] 0]
    set key $row,$corner
    if {[string match "*sample*" $where]} {
        set samples($key) 1
    }
    if {![info exists best($key)] || abs($value) > abs($best($key))} {
        set best($key) $value
    }
}
set names {}
foreach config {signoff/pickup.limits.toml signoff/pickup.toml} {
    foreach spec [lrange [split [regsub -all {\[\[spec\]\]} [slurp [file join $root $config]] "\x02"] "\x02"] 1 end] {
        regexp -line {^name = "([^"]+)"} $spec -> row
        set label $row
        regexp -line {^about = "([^"]+)"} $spec -> label
        dict set names $label $row
    }
}
set lines [list ".. list-table::" "   :header-rows: 1" "" "   * - Row" "     - Limit" "     - Worst" "     - Unit" "     - Where"]
foreach corner $corners { lappend lines "     - $corner" }
lappend lines "     - Status" "     - Source"
foreach line [split [string trim [slurp [file join $run spec table.md]]] \n] {
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    lassign $cells label limit worst unit where least greatest status
    if {$label eq "Row" || [string match "---*" $label]} continue
    set row [dict get $names $label]
    lappend lines "   * - $row: $label" "     - $limit" "     - $worst" "     - $unit" "     - $where"
    foreach corner $corners {
        set key $row,$corner
        if {[info exists best($key)]} {
            set cell [format %.4g $best($key)]
            if {[info exists samples($key)]} { append cell " (worst sample)" }
        } else {
            set cell "not run"
        }
        lappend lines "     - $cell"
    }
    lappend lines "     - $status" "     - [source_of $run [dict get $benches $label]]"
}
splice [file join $root doc datasheet.rst] ".. results begin" ".. results end" \
    "Figures from $name. signoff calls a row 'on the schematic' while any leaf of its bench is a schematic; the source names the leaves that were simulated from their extracted layouts.\n\n[join $lines \n]\n"

# BENCH COST: time points and transient CPU time of each bench at tt (or at the one corner
# it runs), and the time points of every run of the sign-off, samples included
set rows [list "| Bench | Corner | Time points | Transient CPU time (s) |" "|---|---|---|---|"]
foreach folder [lsort [glob -nocomplain -directory [file join $run spec] -type d *]] {
    set corner tt
    if {![file isdirectory [file join $folder tt]]} {
        set corner [file tail [lindex [lsort [glob -nocomplain -directory $folder -type d *]] 0]]
    }
    if {![file exists [file join $folder $corner run.log]] && [file exists [file join $folder $corner command.log]]} {
        lappend rows "| [file tail $folder] | $corner | command bench, its own decks not counted | |"
        continue
    }
    set text [slurp [file join $folder $corner run.log]]
    if {[regexp {Transient timepoints = (\d+)} $text -> points]} {
        regexp {Transient analysis time = ([0-9.eE+-]+)} $text -> seconds
        set seconds [format %.1f $seconds]
    } elseif {[regexp -line {^\s*\.?tran } [slurp [file join $folder $corner run.sp]]]} {
        set points "not counted (no rusage line in the deck)"
        set seconds ""
    } else {
        set points "AC, DC or noise only"
        set seconds ""
    }
    lappend rows "| [file tail $folder] | $corner | $points | $seconds |"
}
set total 0
set runs 0
foreach log [glob -nocomplain [file join $run spec * * run.log]] {
    if {[regexp {Transient timepoints = (\d+)} [slurp $log] -> points]} {
        incr total $points
        incr runs
    }
}
lappend rows "| every counted run of the sign-off ($runs runs) | | $total | |"
splice [file join $root README.md] "<!-- cost begin -->" "<!-- cost end -->" \
    "Benches in $name:\n\n[join $rows \n]"
puts "README.md and doc/datasheet.rst updated from $run"
