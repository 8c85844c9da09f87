#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl  Stock OpenROAD flow for the trim logic
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts runs.tcl]

namespace eval flow {
    variable corners {slow slow_1p08V_125C fast fast_1p32V_m40C}
    variable threads 2
}

proc flow::fail {text} {
    puts stderr "flow: $text"
    exit 1
}

# The last lines of a log, for a step that failed
proc flow::tail {path {count 30}} {
    if {[catch {open $path r} channel]} {
        return "(no log at $path)"
    }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# Logged command, failing the script on a non-zero exit
proc flow::run {step log command} {
    if {[catch {exec {*}$command >& $log} message]} {
        fail "$step failed ($message), see $log\n[tail $log]"
    }
}

proc flow::require {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc flow::route_violations {logs} {
    set path [require [file join $logs 5_2_route.json]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> count]} {
        fail "no detailed route violation count in $path"
    }
    return $count
}

# Setup and hold slack of one corner, from its own openroad session
proc flow::corner_slacks {corner liberty results log} {
    variable threads
    global here
    set ::env(TRIM_LIBERTY) $liberty
    set ::env(TRIM_ODB)     [require [file join $results 6_final.odb]]
    set ::env(TRIM_SPEF)    [require [file join $results 6_final.spef]]
    run "timing at $corner" $log [list openroad -no_init -threads $threads -exit [file join $here timing.tcl]]

    set channel [open $log r]
    set text [read $channel]
    close $channel
    set slacks {}
    foreach figure {setup_slack_ns hold_slack_ns} {
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $figure at $corner in $log"
        }
        dict set slacks $figure $value
    }
    return $slacks
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc flow::main {argv} {
    variable corners
    variable threads
    global here

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set out $::env(SIGNOFF_DIR)
    } else {
        set out build/flow
    }
    set options [runs::options $argv [list rtl rtl/kairel_trim.sv out $out]]
    dict with options {}

    # Tools and kit
    if {![info exists ::env(FLOW_HOME)]} {
        set ::env(FLOW_HOME) /opt/orfs/flow
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    require [file join $::env(FLOW_HOME) Makefile]
    set rtl [file normalize [require $rtl]]
    set stdcell [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell]

    # A fresh run folder, so that make never takes an earlier run's results
    set out [file normalize $out]
    set work [file join $out orfs]
    file delete -force $work {*}[glob -nocomplain -directory $out flow.log timing_*.log]
    file mkdir $work
    set design ihp-sg13g2/kairel_trim/base
    set results [file join $work results $design]
    set logs [file join $work logs $design]

    # The flow's make must not join the caller's job server or take its
    # command-line variables.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set ::env(TRIM_RTL) $rtl
    set ::env(TRIM_SDC) [file join $here constraint.sdc]

    set started [clock seconds]
    run "ORFS" [file join $out flow.log] [list make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work \
        FLOW_VARIANT=base NUM_CORES=$threads finish]
    set minutes [expr {([clock seconds] - $started) / 60.0}]

    set violations [route_violations $logs]

    # Worst of the slow and fast corners
    set worst {}
    foreach {corner suffix} $corners {
        set liberty [require ${stdcell}_$suffix.lib]
        set slacks [corner_slacks $corner $liberty $results [file join $out timing_$corner.log]]
        puts [format "%-5s setup %.3f ns, hold %.3f ns" $corner \
            [dict get $slacks setup_slack_ns] [dict get $slacks hold_slack_ns]]
        dict for {figure value} $slacks {
            if {![dict exists $worst $figure] || $value < [dict get $worst $figure]} {
                dict set worst $figure $value
            }
        }
    }
    puts [format "flow took %.1f min" $minutes]

    dict for {figure value} $worst {
        puts [format "%s = %.3f" $figure $value]
    }
    puts "route_violations = $violations"
}

if {[catch {flow::main $argv} message]} {
    flow::fail $message
}
