#!/usr/bin/env tclsh
# ==============================================================================
# results.tcl  Reading signoff sim output and run logs
# ==============================================================================

namespace eval results {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------

# One figure word of a summary: name=value, name=low..high, name=low..high(sigma s)
# or name=none. Anything else is an error.
proc results::parse_figure {word} {
    variable number
    set pattern "^(\[A-Za-z_\]\\w*)=(?:(none)|($number)(?:\\.\\.($number)(?:\\(sigma ($number)\\))?)?)\$"
    if {![regexp $pattern $word -> name none low high sigma]} {
        error "garbled figure '$word'"
    }
    if {$none ne ""} {
        return [dict create name $name text none low {} high {} sigma {}]
    }
    if {$high eq ""} {
        set high $low
    }
    set text [string range $word [string length $name]+1 end]
    return [dict create name $name text $text low $low high $high sigma $sigma]
}

# A line 'BENCH LABEL: BODY'. The result holds bench, label, corner, mismatch,
# state (ok or failed), fault, figures (name -> figure) and left_off.
proc results::parse_summary {line} {
    if {![regexp {^(\S+) ([^:]+?)( mismatch)?: (.*)$} $line -> bench label mismatch body]} {
        error "not a summary line: '$line'"
    }
    set summary [dict create bench $bench label $label corner [lindex $label 0] \
        mismatch [expr {$mismatch ne ""}] state ok fault "" figures {} left_off 0]

    if {[regexp {^([0-9]+) of ([0-9]+) runs failed: } $body]} {
        return [dict replace $summary state failed fault $body]
    }
    if {$body eq "no line 'name = number' was printed"} {
        return [dict replace $summary state failed fault "no figures printed"]
    }

    # signoff lists at most 30 figures and says how many it left off
    if {[regexp {^(.*) and ([0-9]+) more$} $body -> head count]} {
        set body $head
        dict set summary left_off $count
    }
    set figures {}
    foreach word [split [string map [list ", " \x1f] $body] \x1f] {
        if {[catch {parse_figure $word} figure]} {
            return [dict replace $summary state failed fault $body figures {} left_off 0]
        }
        dict set figures [dict get $figure name] $figure
    }
    return [dict replace $summary figures $figures]
}

# Everything that one signoff sim call printed: summaries of the named benches,
# row verdict lines, the closing line and any SIGNOFF ERROR.
proc results::parse_output {text benches} {
    set summaries {}
    set rows {}
    set closing ""
    set errors {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match "row *" $line]} {
            lappend rows $line
        } elseif {[string match "Not a sign-off.*" $line]} {
            set closing $line
        } elseif {[string match "SIGNOFF ERROR*" $line]} {
            lappend errors $line
        } elseif {[lindex [split $line] 0] in $benches && [string first ": " $line] > 0} {
            lappend summaries [parse_summary $line]
        }
    }
    return [dict create summaries $summaries rows $rows closing $closing errors $errors]
}

# The one summary of a bench, plain or mismatch. A missing or repeated summary
# comes back as a failed one, with signoff's own error where it gave one.
proc results::pick_summary {output bench {mismatch 0}} {
    set found {}
    foreach summary [dict get $output summaries] {
        if {[dict get $summary bench] eq $bench && [dict get $summary mismatch] == $mismatch} {
            lappend found $summary
        }
    }
    if {[llength $found] == 1} {
        return [lindex $found 0]
    }
    if {[llength $found] == 0} {
        set fault "no summary line"
        if {[llength [dict get $output errors]]} {
            set fault [join [dict get $output errors] "; "]
        }
    } else {
        set fault "[llength $found] summary lines where one was expected"
    }
    return [dict create bench $bench label "" corner "" mismatch $mismatch \
        state failed fault $fault figures {} left_off 0]
}

# The plain summary of a bench with the figures that signoff left off it read
# from the run folder; a summary that cannot be completed counts as failed
proc results::bench_summary {output bench folder} {
    set summary [pick_summary $output $bench]
    if {[dict get $summary state] ne "ok"} {
        return $summary
    }
    if {[catch {fill_left_off $summary $folder} filled]} {
        return [dict replace $summary state failed fault "figures left off the summary: $filled"]
    }
    return $filled
}

# Row verdicts that signoff did not give as met or measured
proc results::unmet_rows {output} {
    set unmet {}
    foreach line [dict get $output rows] {
        if {![regexp {^row [^,]+, (met|measured)\M} $line]} {
            lappend unmet $line
        }
    }
    return $unmet
}

# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

proc results::read_log {path} {
    if {![file isfile $path]} {
        error "no run log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every value printed as 'name = number' in a run log. A value that is not a
# number (a failed measure) is an error.
proc results::log_values {path name} {
    variable number
    if {![regexp {^\w+$} $name]} {
        error "'$name' is not a figure name"
    }
    set text [read_log $path]

    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*$name\\s*=\\s*(\\S*)" $line -> value]} {
            if {![regexp "^$number\$" $value]} {
                error "$name in $path is '$value', not a number"
            }
            lappend values [expr {double($value)}]
        }
    }
    return $values
}

# Every 'name = value' line of a run log, in order, as signoff reads them for its
# summary: name -> values, with none for a value that is not a number
proc results::log_figures {path} {
    variable number
    set text [read_log $path]

    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(?:(?:const|[a-z]+[0-9]+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            continue
        }
        if {[string trim $rest] eq "bytes."} {
            continue
        }
        if {[regexp "^($number)(,-?0\\.0*e\\+00)?\$" $value -> real]} {
            dict lappend figures [string tolower $name] [expr {double($real)}]
        } else {
            dict lappend figures [string tolower $name] none
        }
    }
    return $figures
}

# signoff lists 30 figures of a run. The rest are read from the run's log, after
# its first names have been checked against the summary so that both agree.
proc results::fill_left_off {summary folder} {
    set count [dict get $summary left_off]
    if {$count == 0} {
        return $summary
    }
    set logs [glob -nocomplain [file join $folder spec [dict get $summary bench] * run.log]]
    if {[llength $logs] != 1} {
        error "[llength $logs] run logs in $folder, one expected"
    }
    set logged [log_figures [lindex $logs 0]]
    set listed [dict keys [dict get $summary figures]]
    set names [dict keys $logged]
    if {[lrange $names 0 [llength $listed]-1] ne $listed || [llength $names] != [llength $listed] + $count} {
        error "the run log [lindex $logs 0] does not match the summary"
    }

    foreach name [lrange $names [llength $listed] end] {
        set values [dict get $logged $name]
        if {"none" in $values} {
            set text none
        } else {
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            set text [format %.5g $low]
            if {$low != $high} {
                append text .. [format %.5g $high]
            }
        }
        dict set summary figures $name [parse_figure $name=$text]
    }
    return [dict replace $summary left_off 0]
}

# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

# vvp +sweep prints 'sweep CODE HALF DUMMY ZERO ONE VSIG', levels in mV, HALF 1
# with the half step in. The result is code -> half -> {dummy zero one vsig}.
proc results::sweep_points {output} {
    variable number
    set points {}
    foreach line [split $output \n] {
        if {[lindex $line 0] ne "sweep"} {
            continue
        }
        if {[llength $line] != 7 || ![string is integer -strict [lindex $line 1]]
                || [lindex $line 2] ni {0 1}} {
            error "garbled sweep line '$line'"
        }
        foreach level [lrange $line 3 end] {
            if {![regexp "^$number\$" $level]} {
                error "garbled sweep line '$line'"
            }
        }
        lassign [lrange $line 1 end] code half dummy zero one vsig
        if {[dict exists $points $code $half]} {
            error "code $code, half $half is printed twice"
        }
        dict set points $code $half [list $dummy $zero $one $vsig]
    }
    if {[dict size $points] != 16} {
        error "the sweep printed [dict size $points] codes, not 16"
    }
    dict for {code halves} $points {
        if {[dict size $halves] != 2} {
            error "code $code lacks one of its half-step lines"
        }
    }
    return $points
}

# The summary of a mismatch set and its sample folders, one a sample, named
# after the corner and the sample's own seed (slow_cold_sample_70001). The
# result holds summary, folders and failures.
proc results::mismatch_folders {run bench corner samples out} {
    set summary [pick_summary [parse_output [dict get $run output] [list $bench]] $bench 1]
    set failures {}
    if {[dict get $summary state] ne "ok"} {
        lappend failures "mismatch set: [dict get $summary fault]"
    }
    if {[dict get $run code] != 0} {
        lappend failures "signoff sim exited [dict get $run code]"
    }
    # A run with --at settings names its folders CORNER_NAME_VALUE_sample_N.
    set folders [lsort -dictionary [glob -nocomplain -type d \
        [file join $out spec $bench ${corner}_sample_*] [file join $out spec $bench ${corner}_*_sample_*]]]
    if {[llength $folders] != $samples} {
        lappend failures "[llength $folders] sample folders under $out/spec/$bench, $samples expected"
    }
    return [dict create summary $summary folders $folders failures $failures]
}

# Block figures of a model bench run come from its model.params, the C_OS
# charges from its model.log, where the model calibrated them on the dummy reads.
proc results::sample_values {folder} {
    set values {}
    variable number
    foreach line [split [read_log [file join $folder model.params]] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[llength $line] != 2 || ![regexp "^$number\$" [lindex $line 1]]} {
            error "garbled line '$line' in $folder/model.params"
        }
        if {[dict exists $values [lindex $line 0]]} {
            error "[lindex $line 0] is given twice in $folder/model.params"
        }
        dict set values {*}$line
    }
    foreach name {q_os0 q_unit q_half} {
        set found [log_values [file join $folder model.log] ${name}_fc]
        if {[llength $found] != 1} {
            error "${name}_fc is printed [llength $found] times in $folder/model.log"
        }
        dict set values $name [lindex $found 0]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

# Count, mean, sample standard deviation (n - 1 in the denominator, as signoff
# takes for its sigma rows) and the mean less 4.5 sigma.
proc results::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two values or more, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma \
        floor [expr {$mean - 4.5 * $sigma}]]
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

proc results::read_toml_lines {path root} {
    set full [file join $root $path]
    if {![file isfile $full]} {
        error "no configuration $full"
    }
    set channel [open $full r]
    set text [read $channel]
    close $channel

    # included files first, as signoff adds them up
    set lines {}
    set body {}
    foreach line [split $text \n] {
        set line [regsub {\s*#.*$} $line ""]
        if {[regexp {^\s*include\s*=\s*(.*)$} $line -> value]} {
            foreach include [regexp -all -inline {"[^"]*"} $value] {
                lappend lines {*}[read_toml_lines [string trim $include \"] $root]
            }
        } else {
            lappend body $line
        }
    }
    return [list {*}$lines "\[\]" {*}$body]
}

# Names of the [[section]] entries (bench, corner, cell) of a configuration
proc results::config_names {path section {root .}} {
    set names {}
    set current ""
    foreach line [read_toml_lines $path $root] {
        if {[regexp {^\s*\[\[\s*([\w.]+)\s*\]\]} $line -> current]} {
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            set current ""
        } elseif {$current eq $section && [regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# The deck path of a bench, or an empty string for a command bench
proc results::config_deck {path bench {root .}} {
    set current ""
    set entry {}
    foreach line [list {*}[read_toml_lines $path $root] "\[\]"] {
        if {[regexp {^\s*\[\[?\s*([\w.]*)} $line -> section]} {
            if {[dict exists $entry name] && [dict get $entry name] eq $bench} {
                return [expr {[dict exists $entry deck] ? [dict get $entry deck] : ""}]
            }
            set current $section
            set entry {}
        } elseif {$current eq "bench" && [regexp {^\s*(name|deck)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set entry $key $value
        }
    }
    error "no bench $bench in $path"
}

# What the benches simulate, as the configuration says: the schematic, or the
# extracted netlists of the cells with a layout key
proc results::netlist_source {path {root .}} {
    set drawn {}
    set library 0
    set current ""
    set cell {}
    foreach line [list {*}[read_toml_lines $path $root] "\[\]"] {
        if {[regexp {^\s*\[\[?\s*([\w.]*)} $line -> section]} {
            if {[dict exists $cell layout] && [dict exists $cell name]} {
                lappend drawn [dict get $cell name]
            }
            set current $section
            set cell {}
        } elseif {[regexp {^\s*(name|layout)\s*=\s*"?([^"]*)} $line -> key value]} {
            if {$current eq "cell"} {
                dict set cell $key $value
            } elseif {$current eq "library" && $key eq "layout"} {
                set library 1
            }
        }
    }

    if {$library} {
        return "extracted"
    }
    if {[llength $drawn]} {
        return "extracted [join $drawn {, }], schematic otherwise"
    }
    return "schematic"
}

# What one signoff sim call simulated, from the netlists it wrote: cell ->
# schematic or extracted. A drawn cell has NAME.spice there, a schematic one
# NAME.schematic.spice. A folder with no netlists gives an empty dict.
proc results::run_netlists {folder} {
    set cells {}
    foreach path [lsort [glob -nocomplain -type f [file join $folder netlists *.spice]]] {
        set name [file tail $path]
        if {[string match *.schematic.spice $name]} {
            dict set cells [string range $name 0 end-16] schematic
        } else {
            dict set cells [file rootname $name] extracted
        }
    }
    return $cells
}

# One phrase for the netlists of several runs (run name -> run_netlists). A
# cell that was extracted in some runs and schematic in others is named with
# its runs.
proc results::sources_text {runs} {
    set kinds {}
    dict for {run cells} $runs {
        dict for {cell kind} $cells {
            dict lappend kinds $cell $kind $run
        }
    }
    if {[dict size $kinds] == 0} {
        return "unknown, no run wrote netlists"
    }

    set drawn {}
    set mixed {}
    foreach cell [lsort [dict keys $kinds]] {
        set seen [dict create]
        foreach {kind run} [dict get $kinds $cell] {
            dict lappend seen $kind $run
        }
        if {[dict size $seen] > 1} {
            lappend mixed "$cell extracted in [join [dict get $seen extracted] {, }] but schematic in\
                [join [dict get $seen schematic] {, }]"
        } elseif {[dict exists $seen extracted]} {
            lappend drawn $cell
        }
    }
    if {[llength $mixed]} {
        return "mixed ([join $mixed {; }])"
    }
    if {[llength $drawn]} {
        return "extracted [join $drawn {, }], schematic otherwise"
    }
    return "schematic"
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# Plain text, columns aligned, a rule under the header
proc results::format_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $column]} {
                lset widths $column [string length $cell]
            }
            incr column
        }
    }

    set lines {}
    foreach row [list $header {} {*}$rows] {
        if {$row eq {}} {
            set cells {}
            foreach width $widths {
                lappend cells [string repeat - $width]
            }
        } else {
            set cells {}
            foreach cell $row width $widths {
                lappend cells [format %-*s $width $cell]
            }
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

# reStructuredText list-table
proc results::rst_table {title header rows} {
    set lines [list [string trimright ".. list-table:: $title"] "   :header-rows: 1" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                set cell "\\ "
            }
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}
