#!/usr/bin/env tclsh
# ==============================================================================
# sweep_code.tcl  Model code sweep at every corner, table and plot
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
source [file join $here runs.tcl]

set options [runs::options $argv {
    config  signoff/kairel.toml
    signoff signoff
    jobs    4
    out     build/sweep-code
    bench   model
    corners {}
    plot    doc/plots/out_code.png
    gnuplot gnuplot
}]
dict with options {}

if {$corners eq {}} {
    set corners [results::config_names $config corner]
}

# ------------------------------------------------------------------------------
# Model bench at each corner
# ------------------------------------------------------------------------------

set work {}
foreach corner $corners {
    lappend work [runs::sim_job "$bench $corner" $signoff $config $bench $corner \
        [file join $out $bench-$corner]]
}
set finished [runs::pool $work $jobs]

# ------------------------------------------------------------------------------
# Sweep of each corner's model
# ------------------------------------------------------------------------------

set vvp [file join $out model.vvp]
file mkdir $out
exec iverilog -g2012 -grelative-include -o $vvp model/kairel_column.sv rtl/kairel_trim.sv tb/kairel_model_read.sv

set failures {}
set netlists {}
set agreement {}
foreach corner $corners {
    set run [dict get $finished "$bench $corner"]
    set folder [file join $out $bench-$corner]
    runs::save [file join $folder signoff.out] [dict get $run output]
    dict set netlists $corner [results::run_netlists $folder]
    set summary [results::bench_summary [results::parse_output [dict get $run output] [list $bench]] \
        $bench $folder]
    set points($corner) {}
    if {[dict get $summary state] ne "ok"} {
        lappend failures "$corner: [dict get $summary fault] (exit [dict get $run code])"
        continue
    }
    if {[dict get $run code] != 0} {
        lappend failures "$corner: signoff sim exited [dict get $run code]"
    }
    foreach name {vsig_mv model_vsig_mv vsig_err_pct code model_code} {
        if {![dict exists $summary figures $name]} {
            lappend failures "$corner: no $name"
            continue
        }
        dict set agreement $corner $name [dict get $summary figures $name text]
    }
    set params [file join $folder spec $bench $corner model.params]
    if {[catch {results::sweep_points [exec vvp -n $vvp +params=$params +sweep]} result]} {
        lappend failures "$corner: $result"
        continue
    }
    set points($corner) $result
    set vref($corner) [lindex [regexp -inline -line {^vref (\S+)$} [results::read_log $params]] 1]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

set source [results::sources_text $netlists]
runs::say "Model against transistors: signoff sim $config $bench --corner C --samples 0"
runs::say "Netlists: $source"
runs::say
set rows {}
foreach corner $corners {
    set row [list $corner]
    foreach name {vsig_mv model_vsig_mv vsig_err_pct code model_code} {
        lappend row [expr {[dict exists $agreement $corner $name] ? [dict get $agreement $corner $name] : "FAILED"}]
    }
    lappend rows $row
}
runs::say [results::format_table {Corner {Transistor V_SIG (mV)} {Model V_SIG (mV)} {Error %} \
    {Transistor code} {Model code}} $rows]

runs::say "\nDummy read level (mV) against code, model with each corner's parameters, half step out / in"
runs::say
set rows {}
for {set code 0} {$code < 16} {incr code} {
    set row [list $code]
    foreach corner $corners {
        if {[dict size $points($corner)] == 0} {
            lappend row FAILED
            continue
        }
        set without [lindex [dict get $points($corner) $code 0] 0]
        set with    [lindex [dict get $points($corner) $code 1] 0]
        lappend row "$without / $with"
    }
    lappend rows $row
}
runs::say [results::format_table [list Code {*}$corners] $rows]

runs::say "\nV_SIG (mV) of the model against code, half step in"
runs::say
set rows {}
for {set code 0} {$code < 16} {incr code} {
    set row [list $code]
    foreach corner $corners {
        if {[dict size $points($corner)] == 0} {
            lappend row FAILED
            continue
        }
        lappend row [lindex [dict get $points($corner) $code 1] 3]
    }
    lappend rows $row
}
runs::say [results::format_table [list Code {*}$corners] $rows]

if {[llength $failures]} {
    set kept [expr {[file exists $plot] ? ", $plot is an earlier one" : ""}]
    runs::say "\nFailures (output in $out/$bench-CORNER/signoff.out); no plot written$kept:"
    foreach line $failures {
        runs::say "  $line"
    }
    runs::keep [file join $out report.txt]
    exit 1
}

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

set data [file join $out out_code.dat]
set lines [list "# Dummy read level in mV against code, model with the parameters of signoff sim $config $bench at each corner ($source)" \
    [join [list code {*}[lmap corner $corners {list $corner}]] " "]]
for {set code 0} {$code < 16} {incr code} {
    lappend lines [join [list $code {*}[lmap corner $corners {lindex [dict get $points($corner) $code 0] 0}]] " "]
}
runs::save $data [join $lines \n]\n

if {$plot eq ""} {
    runs::keep [file join $out report.txt]
    exit 0
}
set references [join [lmap corner $corners {expr {round(1000.0 * $vref($corner))}}] ", "]
set script [file join $out out_code.gp]
runs::save $script [join [list \
    "# Made from the model bench at each corner ($source) by scripts/sweep_code.tcl" \
    "set terminal png size 640,400 noenhanced" \
    "set output '$plot'" \
    "set title \"Dummy read level against C_OS code, half step out (model)\\nVREF $references mV\"" \
    "set xlabel 'Code'" \
    "set ylabel 'OUT at the strobe (mV)'" \
    "set xrange \[0:15\]" \
    "set grid" \
    "set key below horizontal" \
    "plot for \[i=2:[expr {[llength $corners] + 1}]\] '$data' using 1:i with linespoints title columnheader(i)" \
    ] \n]\n

if {[catch {runs::plot $gnuplot $script $plot} message]} {
    runs::say "\n$message"
    runs::keep [file join $out report.txt]
    exit 1
}
runs::say "\nPlot: $plot"
runs::keep [file join $out report.txt]
