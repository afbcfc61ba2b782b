source [file join [pwd] benches model.tcl]

# One calibration of both modes: the model chain at the corner with an offset
# at the pair's outputs, the comparator on transistors behind the kit's clock
# gate, and the controller through d_cosim with a settle count of 2, as in
# calib_mm. The host asks for 2.5 Gb/s until two cycles after done, so the
# rate-high code stays on the DAC, and then for 1.25 Gb/s.
proc calibration_deck {parameters offset} {
    set text {* calibration record: model chain, comparator and controller at both rates
OSDI
.include HEADER
.include NETLIST
.include STDCELLS
.model chain florga_model PARAMETERS

* SUPPLY, CLOCK, RESET AND THE HOST'S RATE
Vsup vsup 0 VDD
Rsup vsup vdd 0.2
Vclk clksrc 0 pulse(0 VDD 5n 100p 100p 9.9n 20n)
Rclk clksrc clkin 50
xclkbuf clk clkin vdd 0 sg13g2_buf_4
Vrst rst 0 pwl(0 0 12n 0 12.1n VDD)
Vrate hostrate 0 pwl(0 VDD 648n VDD 648.1n 0)

* DARK CHAIN AND LOAD
Nchain 0 outp outn dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf drate vdd 0 chain
Cload outp outn 200f

* COMPARATOR BEHIND THE CLOCK GATE
xclkgate gclk clk dcmpen vdd 0 sg13g2_lgcp_1
xcomp outn outp gclk cmpraw vdd 0 comp
xcmpinv cmp cmpraw vdd 0 sg13g2_inv_1

* CONTROLLER
abin [clk rst cmp hostrate] [bclk brst bcmp brate] bridge_in
.model bridge_in adc_bridge in_low={0.4*VDD} in_high={0.6*VDD} rise_delay=20p fall_delay=20p
acal [bclk brst bcmp brate] [bcode5 bcode4 bcode3 bcode2 bcode1 bcode0 bhalf bbusy bdone beqrate bcmpen] null controller
.model controller d_cosim simulation="COSIM" delay=50p
about [bcode5 bcode4 bcode3 bcode2 bcode1 bcode0 bhalf bbusy bdone beqrate bcmpen]
+ [code5 code4 code3 code2 code1 code0 half busy done eqrate cmpen] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=VDD t_rise=100p t_fall=100p input_load=1f
xcode5 dcode5 code5 vdd 0 sg13g2_buf_2
xcode4 dcode4 code4 vdd 0 sg13g2_buf_2
xcode3 dcode3 code3 vdd 0 sg13g2_buf_2
xcode2 dcode2 code2 vdd 0 sg13g2_buf_2
xcode1 dcode1 code1 vdd 0 sg13g2_buf_2
xcode0 dcode0 code0 vdd 0 sg13g2_buf_2
xhalf dhalf half vdd 0 sg13g2_buf_2
xrate drate eqrate vdd 0 sg13g2_buf_2
xcmpen dcmpen cmpen vdd 0 sg13g2_buf_2

.control
set num_threads=1
save outp outn busy done eqrate code5 code4 code3 code2 code1 code0
tran 100p 705n 0 STEP

* A failed meas keeps its old value, so each starts from a mark.
let tbusy = -1
let tdone = -1
let tlow = -1
meas tran tbusy when v(busy)=VMID rise=1
meas tran tdone when v(done)=VMID rise=1
meas tran tlow when v(eqrate)=VMID fall=1 td=$&tdone

* READ POINTS
* Each trimmed value is read two cycles after the code that holds it reaches
* the DAC: at done for rate high, and when eq_rate falls for rate low.
if tbusy > 0 and tdone > tbusy and tlow > tdone
  let after_half_2g5 = tdone + 37e-9
  let after_rate_low = tlow + 37e-9
  let vdiff = v(outp) - v(outn)
  let vd_final_2g5 = -1e30
  let vd_final = -1e30
  meas tran vd_final_2g5 find vdiff at=$&after_half_2g5
  meas tran vd_final find vdiff at=$&after_rate_low
  let code_2g5 = 0
  let code = 0
  let read = 0
  let bit = 5
  while bit ge 0
    let level_2g5 = -1
    let level = -1
    meas tran level_2g5 find v(code$&bit) at=$&after_half_2g5
    meas tran level find v(code$&bit) at=$&after_rate_low
    if level_2g5 ge 0 and level ge 0
      let read = read + 1
    end
    let code_2g5 = 2*code_2g5 + (level_2g5 gt VMID)
    let code = 2*code + (level gt VMID)
    let bit = bit - 1
  end
  if vd_final_2g5 > -1e29 and vd_final > -1e29 and read = 6
    let cycles = (tdone - tbusy) / 20e-9
    let done_ns = tdone * 1e9
    echo cycles = $&cycles
    echo done_ns = $&done_ns
    echo vd_final = $&vd_final
    echo code = $&code
    echo vd_final_2g5 = $&vd_final_2g5
    echo code_2g5 = $&code_2g5
  end
end
.endc
.end}
    dict set parameters voffset_pair $offset
    set values {}
    dict for {name value} $parameters {
        lappend values [format "%s=%.8g" $name $value]
    }
    set stdcells [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    string map [list OSDI [osdi_lines [concat $::psp [list $::osdi]]] HEADER $::header NETLIST $::netlist \
        STDCELLS $stdcells PARAMETERS "\n+ [join $values "\n+ "]" COSIM [file join $::root build cosim cal_settle2.so] \
        STEP $::step VDD $::vdd VMID [expr {$::vdd / 2}]] $text
}

# Largest step between clock edges; --step 100p checks it against the fine step.
set step 1n

# Offsets at the pair's outputs spread evenly over the DAC's reach, at
# fractions of a unit that step through every position between codes. There
# the DAC and the offset pass through eq alike, so both modes reach every one.
proc record {count jobs} {
    lassign [characterise] parameters measured
    set pair_unit [expr {[dict get $parameters rload] * [dict get $parameters idac_unit]}]
    set units [dict create low [model_unit $parameters low] high [model_unit $parameters high]]
    file mkdir calibration
    set decks {}
    for {set index 0} {$index < $count} {incr index} {
        set position [expr {-63 + 126 * ($index + 0.5) / $count}]
        set deck [file join calibration [format %04d $index].sp]
        set handle [open $deck w]
        puts $handle [calibration_deck $parameters [expr {$position * $pair_unit}]]
        close $handle
        lappend decks $deck $position
    }

    # The decks run side by side, one ngspice each. ngspice exits non-zero on a
    # failed run, which xargs passes on, so each deck is judged by its own log.
    set list [open calibration/decks w]
    puts $list [join [dict keys $decks] \n]
    close $list
    catch {exec xargs -P $jobs -I DECK sh -c {ngspice -b DECK > DECK.log 2>&1} < calibration/decks}

    set handle [open calibration_record.txt w]
    puts $handle "offset_units code residual_mv code_2g5 residual_2g5_mv cycles done_ns"
    set worst [dict create low 0.0 high 0.0]
    set outside [dict create low 0 high 0]
    set failed 0
    set longest 0.0
    set latest 0.0
    dict for {deck position} $decks {
        if {[catch {
            set log [open $deck.log]
            set output [read $log]
            close $log
            figures $output {cycles done_ns vd_final code vd_final_2g5 code_2g5}
        } found]} {
            incr failed
            puts $handle [format "%.4f - - - - - -" $position]
            continue
        }
        foreach rate {low high} name {vd_final vd_final_2g5} {
            set residual [dict get $found $name]
            dict set worst $rate [expr {max([dict get $worst $rate], abs($residual))}]
            if {abs($residual) > [dict get $units $rate]} {
                dict incr outside $rate
            }
        }
        dict with found {}
        set longest [expr {max($longest, $cycles)}]
        set latest [expr {max($latest, $done_ns)}]
        puts $handle [format "%.4f %d %.4f %d %.4f %.2f %.1f" $position [expr {int($code)}] [expr {$vd_final * 1e3}] \
            [expr {int($code_2g5)}] [expr {$vd_final_2g5 * 1e3}] $cycles $done_ns]
    }
    close $handle

    puts "offsets = $count"
    puts "failed_runs = $failed"
    foreach rate {low high} {
        set suffix [rate_setting $rate suffix]
        set unit [dict get $units $rate]
        puts [format "%s = %.4f" [named unit mv $suffix] [expr {$unit * 1e3}]]
        puts [format "%s = %.4f" [named residual_max mv $suffix] [expr {[dict get $worst $rate] * 1e3}]]
        puts [format "%s = %.3f" [named residual_max units $suffix] [expr {[dict get $worst $rate] / $unit}]]
        puts "[named outside_one_unit "" $suffix] = [dict get $outside $rate]"
    }
    puts [format "cycles_max = %.2f" $longest]
    puts [format "done_max_ns = %.1f" $latest]
    if {$failed} {
        error "calibration_record: $failed of $count runs gave no result"
    }
}

if {[catch {
    set arguments $argv
    if {[lindex $arguments 0] eq "--step"} {
        set arguments [lassign $arguments option step]
    }
    lassign $arguments count jobs
    if {[llength $arguments] != 2 || !([string is integer -strict $count] && $count > 0
            && [string is integer -strict $jobs] && $jobs > 0)} {
        error "usage: tclsh benches/calibration_record.tcl \[--step TMAX\] OFFSETS JOBS"
    }
    record $count $jobs
} message]} {
    puts stderr $message
    exit 1
}
