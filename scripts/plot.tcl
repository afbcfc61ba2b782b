source [file join [file dirname [info script]] trace.tcl]

namespace eval plot {
    variable corners {tt slow_cold slow_hot fast_cold}
    variable colours {#1f4e9c #2a9d4b #c0392b #8e44ad #d68910 #17a2b8}
    variable max_bytes 100000
}

# Run folder of one bench at one corner (or corner_sample_N)
proc plot::run_dir {run bench where who} {
    set dir [file join $run spec $bench $where]
    if {![file isdirectory $dir]} {
        error "$who: no run of $bench at $where in $run"
    }
    return $dir
}

# Corner list from the command line, default the sign-off four
proc plot::corner_list {words who} {
    variable corners
    if {[llength $words] == 0} {
        return $corners
    }
    set list [split [join $words ,] ,]
    foreach corner $list {
        if {![regexp {^\w+$} $corner]} {
            error "$who: '$corner' is not a corner name"
        }
    }
    if {[llength [lsort -unique $list]] != [llength $list]} {
        error "$who: a corner is named twice in '[join $list ,]'"
    }
    return $list
}

# Tcl takes nan and inf as doubles
proc plot::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
          && ![string match -nocase *inf* $value]}
}

# Value printed as "name = number" in a run log; the last one counts
proc plot::figure {path name who} {
    if {![file readable $path]} {
        error "$who: no log $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $found] == 0} {
        error "$who: $path prints no $name"
    }
    set value [lindex $found end]
    if {![finite $value]} {
        error "$who: $name in $path is not a number: $value"
    }
    return $value
}

# A two-column file from wrdata that must span [from, to] in its first column,
# to within a relative slack at both ends
proc plot::curve {path from to who {slack 1e-6}} {
    lassign [trace::read $path $who] xs ys
    foreach x $xs y $ys {
        if {![finite $x] || ![finite $y]} {
            error "$who: $path holds a value that is not finite: $x $y"
        }
    }
    if {[lindex $xs 0] > $from * (1 + $slack) || [lindex $xs end] < $to / (1 + $slack)} {
        error "$who: $path spans [format %.4g [lindex $xs 0]] to [format %.4g [lindex $xs end]], not [format %.4g $from] to [format %.4g $to]"
    }
    return [list $xs $ys]
}

# Inline data block for gnuplot, one "x y" line per point, scaled
proc plot::block {name xs ys {xscale 1.0} {yscale 1.0}} {
    set lines [list "\$$name << EOD"]
    foreach x $xs y $ys {
        lappend lines [format "%.6g %.6g" [expr {$x * $xscale}] [expr {$y * $yscale}]]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc plot::colour {index} {
    variable colours
    lindex $colours [expr {$index % [llength $colours]}]
}

# Logarithmic frequency axis in Hz with SI prefixes
proc plot::frequency_axis {from to} {
    list "set logscale x" "set xrange \[$from:$to\]" "set format x '%.0s%c'" "set xlabel 'frequency (Hz)'"
}

# Data blocks and the plot command for one line a curve, each curve {xs ys title}
proc plot::lines {curves {yscale 1.0}} {
    set blocks {}
    set plots {}
    set index 0
    foreach curve $curves {
        lassign $curve xs ys title
        lappend blocks [block curve$index $xs $ys 1.0 $yscale]
        lappend plots "\$curve$index using 1:2 with lines lw 1.5 lc rgb '[colour $index]' title '$title'"
        incr index
    }
    return [list [join $blocks \n] "plot [join $plots {, }]"]
}

# Terminal and plain style shared by every plot
proc plot::preamble {png} {
    return [join [list \
        "set terminal pngcairo size 640,400 font 'DejaVu Sans,10' noenhanced" \
        "set output '[string map {' ''} $png]'" \
        "set border 3 lw 1" \
        "set tics nomirror out" \
        "set grid lc rgb '#d8d8d8' lw 1" \
        "set key top right noautotitle"] \n]
}

# Render through gnuplot into a scratch file, and move it into place only when
# gnuplot said nothing on stderr and the PNG is whole and small enough.
proc plot::render {script png who} {
    variable max_bytes
    if {[auto_execok gnuplot] eq ""} {
        error "$who: gnuplot is not installed"
    }
    set scratch $png.part
    file delete -force $scratch
    if {[catch {exec gnuplot << "[preamble $scratch]\n$script\nset output\n"} message]} {
        file delete -force $scratch
        error "$who: gnuplot failed: $message"
    }
    if {![file exists $scratch]} {
        error "$who: gnuplot wrote no $scratch"
    }
    set size [file size $scratch]
    set stream [open $scratch rb]
    set magic [read $stream 8]
    close $stream
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        file delete -force $scratch
        error "$who: $scratch is not a PNG"
    }
    if {$size > $max_bytes} {
        file delete -force $scratch
        error "$who: the plot takes $size bytes, more than $max_bytes"
    }
    file rename -force $scratch $png
    return $size
}

# Command-line wrapper: usage check, then body, with errors to stderr and exit 1
proc plot::main {who usage count body} {
    global argv
    lassign $count least most
    if {[llength $argv] < $least || [llength $argv] > $most} {
        puts stderr "usage: $usage"
        exit 2
    }
    if {[catch {uplevel #0 $body} message]} {
        puts stderr $message
        exit 1
    }
}
