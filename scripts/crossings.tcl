#!/usr/bin/env tclsh
# ==============================================================================
# crossings.tcl  Block benches at the supply and passive crossings
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
source [file join $here runs.tcl]

set options [runs::options $argv {
    config  scripts/crossings.toml
    signoff signoff
    jobs    4
    out     build/crossings
    doc     doc/crossings.rst
    benches {bitline pldrv sa preamp trim}
    first   {trim}
    only    {}
}]
dict with options {}

# ss_bcs and ff_wcs are the passive crossings of scripts/crossings.toml and keep
# the supplies of their transistor corner.
#   name          corner     vdd   vpl   temp
set crossings {
    ff_low_hot    fast_hot   1.08  3.0   105
    ss_bcs_cold   ss_bcs     1.08  3.0   -20
    ss_bcs_hot    ss_bcs     1.08  3.0   105
    ff_wcs_cold   ff_wcs     1.32  3.6   -20
    ff_wcs_hot    ff_wcs     1.32  3.6   105
    sf_high_cold  sf_cold    1.32  3.0   -20
    sf_high_hot   sf_cold    1.32  3.0   105
    fs_low_cold   fs_hot     1.08  3.6   -20
    fs_low_hot    fs_hot     1.08  3.6   105
    ss_high_cold  slow_cold  1.32  3.6   -20
}
if {$only ne {}} {
    set crossings [concat {*}[lmap {name corner vdd vpl temp} $crossings {
        expr {$name in $only ? [list $name $corner $vdd $vpl $temp] : [continue]}
    }]]
}
set names [lmap {name corner vdd vpl temp} $crossings {set name}]
if {$names eq {} || $benches eq {}} {
    puts stderr "crossings: no crossing or no bench chosen"
    exit 1
}
set command "tclsh scripts/crossings.tcl [join [lmap {key value} $argv {list $key $value}] { }]"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# signoff refuses --at vpl for a deck that never uses it (the latch has no
# plate supply), so such a bench runs at its corner's core supply and
# temperature only.
set plateless {}
foreach bench $benches {
    if {[catch {results::config_deck $config $bench} deck]} {
        continue
    }
    if {$deck ne "" && [file isfile $deck]} {
        set channel [open $deck r]
        set text [read $channel]
        close $channel
        if {![regexp -nocase {\mvpl\M} $text]} {
            lappend plateless $bench
        }
    }
}

set work {}
foreach bench [runs::first_of $benches $first] {
    foreach {name corner vdd vpl temp} $crossings {
        set settings [list --at vdd=$vdd --at temp=$temp]
        if {$bench ni $plateless} {
            lappend settings --at vpl=$vpl
        }
        lappend work [runs::sim_job "$bench $name" $signoff $config $bench $corner \
            [file join $out $bench-$name] $settings]
    }
}
set finished [runs::pool $work $jobs]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set failures {}
set unmet {}
set netlists {}
foreach bench $benches {
    set figures($bench) {}
    foreach name $names {
        set run [dict get $finished "$bench $name"]
        set folder [file join $out $bench-$name]
        runs::save [file join $folder signoff.out] [dict get $run output]
        set output [results::parse_output [dict get $run output] [list $bench]]
        set summary($bench,$name) [results::bench_summary $output $bench $folder]
        dict set netlists "$bench $name" [results::run_netlists $folder]

        if {[dict get $summary($bench,$name) state] ne "ok"} {
            lappend failures [list $bench $name "[dict get $summary($bench,$name) fault] (exit [dict get $run code])"]
        } elseif {[dict get $run code] != 0} {
            lappend failures [list $bench $name "signoff sim exited [dict get $run code]"]
        }
        lappend unmet {*}[lmap line [results::unmet_rows $output] {list $bench $name $line}]
        foreach figure [dict keys [dict get $summary($bench,$name) figures]] {
            if {$figure ni $figures($bench)} {
                lappend figures($bench) $figure
            }
        }

        # The deck's title line gives the conditions as simulated
        if {![info exists conditions($name)] && $bench ni $plateless} {
            set decks [glob -nocomplain [file join $folder spec $bench * run.sp]]
            if {[llength $decks] == 1} {
                set channel [open [lindex $decks 0] r]
                set title [gets $channel]
                close $channel
                set conditions($name) [string trim [regsub {^\*\s*run at} $title ""]]
            }
        }
    }
}

# Header and rows of one bench: crossings down, figures across
proc bench_table {bench} {
    set header [list Crossing {*}$::figures($bench)]
    if {$::figures($bench) eq {}} {
        set header {Crossing Run}
    }
    set rows {}
    foreach name $::names {
        set summary $::summary($bench,$name)
        set row [list $name]
        foreach figure [lrange $header 1 end] {
            if {[dict get $summary state] ne "ok"} {
                lappend row FAILED
            } elseif {[dict exists $summary figures $figure]} {
                lappend row [dict get $summary figures $figure text]
            } else {
                lappend row -
            }
        }
        lappend rows $row
    }
    return [list $header $rows]
}

# ------------------------------------------------------------------------------
# Console table
# ------------------------------------------------------------------------------

set source [results::sources_text $netlists]
runs::say "Crossings: signoff sim $config BENCH --corner C --at vdd --at vpl --at temp --samples 0"
runs::say "Netlists: $source"
foreach bench $benches {
    runs::say "\n$bench"
    runs::say [results::format_table {*}[bench_table $bench]]
}
foreach {title list} [list "Failed runs" $failures "Rows that signoff did not give as met" $unmet] {
    if {[llength $list]} {
        runs::say "\n$title:"
        foreach item $list {
            runs::say "  [join $item {  }]"
        }
    }
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

set text [list \
    ".. Generated by scripts/crossings.tcl for make crossings, do not edit." \
    ".. Command: $command" \
    "" \
    "========================" \
    "Kairel Crossing Runs" \
    "========================" \
    "" \
    "1 Conditions" \
    "============" \
    "" \
    "Each block's shortest bench and the trim bench were run by ``make crossings`` at the crossings of\
supply, temperature and passives that the specification's ranges allow. Every run is ``signoff sim\
$config BENCH --corner CORNER --at vdd=V --at vpl=V --at temp=T --samples 0``.\
The runs finished [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC, with netlists:\
$source.\
The corners ss_bcs and ff_wcs are defined in $config, because ``--at`` cannot set the passives.\
[expr {[llength $plateless] ? "The deck of [join $plateless {, }] never uses vpl, so it runs without ``--at vpl``." : ""}]" \
    "" \
    "The crossings are listed in the following table. The last column is the title line of the deck as run." \
    "" \
]
set rows {}
foreach {name corner vdd vpl temp} $crossings {
    set deck -
    if {[info exists conditions($name)]} {
        set deck $conditions($name)
    }
    lappend rows [list $name $corner $vdd $vpl $temp $deck]
}
lappend text [results::rst_table "" {Crossing Corner {Core (V)} {Plate (V)} {Temp. (C)} {Deck}} $rows] ""

lappend text "2 Results" "=========" "" \
    "Each table gives the figures that a bench printed at each crossing, in the units of their names.\
FAILED marks a run that gave no figures, and section 3 gives the reason." ""
set section 0
foreach bench $benches {
    incr section
    set heading "2.$section $bench"
    lappend text $heading [string repeat - [string length $heading]] ""
    lappend text "The figures of the $bench bench are given in the following table." "" \
        [results::rst_table "" {*}[bench_table $bench]] ""
}

lappend text "3 Failures" "==========" ""
if {[llength $failures] == 0 && [llength $unmet] == 0} {
    lappend text "Every run gave its figures, and signoff met or measured every row of these benches." ""
} else {
    if {[llength $failures]} {
        lappend text "The following runs failed." "" \
            [results::rst_table "" {Bench Crossing Reason} [lmap item $failures {
                list [lindex $item 0] [lindex $item 1] "``[lindex $item 2]``"
            }]] ""
    }
    if {[llength $unmet]} {
        lappend text "The following rows were not given as met by signoff." "" \
            [results::rst_table "" {Bench Crossing {signoff row line}} [lmap item $unmet {
                list [lindex $item 0] [lindex $item 1] "``[lindex $item 2]``"
            }]] ""
    }
}

file mkdir [file dirname $doc]
runs::save $doc [join $text \n]
runs::say "\nWritten: $doc"
runs::keep [file join $out report.txt]
exit [expr {[llength $failures] > 0}]
