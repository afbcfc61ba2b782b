#!/usr/bin/env tclsh
# FILE holds frequency, real and imaginary part, as ngspice's wrdata writes them.

namespace eval fit {
    variable scale [expr {2 * acos(-1) * 1e9}]   ;# s is fitted in units of 2 pi GHz
}

# READING
proc fit::read_response {path} {
    if {![file readable $path]} {
        error "model_fit: cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set data {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "model_fit: $path line $number does not hold frequency, real and imaginary part"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "model_fit: $path line $number: '$field' is not a number"
            }
        }
        lassign $fields frequency real imaginary
        if {$frequency <= 0 || ([llength $data] && $frequency <= [lindex $data end-2])} {
            error "model_fit: $path line $number: frequencies must be positive and rising"
        }
        lappend data $frequency $real $imaginary
    }
    if {[llength $data] < 15} {
        error "model_fit: $path holds too few points"
    }
    return $data
}

proc fit::band {data low high} {
    set inside {}
    foreach {frequency real imaginary} $data {
        if {$frequency >= $low && $frequency <= $high} {
            lappend inside $frequency $real $imaginary
        }
    }
    return $inside
}

# LINEAR ALGEBRA
# Least squares by Householder reflections, rows given as lists.
proc fit::solve {rows rhs} {
    set count [llength $rows]
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "model_fit: fewer equations than unknowns"
    }
    for {set column 0} {$column < $width} {incr column} {
        set norm 0.0
        for {set row $column} {$row < $count} {incr row} {
            set norm [expr {$norm + [lindex $rows $row $column] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0.0} {
            error "model_fit: the fit is singular"
        }
        set pivot [lindex $rows $column $column]
        set alpha [expr {$pivot > 0 ? -$norm : $norm}]
        set vector [list [expr {$pivot - $alpha}]]
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            lappend vector [lindex $rows $row $column]
        }
        set vnorm 0.0
        foreach value $vector {set vnorm [expr {$vnorm + $value * $value}]}
        if {$vnorm == 0.0} continue
        for {set other $column} {$other <= $width} {incr other} {
            set dot 0.0
            set index $column
            foreach value $vector {
                set entry [expr {$other < $width ? [lindex $rows $index $other] : [lindex $rhs $index]}]
                set dot [expr {$dot + $value * $entry}]
                incr index
            }
            set factor [expr {2.0 * $dot / $vnorm}]
            set index $column
            foreach value $vector {
                if {$other < $width} {
                    lset rows $index $other [expr {[lindex $rows $index $other] - $factor * $value}]
                } else {
                    lset rhs $index [expr {[lindex $rhs $index] - $factor * $value}]
                }
                incr index
            }
        }
    }
    set result [lrepeat $width 0.0]
    for {set row [expr {$width - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set column [expr {$row + 1}]} {$column < $width} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $result $column]}]
        }
        set diagonal [lindex $rows $row $row]
        if {abs($diagonal) < 1e-14 * abs([lindex $rows 0 0])} {
            error "model_fit: the fit is singular"
        }
        lset result $row [expr {$sum / $diagonal}]
    }
    return $result
}

# COMPLEX HELPERS
proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

# Polynomial with real coefficients, lowest power first, at a complex point
proc fit::polyval {coefficients point} {
    set value {0.0 0.0}
    foreach coefficient [lreverse $coefficients] {
        set value [cmul $value $point]
        lset value 0 [expr {[lindex $value 0] + $coefficient}]
    }
    return $value
}

# LEVY FIT WITH SANATHANAN-KOERNER PASSES
# N(s) = a0 + a1 s + ..., D(s) = 1 + b1 s + ...; returns {numerator denominator}
# in the scaled s. Every pass weights each point by 1/|D| of the pass before.
proc fit::levy {data zeros poles {passes 6}} {
    variable scale
    set denominator [concat 1.0 [lrepeat $poles 0.0]]
    for {set pass 0} {$pass <= $passes} {incr pass} {
        set rows {}
        set rhs {}
        foreach {frequency real imaginary} $data {
            set point [list 0.0 [expr {2 * acos(-1) * $frequency / $scale}]]
            lassign [polyval $denominator $point] dr di
            set weight [expr {1.0 / sqrt($dr * $dr + $di * $di)}]
            set rowre {}
            set rowim {}
            set power {1.0 0.0}
            for {set k 0} {$k <= $zeros} {incr k} {
                lappend rowre [expr {$weight * [lindex $power 0]}]
                lappend rowim [expr {$weight * [lindex $power 1]}]
                set power [cmul $power $point]
            }
            set power $point
            for {set k 1} {$k <= $poles} {incr k} {
                lassign [cmul [list $real $imaginary] $power] hr hi
                lappend rowre [expr {-$weight * $hr}]
                lappend rowim [expr {-$weight * $hi}]
                set power [cmul $power $point]
            }
            lappend rows $rowre $rowim
            lappend rhs [expr {$weight * $real}] [expr {$weight * $imaginary}]
        }
        set solution [solve $rows $rhs]
        set numerator [lrange $solution 0 $zeros]
        set denominator [concat 1.0 [lrange $solution [expr {$zeros + 1}] end]]
    }
    return [list $numerator $denominator]
}

# ROOTS
# Durand-Kerner on the monic polynomial; roots come back in the scaled s.
proc fit::roots {coefficients} {
    set order [expr {[llength $coefficients] - 1}]
    if {$order < 1} {return {}}
    set lead [lindex $coefficients end]
    if {$lead == 0.0} {
        error "model_fit: the leading coefficient is zero"
    }
    set monic {}
    foreach coefficient $coefficients {lappend monic [expr {double($coefficient) / $lead}]}
    set radius 1.0
    foreach coefficient [lrange $monic 0 end-1] {
        set radius [expr {max($radius, 1.0 + abs($coefficient))}]
    }
    set roots {}
    for {set k 0} {$k < $order} {incr k} {
        set angle [expr {0.4 + 2 * acos(-1) * $k / $order}]
        lappend roots [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set change 0.0
        for {set k 0} {$k < $order} {incr k} {
            set root [lindex $roots $k]
            set product {1.0 0.0}
            for {set j 0} {$j < $order} {incr j} {
                if {$j == $k} continue
                set other [lindex $roots $j]
                set product [cmul $product [list [expr {[lindex $root 0] - [lindex $other 0]}] \
                    [expr {[lindex $root 1] - [lindex $other 1]}]]]
            }
            set step [cdiv [polyval $monic $root] $product]
            set change [expr {max($change, hypot([lindex $step 0], [lindex $step 1]))}]
            lset roots $k [list [expr {[lindex $root 0] - [lindex $step 0]}] [expr {[lindex $root 1] - [lindex $step 1]}]]
        }
        if {$change < 1e-13 * $radius} break
    }
    return $roots
}

# FACTORS
# Roots as real factors {real F_HZ} or pairs {pair F0_HZ Q}, lowest first. A
# real factor's frequency is -root/2pi, so a right-half-plane root is negative.
proc fit::factors {roots} {
    variable scale
    set tolerance 1e-6
    set real {}
    set pairs {}
    foreach root $roots {
        lassign $root re im
        set size [expr {hypot($re, $im)}]
        if {abs($im) <= $tolerance * $size} {
            lappend real [list real [expr {-$re * $scale / (2 * acos(-1))}]]
        } elseif {$im > 0} {
            set f0 [expr {$size * $scale / (2 * acos(-1))}]
            lappend pairs [list pair $f0 [expr {-$size / (2 * $re)}]]
        }
    }
    lsort -real -index 1 [concat $real $pairs]
}

# Polynomial with the given roots, scaled to 1 at s = 0
proc fit::from_roots {roots} {
    set coefficients {{1.0 0.0}}
    foreach root $roots {
        set next [lrepeat [expr {[llength $coefficients] + 1}] {0.0 0.0}]
        set index 0
        foreach coefficient $coefficients {
            lassign [cmul $coefficient $root] pr pi
            lassign [lindex $next $index] nr ni
            lset next $index [list [expr {$nr - $pr}] [expr {$ni - $pi}]]
            lassign [lindex $next [expr {$index + 1}]] nr ni
            lset next [expr {$index + 1}] [list [expr {$nr + [lindex $coefficient 0]}] [expr {$ni + [lindex $coefficient 1]}]]
            incr index
        }
        set coefficients $next
    }
    set constant [lindex $coefficients 0 0]
    lmap coefficient $coefficients {expr {[lindex $coefficient 0] / $constant}}
}

# Numerator alone by least squares, for a denominator held fixed
proc fit::numerator {data zeros denominator} {
    variable scale
    set rows {}
    set rhs {}
    foreach {frequency real imaginary} $data {
        set point [list 0.0 [expr {2 * acos(-1) * $frequency / $scale}]]
        set inverse [cdiv {1.0 0.0} [polyval $denominator $point]]
        set rowre {}
        set rowim {}
        set power {1.0 0.0}
        for {set k 0} {$k <= $zeros} {incr k} {
            lassign [cmul $power $inverse] termre termim
            lappend rowre $termre
            lappend rowim $termim
            set power [cmul $power $point]
        }
        lappend rows $rowre $rowim
        lappend rhs $real $imaginary
    }
    solve $rows $rhs
}

# Gain at zero frequency, zeros and poles of a block. A pole that the fit puts
# in the right half-plane is reflected into the left, as in vector fitting,
# and the numerator is fitted again to the new denominator.
proc fit::block {data zeros poles} {
    lassign [levy $data $zeros $poles] numerator denominator
    set roots [roots $denominator]
    set reflected 0
    foreach root $roots index [lsearch -all $roots *] {
        if {[lindex $root 0] > 0} {
            lset roots $index 0 [expr {-[lindex $root 0]}]
            set reflected 1
        }
    }
    if {$reflected} {
        set denominator [from_roots $roots]
        set numerator [numerator $data $zeros $denominator]
    }
    set gain [lindex $numerator 0]
    if {$gain == 0.0} {
        error "model_fit: the fitted gain is zero"
    }
    list $gain [factors [roots $numerator]] [factors [roots $denominator]]
}

# Two poles as one pair; real ones give Q below 0.5. A complex pair comes
# from the fit as a single factor.
proc fit::pair_of {first {second {}}} {
    if {[lindex $first 0] eq "pair"} {
        return [lrange $first 1 2]
    }
    if {[lindex $second 0] ne "real" || [lindex $first 0] ne "real"} {
        error "model_fit: '$first' and '$second' are not two poles"
    }
    set product [expr {[lindex $first 1] * [lindex $second 1]}]
    list [expr {sqrt($product)}] [expr {sqrt($product) / ([lindex $first 1] + [lindex $second 1])}]
}

# Three poles as the lowest real one and a pair
proc fit::real_and_pair {poles} {
    set poles [lsort -real -index 1 $poles]
    set pair [lsearch -inline -index 0 $poles pair]
    if {$pair ne ""} {
        return [list [lindex [lsearch -inline -index 0 $poles real] 1] {*}[lrange $pair 1 2]]
    }
    list [lindex $poles 0 1] {*}[pair_of [lindex $poles 1] [lindex $poles 2]]
}

# Response of gain, zeros and poles at one frequency, as {real imaginary}
proc fit::response {gain zeros poles frequency} {
    set value [list $gain 0.0]
    foreach {list sign} [list $zeros 1 $poles -1] {
        foreach factor $list {
            set ratio [expr {$frequency / [lindex $factor 1]}]
            if {[lindex $factor 0] eq "real"} {
                set term [list 1.0 $ratio]
            } else {
                set q [lindex $factor 2]
                set term [list [expr {1.0 - $ratio * $ratio}] [expr {$ratio / $q}]]
            }
            set value [expr {$sign > 0 ? [cmul $value $term] : [cdiv $value $term]}]
        }
    }
    return $value
}

# Largest error in dB and degrees over the data
proc fit::error_of {data gain zeros poles} {
    set worst_db 0.0
    set worst_deg 0.0
    foreach {frequency real imaginary} $data {
        lassign [response $gain $zeros $poles $frequency] mr mi
        set ratio [cdiv [list $mr $mi] [list $real $imaginary]]
        set db [expr {20 * log10(hypot([lindex $ratio 0], [lindex $ratio 1]))}]
        set deg [expr {atan2([lindex $ratio 1], [lindex $ratio 0]) * 180 / acos(-1)}]
        set worst_db [expr {max($worst_db, abs($db))}]
        set worst_deg [expr {max($worst_deg, abs($deg))}]
    }
    list $worst_db $worst_deg
}

if {[info exists argv0] && [file tail $argv0] eq "model_fit.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: model_fit.tcl FILE FMIN FMAX ZEROS POLES"
        exit 2
    }
    lassign $argv path low high zeros poles
    if {[catch {
        foreach value [list $low $high $zeros $poles] {
            if {![string is double -strict $value]} {
                error "model_fit: '$value' is not a number"
            }
        }
        set data [fit::band [fit::read_response $path] $low $high]
        lassign [fit::block $data $zeros $poles] gain zero_list pole_list
        lassign [fit::error_of $data $gain $zero_list $pole_list] error_db error_deg
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "gain = %.6g" $gain]
    foreach label {zero pole} list [list $zero_list $pole_list] {
        foreach factor $list {
            if {[lindex $factor 0] eq "real"} {
                puts [format "${label}_hz = %.6g" [lindex $factor 1]]
            } else {
                puts [format "${label}_f0_hz = %.6g q = %.4g" [lindex $factor 1] [lindex $factor 2]]
            }
        }
    }
    puts [format "error_db = %.4f" $error_db]
    puts [format "error_deg = %.3f" $error_deg]
}
