source [file join [pwd] benches model.tcl]

# One calibration: the model chain at the corner with its offset set, the
# comparator on transistors, and the controller through d_cosim with a settle
# count of 2, as in calib_mm.
proc calibration_deck {parameters offset} {
    set text {* calibration record: model chain, comparator and controller
OSDI
.include HEADER
.include NETLIST
.include STDCELLS
.model chain florga_model PARAMETERS

* SUPPLY, CLOCK AND RESET
Vsup vsup 0 VDD
Rsup vsup vdd 0.2
Vclk clksrc 0 pulse(0 VDD 5n 100p 100p 9.9n 20n)
Rclk clksrc clkin 50
xclkbuf clk clkin vdd 0 sg13g2_buf_4
Vrst rst 0 pwl(0 0 12n 0 12.1n VDD)

* DARK CHAIN AND LOAD
Nchain 0 outp outn dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf vdd 0 chain
Cload outp outn 200f

* COMPARATOR
xcomp outn outp clk cmpraw vdd 0 comp
xcmpinv cmp cmpraw vdd 0 sg13g2_inv_1

* CONTROLLER
abin [clk rst cmp] [bclk brst bcmp] bridge_in
.model bridge_in adc_bridge in_low={0.4*VDD} in_high={0.6*VDD} rise_delay=20p fall_delay=20p
acal [bclk brst bcmp] [bcode5 bcode4 bcode3 bcode2 bcode1 bcode0 bhalf bbusy bdone] null controller
.model controller d_cosim simulation="COSIM" delay=50p
about [bcode5 bcode4 bcode3 bcode2 bcode1 bcode0 bhalf bbusy bdone] [code5 code4 code3 code2 code1 code0 half busy done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=VDD t_rise=100p t_fall=100p input_load=1f
xcode5 dcode5 code5 vdd 0 sg13g2_buf_2
xcode4 dcode4 code4 vdd 0 sg13g2_buf_2
xcode3 dcode3 code3 vdd 0 sg13g2_buf_2
xcode2 dcode2 code2 vdd 0 sg13g2_buf_2
xcode1 dcode1 code1 vdd 0 sg13g2_buf_2
xcode0 dcode0 code0 vdd 0 sg13g2_buf_2
xhalf dhalf half vdd 0 sg13g2_buf_2

.control
set num_threads=1
save outp outn busy done code5 code4 code3 code2 code1 code0
tran 100p 400n
meas tran tbusy when v(busy)=VMID rise=1
meas tran tdone when v(done)=VMID rise=1
let vdiff = v(outp) - v(outn)
meas tran vd_final find vdiff at=390n
let code = 0
foreach bit 5 4 3 2 1 0
  meas tran level find v(code$bit) at=390n
  let code = 2*code + (level gt VMID)
end
let cycles = (tdone - tbusy) / 20e-9
echo cycles = $&cycles
echo vd_final = $&vd_final
echo code = $&code
.endc
.end}
    dict set parameters voffset $offset
    set values {}
    dict for {name value} $parameters {
        lappend values [format "%s=%.8g" $name $value]
    }
    set stdcells [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    string map [list OSDI [osdi_lines [concat $::psp [list $::osdi]]] HEADER $::header NETLIST $::netlist \
        STDCELLS $stdcells PARAMETERS "\n+ [join $values "\n+ "]" COSIM [file join $::root build cosim cal_settle2.so] \
        VDD $::vdd VMID [expr {$::vdd / 2}]] $text
}

# Offsets spread evenly over the DAC's reach at the output, at fractions of a
# unit that step through every position between codes.
proc record {count jobs} {
    lassign [characterise] parameters measured
    set unit [dict get $measured unit]
    file mkdir calibration
    set decks {}
    for {set index 0} {$index < $count} {incr index} {
        set offset [expr {(-63 + 126 * ($index + 0.5) / $count) * $unit}]
        set deck [file join calibration [format %04d $index].sp]
        set handle [open $deck w]
        puts $handle [calibration_deck $parameters $offset]
        close $handle
        lappend decks $deck $offset
    }

    # The decks run side by side, one ngspice each.
    set list [open calibration/decks w]
    puts $list [join [dict keys $decks] \n]
    close $list
    exec xargs -P $jobs -I DECK sh -c {ngspice -b DECK > DECK.log 2>&1} < calibration/decks

    set handle [open calibration_record.txt w]
    puts $handle "offset_mv code residual_mv cycles"
    set worst 0.0
    set outside 0
    set failed 0
    set longest 0.0
    dict for {deck offset} $decks {
        set log [open $deck.log]
        set output [read $log]
        close $log
        if {[catch {figures $output {cycles vd_final code}} found]} {
            incr failed
            puts $handle [format "%.4f - - -" [expr {$offset * 1e3}]]
            continue
        }
        dict with found {}
        set worst [expr {max($worst, abs($vd_final))}]
        set longest [expr {max($longest, $cycles)}]
        if {abs($vd_final) > $unit} {incr outside}
        puts $handle [format "%.4f %d %.4f %.2f" [expr {$offset * 1e3}] [expr {int($code)}] [expr {$vd_final * 1e3}] $cycles]
    }
    close $handle

    puts "offsets = $count"
    puts "failed_runs = $failed"
    puts [format "unit_mv = %.4f" [expr {$unit * 1e3}]]
    puts [format "residual_max_mv = %.4f" [expr {$worst * 1e3}]]
    puts [format "residual_max_units = %.3f" [expr {$worst / $unit}]]
    puts "outside_one_unit = $outside"
    puts [format "cycles_max = %.2f" $longest]
    if {$failed} {
        error "calibration_record: $failed of $count runs gave no result"
    }
}

if {[catch {
    lassign $argv count jobs
    if {!([string is integer -strict $count] && $count > 0 && [string is integer -strict $jobs] && $jobs > 0)} {
        error "usage: tclsh benches/calibration_record.tcl OFFSETS JOBS"
    }
    record $count $jobs
} message]} {
    puts stderr $message
    exit 1
}
