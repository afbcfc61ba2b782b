#!/usr/bin/env tclsh

namespace eval results {
    variable corners {tt slow_cold slow_hot fast_cold}

    # What each bench simulates. Every drawn block is simulated as its
    # extracted netlist, so the text names the blocks that a bench holds.
    variable sources {
        tia_ac        {every block extracted}
        tia_noise     {every block extracted}
        supply_ripple {every block extracted}
        startup       {every block extracted}
        calib_mm      {every block extracted}
        dac_coverage  {every block extracted}
        whole         {every block extracted}
        rgc_dc        {extracted core, bias and reference}
        rgc_loop      {rgc schematic copy, bias and reference extracted}
        bias_loop     {extracted bias, core, reference and DAC}
        comp_offset   {extracted comparator}
        core_ac       {extracted core, other blocks schematic}
        postamp_ac    {extracted blocks, driven from the extracted core}
        outbuf_ac     {extracted blocks, driven from the extracted core}
        dac_step      {extracted blocks, driven from the extracted core}
        model         {Verilog-A model}
        sar_tb        {RTL (Icarus)}
        sar_flow      {routed controller}
    }

    variable labels {
        transimpedance              {Transimpedance at 100 MHz}
        transimpedance_fast_hot_low {Transimpedance, ff and bcs at 1.14 V and 85 C}
        bandwidth                   {Bandwidth}
        peaking                     {Peaking}
        core_peaking                {Peaking of the core alone}
        input_noise                 {Input noise (.noise estimate)}
        input_resistance            {Input resistance at 100 MHz}
        loop_stability              {Booster-loop phase margin}
        bias_loop_stability         {Bias replica-loop phase margin}
        s2d_tail_headroom           {Pair tail saturation margin}
        supply_rejection            {Supply ripple to output, 1 MHz to 2 GHz}
        booster_headroom            {Booster load saturation margin}
        startup                     {Start-up to 0.25 mV}
        comparator_offset           {Comparator offset}
        trimmed_offset              {Trimmed output offset}
        dac_range                   {DAC margin over the untrimmed offset}
        calibration                 {Calibration, busy to done}
        calibration_tt              {Calibration at typical}
        function                    {Bit errors, 127-bit PRBS7}
        function_tt                 {Bit errors at typical}
        power                       {Mean supply power from done}
        model_bandwidth             {Model bandwidth error}
        eye                         {Model eye opening}
        postamp_peaking             {Peaking of a post-amplifier}
        outbuf_peaking              {Peaking of the output buffer}
        dac_largest_step            {Largest output step between DAC codes}
        reference_settling          {Start-up to 0.25 mV}
        logic_bench                 {Controller testbench failures}
        logic_reset                 {Unknown outputs after reset}
        flow_violations             {Routed controller violations}
        slack_slow                  {Controller slack, slow corner}
        slack_fast                  {Controller slack, fast corner}
        transimpedance_2g5          {Transimpedance at 100 MHz, rate high}
        transimpedance_2g5_fast_hot_low {Transimpedance, rate high, ff and bcs at 1.14 V and 85 C}
        bandwidth_2g5               {Bandwidth, rate high}
        peaking_2g5                 {Peaking, rate high}
        input_noise_2g5             {Input noise to 1.6 GHz, rate high (.noise estimate)}
        function_2g5                {Bit errors, 127-bit PRBS7 at 2.5 Gb/s}
        trimmed_offset_2g5          {Trimmed output offset, rate high}
        dac_range_2g5               {DAC margin over the untrimmed offset, rate high}
        supply_rejection_2g5        {Supply ripple to output, rate high}
        model_bandwidth_2g5         {Model bandwidth error, rate high}
        eye_2g5                     {Model eye opening at 2.5 Gb/s}
        dac_coverage                {Untrimmed offset over the DAC half range}
        dac_coverage_2g5            {Untrimmed offset over the DAC half range, rate high}
    }
}

# ROWS OF THE LIMITS FILES
# Each [[spec]] gives its name, figure, bound, statistic and stretch flag, in
# file order.
proc results::read_rows {paths} {
    set rows {}
    foreach path $paths {
        set channel [open $path]
        set row {}
        foreach line [split [read $channel] \n] {
            set line [string trim $line]
            if {$line eq {[[spec]]}} {
                if {[dict size $row]} {lappend rows $row}
                set row {stretch 0}
            } elseif {[string match {\[*} $line]} {
                if {[dict size $row]} {lappend rows $row}
                set row {}
            } elseif {[dict size $row] && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                set value [string trim $value \"]
                switch -- $key {
                    name - figure - min - max - statistic {dict set row $key $value}
                    stretch {dict set row stretch [expr {$value eq "true"}]}
                }
            }
        }
        if {[dict size $row]} {lappend rows $row}
        close $channel
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "results_table: a \[\[spec\]\] without a name or figure in $paths"
        }
    }
    return $rows
}

# FIGURES OF THE RUNS
# values.csv holds row,where,value,unit,netlist. A sample or an extra
# condition follows the corner's name in where, and may be quoted.
proc results::read_values {paths} {
    set values {}
    foreach path $paths {
        set channel [open $path]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
            error "results_table: $path does not start with the values header"
        }
        foreach line [lrange $lines 1 end] {
            if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit]} {
                error "results_table: unreadable line in $path: $line"
            }
            if {![string is double -strict $value]} {
                error "results_table: no number for $row at $where in $path"
            }
            dict lappend values $row [list [string trim $where \"] $value $unit]
        }
    }
    return $values
}

# WORST OF A CORNER
# Samples and conditions of one corner are reduced to the value nearest the
# bound: the largest for a max row, the smallest for a min row, and the one
# farthest from zero for a row bounded on both sides.
proc results::worst {entries corner bound} {
    set found {}
    set count 0
    foreach entry $entries {
        lassign $entry where value
        if {[lindex [split $where " ,"] 0] ne $corner} continue
        incr count
        switch -- $bound {
            max {set worse [expr {$found eq "" || $value > $found}]}
            min {set worse [expr {$found eq "" || $value < $found}]}
            both {set worse [expr {$found eq "" || abs($value) > abs($found)}]}
        }
        if {$worse} {set found $value}
    }
    return [list $found $count]
}

proc results::number {value} {
    if {$value eq ""} {return "not held"}
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100 || $magnitude == 0} {return [format %.0f $value]}
    if {$magnitude >= 10} {return [format %.1f $value]}
    if {$magnitude >= 1} {return [format %.2f $value]}
    return [format %.3f $value]
}

proc results::source {figure} {
    variable sources
    set bench [lindex [split $figure .] 0]
    if {[dict exists $sources $bench]} {return [dict get $sources $bench]}
    return schematic
}

proc results::table {run rows values} {
    variable corners
    variable labels
    set out {}
    lappend out ".. list-table::" "   :header-rows: 1" ""
    lappend out "   * - Figure"
    foreach corner $corners {lappend out "     - $corner"}
    lappend out "     - Limit" "     - Unit" "     - Source"

    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $values $name]} {
            error "results_table: run $run has no figure for the row $name"
        }
        set entries [dict get $values $name]
        if {[dict exists $row max] && [dict exists $row min]} {
            set bound both
            set limit "[dict get $row min] to [dict get $row max]"
        } elseif {[dict exists $row max]} {
            set bound max
            set limit "at most [dict get $row max]"
        } else {
            set bound min
            set limit "at least [dict get $row min]"
        }
        if {[dict get $row stretch]} {append limit " (stretch)"}
        set label [expr {[dict exists $labels $name] ? [dict get $labels $name] : $name}]
        if {[dict exists $row statistic]} {append label " [dict get $row statistic]"}
        set samples 0
        set cells {}
        foreach corner $corners {
            lassign [worst $entries $corner $bound] value count
            lappend cells [number $value]
            set samples [expr {max($samples, $count)}]
        }
        # A statistic's row carries both ends of its band, not samples.
        if {$samples > 1 && ![dict exists $row statistic]} {append label ", worst of $samples"}
        lappend out "   * - $label"
        foreach cell $cells {lappend out "     - $cell"}
        lappend out "     - $limit" "     - [lindex $entries 0 2]" "     - [source [dict get $row figure]]"
    }
    return [join $out \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh results_table.tcl RUN_ID VALUES_CSV LIMITS_TOML..."
        exit 2
    }
    lassign $argv run csv
    if {[catch {
        set rows [results::read_rows [lrange $argv 2 end]]
        set values [results::read_values [list $csv]]
        set table [results::table $run $rows $values]
        puts ".. Generated by scripts/results_table.tcl from the sign-off run of $run. Do not edit.\n"
        puts $table
    } message]} {
        puts stderr $message
        exit 1
    }
}
