#!/usr/bin/env tclsh
# ==============================================================================
# yield.tcl  Model yield over seeded columns from a mismatch set
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
source [file join $here runs.tcl]

set options [runs::options $argv {
    config  signoff/kairel.toml
    signoff signoff
    jobs    4
    out     build/yield
    bench   model
    corner  slow_cold
    seed    7
    samples 40
    columns 10000
}]
dict with options {}

# ------------------------------------------------------------------------------
# Mismatch set of the model bench
# ------------------------------------------------------------------------------

file delete -force $out
set command [list {*}$signoff sim $config $bench --corner $corner --seed $seed \
    --samples $samples -j $jobs --out $out]
set run [dict get [runs::pool [list [dict create key "$bench $corner mismatch" command $command]] 1] \
    "$bench $corner mismatch"]
runs::save [file join $out signoff.out] [dict get $run output]

set failures {}
set summary [results::pick_summary [results::parse_output [dict get $run output] [list $bench]] $bench 1]
if {[dict get $summary state] ne "ok"} {
    lappend failures "mismatch set: [dict get $summary fault]"
}
if {[dict get $run code] != 0} {
    lappend failures "signoff sim exited [dict get $run code]"
}

set folders [lsort -dictionary [glob -nocomplain -type d \
    [file join $out spec $bench ${corner}_sample_*]]]
if {[llength $folders] != $samples} {
    lappend failures "[llength $folders] sample folders under $out/spec/$bench, $samples expected"
}

# ------------------------------------------------------------------------------
# Parameter spread
# ------------------------------------------------------------------------------

# Block figures come from each sample's model.params, the C_OS charges from
# its model.log, where the model calibrated them on the dummy reads.
proc sample_values {folder} {
    set values {}
    foreach line [split [results::read_log [file join $folder model.params]] \n] {
        if {[llength $line] == 2} {
            dict set values {*}$line
        }
    }
    foreach name {q_os0 q_unit q_half} {
        set found [results::log_values [file join $folder model.log] ${name}_fc]
        if {[llength $found] != 1} {
            error "${name}_fc is printed [llength $found] times in $folder/model.log"
        }
        dict set values $name [lindex $found 0]
    }
    return $values
}

set drawn {v_rst v_off beta q_os0 q_unit q_half}
set columns_values {}
foreach folder $folders {
    if {[catch {sample_values $folder} values]} {
        lappend failures $values
        continue
    }
    dict for {name value} $values {
        dict lappend columns_values $name $value
    }
}

set rows {}
set nominal {}
set sigmas {}
if {[dict size $columns_values] && [llength [dict get $columns_values v_rst]] >= 2} {
    dict for {name values} $columns_values {
        set statistics [results::statistics $values]
        dict set nominal $name [dict get $statistics mean]
        if {$name in $drawn} {
            dict set sigmas $name [dict get $statistics sigma]
            lappend rows [list $name [llength $values] [format %.5g [dict get $statistics mean]] \
                [format %.4g [dict get $statistics sigma]]]
        }
    }
} else {
    lappend failures "fewer than two samples gave parameters"
}

runs::say "Mismatch set: signoff sim $config $bench --corner $corner --seed $seed --samples $samples"
runs::say "Netlists: [results::sources_text [dict create $corner [results::run_netlists $out]]]"
runs::say
runs::say [results::format_table {Parameter Samples Mean Sigma} $rows]

if {[llength $failures]} {
    runs::say "\nFailures (output in $out/signoff.out):"
    foreach line $failures {
        runs::say "  $line"
    }
    runs::keep [file join $out report.txt]
    exit 1
}

# ------------------------------------------------------------------------------
# Seeded columns
# ------------------------------------------------------------------------------

# The array levels are left out, so the model takes the mean C_OS charges.
set lines {}
dict for {name value} $nominal {
    if {![string match array_* $name]} {
        lappend lines "$name $value"
    }
}
runs::save [file join $out nominal.params] [join $lines \n]\n
runs::save [file join $out sigmas.params] \
    [join [lmap name $drawn {list $name [dict get $sigmas $name]}] \n]\n

set vvp [file join $out model.vvp]
exec iverilog -g2012 -o $vvp model/kairel_column.sv rtl/kairel_trim.sv tb/kairel_model_read.sv
set output [exec vvp -n $vvp +params=[file join $out nominal.params] \
    +sigmas=[file join $out sigmas.params] +columns=$columns +seed=$seed]
runs::save [file join $out columns.log] $output\n

set figures {}
foreach name {columns read_errors low_margin margin_worst_mv margin_mean_mv margin_sigma_mv} {
    set found [results::log_values [file join $out columns.log] $name]
    if {[llength $found] != 1} {
        runs::say "\nThe model printed $name [llength $found] times, see $out/columns.log"
        runs::keep [file join $out report.txt]
        exit 1
    }
    dict set figures $name [lindex $found 0]
}

runs::say "\nModel: $columns columns, seed $seed, each trimmed and read as \"0\" and \"1\"."
runs::say "Margin is counted from the latch threshold VREF + V_OFF."
runs::say
runs::say [results::format_table {Figure Value} [list \
    [list "Columns" [expr {int([dict get $figures columns])}]] \
    [list "Columns with a read error" [expr {int([dict get $figures read_errors])}]] \
    [list "Columns with margin under 50 mV" [expr {int([dict get $figures low_margin])}]] \
    [list "Worst margin (mV)" [dict get $figures margin_worst_mv]] \
    [list "Mean margin (mV)" [dict get $figures margin_mean_mv]] \
    [list "Margin sigma (mV)" [dict get $figures margin_sigma_mv]]]]
runs::keep [file join $out report.txt]
