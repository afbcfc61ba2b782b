set root [pwd]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts eye_open.tcl]
source [file join $root scripts bathtub.tcl]
source [file join $root scripts prbs7.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set"
    }
    return $::env($name)
}

# Runs one deck in the run folder and returns its log. ngspice exits 0 after
# many errors in batch mode, so the log is searched as well.
proc run_deck {name text} {
    set deck [file join $::dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set log [file join $::dir $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
        error "model: ngspice failed on $name.sp, see $log"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach pattern {{^Error} {[Ee]rror:} {simulation\(s\) aborted} {[Tt]imestep too small} {failed}} {
        if {[regexp -line $pattern $output line]} {
            error "model: $name.sp: $line"
        }
    }
    return $output
}

# Figures echoed as "name = value"; every name asked for must be there once.
proc figures {output names} {
    set found {}
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
            error "model: no single value of $name in the log"
        }
        dict set found $name [lindex $values 1]
    }
    return $found
}

proc osdi_lines {paths} {
    set lines {}
    foreach path $paths {
        if {![file exists $path]} {
            error "model: $path is missing"
        }
        lappend lines "pre_osdi $path"
    }
    return ".control\n[join $lines \n]\n.endc"
}

# BANDWIDTH AND NOISE
# Both decks measure the chain alike: the bandwidth as in tia_ac, and the input
# noise as in tia_noise, output noise to the rate's band over the transimpedance
# at 100 MHz. A failed meas keeps its old value, so each starts from a mark and
# nothing is echoed unless all of them moved. A save list leaves .noise with no
# data, so it is dropped first.
set chain_figures {* BANDWIDTH
let zt = db(chain)
let zt_abs = mag(chain)
let zt_100m = -1e30
let zt_mid = -1
let bw_hz = -1
meas ac zt_100m find zt at=100e6
meas ac zt_mid find zt_abs at=100e6
let zt_3db = zt_100m - 3
meas ac bw_hz when zt=zt_3db fall=last
if zt_100m > -1e29 and zt_mid > 0 and bw_hz > 0
  echo zt_100m_dbohm = $&zt_100m
  echo bw_hz = $&bw_hz
end

* INPUT NOISE
delete all
noise v(outp, outn) iin dec 40 1e6 BAND
setplot noise2
if onoise_total > 0
  let in_rthz = onoise_total / (ac1.zt_mid * sqrt(BAND))
  echo in_rthz = $&in_rthz
end}

# RATES
# Each burst starts from the dark, so the reference low-pass must first settle
# to the light's mean. Rate high waits sixteen PRBS7 periods (813 ns), after
# which the eye at slow_hot no longer moves, while eight left it 0.5 points
# above its steady value. In the front end one period is enough there, because
# the light's mean carries over from the 1.25 Gb/s burst.
set rates {
    low  {suffix ""   level 0 band 800e6 period 800e-12 settle 508  edge 100e-12}
    high {suffix _2g5 level 1 band 1.6e9 period 400e-12 settle 2032 edge 80e-12}
}

proc rate_setting {rate name} {
    if {![dict exists $::rates $rate]} {
        error "model: no rate '$rate'"
    }
    dict get $::rates $rate $name
}

# A figure's name at a rate: the rate's suffix goes before the unit.
proc named {base unit suffix} {
    if {$unit eq ""} {
        return $base$suffix
    }
    return ${base}${suffix}_$unit
}

# TRANSISTOR DECK
# The front end of spice/florga.spice without its kit buffers, which the
# corner header does not load: the DAC code pins, the rate pin and the clocks
# are driven straight from sources.
proc transistor_deck {rate} {
    set text {* model: transistor chain for the fit, rate RATE
OSDI
.include HEADER
.include NETLIST
.include WIRELOADS

* SUPPLY AND BIAS
Vsup vsup 0 VDD
Rsup vsup vdd 0.2
Ibias 0 ibias 50u
Ribias ibias 0 1meg
Cibias ibias 0 0.5p

* CHAIN
xbias ibias nbias pbias pshift vdd 0 bias
xcore in vrgc vref s2dp s2dn nbias pshift vdd 0 core
xreflp vrgc vref vdd 0 reflp
xeq s2dp s2dn eqp eqn rate nbias vdd 0 eq
xpa1 eqp eqn pa1p pa1n nbias vdd 0 postamp
xpa2 pa1p pa1n pa2p pa2n nbias vdd 0 postamp
xbuf pa2p pa2n outp outn nbias vdd 0 outbuf
Vrate rate 0 LEVEL

* DAC AT MID CODE, HALF OFF
xdac code5 code4 code3 code2 code1 code0 half s2dp s2dn pbias vdd 0 caldac
Vcode5 code5 0 VDD
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vhalf half 0 0

* COMPARATOR STOPPED
* clk and the gated clock are held low and cmpen is low, as while data is received.
xcomp outn outp gclk cmpraw vdd 0 comp
Vclk clksrc 0 0
Rclk clksrc clk 50
Rgclk clksrc gclk 50
Vcmpen cmpen 0 0

* PHOTODIODE AND LOAD
Iin 0 in dc 0 ac 1
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

* WIRING BETWEEN BLOCKS
* The floorplan's loads and eq's estimates, from the same file as the front end's.
xwiring vrgc vref s2dp s2dn pa1p pa1n pa2p pa2n outp outn nbias pbias pshift clk 0 wiring
xwiringeq eqp eqn gclk rate cmpen 0 eq_wiring

.control
set num_threads=1
save in vrgc vref s2dp s2dn eqp eqn pa1p pa1n pa2p pa2n outp outn

op
let vcm_out = (v(outp) + v(outn)) / 2
echo vcm_out_v = $&vcm_out

* BLOCK TRANSFERS IN PLACE
* eq is an operator in ngspice's expressions, so its vector has a longer name.
ac dec 40 1e3 2e10
let rgc = v(vrgc)
let reflp = v(vref) / v(vrgc)
let s2d = (v(s2dp) - v(s2dn)) / (v(vrgc) - v(vref))
let equaliser = (v(eqp) - v(eqn)) / (v(s2dp) - v(s2dn))
let pa1 = (v(pa1p) - v(pa1n)) / (v(eqp) - v(eqn))
let pa2 = (v(pa2p) - v(pa2n)) / (v(pa1p) - v(pa1n))
let outbuf = (v(outp) - v(outn)) / (v(pa2p) - v(pa2n))
let chain = v(outp) - v(outn)
wrdata ac_rgcSUFFIX.txt rgc
wrdata ac_reflpSUFFIX.txt reflp
wrdata ac_s2dSUFFIX.txt s2d
wrdata ac_eqSUFFIX.txt equaliser
wrdata ac_pa1SUFFIX.txt pa1
wrdata ac_pa2SUFFIX.txt pa2
wrdata ac_outbufSUFFIX.txt outbuf
wrdata ac_chainSUFFIX.txt chain

FIGURES

* DAC STEP
alter vcode5 dc = 0
op
let vd_code0 = v(outp) - v(outn)
echo vd_code0 = $&vd_code0
alter vcode5 dc = VDD
alter vcode4 dc = VDD
alter vcode3 dc = VDD
alter vcode2 dc = VDD
alter vcode1 dc = VDD
alter vcode0 dc = VDD
op
let vd_code63 = v(outp) - v(outn)
echo vd_code63 = $&vd_code63

* SEARCH
* From code 32 down, a trial bit is kept while the output is negative, as the
* controller keeps it while the comparator reads low.
TRIALS
let code = 32*(@vcode5[dc] gt VMID) + 16*(@vcode4[dc] gt VMID) + 8*(@vcode3[dc] gt VMID)
let code = code + 4*(@vcode2[dc] gt VMID) + 2*(@vcode1[dc] gt VMID) + (@vcode0[dc] gt VMID)
echo code = $&code

* TRIMMED OFFSET
alter vhalf dc = VDD
op
let vd_trim = v(outp) - v(outn)
echo vd_trim = $&vd_trim
.endc
.end}
    set trials {}
    foreach bit {5 4 3 2 1 0} {
        append trials "alter vcode$bit dc = 0\n"
    }
    foreach bit {5 4 3 2 1 0} {
        append trials [string map [list BIT $bit] {alter vcodeBIT dc = VDD
op
if v(outp) - v(outn) >= 0
  alter vcodeBIT dc = 0
end
}]
    }
    set figures [string map [list BAND [rate_setting $rate band]] $::chain_figures]
    set text [string map [list TRIALS [string trimright $trials] FIGURES $figures] $text]
    return [string map [list OSDI [osdi_lines $::psp] HEADER $::header NETLIST $::netlist \
        WIRELOADS [file join $::root spice wiring.spice] RATE $rate SUFFIX [rate_setting $rate suffix] \
        LEVEL [expr {[rate_setting $rate level] * $::vdd}] VDD $::vdd VMID [expr {$::vdd / 2}]] $text]
}

# FITS
# Each block over the band that shapes the chain's bandwidth; the reference
# low-pass from 1 kHz, where its pole is.
set blocks {
    rgc    {1e7 5e9 1 3}
    reflp  {1e3 1e8 1 1}
    s2d    {1e7 5e9 1 2}
    eq     {1e7 5e9 1 2}
    pa1    {1e7 5e9 1 2}
    pa2    {1e7 5e9 1 2}
    outbuf {1e7 5e9 0 1}
}

# The model's parameters for one block's fit. Only eq has a set for each rate,
# and its rate-high names end in _2g5.
proc block_parameters {block gain zeros poles {suffix ""}} {
    if {$suffix ne "" && $block ne "eq"} {
        error "model: $block has one parameter set for both rates"
    }
    set parameters {}
    switch $block {
        rgc {
            lassign [fit::real_and_pair $poles] pole f0 q
            dict set parameters zt_rgc $gain
            dict set parameters fz_rgc [lindex $zeros 0 1]
            dict set parameters fp_rgc $pole
            dict set parameters f0_in $f0
            dict set parameters q_in $q
        }
        reflp {
            dict set parameters fz_ref [lindex $zeros 0 1]
            dict set parameters fp_ref [lindex $poles 0 1]
        }
        s2d - eq - pa1 - pa2 {
            lassign [fit::pair_of {*}$poles] f0 q
            dict set parameters gain_$block$suffix $gain
            dict set parameters fz_$block$suffix [lindex $zeros 0 1]
            dict set parameters f0_$block$suffix $f0
            dict set parameters q_$block$suffix $q
        }
        outbuf {
            dict set parameters gain_buf $gain
            dict set parameters fp_buf [lindex $poles 0 1]
        }
        default {
            error "model: no block '$block'"
        }
    }
    return $parameters
}

# Every block is fitted at rate low and eq again at rate high. The error at
# rate high is that of the block as the model holds it at that rate, so the
# shared blocks' errors show what eq's setting changes around them.
proc fit_blocks {} {
    set parameters {}
    foreach {block setting} $::blocks {
        lassign $setting low high zeros poles
        foreach rate {low high} {
            set suffix [rate_setting $rate suffix]
            set data [fit::band [fit::read_response [file join $::dir ac_$block$suffix.txt]] $low $high]
            if {$rate eq "low" || $block eq "eq"} {
                lassign [fit::block $data $zeros $poles] gain zero_list pole_list
                set parameters [dict merge $parameters [block_parameters $block $gain $zero_list $pole_list \
                    [expr {$block eq "eq" ? $suffix : ""}]]]
            }
            lassign [fit::error_of $data $gain $zero_list $pole_list] error_db
            dict set ::fit_errors [named fit_error_$block db $suffix] $error_db
        }
    }
    return $parameters
}

# The DAC's unit at the output that the model gives at a rate.
proc model_unit {parameters rate} {
    set suffix [rate_setting $rate suffix]
    expr {[dict get $parameters idac_unit] * [dict get $parameters rload] * [dict get $parameters gain_eq$suffix]
        * [dict get $parameters gain_pa1] * [dict get $parameters gain_pa2] * [dict get $parameters gain_buf]}
}

# The model's offset that leaves the given residual at the rate's final code,
# with the half step on.
proc balanced_offset {parameters rate code residual} {
    expr {$residual - [model_unit $parameters $rate] * (2 * $code - 63 + 1)}
}

# MODEL DECK
# The photodiode and its pad are inside the fitted input poles, so the model
# is driven by the photocurrent alone.
proc model_deck {parameters rate code stop bathtub trace} {
    set text {* model: Verilog-A chain at the corner, rate RATE
OSDI
.model chain florga_model PARAMETERS
.include STIMULUS

Vsup vdd 0 VDD
Vrate rate 0 LEVEL
CODES
Vhalf half 0 VDD
Iin 0 in dc 0 ac 1
Nchain in outp outn code5 code4 code3 code2 code1 code0 half rate vdd 0 chain
Cload outp outn 200f

.control
set num_threads=1
op

ac dec 40 1e3 2e10
let chain = v(outp) - v(outn)

FIGURES
BATHTUB
* PRBS7
tran 10p STOP 0 10p
let eye = v(outp) - v(outn)
wrdata TRACE eye
.endc
.end}
    set codes {}
    foreach bit {5 4 3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $::vdd : 0}]
        lappend codes "Vcode$bit code$bit 0 $level"
    }
    set values {}
    dict for {name value} $parameters {
        lappend values [format "%s=%.8g" $name $value]
    }
    set noise {}
    if {$bathtub} {
        set noise {
* OUTPUT NOISE, WHOLE BAND
noise v(outp, outn) iin dec 40 1e6 2e10
setplot noise4
echo vn_out = $&onoise_total
}
    }
    set suffix [rate_setting $rate suffix]
    set figures [string map [list BAND [rate_setting $rate band]] $::chain_figures]
    string map [list BATHTUB $noise FIGURES $figures OSDI [osdi_lines [list $::osdi]] PARAMETERS "\n+ [join $values "\n+ "]" \
        STIMULUS [file join $::dir model_prbs7$suffix.spice] VDD $::vdd LEVEL [expr {[rate_setting $rate level] * $::vdd}] \
        RATE $rate CODES [join $codes \n] STOP $stop TRACE $trace] $text
}

# MAIN
set light 20e-9      ;# light arrives
set counted 127
set fit_errors {}
set pair_load 700.0  ;# ohm, RL of the pair; only its product with idac_unit is fitted

# The chain's transistors at the corner at both rates, fitted block by block:
# the model's parameters without its offset, and each rate's figures.
proc characterise {} {
    global dir header netlist vdd psp osdi root pair_load
    set dir [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set vdd [setting SIGNOFF_VDD]
    set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech ngspice osdi]
    set psp [lmap name {psp103 psp103_nqs r3_cmc mosvar} {file join $kit $name.osdi}]
    set osdi [file join $root build model florga.osdi]
    cd $dir

    # TRANSISTORS
    set measured {}
    foreach rate {low high} {
        set output [run_deck transistor[rate_setting $rate suffix] [transistor_deck $rate]]
        set found [figures $output {vcm_out_v zt_100m_dbohm bw_hz in_rthz vd_code0 vd_code63 code vd_trim}]
        set unit [expr {([dict get $found vd_code63] - [dict get $found vd_code0]) / 126}]
        if {$unit <= 0} {
            error "model: the DAC does not raise the output with the code at rate $rate"
        }
        dict set found unit $unit
        dict set found code [expr {int(round([dict get $found code]))}]
        dict set measured $rate $found
    }
    set parameters [fit_blocks]

    # DAC, NOISE AND COMMON MODE
    # The DAC's current is fitted at rate low, the specification's mode, and
    # the model carries it through eq's gain at rate high.
    set gain_after [expr {[dict get $parameters gain_eq] * [dict get $parameters gain_pa1]
        * [dict get $parameters gain_pa2] * [dict get $parameters gain_buf]}]
    dict set parameters rload $pair_load
    dict set parameters idac_unit [expr {[dict get $measured low unit] / ($pair_load * $gain_after)}]
    dict set parameters vcm [dict get $measured low vcm_out_v]
    dict set parameters in_noise [dict get $measured low in_rthz]
    dict set parameters in_noise_2g5 [dict get $measured high in_rthz]
    list $parameters $measured
}

# The trace from the last point before start on. The eye's search walks every
# phase from the trace's start, so the settling bits are cut first.
proc window {times values start} {
    set index [expr {max(0, [lsearch -sorted -real -bisect $times $start])}]
    list [lrange $times $index end] [lrange $values $index end]
}

# The eye of one rate at each residual: the figures, trace and eye of every
# polarity, and the worse polarity's name.
proc run_eyes {parameters measured rate residuals bathtub} {
    global light counted
    set suffix [rate_setting $rate suffix]
    set period [rate_setting $rate period]
    set settle [rate_setting $rate settle]
    set code [dict get $measured $rate code]
    set handle [open model_prbs7$suffix.spice w]
    puts $handle [prbs7::source_line Iphoto vdd in $light $period [expr {$settle + $counted + 3}] 0 20e-6 \
        [rate_setting $rate edge]]
    close $handle
    set first [expr {$light + $settle * $period}]
    set stop [expr {$first + ($counted + 3) * $period}]
    set names {zt_100m_dbohm bw_hz in_rthz}
    if {$bathtub} {lappend names vn_out}
    set runs {}
    set eyes {}
    dict for {polarity residual} $residuals {
        dict set parameters voffset [balanced_offset $parameters $rate $code $residual]
        set output [run_deck model_$polarity$suffix \
            [model_deck $parameters $rate $code $stop $bathtub model_tran_$polarity$suffix.txt]]
        lassign [window {*}[trace::read model_tran_$polarity$suffix.txt model] [expr {$first - $period}]] times values
        set result [eye_open::measure $times $values $first $period $counted $settle]
        dict set runs $polarity [list $residual [figures $output $names] $times $values $result]
        lappend eyes $result
    }
    list $runs [lindex [dict keys $runs] [eye_open::worst $eyes]]
}

# Options for the records: --counted N bits, --offset_mv X for an offset of X
# at either polarity in place of 10 mV, --trimmed for the nominal chain's own
# trimmed offset, --bathtub for the bit error ratio against the sampling phase.
proc main {arguments} {
    global light counted
    set offset_mv 10
    set trimmed 0
    set bathtub 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --counted {set arguments [lassign $arguments counted]}
            --offset_mv {set arguments [lassign $arguments offset_mv]}
            --trimmed {set trimmed 1}
            --bathtub {set bathtub 1}
            default {error "model: unknown option '$option'"}
        }
    }
    if {!([string is integer -strict $counted] && $counted >= 127)} {
        error "model: --counted needs 127 bits or more, not '$counted'"
    }
    if {!([string is double -strict $offset_mv] && $offset_mv >= 0)} {
        error "model: --offset_mv needs a magnitude in mV, not '$offset_mv'"
    }
    lassign [characterise] parameters measured

    # EYES
    # The specification allows 10 mV of output offset after calibration, so
    # each rate's eye is run with that offset at both polarities and the worse
    # is kept. The model's offset is the output with the DAC balanced, so that
    # the model gives the intended residual at the rate's final code.
    set results {}
    set offsets {}
    foreach rate {low high} {
        set suffix [rate_setting $rate suffix]
        set period [rate_setting $rate period]
        set first [expr {$light + [rate_setting $rate settle] * $period}]
        if {$trimmed} {
            set residuals [dict create trimmed [dict get $measured $rate vd_trim]]
        } else {
            set residuals [dict create positive [expr {$offset_mv * 1e-3}] negative [expr {-$offset_mv * 1e-3}]]
        }
        lassign [run_eyes $parameters $measured $rate $residuals $bathtub] runs worst
        lassign [dict get $runs $worst] residual model times values result
        set phase [lindex $result 3]
        dict set offsets voffset$suffix [balanced_offset $parameters $rate [dict get $measured $rate code] $residual]
        set handle [open model_eye$suffix.txt w]
        foreach time $times value $values {
            if {$time >= $first && $time <= $first + $counted * $period} {
                puts $handle [format "%.6e %.6e" [expr {$time - $first}] $value]
            }
        }
        close $handle
        set rows {}

        # BATHTUB
        if {$bathtub} {
            set sigma [dict get $model vn_out]
            set curve [bathtub::curve $times $values $first $period $counted [rate_setting $rate settle] $phase $sigma]
            set handle [open model_bathtub$suffix.txt w]
            foreach point $curve {
                puts $handle [format "%.4e %.4e" {*}$point]
            }
            close $handle
            lappend rows [named noise_out mv_rms $suffix] [expr {$sigma * 1e3}] %.4f
            lappend rows [named bathtub_width ui $suffix] [expr {[bathtub::width $curve 1e-12] / $period}] %.3f
        }

        # FIGURES
        dict with measured $rate {}
        set bw_model [dict get $model bw_hz]
        if {$bw_hz <= 0 || $bw_model <= 0} {
            error "model: no bandwidth at rate $rate"
        }
        set rows [concat [list \
            [named bw_transistors mhz $suffix] [expr {$bw_hz / 1e6}] %.2f \
            [named bw_model mhz $suffix] [expr {$bw_model / 1e6}] %.2f \
            [named bw_error pct $suffix] [expr {100 * abs($bw_model - $bw_hz) / $bw_hz}] %.3f \
            [named zt_transistors dbohm $suffix] $zt_100m_dbohm %.3f \
            [named zt_model dbohm $suffix] [dict get $model zt_100m_dbohm] %.3f \
            [named in_transistors pa_rthz $suffix] [expr {$in_rthz * 1e12}] %.3f \
            [named in_model pa_rthz $suffix] [expr {[dict get $model in_rthz] * 1e12}] %.3f \
            [named dac_unit mv $suffix] [expr {$unit * 1e3}] %.4f \
            [named code_final "" $suffix] $code %d \
            [named offset mv $suffix] [expr {$vd_trim * 1e3}] %.4f \
            [named model_offset mv $suffix] [expr {$residual * 1e3}] %.4f] $rows [list \
            [named eye_open pct $suffix] [lindex $result 0] %.2f \
            [named eye_swing mv $suffix] [expr {[lindex $result 2] * 1e3}] %.3f]]
        dict for {polarity run} $runs {
            lappend rows [named eye_open_$polarity pct $suffix] [lindex $run 4 0] %.2f
        }
        lappend results $rows
    }

    # PARAMETERS
    set handle [open model_parameters.txt w]
    dict for {name value} $parameters {
        puts $handle [format "%s %.8g" $name $value]
    }
    dict for {name value} $offsets {
        puts $handle [format "%s %.8g" $name $value]
    }
    puts $handle "code [dict get $measured low code]"
    puts $handle "code_2g5 [dict get $measured high code]"
    close $handle

    # Printed only once every run has passed.
    foreach rows $results {
        foreach {name value form} $rows {
            puts [format "%s = $form" $name $value]
        }
    }
    dict for {name value} [dict merge $parameters $offsets] {
        puts [format "%s = %.6g" $name $value]
    }
    dict for {name error_db} $::fit_errors {
        puts [format "%s = %.3f" $name $error_db]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
