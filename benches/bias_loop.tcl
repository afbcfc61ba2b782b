proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bias_loop: $name is not set"
    }
    return $::env($name)
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# LOOP-BREAK COPY
# The bias subcircuit is copied as bias_break with the gate of M8 taken out to
# an extra port gbreak. M8 is found by its nets, since an extracted netlist
# renames the devices and may list drain and source either way round.
proc break_copy {netlist} {
    set text [string map {"\n+" " "} [read_text $netlist]]
    set inside 0
    set copy {}
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "bias"} {
            set inside 1
            lappend copy "[lreplace $line 1 1 bias_break] gbreak"
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            lappend copy ".ends bias_break"
            set inside 0
            continue
        }
        lassign $words name drain gate source body model
        if {[string match -nocase x* $name] && [string equal -nocase $model sg13_lv_nmos] && $gate eq "otao"
                && ("pbias" in [list $drain $source])} {
            lappend found $name
            set line [lreplace $words 2 2 gbreak]
        }
        lappend copy $line
    }
    if {![llength $copy]} {
        error "bias_loop: no subcircuit bias in $netlist"
    }
    if {[llength $found] != 1} {
        error "bias_loop: [llength $found] NMOS devices with gate otao on pbias, not exactly one"
    }
    return [join $copy \n]
}

# DECK
# Middlebrook double injection between the OTA output inside the cell and the
# M8 gate, with the input stage and the DAC at mid code on pbias as in the
# front end.
set deck {* bias_loop: replica loop gain of the bias cell, broken at the M8 gate
.include HEADER
.include NETLIST
.include BREAK
.include LOOP_GAIN
.param vdd=VDD

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ib vdd ibsrc 50u
Rib ibsrc ibias 1meg
Cib ibsrc 0 0.5p

* DUT
xdut ibias nbias pbias pshift vdd 0 gbreak bias_break

* LOADS
* the core on nbias and pshift, with its reference, and the DAC at mid code
* on pbias into the pair's outputs, as in the front end
xcore in vrgc vref dacp dacn nbias pshift vdd 0 core
Cpd in 0 0.4p
xreflp vrgc vref vdd 0 reflp
xdac vdd 0 0 0 0 0 0 dacp dacn pbias vdd 0 caldac

* INJECTION
Vinj xdut.otao gbreak dc 0 ac 1
Iinj 0 gbreak dc 0 ac 0

.control
set num_threads=1
save xdut.otao gbreak vinj#branch
op
ac dec 40 1e3 1e10
let tv = -v(xdut.otao)/v(gbreak)

alter Vinj ac = 0
alter Iinj ac = 1
ac dec 40 1e3 1e10
let t = loop_gain(ac1.tv, i(vinj))
let tmag = db(t)
let tph = 180/pi*cph(t)
let t0_db = tmag[0]
echo t0_db = $&t0_db

meas ac ugf when tmag=0 fall=last
let ugf_mhz = ugf/1e6
echo ugf_mhz = $&ugf_mhz
meas ac phu find tph at=ugf
let pm_deg = 180 + phu
echo pm_deg = $&pm_deg
.endc
.end}

# MAIN
# ngspice exits 0 after many errors in batch mode, so its log is searched as
# well, and every figure must appear once.
proc main {} {
    set dir [setting SIGNOFF_DIR]
    set netlist [setting SIGNOFF_NETLIST]
    set break_file [file join $dir bias_break.spice]
    set handle [open $break_file w]
    puts $handle [break_copy $netlist]
    close $handle

    set path [file join $dir bias_loop.sp]
    set handle [open $path w]
    puts $handle [string map [list HEADER [setting SIGNOFF_HEADER] NETLIST $netlist BREAK $break_file \
        LOOP_GAIN [file normalize benches/double_injection.inc] \
        VDD [setting SIGNOFF_VDD]] $::deck]
    close $handle
    set log [file join $dir bias_loop.log]
    if {[catch {exec ngspice -b $path > $log 2>@1}]} {
        error "bias_loop: ngspice failed, see $log"
    }
    set output [read_text $log]
    foreach pattern {{^Error} {[Ee]rror:} {simulation\(s\) aborted} {[Tt]imestep too small} {failed}} {
        if {[regexp -line $pattern $output line]} {
            error "bias_loop: $line"
        }
    }
    foreach name {pm_deg ugf_mhz t0_db} {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
            error "bias_loop: no single value of $name in $log"
        }
        dict set figures $name [lindex $values 1]
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
