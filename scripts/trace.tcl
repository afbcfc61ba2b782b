namespace eval trace {}

proc trace::read {path who} {
    if {![file readable $path]} {
        error "$who: no trace file $path"
    }
    set stream [open $path r]
    set times {}
    set values {}
    set number 0
    while {[gets $stream line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
            close $stream
            error "$who: line $number of $path is not 'time value': $line"
        }
        lappend times [lindex $words 0]
        lappend values [lindex $words 1]
    }
    close $stream
    if {[llength $times] < 2} {
        error "$who: $path holds no trace"
    }
    return [list $times $values]
}
