package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts eye_open.tcl]
source [file join $root scripts bathtub.tcl]

# SYNTHETIC RESPONSES
# gain * (1 + j f/zero) / product of (1 + j f/pole), written out here rather
# than taken from the fit's own response, 40 points a decade, over 10 MHz to
# 5 GHz unless told.
proc response_of {gain zeros poles {start 1e7} {steps 108}} {
    set data {}
    for {set step 0} {$step <= $steps} {incr step} {
        set frequency [expr {$start * 10 ** ($step / 40.0)}]
        set re $gain
        set im 0.0
        foreach zero $zeros {
            set ratio [expr {$frequency / $zero}]
            lassign [list [expr {$re - $im * $ratio}] [expr {$im + $re * $ratio}]] re im
        }
        foreach pole $poles {
            set ratio [expr {$frequency / $pole}]
            set size [expr {1 + $ratio * $ratio}]
            lassign [list [expr {($re + $im * $ratio) / $size}] [expr {($im - $re * $ratio) / $size}]] re im
        }
        lappend data $frequency $re $im
    }
    return $data
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test fit-pole {a known gain and pole are recovered within 1%} -body {
    lassign [fit::block [response_of 2.6 {} {1.4e9}] 0 1] gain zeros poles
    list [within $gain 2.6 0.01] [within [lindex $poles 0 1] 1.4e9 0.01] [lindex $poles 0 0]
} -result {1 1 real}

test fit-pole-orders {two unequal poles in both orders give the same fit} -body {
    set first [fit::block [response_of 1.3 {6e8} {7e8 6e9}] 1 2]
    set second [fit::block [response_of 1.3 {6e8} {6e9 7e8}] 1 2]
    lassign $first gain zeros poles
    list [within $gain 1.3 0.01] [within [lindex $zeros 0 1] 6e8 0.01] \
        [within [lindex $poles 0 1] 7e8 0.01] [within [lindex $poles 1 1] 6e9 0.01] \
        [expr {[format %.4g $gain] eq [format %.4g [lindex $second 0]]
            && [lmap pole $poles {format %.4g [lindex $pole 1]}] eq [lmap pole [lindex $second 2] {format %.4g [lindex $pole 1]}]}]
} -result {1 1 1 1 1}

test fit-right-half-zero {a right-half-plane zero gives a negative zero frequency} -body {
    lassign [fit::block [response_of 5.0 {-3e9} {1e9}] 1 1] gain zeros poles
    list [within [lindex $zeros 0 1] -3e9 0.01] [within [lindex $poles 0 1] 1e9 0.01]
} -result {1 1}

test fit-pair {a complex pole pair comes back as f0 and Q} -body {
    # 1 / (1 + s/(w0 Q) + s^2/w0^2) with f0 = 1.6 GHz and Q = 0.8
    set data {}
    foreach {frequency re im} [response_of 1.0 {} {}] {
        set ratio [expr {$frequency / 1.6e9}]
        set dr [expr {1 - $ratio * $ratio}]
        set di [expr {$ratio / 0.8}]
        set size [expr {$dr * $dr + $di * $di}]
        lappend data $frequency [expr {750 * $dr / $size}] [expr {-750 * $di / $size}]
    }
    lassign [fit::block $data 0 2] gain zeros poles
    lassign [lindex $poles 0] kind f0 q
    list $kind [within $gain 750 0.01] [within $f0 1.6e9 0.01] [within $q 0.8 0.01]
} -result {pair 1 1 1}

test fit-real-and-pair {three real poles keep the lowest and pair the others, in any order} -body {
    set forward [fit::real_and_pair {{real 1e9} {real 2e9} {real 8e9}}]
    set backward [fit::real_and_pair {{real 8e9} {real 2e9} {real 1e9}}]
    lassign $forward pole f0 q
    list [expr {$forward eq $backward}] [within $pole 1e9 1e-9] [within $f0 4e9 1e-9] [within $q 0.4 1e-9]
} -result {1 1 1 1}

test fit-pair-single {a complex pair comes from the fit as one factor and is taken whole} -body {
    lassign [fit::pair_of {pair 4.8e9 0.53}] f0 q
    list [within $f0 4.8e9 1e-9] [within $q 0.53 1e-9]
} -result {1 1}

test fit-pair-orders {two real poles give the same pair in both orders} -body {
    set forward [fit::pair_of {real 1.6e9} {real 4.2e9}]
    set backward [fit::pair_of {real 4.2e9} {real 1.6e9}]
    lassign $forward f0 q
    list [expr {$forward eq $backward}] [within $f0 [expr {sqrt(1.6e9 * 4.2e9)}] 1e-9] \
        [within $q [expr {sqrt(1.6e9 * 4.2e9) / 5.8e9}] 1e-9]
} -result {1 1 1}

test fit-pair-lone {one real pole is not a pair} -body {
    fit::pair_of {real 1.6e9}
} -returnCodes error -match glob -result {*are not two poles}

test fit-missing {a missing response file fails} -body {
    fit::read_response [file join $root tests cases no_such_response.txt]
} -returnCodes error -match glob -result {model_fit: cannot read*}

test fit-garbled {a garbled response file fails} -body {
    fit::read_response [file join $root tests cases garbled_response.txt]
} -returnCodes error -match glob -result {*is not a number}

test fit-command {the command exits non-zero on a garbled file} -body {
    catch {exec tclsh [file join $root scripts model_fit.tcl] \
        [file join $root tests cases garbled_response.txt] 1e6 1e9 0 1 2>@1}
} -result 1

# SYNTHETIC BURSTS
# The output of a PRBS7 burst with linear edges of a fifth of a bit, delayed,
# with the ones at one_level and the zeros at zero_level.
proc burst_of {bits period delay one_level zero_level} {
    set times {0.0}
    set values [list $zero_level]
    set level $zero_level
    set time $delay
    foreach bit $bits {
        set target [expr {$bit ? $one_level : $zero_level}]
        lappend times $time [expr {$time + $period / 5}]
        lappend values $level $target
        set level $target
        set time [expr {$time + $period}]
    }
    lappend times [expr {$time + 4 * $period}]
    lappend values $level
    return [list $times $values]
}

set period 800e-12
set bits [prbs7::sequence 127]

test eye-known {an even eye is fully open} -body {
    lassign [burst_of $bits $period 300e-12 0.030 -0.030] times values
    lassign [eye_open::measure $times $values 0.0 $period 127 0] percent opening swing
    list [format %.2f $percent] [format %.4f $opening] [format %.4f $swing]
} -result {100.00 0.0600 0.0600}

test eye-offset-up {an offset up closes the eye from the zeros} -body {
    lassign [burst_of $bits $period 300e-12 0.035 -0.025] times values
    format %.2f [lindex [eye_open::measure $times $values 0.0 $period 127 0] 0]
} -result 83.33

test eye-offset-down {an offset down closes it by the same amount} -body {
    lassign [burst_of $bits $period 300e-12 0.025 -0.035] times values
    format %.2f [lindex [eye_open::measure $times $values 0.0 $period 127 0] 0]
} -result 83.33

test eye-late {a delay beyond one bit is found} -body {
    lassign [burst_of $bits $period 1300e-12 0.030 -0.030] times values
    format %.2f [lindex [eye_open::measure $times $values 0.0 $period 127 0] 0]
} -result 100.00

test eye-one-flip {one wrong bit closes the eye} -body {
    set wrong [lreplace $bits 40 40 [expr {![lindex $bits 40]}]]
    lassign [burst_of $wrong $period 300e-12 0.030 -0.030] times values
    expr {[lindex [eye_open::measure $times $values 0.0 $period 127 0] 0] < 0}
} -result 1

test eye-inverted {an inverted output fails} -body {
    lassign [burst_of $bits $period 300e-12 -0.030 0.030] times values
    eye_open::measure $times $values 0.0 $period 127 0
} -returnCodes error -result {eye_open: the output does not follow the burst}

test eye-worst-orders {the less open of two eyes is kept, in both orders} -body {
    # nominal offset of +2 mV, then 10 mV either way
    lassign [burst_of $bits $period 300e-12 0.042 -0.018] times values
    set up [eye_open::measure $times $values 0.0 $period 127 0]
    lassign [burst_of $bits $period 300e-12 0.022 -0.038] times values
    set down [eye_open::measure $times $values 0.0 $period 127 0]
    list [format %.2f [lindex $up 0]] [format %.2f [lindex $down 0]] \
        [eye_open::worst [list $up $down]] [eye_open::worst [list $down $up]]
} -result {60.00 73.33 0 1}

test eye-worst-empty {no eye to compare fails} -body {
    eye_open::worst {}
} -returnCodes error -result {eye_open: no eye to compare}

test eye-missing {a missing trace fails} -body {
    exec tclsh [file join $root scripts eye_open.tcl] [file join $root tests cases no_such_trace.txt] 0 $period 127 0
} -returnCodes error -match glob -result {*no trace file*}

test eye-garbled {a garbled trace fails} -body {
    exec tclsh [file join $root scripts eye_open.tcl] [file join $root tests cases garbled_trace.txt] 0 $period 127 0
} -returnCodes error -match glob -result {*is not 'time value'*}

# BATHTUB
test bathtub-erfc {erfc at known points} -body {
    lmap x {0 1 -1 3} {format %.6f [bathtub::erfc $x]}
} -result {1.000000 0.157299 1.842701 0.000022}

test bathtub-tail {a margin of 7.03 sigma gives about 1e-12} -body {
    set p [bathtub::error_probability 7.034 1.0]
    expr {$p > 0.9e-12 && $p < 1.1e-12}
} -result 1

test bathtub-ber-orders {one and three sigma average alike in both orders} -body {
    list [format %.5f [bathtub::ber {0.001 -0.003} {1 0} 0.001]] \
         [format %.5f [bathtub::ber {-0.003 0.001} {0 1} 0.001]]
} -result {0.08000 0.08000}

test bathtub-wrong-side {a sample on the wrong side counts as likely wrong} -body {
    format %.4f [bathtub::ber {-0.001} {1} 0.001]
} -result 0.8413

test bathtub-no-sigma {a missing noise figure fails} -body {
    bathtub::ber {0.001} {1} {}
} -returnCodes error -match glob -result {*sigma must be a positive number*}

test bathtub-width {width of the phases at or below the target, around the centre} -body {
    set curve {{-2 1e-3} {-1 1e-13} {0 1e-15} {1 1e-14} {2 1e-11} {3 1e-13}}
    list [bathtub::width $curve 1e-12] [bathtub::width {{-1 1e-13} {0 1e-9} {1 1e-13}} 1e-12]
} -result {2 0.0}

test bathtub-curve {a clean burst opens across most of the bit} -body {
    lassign [burst_of $bits $period 300e-12 0.030 -0.030] times values
    set curve [bathtub::curve $times $values 0.0 $period 127 0 700e-12 0.002]
    list [llength $curve] [expr {[bathtub::width $curve 1e-12] > 0.5 * $period}]
} -result {49 1}

# EYE AT 2.5 GB/S
# The counted bits start 2032 bits into the sequence, as in the model bench.
set fast_bits [lrange [prbs7::sequence [expr {2032 + 127}]] 2032 end]

test eye-2g5-known {a 2.5 Gb/s eye counted from its place in the sequence} -body {
    lassign [burst_of $fast_bits 400e-12 150e-12 0.035 -0.025] times values
    format %.2f [lindex [eye_open::measure $times $values 0.0 400e-12 127 2032] 0]
} -result 83.33

test eye-2g5-misplaced {the same burst judged one bit off in the sequence closes} -body {
    lassign [burst_of $fast_bits 400e-12 150e-12 0.035 -0.025] times values
    set result [eye_open::measure $times $values 0.0 400e-12 127 2031]
    expr {[lindex $result 0] < 50}
} -result 1

# MODEL BENCH
# The bench's own procedures, sourced from the project's root.
cd $root
source [file join $root benches model.tcl]

test bench-named {a rate's suffix goes before the unit} -body {
    list [named bw_error pct ""] [named bw_error pct _2g5] [named code_final "" _2g5] [named noise_out mv_rms _2g5]
} -result {bw_error_pct bw_error_2g5_pct code_final_2g5 noise_out_2g5_mv_rms}

test bench-rates {rate high runs at twice the bit rate with 80 ps edges and the 1.6 GHz band} -body {
    list [rate_setting low period] [rate_setting high period] [rate_setting high edge] [rate_setting high band] \
        [rate_setting low suffix] [rate_setting high suffix] [rate_setting low level] [rate_setting high level]
} -result {800e-12 400e-12 80e-12 1.6e9 {} _2g5 0 1}

test bench-rate-unknown {an unknown rate fails} -body {
    rate_setting medium period
} -returnCodes error -result {model: no rate 'medium'}

test bench-unit {the model's DAC unit at the output passes through eq's gain at each rate} -body {
    set parameters {idac_unit 1e-6 rload 700 gain_eq 1.0 gain_eq_2g5 0.5 gain_pa1 1.0 gain_pa2 2.0 gain_buf 1.0}
    list [format %.4g [model_unit $parameters low]] [format %.4g [model_unit $parameters high]]
} -result {0.0014 0.0007}

test bench-window {the trace is cut at the last point before the start} -body {
    window {0 1 2 3 4} {10 11 12 13 14} 2.5
} -result {{2 3 4} {12 13 14}}

test bench-window-early {a start before the trace keeps all of it} -body {
    window {1 2} {11 12} 0
} -result {{1 2} {11 12}}

test bench-shared-block {a block other than eq has no rate-high set} -body {
    block_parameters pa1 1.3 {{real 6e8}} {{real 7e8} {real 6e9}} _2g5
} -returnCodes error -result {model: pa1 has one parameter set for both rates}

test bench-figures {figures read each name once} -body {
    figures "bw_hz = 9.8e8\ncode = 31\n" {bw_hz code}
} -result {bw_hz 9.8e8 code 31}

test bench-figures-missing {a missing figure fails} -body {
    figures "bw_hz = 9.8e8\n" {bw_hz in_rthz}
} -returnCodes error -result {model: no single value of in_rthz in the log}

test bench-figures-twice {a figure printed twice fails} -body {
    figures "bw_hz = 9.8e8\nbw_hz = 9.9e8\n" {bw_hz}
} -returnCodes error -result {model: no single value of bw_hz in the log}

test bench-figures-garbled {a figure that is not a number fails} -body {
    figures "bw_hz = $&bw_hz\n" {bw_hz}
} -returnCodes error -result {model: no single value of bw_hz in the log}

# FIT OF EVERY BLOCK
# Synthetic in-place responses of every block, as the transistor decks write
# them, with eq's two rates of different shape.
proc write_response {path data} {
    set handle [open $path w]
    foreach {frequency real imaginary} $data {
        puts $handle [format "%.6e %.9e %.9e" $frequency $real $imaginary]
    }
    close $handle
}

set eq_low {0.96 {3e9} {4e9 6e9}}
set eq_high {0.69 {6.6e8} {1.6e9 4.2e9}}

proc write_chain {folder eq_first eq_second {s2d_high_gain 3.0}} {
    file delete -force $folder
    file mkdir $folder
    foreach suffix {"" _2g5} {
        write_response [file join $folder ac_rgc$suffix.txt] [response_of 770 {2.8e9} {1.2e9 2.5e9 5e9}]
        write_response [file join $folder ac_reflp$suffix.txt] [response_of 1.0 {9.5e7} {2.3e6} 1e3 200]
        write_response [file join $folder ac_pa1$suffix.txt] [response_of 1.4 {4.2e8} {7e8 3e9}]
        write_response [file join $folder ac_pa2$suffix.txt] [response_of 1.45 {4.2e8} {7e8 3e9}]
        write_response [file join $folder ac_outbuf$suffix.txt] [response_of 1.39 {} {2.95e9}]
    }
    write_response [file join $folder ac_s2d.txt] [response_of 3.0 {1.1e9} {1.2e9 2.4e9}]
    write_response [file join $folder ac_s2d_2g5.txt] [response_of $s2d_high_gain {1.1e9} {1.2e9 2.4e9}]
    write_response [file join $folder ac_eq.txt] [response_of {*}$eq_first]
    write_response [file join $folder ac_eq_2g5.txt] [response_of {*}$eq_second]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set chain_folder [file join $scratch chain]

proc fitted {names} {
    set ::fit_errors {}
    set ::dir $::chain_folder
    set parameters [fit_blocks]
    lmap name $names {format %.3g [dict get $parameters $name]}
}

test bench-eq-sets {eq's sets follow the rate of each file} -body {
    write_chain $chain_folder $eq_low $eq_high
    fitted {gain_eq fz_eq gain_eq_2g5 fz_eq_2g5 gain_pa1 zt_rgc}
} -result {0.96 3e+09 0.69 6.6e+08 1.4 770}

test bench-eq-sets-swapped {the same shapes swapped between the rates swap the sets} -body {
    write_chain $chain_folder $eq_high $eq_low
    fitted {gain_eq fz_eq gain_eq_2g5 fz_eq_2g5 gain_pa1 zt_rgc}
} -result {0.69 6.6e+08 0.96 3e+09 1.4 770}

test bench-eq-pair {eq's poles come back as the pair of the two} -body {
    write_chain $chain_folder $eq_low $eq_high
    fitted {f0_eq q_eq f0_eq_2g5 q_eq_2g5}
} -result {4.9e+09 0.49 2.59e+09 0.447}

test bench-shared-error {a shared block's error at rate high is that of its rate-low fit} -body {
    write_chain $chain_folder $eq_low $eq_high 3.3
    fitted {gain_s2d}
    list [format %.3f [dict get $::fit_errors fit_error_s2d_2g5_db]] \
        [expr {[dict get $::fit_errors fit_error_s2d_db] < 0.01}] \
        [expr {[dict get $::fit_errors fit_error_eq_2g5_db] < 0.01}]
} -result {0.828 1 1}

test bench-eq-missing {a missing rate-high response fails} -body {
    write_chain $chain_folder $eq_low $eq_high
    file delete [file join $chain_folder ac_eq_2g5.txt]
    fitted {gain_eq}
} -returnCodes error -match glob -result {model_fit: cannot read*ac_eq_2g5.txt}

test bench-eq-garbled {a garbled rate-high response fails} -body {
    write_chain $chain_folder $eq_low $eq_high
    file copy -force [file join $root tests cases garbled_response.txt] [file join $chain_folder ac_eq_2g5.txt]
    fitted {gain_eq}
} -returnCodes error -match glob -result {*is not a number}

# RATE PIN OF THE COMPILED MODEL
# eq alone differs between the sets, so the ratio of the chain's transimpedance
# to that at rate low is eq's at rate high: 0.5 |1 + j f/200 MHz|. Half the
# supply gives the mean of the two responses, 0.7604 and 1.4582 with the
# poles at 1 THz counted.
set ::osdi [file join $root build model florga.osdi]
set ::dir [file join $scratch rate]
file mkdir $::dir

proc rate_response {level} {
    set text {* rate pin
OSDI
.model chain florga_model gain_eq=1 fz_eq=1e12 f0_eq=1e12 q_eq=0.5
+ gain_eq_2g5=0.5 fz_eq_2g5=2e8 f0_eq_2g5=1e12 q_eq_2g5=0.5

Vsup vdd 0 1.2
Vrate rate 0 LEVEL
Vcode5 code5 0 1.2
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vhalf half 0 0
Iin 0 in dc 0 ac 1
Nchain in outp outn code5 code4 code3 code2 code1 code0 half rate vdd 0 chain

.control
set num_threads=1
op
ac dec 1 100e6 1e9
let zt = mag(v(outp) - v(outn))
let zt_100m = zt[0]
let zt_1g = zt[1]
echo zt_100m = $&zt_100m
echo zt_1g = $&zt_1g
.endc
.end}
    set output [run_deck rate_$level [string map [list OSDI [osdi_lines [list $::osdi]] LEVEL $level] $text]]
    figures $output {zt_100m zt_1g}
}

test rate-pin {the rate pin selects eq's set, and half the supply blends them} -body {
    set low [rate_response 0]
    set results {}
    foreach level {1.2 0.6} {
        set high [rate_response $level]
        foreach name {zt_100m zt_1g} {
            lappend results [format %.4f [expr {[dict get $high $name] / [dict get $low $name]}]]
        }
    }
    return $results
} -result {0.5590 2.5495 0.7604 1.4582}

# The model's offset is set so that the final code leaves the residual asked
# for, through eq's gain at each rate. An offset at the pair's outputs passes
# through eq's gain as the DAC does (2.366 after eq).
set dc_parameters {idac_unit 1e-6 rload 700 gain_eq 0.96 gain_eq_2g5 0.69 gain_pa1 1.3 gain_pa2 1.3 gain_buf 1.4}

proc dc_output {rate code parameters} {
    set values [dict values [dict map {name value} $parameters {format "%s=%.10g" $name $value}]]
    set sources {}
    foreach bit {5 4 3 2 1 0} {
        lappend sources "Vcode$bit code$bit 0 [expr {($code >> $bit) & 1 ? 1.2 : 0}]"
    }
    set text {* differential output at a code, half step on
OSDI
.model chain florga_model VALUES

Vsup vdd 0 1.2
Vrate rate 0 LEVEL
SOURCES
Vhalf half 0 1.2
Iin 0 in dc 0
Nchain in outp outn code5 code4 code3 code2 code1 code0 half rate vdd 0 chain

.control
set num_threads=1
op
let vd = v(outp) - v(outn)
echo vd = $&vd
.endc
.end}
    set level [expr {[rate_setting $rate level] * 1.2}]
    set output [run_deck output_${rate}_$code [string map [list OSDI [osdi_lines [list $::osdi]] VALUES [join $values] \
        LEVEL $level SOURCES [join $sources \n]] $text]]
    format %.5f [dict get [figures $output vd] vd]
}

proc residual_of {rate code residual} {
    dc_output $rate $code [dict merge $::dc_parameters [list voffset [balanced_offset $::dc_parameters $rate $code $residual]]]
}

test pair-offset-model {an offset at the pair's outputs passes through eq's gain at each rate} -body {
    set parameters [dict merge $dc_parameters {voffset_pair 0.001}]
    list [dc_output low 31 $parameters] [dc_output high 31 $parameters]
} -result {0.00227 0.00163}

test balanced-offset {the balanced offset at a known code, unit and residual} -body {
    set parameters {idac_unit 1e-6 rload 700 gain_eq 1.0 gain_eq_2g5 0.5 gain_pa1 1.0 gain_pa2 2.0 gain_buf 1.0}
    list [format %.5f [balanced_offset $parameters low 40 0.010]] [format %.5f [balanced_offset $parameters high 40 0.010]] \
        [format %.5f [balanced_offset $parameters high 22 -0.010]]
} -result {-0.01520 -0.00260 0.00260}

test balanced-offset-model {the compiled model leaves the residual at the final code at both rates} -body {
    list [residual_of low 40 0.010] [residual_of high 40 0.010] [residual_of high 22 -0.010]
} -result {0.01000 0.01000 -0.01000}

test rate-pin-missing-model {a missing compiled model fails} -body {
    osdi_lines [list [file join $root build model no_such_model.osdi]]
} -returnCodes error -match glob -result {model: *no_such_model.osdi is missing}

file delete -force $scratch
cleanupTests
