#!/usr/bin/env tclsh
# ==============================================================================
# mc.tcl  Seeded mismatch set of the trim bench, statistics
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
source [file join $here runs.tcl]

set options [runs::options $argv {
    config   signoff/kairel.toml
    signoff  signoff
    jobs     4
    out      build/mc
    bench    trim
    corner   slow_cold
    seed     7
    samples  40
    required margin_mv
    optional write_errors*
    mode     standard
}]
dict with options {}
if {$mode ni {standard hs}} {
    error "mode is standard or hs, not '$mode'"
}
set settings [expr {$mode eq "hs" ? {--at hs=1} : {}}]

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set run [runs::mismatch_set $signoff $config $bench $corner $seed $samples $jobs $out $settings]
set output   [results::parse_output [dict get $run output] [list $bench]]
set found    [results::mismatch_folders $run $bench $corner $samples $out]
set summary  [dict get $found summary]
set folders  [dict get $found folders]
set failures [dict get $found failures]

# ------------------------------------------------------------------------------
# Per-sample values
# ------------------------------------------------------------------------------

proc wanted {name patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

set names [lmap name $required {expr {[dict exists $summary figures $name] ? $name : [continue]}}]
foreach name [dict keys [dict get $summary figures]] {
    if {$name ni $names && [wanted $name $optional]} {
        lappend names $name
    }
}
foreach name $required {
    if {$name ni $names} {
        lappend failures "$name is not in the mismatch summary"
    }
}

set rows {}
foreach name $names {
    set values {}
    set missing 0
    foreach folder $folders {
        set log [file join $folder run.log]
        if {[catch {results::log_values $log $name} found]} {
            lappend failures $found
            incr missing
        } elseif {[llength $found] != 1} {
            lappend failures "$name is printed [llength $found] times in $log, once expected"
            incr missing
        } else {
            lappend values [lindex $found 0]
        }
    }
    if {$missing || [llength $values] < 2} {
        lappend rows [list $name [llength $values] FAILED FAILED FAILED]
        continue
    }

    # The run logs must agree with the range that signoff printed (5 digits).
    set figure [dict get $summary figures $name]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    foreach {mine printed} [list $low [dict get $figure low] $high [dict get $figure high]] {
        if {$printed eq "" || abs($mine - $printed) > 1e-4 * max(abs($printed), 1e-12)} {
            lappend failures "$name: the run logs give $low to $high, signoff printed [dict get $figure text]"
            break
        }
    }

    set statistics [results::statistics $values]
    lappend rows [list $name [dict get $statistics count] \
        [format %.5g [dict get $statistics mean]] \
        [format %.5g [dict get $statistics sigma]] \
        [format %.5g [dict get $statistics floor]]]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

runs::say "Mismatch set: [join [list signoff sim $config $bench --corner $corner {*}$settings --seed $seed --samples $samples]]"
runs::say "Netlists: [results::sources_text [dict create $bench [results::run_netlists $out]]]"
runs::say "Sigma is the sample standard deviation (n - 1)."
runs::say
runs::say [results::format_table {Figure Samples Mean Sigma {Mean - 4.5 sigma}} $rows]

if {[llength $failures]} {
    runs::say "\nFailures (signoff output in $out/signoff.out):"
    foreach line $failures {
        runs::say "  $line"
    }
}
set unmet [results::unmet_rows $output]
if {[llength $unmet]} {
    runs::say "\nRows that signoff did not give as met:"
    foreach line $unmet {
        runs::say "  $line"
    }
}
runs::keep [file join $out report.txt]
exit [expr {[llength $failures] > 0}]
