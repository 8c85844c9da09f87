#!/usr/bin/env tclsh
# ==============================================================================
# corners.tcl  Every bench at every corner, one table
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
source [file join $here runs.tcl]

set options [runs::options $argv {
    config  signoff/kairel.toml
    signoff signoff
    jobs    4
    out     build/corners
    benches {}
    corners {}
    first   {column cbl trim}
    schematic 0
}]
dict with options {}

if {$benches eq {}} {
    set benches [results::config_names $config bench]
}
if {$corners eq {}} {
    set corners [results::config_names $config corner]
}
if {$benches eq {} || $corners eq {}} {
    puts stderr "corners: no benches or no corners in $config"
    exit 1
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set work {}
foreach bench [runs::first_of $benches $first] {
    foreach corner $corners {
        lappend work [runs::sim_job "$bench $corner" $signoff $config $bench $corner \
            [file join $out $bench-$corner] [expr {$schematic ? "--schematic" : ""}]]
    }
}
set finished [runs::pool $work $jobs]

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

set failures {}
set unmet {}
set netlists {}
set figures {}
foreach bench $benches {
    dict set figures $bench {}
    foreach corner $corners {
        set run [dict get $finished "$bench $corner"]
        runs::save [file join $out $bench-$corner signoff.out] [dict get $run output]

        set output [results::parse_output [dict get $run output] [list $bench]]
        set summary [results::bench_summary $output $bench [file join $out $bench-$corner]]
        dict set netlists "$bench $corner" [results::run_netlists [file join $out $bench-$corner]]
        set summaries($bench,$corner) $summary
        if {[dict get $summary state] ne "ok"} {
            lappend failures "$bench $corner: [dict get $summary fault] (exit [dict get $run code])"
        } elseif {[dict get $run code] != 0} {
            lappend failures "$bench $corner: signoff sim exited [dict get $run code]"
        }
        lappend unmet {*}[results::unmet_rows $output]
        foreach name [dict keys [dict get $summary figures]] {
            if {$name ni [dict get $figures $bench]} {
                dict lappend figures $bench $name
            }
        }
    }
}

set rows {}
foreach bench $benches {
    set names [dict get $figures $bench]
    if {$names eq {}} {
        set names {{(no figures)}}
    }
    set label $bench
    foreach name $names {
        set row [list $label $name]
        foreach corner $corners {
            set summary $summaries($bench,$corner)
            if {[dict get $summary state] ne "ok"} {
                lappend row FAILED
            } elseif {[dict exists $summary figures $name]} {
                lappend row [dict get $summary figures $name text]
            } else {
                lappend row -
            }
        }
        lappend rows $row
        set label ""
    }
}

runs::say "Corners: signoff sim $config BENCH --corner C --samples 0[expr {$schematic ? " --schematic" : ""}]"
runs::say "Netlists: [results::sources_text $netlists]"
runs::say
runs::say [results::format_table [list Bench Figure {*}$corners] $rows]

if {[llength $failures]} {
    runs::say "\nFailed runs (output in $out/BENCH-CORNER/signoff.out):"
    foreach line $failures {
        runs::say "  $line"
    }
}
if {[llength $unmet]} {
    runs::say "\nRows that signoff did not give as met:"
    foreach line $unmet {
        runs::say "  $line"
    }
}
runs::keep [file join $out report.txt]
exit [expr {[llength $failures] > 0}]
