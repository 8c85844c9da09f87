#!/usr/bin/env tclsh
# ==============================================================================
# sweep_cbl.tcl  V_SIG against added bitline capacitance, table and plot
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
source [file join $here runs.tcl]

set options [runs::options $argv {
    config  signoff/kairel.toml
    signoff signoff
    jobs    4
    out     build/sweep-cbl
    bench   cbl
    corners {}
    plot    doc/plots/vsig_cbl.png
    gnuplot gnuplot
}]
dict with options {}

if {$corners eq {}} {
    set corners [results::config_names $config corner]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set work {}
foreach corner $corners {
    lappend work [runs::sim_job "$bench $corner" $signoff $config $bench $corner \
        [file join $out $bench-$corner] {--at sweep=1}]
}
set finished [runs::pool $work $jobs]

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

# The bench prints one figure a load, vsig_<C>ff_mv, and the change over them.
set failures {}
set netlists {}
set loads {}
foreach corner $corners {
    set run [dict get $finished "$bench $corner"]
    runs::save [file join $out $bench-$corner signoff.out] [dict get $run output]
    dict set netlists $corner [results::run_netlists [file join $out $bench-$corner]]
    set summary [results::bench_summary [results::parse_output [dict get $run output] [list $bench]] $bench \
        [file join $out $bench-$corner]]
    set points($corner) {}
    set change($corner) FAILED

    if {[dict get $summary state] ne "ok"} {
        lappend failures "$corner: [dict get $summary fault] (exit [dict get $run code])"
        continue
    }
    if {[dict get $run code] != 0} {
        lappend failures "$corner: signoff sim exited [dict get $run code]"
    }
    dict for {name figure} [dict get $summary figures] {
        if {[regexp {^vsig_([0-9]+)ff_mv$} $name -> load]} {
            set load [scan $load %d]
        } elseif {$name eq "vsig_change_pct"} {
            set load change
        } else {
            continue
        }
        if {[dict get $figure text] eq "none" || [dict get $figure low] != [dict get $figure high]} {
            lappend failures "$corner: $name is [dict get $figure text], one number expected"
            continue
        }
        if {$load eq "change"} {
            set change($corner) [dict get $figure text]
        } else {
            dict set points($corner) $load [dict get $figure text]
            if {$load ni $loads} {
                lappend loads $load
            }
        }
    }
    if {$change($corner) eq "FAILED"} {
        lappend failures "$corner: no vsig_change_pct"
    }
}
set loads [lsort -integer $loads]
if {[llength $loads] < 2} {
    lappend failures "fewer than two loads printed"
}

set rows {}
foreach corner $corners {
    set row [list $corner]
    foreach load $loads {
        if {[dict exists $points($corner) $load]} {
            lappend row [dict get $points($corner) $load]
        } else {
            lappend row FAILED
            if {[dict size $points($corner)]} {
                lappend failures "$corner: no V_SIG at $load fF"
            }
        }
    }
    lappend rows [list {*}$row $change($corner)]
}

set source [results::sources_text $netlists]
set caption "make sweep-cbl, $source"
runs::say "V_SIG (mV) against added bitline capacitance: signoff sim $config $bench --corner C --at sweep=1 --samples 0"
runs::say "Netlists: $source"
runs::say
runs::say [results::format_table [list Corner {*}[lmap load $loads {format "%d fF" $load}] {Change %}] $rows]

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

# Made from the cbl summaries printed by signoff sim above, one line a corner

set data [file join $out vsig_cbl.dat]
set lines [list "# V_SIG in mV against added bitline capacitance in fF, $caption" \
    [join [list cbl_ff {*}$corners] " "]]
foreach load $loads {
    lappend lines [join [list $load {*}[lmap corner $corners {dict get $points($corner) $load}]] " "]
}
runs::save $data [join $lines \n]\n

if {$plot eq ""} {
    runs::keep [file join $out report.txt]
    exit 0
}
set script [file join $out vsig_cbl.gp]
runs::save $script [join [list \
    "# Made from: signoff sim $config $bench --corner C --at sweep=1 --samples 0 at [join $corners {, }], netlists: $source, by scripts/sweep_cbl.tcl" \
    "set terminal png size 640,400 noenhanced" \
    "set output '$plot'" \
    "set title \"V_SIG against added bitline capacitance\\n$caption\"" \
    "set xlabel 'Added bitline capacitance (fF)'" \
    "set ylabel 'V_SIG (mV)'" \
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
