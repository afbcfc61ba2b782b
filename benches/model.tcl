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
# noise as in tia_noise, output noise to 800 MHz over the transimpedance at
# 100 MHz. A save list leaves .noise with no data, so it is dropped first.
set chain_figures {* BANDWIDTH
let zt = db(chain)
meas ac zt_100m find zt at=100e6
let zt_3db = zt_100m - 3
meas ac bw_hz when zt=zt_3db fall=last
echo zt_100m_dbohm = $&zt_100m
echo bw_hz = $&bw_hz
let zt_abs = mag(chain)
meas ac zt_mid find zt_abs at=100e6

* INPUT NOISE
delete all
noise v(outp, outn) iin dec 40 1e6 800e6
setplot noise2
let in_rthz = onoise_total / (ac1.zt_mid * sqrt(800e6))
echo in_rthz = $&in_rthz}

# TRANSISTOR DECK
# The front end of spice/florga.spice without its kit buffers, which the
# corner header does not load: the DAC code pins and the comparator clock are
# driven straight from sources.
proc transistor_deck {} {
    set text {* model: transistor chain for the fit
OSDI
.include HEADER
.include NETLIST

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
xpa1 s2dp s2dn pa1p pa1n nbias vdd 0 postamp
xpa2 pa1p pa1n pa2p pa2n nbias vdd 0 postamp
xbuf pa2p pa2n outp outn nbias vdd 0 outbuf

* DAC AT MID CODE, HALF OFF
xdac code5 code4 code3 code2 code1 code0 half s2dp s2dn pbias vdd 0 caldac
Vcode5 code5 0 VDD
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vhalf half 0 0

* COMPARATOR WITH ITS CLOCK LOW
xcomp outn outp clk cmpraw vdd 0 comp
Vclk clksrc 0 0
Rclk clksrc clk 50

* PHOTODIODE AND LOAD
Iin 0 in dc 0 ac 1
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

* WIRING BETWEEN BLOCKS
* The floorplan's loads, from the same file as the front end's.
.include WIRELOADS
xwiring vrgc vref s2dp s2dn pa1p pa1n pa2p pa2n outp outn nbias pbias pshift clk 0 wiring

.control
set num_threads=1
save in vrgc vref s2dp s2dn pa1p pa1n pa2p pa2n outp outn

op
let vcm_out = (v(outp) + v(outn)) / 2
echo vcm_out_v = $&vcm_out

* BLOCK TRANSFERS IN PLACE
ac dec 40 1e3 2e10
let rgc = v(vrgc)
let reflp = v(vref) / v(vrgc)
let s2d = (v(s2dp) - v(s2dn)) / (v(vrgc) - v(vref))
let pa1 = (v(pa1p) - v(pa1n)) / (v(s2dp) - v(s2dn))
let pa2 = (v(pa2p) - v(pa2n)) / (v(pa1p) - v(pa1n))
let outbuf = (v(outp) - v(outn)) / (v(pa2p) - v(pa2n))
let chain = v(outp) - v(outn)
wrdata ac_rgc.txt rgc
wrdata ac_reflp.txt reflp
wrdata ac_s2d.txt s2d
wrdata ac_pa1.txt pa1
wrdata ac_pa2.txt pa2
wrdata ac_outbuf.txt outbuf
wrdata ac_chain.txt chain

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
    set text [string map [list TRIALS [string trimright $trials] FIGURES $::chain_figures] $text]
    return [string map [list OSDI [osdi_lines $::psp] HEADER $::header NETLIST $::netlist \
        WIRELOADS [file join $::root spice wiring.spice] VDD $::vdd VMID [expr {$::vdd / 2}]] $text]
}

# FITS
# Each block over the band that shapes the chain's bandwidth; the reference
# low-pass from 1 kHz, where its pole is.
set blocks {
    rgc    {1e7 5e9 1 3}
    reflp  {1e3 1e8 1 1}
    s2d    {1e7 5e9 1 2}
    pa1    {1e7 5e9 1 2}
    pa2    {1e7 5e9 1 2}
    outbuf {1e7 5e9 0 1}
}

proc fit_blocks {} {
    set parameters {}
    foreach {block setting} $::blocks {
        lassign $setting low high zeros poles
        set data [fit::band [fit::read_response [file join $::dir ac_$block.txt]] $low $high]
        lassign [fit::block $data $zeros $poles] gain zero_list pole_list
        lassign [fit::error_of $data $gain $zero_list $pole_list] error_db
        lappend ::fit_errors $block $error_db
        switch $block {
            rgc {
                lassign [fit::real_and_pair $pole_list] pole f0 q
                dict set parameters zt_rgc $gain
                dict set parameters fz_rgc [lindex $zero_list 0 1]
                dict set parameters fp_rgc $pole
                dict set parameters f0_in $f0
                dict set parameters q_in $q
            }
            reflp {
                dict set parameters fz_ref [lindex $zero_list 0 1]
                dict set parameters fp_ref [lindex $pole_list 0 1]
            }
            s2d {
                lassign [fit::pair_of {*}$pole_list] f0 q
                dict set parameters gain_s2d $gain
                dict set parameters fz_s2d [lindex $zero_list 0 1]
                dict set parameters f0_s2d $f0
                dict set parameters q_s2d $q
            }
            pa1 - pa2 {
                lassign [fit::pair_of {*}$pole_list] f0 q
                dict set parameters gain_$block $gain
                dict set parameters fz_$block [lindex $zero_list 0 1]
                dict set parameters f0_$block $f0
                dict set parameters q_$block $q
            }
            outbuf {
                dict set parameters gain_buf $gain
                dict set parameters fp_buf [lindex $pole_list 0 1]
            }
        }
    }
    return $parameters
}

# MODEL DECK
# The photodiode and its pad are inside the fitted input poles, so the model
# is driven by the photocurrent alone.
proc model_deck {parameters code stop bathtub trace} {
    set text {* model: Verilog-A chain at the corner
OSDI
.model chain florga_model PARAMETERS
.include STIMULUS

Vsup vdd 0 VDD
CODES
Vhalf half 0 VDD
Iin 0 in dc 0 ac 1
Nchain in outp outn code5 code4 code3 code2 code1 code0 half vdd 0 chain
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
    string map [list BATHTUB $noise FIGURES $::chain_figures OSDI [osdi_lines [list $::osdi]] PARAMETERS "\n+ [join $values "\n+ "]" \
        STIMULUS [file join $::dir model_prbs7.spice] VDD $::vdd CODES [join $codes \n] STOP $stop TRACE $trace] $text
}

# MAIN
set period 800e-12
set light 20e-9      ;# light arrives
set settle 508       ;# four PRBS7 periods before the counted bits
set counted 127
set fit_errors {}
set pair_load 700.0  ;# ohm, RL of the pair; only its product with idac_unit is fitted

# The chain's transistors at the corner, fitted block by block: the model's
# parameters without its offset, and the figures that set it.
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
    set output [run_deck transistor [transistor_deck]]
    set measured [figures $output {vcm_out_v zt_100m_dbohm bw_hz in_rthz vd_code0 vd_code63 code vd_trim}]
    set parameters [fit_blocks]

    # DAC
    set unit [expr {([dict get $measured vd_code63] - [dict get $measured vd_code0]) / 126}]
    if {$unit <= 0} {
        error "model: the DAC does not raise the output with the code"
    }
    set gain_after [expr {[dict get $parameters gain_pa1] * [dict get $parameters gain_pa2] * [dict get $parameters gain_buf]}]
    dict set parameters rload $pair_load
    dict set parameters idac_unit [expr {$unit / ($pair_load * $gain_after)}]
    dict set parameters vcm [dict get $measured vcm_out_v]
    dict set parameters in_noise [dict get $measured in_rthz]
    dict set measured unit $unit
    dict set measured code [expr {int(round([dict get $measured code]))}]
    list $parameters $measured
}

# Options for the records: --counted N bits, --offset_mv X for an offset of X
# at either polarity in place of 10 mV, --trimmed for the nominal chain's own
# trimmed offset, --bathtub for the bit error ratio against the sampling phase.
proc main {arguments} {
    global period light settle counted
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
    dict with measured {}

    # OFFSET
    # The specification allows 10 mV of output offset after calibration, so the
    # eye is run with that offset at both polarities and the worse is kept.
    # The model's offset is the output with the DAC balanced, so that the model
    # gives the intended residual at the final code.
    if {$trimmed} {
        set residuals [dict create trimmed $vd_trim]
    } else {
        set residuals [dict create positive [expr {$offset_mv * 1e-3}] negative [expr {-$offset_mv * 1e-3}]]
    }

    # MODEL
    set handle [open model_prbs7.spice w]
    puts $handle [prbs7::source_line Iphoto vdd in $light $period [expr {$settle + $counted + 3}] 0 20e-6 100e-12]
    close $handle
    set first [expr {$light + $settle * $period}]
    set stop [expr {$first + ($counted + 3) * $period}]
    set names {zt_100m_dbohm bw_hz in_rthz}
    if {$bathtub} {lappend names vn_out}
    set runs {}
    set eyes {}
    dict for {polarity residual} $residuals {
        dict set parameters voffset [expr {$residual - $unit * (2 * $code - 63 + 1)}]
        set output [run_deck model_$polarity [model_deck $parameters $code $stop $bathtub model_tran_$polarity.txt]]
        lassign [trace::read model_tran_$polarity.txt model] times values
        set result [eye_open::measure $times $values $first $period $counted $settle]
        dict set runs $polarity [list $residual [figures $output $names] $times $values $result]
        lappend eyes $result
    }

    # EYE
    set worst [lindex [dict keys $runs] [eye_open::worst $eyes]]
    lassign [dict get $runs $worst] residual model times values result
    lassign $result eye opening swing phase
    dict set parameters voffset [expr {$residual - $unit * (2 * $code - 63 + 1)}]
    set handle [open model_parameters.txt w]
    dict for {name value} $parameters {
        puts $handle [format "%s %.8g" $name $value]
    }
    puts $handle "code $code"
    close $handle
    set handle [open model_eye.txt w]
    foreach time $times value $values {
        if {$time >= $first && $time <= $first + $counted * $period} {
            puts $handle [format "%.6e %.6e" [expr {$time - $first}] $value]
        }
    }
    close $handle

    # BATHTUB
    if {$bathtub} {
        set sigma [dict get $model vn_out]
        set curve [bathtub::curve $times $values $first $period $counted $settle $phase $sigma]
        set handle [open model_bathtub.txt w]
        foreach point $curve {
            puts $handle [format "%.4e %.4e" {*}$point]
        }
        close $handle
        set width_ui [expr {[bathtub::width $curve 1e-12] / $period}]
    }

    # FIGURES
    # Printed only once every run has passed.
    set bw_transistors $bw_hz
    set bw_model [dict get $model bw_hz]
    if {$bw_transistors <= 0 || $bw_model <= 0} {
        error "model: no bandwidth"
    }
    puts [format "bw_transistors_mhz = %.2f" [expr {$bw_transistors / 1e6}]]
    puts [format "bw_model_mhz = %.2f" [expr {$bw_model / 1e6}]]
    puts [format "bw_error_pct = %.3f" [expr {100 * abs($bw_model - $bw_transistors) / $bw_transistors}]]
    puts [format "zt_transistors_dbohm = %.3f" $zt_100m_dbohm]
    puts [format "zt_model_dbohm = %.3f" [dict get $model zt_100m_dbohm]]
    puts [format "in_transistors_pa_rthz = %.3f" [expr {$in_rthz * 1e12}]]
    puts [format "in_model_pa_rthz = %.3f" [expr {[dict get $model in_rthz] * 1e12}]]
    puts [format "dac_unit_mv = %.4f" [expr {$unit * 1e3}]]
    puts "code_final = $code"
    puts [format "offset_mv = %.4f" [expr {$vd_trim * 1e3}]]
    puts [format "model_offset_mv = %.4f" [expr {$residual * 1e3}]]
    if {$bathtub} {
        puts [format "noise_out_mv_rms = %.4f" [expr {$sigma * 1e3}]]
        puts [format "bathtub_width_ui = %.3f" $width_ui]
    }
    puts [format "eye_open_pct = %.2f" $eye]
    puts [format "eye_swing_mv = %.3f" [expr {$swing * 1e3}]]
    dict for {polarity run} $runs {
        puts [format "eye_open_%s_pct = %.2f" $polarity [lindex $run 4 0]]
    }
    dict for {name value} $parameters {
        puts [format "%s = %.6g" $name $value]
    }
    foreach {block error_db} $::fit_errors {
        puts [format "fit_error_%s_db = %.3f" $block $error_db]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
