#!/usr/bin/env tclsh
# ==============================================================================
# vref_step.tcl  Trim midpoint with VREF stepped across one code
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
source [file join $here runs.tcl]

namespace eval vref_step {}

# ------------------------------------------------------------------------------
# Sweep reading
# ------------------------------------------------------------------------------

# Points are {shift_mv code mid_signed_mv} in any order. The result holds the
# points sorted by shift, the count of sign changes of the midpoint error along
# the sweep, and the largest error with its shift. Fewer than two points or a
# value that is not a number is an error.
proc vref_step::summarise {points} {
    if {[llength $points] < 2} {
        error "a step needs two points or more, got [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "garbled point '$point'"
        }
        foreach value $point {
            if {![string is double -strict $value]} {
                error "'$value' is not a number in point '$point'"
            }
        }
    }
    set sorted [lsort -real -index 0 $points]

    set changes 0
    set previous {}
    set worst_mv -1
    set worst_shift {}
    foreach point $sorted {
        lassign $point shift code mid
        if {$previous ne {} && $previous * $mid < 0} {
            incr changes
        }
        if {$mid != 0} {
            set previous $mid
        }
        if {abs($mid) > $worst_mv} {
            set worst_mv [expr {abs($mid)}]
            set worst_shift $shift
        }
    }
    return [dict create points $sorted sign_changes $changes worst_mv $worst_mv worst_shift_mv $worst_shift]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc vref_step::main {argv} {
    set options [runs::options $argv {
        config  signoff/kairel.toml
        signoff signoff
        jobs    4
        out     build/vref-step
        corner  sf_cold
        from    -12
        to      12
        step    2
    }]
    dict with options {}

    set shifts {}
    for {set shift $from} {$shift <= $to + 1e-9} {set shift [expr {$shift + $step}]} {
        lappend shifts $shift
    }

    set work {}
    foreach shift $shifts {
        set volts [format %.4f [expr {$shift / 1000.0}]]
        lappend work [runs::sim_job $shift $signoff $config trim $corner \
            [file join $out shift_$shift] [list --at vref_shift=$volts]]
    }
    set finished [runs::pool $work $jobs]

    set failures {}
    set points {}
    set rows {}
    foreach shift $shifts {
        set run [dict get $finished $shift]
        set output [results::parse_output [dict get $run output] {trim}]
        set summary [results::pick_summary $output trim]
        if {[dict get $summary state] ne "ok"} {
            lappend failures "shift $shift mV: [dict get $summary fault]"
            lappend rows [list $shift FAILED FAILED FAILED]
            continue
        }
        set figures [dict get $summary figures]
        set values {}
        foreach name {code mid_signed_mv mid_err_mv} {
            if {![dict exists $figures $name] || [dict get $figures $name low] eq ""} {
                lappend failures "shift $shift mV: no $name"
                lappend values FAILED
            } else {
                lappend values [dict get $figures $name low]
            }
        }
        lappend rows [list $shift {*}$values]
        if {"FAILED" ni $values} {
            lappend points [list $shift [lindex $values 0] [lindex $values 1]]
        }
    }

    runs::say "VREF step: signoff sim $config trim --corner $corner --samples 0 --at vref_shift=...,\
[results::netlist_source $config] netlists"
    runs::say
    runs::say [results::format_table {{Shift (mV)} Code {Midpoint - VREF (mV)} {|Midpoint - VREF| (mV)}} $rows]
    if {[catch {summarise $points} sweep]} {
        lappend failures $sweep
    } else {
        runs::say "\nsign_changes = [dict get $sweep sign_changes]"
        runs::say "worst_mid_mv = [format %.2f [dict get $sweep worst_mv]]\
at a shift of [dict get $sweep worst_shift_mv] mV"
    }
    if {[llength $failures]} {
        runs::say "\nFailures:"
        foreach line $failures {
            runs::say "  $line"
        }
    }
    runs::keep [file join $out report.txt]
    return [expr {[llength $failures] > 0}]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    exit [vref_step::main $argv]
}
