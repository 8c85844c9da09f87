#!/usr/bin/env tclsh
# ==============================================================================
# runs.tcl  Options and parallel signoff sim runs
# ==============================================================================

namespace eval runs {
    variable queue {}
    variable running 0
    variable results {}
    variable output
    variable started
    variable finished 0
    variable said {}
    variable progress stderr
}

# -name value pairs over the defaults; an unknown name or a lone name is an error
proc runs::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "options come as -name value pairs: $arguments"
    }
    set options $defaults
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {![string match -* $name] || ![dict exists $defaults $key]} {
            error "unknown option $name; known: -[join [dict keys $defaults] {, -}]"
        }
        dict set options $key $value
    }
    return $options
}

# The named items ahead of the rest. Long benches go first so that a pool of
# runs ends together.
proc runs::first_of {items first} {
    concat [lmap item $first {expr {$item in $items ? $item : [continue]}}] \
        [lmap item $items {expr {$item in $first ? [continue] : $item}}]
}

# ------------------------------------------------------------------------------
# Job pool
# ------------------------------------------------------------------------------

# One single-sample signoff sim run on one core into a fresh folder, as a pool
# job. A folder left from an earlier run is removed, so that its logs are never
# read as this run's.
proc runs::sim_job {key signoff config bench corner folder {settings {}}} {
    file delete -force $folder
    dict create key $key command [list {*}$signoff sim $config $bench --corner $corner \
        {*}$settings --samples 0 -j 1 --out $folder]
}

# Runs each job's command with at most limit at once. A job is a dict with key
# and command (a list). The result maps each key to its exit code, output and
# seconds. A command that cannot start gets exit code -1.
proc runs::pool {jobs limit} {
    variable queue $jobs
    variable running 0
    variable results {}
    variable finished 0

    if {![string is integer -strict $limit] || $limit < 1} {
        error "the job count must be a whole number of 1 or more, not '$limit'"
    }
    if {[llength $jobs] == 0} {
        return {}
    }
    while {$running < $limit && [llength $queue]} {
        start_next
    }
    vwait [namespace current]::finished
    return $results
}

proc runs::start_next {} {
    variable queue
    variable running
    variable output
    variable started

    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set key [dict get $job key]
    set output($key) ""
    set started($key) [clock seconds]
    incr running
    tell "start  $key"

    if {[catch {open |[list {*}[dict get $job command] 2>@1] r} channel]} {
        set output($key) "cannot start [lindex [dict get $job command] 0]: $channel"
        after idle [list [namespace current]::finish $key -1]
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $key $channel]
}

proc runs::collect {key channel} {
    variable output

    append output($key) [read $channel]
    if {![eof $channel]} {
        return
    }

    # close reports the exit status of the pipeline as an error
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
            append output($key) "\n$message"
        }
    }
    finish $key $code
}

proc runs::finish {key code} {
    variable queue
    variable running
    variable results
    variable output
    variable started
    variable finished

    set seconds [expr {[clock seconds] - $started($key)}]
    dict set results $key [dict create code $code output $output($key) seconds $seconds]
    unset output($key)
    incr running -1
    tell [format "done   %s  exit %d  %d s" $key $code $seconds]

    if {[llength $queue]} {
        start_next
    } elseif {$running == 0} {
        set finished 1
    }
}

proc runs::tell {text} {
    variable progress
    if {$progress ne ""} {
        puts $progress "[clock format [clock seconds] -format %H:%M:%S]  $text"
    }
}

# signoff sim output is kept beside the run folders it made
proc runs::save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The report goes to stdout and is kept in the run folder
proc runs::say {{text ""}} {
    variable said
    puts $text
    lappend said $text
}

proc runs::keep {path} {
    variable said
    save $path [join $said \n]\n
}

# ------------------------------------------------------------------------------
# Mismatch sets and plots
# ------------------------------------------------------------------------------

# One seeded mismatch set of a bench into a fresh folder, with the output and
# exit code of signoff sim kept beside it. A run that never starts must not
# leave an older set to be read.
proc runs::mismatch_set {signoff config bench corner seed samples jobs out {settings {}}} {
    file delete -force $out
    set key "$bench $corner mismatch"
    set command [list {*}$signoff sim $config $bench --corner $corner {*}$settings --seed $seed \
        --samples $samples -j $jobs --out $out]
    set run [dict get [pool [list [dict create key $key command $command]] 1] $key]
    save [file join $out signoff.out] [dict get $run output]
    save [file join $out signoff.code] [dict get $run code]\n
    return $run
}

# gnuplot on a script that writes plot; an error where it fails or writes nothing
proc runs::plot {gnuplot script plot} {
    file mkdir [file dirname $plot]
    file delete -force $plot
    if {[catch {exec {*}$gnuplot $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
    if {![file isfile $plot] || [file size $plot] == 0} {
        error "gnuplot wrote no $plot"
    }
}
