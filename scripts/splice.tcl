# Replace the text between two marker lines of a document, keeping the markers
proc splice {path begin end text} {
    if {![file readable $path]} {
        error "no $path"
    }
    set channel [open $path]
    set old [read $channel]
    close $channel
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first < 0 || $last < $first} {
        error "$path has no $begin ... $end markers"
    }
    set new "[string range $old 0 [expr {$first + [string length $begin] - 1}]]\n$text\n[string range $old $last end]"
    set channel [open $path w]
    puts -nonewline $channel $new
    close $channel
}
