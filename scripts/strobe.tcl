#!/usr/bin/env tclsh
# ==============================================================================
# strobe.tcl  Column read with the strobe stepped, against a late strobe
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
source [file join $here runs.tcl]

namespace eval strobe {
    variable figures {code errors vsig_mv zero_out_mv one_out_mv dummy_out_mv mid_signed_mv
        t_read_ns energy_pj memory_mv cycle_ns}
}

# ------------------------------------------------------------------------------
# Sweep reading
# ------------------------------------------------------------------------------

# Points map corner -> strobe_ns -> dict of the column figures. Each corner's
# levels are compared with those of its reference strobe. The result holds one
# row a corner and strobe, in order, and the earliest strobe from which every
# later stepped strobe, at every corner, keeps V_SIG within limit_pct of the
# reference and the midpoint within mid_mv (empty where none does).
proc strobe::summarise {points reference limit_pct mid_mv} {
    variable figures
    if {[dict size $points] == 0} {
        error "no corner was read"
    }
    set strobes {}
    dict for {corner runs} $points {
        if {![dict exists $runs $reference]} {
            error "corner $corner has no run at the reference strobe of $reference ns"
        }
        dict for {strobe values} $runs {
            if {![string is double -strict $strobe]} {
                error "'$strobe' is not a strobe time at corner $corner"
            }
            foreach name $figures {
                if {![dict exists $values $name]} {
                    error "corner $corner, strobe $strobe ns: no $name"
                }
                if {![string is double -strict [dict get $values $name]]} {
                    error "corner $corner, strobe $strobe ns: $name '[dict get $values $name]' is not a number"
                }
            }
            if {$strobe ni $strobes} {
                lappend strobes $strobe
            }
        }
    }
    set strobes [lsort -real $strobes]

    set rows {}
    set holds [dict create]
    foreach strobe $strobes {
        dict set holds $strobe 1
    }
    foreach corner [lsort [dict keys $points]] {
        set late [dict get $points $corner $reference]
        set late_vsig [dict get $late vsig_mv]
        if {$late_vsig <= 0} {
            error "corner $corner: V_SIG at the reference strobe is $late_vsig mV"
        }
        foreach strobe $strobes {
            if {![dict exists $points $corner $strobe]} {
                dict set holds $strobe 0
                continue
            }
            set run [dict get $points $corner $strobe]
            set error_pct [expr {100.0 * ($late_vsig - [dict get $run vsig_mv]) / $late_vsig}]
            set mid [dict get $run mid_signed_mv]
            if {abs($error_pct) > $limit_pct || abs($mid) > $mid_mv} {
                dict set holds $strobe 0
            }
            lappend rows [dict create corner $corner strobe $strobe \
                code [dict get $run code] errors [dict get $run errors] \
                zero_mv [expr {[dict get $run zero_out_mv] - [dict get $late zero_out_mv]}] \
                one_mv [expr {[dict get $run one_out_mv] - [dict get $late one_out_mv]}] \
                dummy_mv [expr {[dict get $run dummy_out_mv] - [dict get $late dummy_out_mv]}] \
                vsig_mv [dict get $run vsig_mv] vsig_error_pct $error_pct mid_mv $mid \
                t_read_ns [dict get $run t_read_ns] energy_pj [dict get $run energy_pj] \
                memory_mv [dict get $run memory_mv]]
        }
    }

    set chosen {}
    foreach strobe [lreverse $strobes] {
        if {![dict get $holds $strobe]} {
            break
        }
        set chosen $strobe
    }
    return [dict create rows $rows strobes $strobes chosen $chosen]
}

# Table cells of one summary row
proc strobe::cells {row} {
    set cells [list [dict get $row corner] [dict get $row strobe] [format %.0f [dict get $row code]] \
        [format %.0f [dict get $row errors]]]
    foreach {name form} {zero_mv %+.2f one_mv %+.2f dummy_mv %+.2f vsig_mv %.1f vsig_error_pct %.2f
            mid_mv %+.1f t_read_ns %.2f energy_pj %.2f memory_mv %.2f} {
        lappend cells [format $form [dict get $row $name]]
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------
# Tab-separated, for the datasheet: the chosen strobe, a header, one line a row

namespace eval strobe {
    variable columns {corner strobe code errors zero_mv one_mv dummy_mv vsig_mv vsig_error_pct mid_mv
        t_read_ns energy_pj memory_mv}
}

proc strobe::table_text {sweep} {
    variable columns
    set chosen [dict get $sweep chosen]
    set lines [list "# chosen_strobe_ns [expr {$chosen eq {} ? {none} : $chosen}]" [join $columns \t]]
    foreach row [dict get $sweep rows] {
        lappend lines [join [lmap name $columns {dict get $row $name}] \t]
    }
    return [join $lines \n]\n
}

# The result holds chosen (empty for none) and rows, each a dict of the
# columns. A missing or repeated line, or a cell that is not a number, fails.
proc strobe::read_table {path} {
    variable columns
    set lines [split [string trimright [results::read_log $path] \n] \n]
    if {![regexp {^# chosen_strobe_ns (none|[0-9.]+)$} [lindex $lines 0] -> chosen]} {
        error "$path does not start with the chosen strobe"
    }
    if {[lindex $lines 1] ne [join $columns \t]} {
        error "$path has the header '[lindex $lines 1]'"
    }
    set rows {}
    set seen {}
    foreach line [lrange $lines 2 end] {
        set cells [split $line \t]
        if {[llength $cells] != [llength $columns]} {
            error "garbled line in $path: $line"
        }
        foreach cell [lrange $cells 1 end] {
            if {![string is double -strict $cell]} {
                error "garbled line in $path: $line"
            }
        }
        set key [lrange $cells 0 1]
        if {$key in $seen} {
            error "$path gives corner [lindex $key 0] at [lindex $key 1] ns twice"
        }
        lappend seen $key
        lappend rows [dict create {*}[concat {*}[lmap name $columns cell $cells {list $name $cell}]]]
    }
    if {[llength $rows] == 0} {
        error "$path has no rows"
    }
    return [dict create chosen [expr {$chosen eq "none" ? "" : $chosen}] rows $rows]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc strobe::main {argv} {
    variable figures
    set options [runs::options $argv {
        config    signoff/kairel.toml
        signoff   signoff
        jobs      4
        out       build/strobe
        corners   {}
        strobes   {10 12 12.5 13 13.5 14 16 19 40}
        reference 40
        limit     2
        midpoint  30
        doc       doc/strobe.rst
        reuse     0
        mode      standard
    }]
    dict with options {}
    if {$mode ni {standard hs}} {
        error "mode is standard or hs, not '$mode'"
    }
    set settings [expr {$mode eq "hs" ? {--at hs=1} : {}}]
    if {$corners eq {}} {
        set corners [results::config_names $config corner]
    }
    if {$reference ni $strobes} {
        lappend strobes $reference
    }
    dict set options corners $corners
    dict set options strobes $strobes

    # -reuse 1 reads what an earlier sweep saved, to remake the tables alone.
    set work {}
    set finished {}
    foreach corner $corners {
        foreach strobe $strobes {
            set folder [file join $out $corner strobe_$strobe]
            if {!$reuse} {
                lappend work [runs::sim_job $corner/$strobe $signoff $config column $corner \
                    $folder [list --at strobe=${strobe}n {*}$settings]]
            } elseif {[catch {results::read_log [file join $folder signoff.out]} text]} {
                dict set finished $corner/$strobe [dict create code -1 output $text]
            } else {
                dict set finished $corner/$strobe [dict create code 0 output $text]
            }
        }
    }
    if {!$reuse} {
        set finished [runs::pool $work $jobs]
    }

    set failures {}
    set points {}
    set netlists {}
    foreach corner $corners {
        foreach strobe $strobes {
            set folder [file join $out $corner strobe_$strobe]
            set run [dict get $finished $corner/$strobe]
            if {!$reuse} {
                runs::save [file join $folder signoff.out] [dict get $run output]
            }
            set output [results::parse_output [dict get $run output] {column}]
            set summary [results::bench_summary $output column $folder]
            if {[dict get $summary state] ne "ok"} {
                lappend failures [list $corner $strobe [dict get $summary fault]]
                continue
            }
            dict set netlists $corner/$strobe [results::run_netlists $folder]
            set found [dict get $summary figures]
            set values {}
            foreach name $figures {
                if {![dict exists $found $name] || [dict get $found $name low] eq ""} {
                    lappend failures [list $corner $strobe "no $name"]
                    break
                }
                dict set values $name [dict get $found $name low]
            }
            if {[dict size $values] == [llength $figures]} {
                dict set points $corner $strobe $values
            }
        }
    }

    set header {Corner {Strobe (ns)} Code Errors {"0" (mV)} {"1" (mV)} {Dummy (mV)} {V_SIG (mV)}
        {V_SIG short (%)} {Midpoint - VREF (mV)} {t_read (ns)} {Energy (pJ)} {Memory (mV)}}
    set command [join [list signoff sim $config column --corner CORNER --at strobe=S {*}$settings --samples 0]]
    set source [results::sources_text $netlists]
    runs::say "Strobe: $command"
    runs::say "Netlists: $source"
    set sweep {}
    if {[catch {summarise $points $reference $limit $midpoint} sweep]} {
        lappend failures [list - - $sweep]
        set sweep {}
    } else {
        runs::say [results::format_table $header [lmap row [dict get $sweep rows] {cells $row}]]
        if {[dict get $sweep chosen] eq ""} {
            runs::say "\nNo stepped strobe keeps V_SIG within $limit % and the midpoint within $midpoint mV at every corner."
        } else {
            runs::say "\nchosen_strobe_ns = [dict get $sweep chosen]"
        }
    }
    if {[llength $failures]} {
        runs::say "\nFailures:"
        foreach item $failures {
            runs::say "  [join $item {  }]"
        }
    }

    if {$sweep ne {}} {
        runs::save [file join $out strobe.tsv] [table_text $sweep]
    }
    # the runs' own times and cycles, which -reuse leaves as they were
    set times {}
    set cycles {}
    foreach corner $corners {
        foreach strobe $strobes {
            set saved [file join $out $corner strobe_$strobe signoff.out]
            if {[file isfile $saved]} {
                lappend times [file mtime $saved]
            }
            if {[dict exists $points $corner $strobe]} {
                lappend cycles [dict get $points $corner $strobe cycle_ns]
            }
        }
    }
    dict set options finished [expr {$times eq {} ? "never" :
        "[clock format [tcl::mathfunc::max {*}$times] -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC"}]
    dict set options cycles [expr {$cycles eq {} ? "unknown" :
        "[tcl::mathfunc::min {*}$cycles] to [tcl::mathfunc::max {*}$cycles] ns"}]
    write_doc $doc $options $command $source $sweep $failures $header
    runs::say "\nWritten: $doc"
    runs::keep [file join $out report.txt]
    return [expr {[llength $failures] > 0 || $sweep eq {} || [dict get $sweep chosen] eq ""}]
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc strobe::write_doc {doc options command source sweep failures header} {
    dict with options {}
    set called "tclsh scripts/strobe.tcl -config $config -jobs $jobs -out $out -doc $doc -mode $mode -strobes \"$strobes\""
    if {$reuse} {
        append called " -reuse 1, from the saved output of the sweep"
    }
    set number [expr {$mode eq "hs" ? 2 : 1}]
    set title "$number [expr {$mode eq "hs" ? {High-signal mode} : {Standard mode}}]"
    set text [list \
        ".. mode $mode" \
        ".. Command: $called" \
        "" \
        $title \
        [string repeat = [string length $title]] \
        "" \
        "$number.1 Runs" \
        "--------" \
        "" \
        "The column bench was run by ``make strobe MODE=$mode`` with the strobe (SAE after PLE) stepped over\
[join $strobes {, }] ns at the corners [join $corners {, }]. Every run is ``$command``,\
which writes the pattern, runs the trim search and reads it back with that strobe, in a cycle that\
grows with it ($cycles as the runs printed). The runs finished $finished, with netlists: $source." \
        "" \
        "The \"0\" and \"1\" columns give the worst level of each value at the strobe less that of the\
$reference ns strobe at the same corner. The dummy column gives the same for the dummy at the first\
trial code of the search (8), which every run reads at the same code. V_SIG short is the shortfall from the\
$reference ns V_SIG in percent. The midpoint is that of the two worst levels, less VREF. A strobe is taken\
where V_SIG stays within $limit % and the midpoint within $midpoint mV at every corner, at that strobe\
and at every later one stepped." \
        "" \
    ]
    if {$sweep ne {}} {
        lappend text "The results are given in the following table." "" \
            [results::rst_table "" $header [lmap row [dict get $sweep rows] {cells $row}]] ""
        lappend text "$number.2 Choice" "----------" ""
        if {[dict get $sweep chosen] eq ""} {
            lappend text "No stepped strobe meets the rule at every corner." ""
        } else {
            lappend text "The earliest strobe that meets the rule at every corner is [dict get $sweep chosen] ns." ""
        }
    }
    lappend text "$number.3 Failures" "------------" ""
    if {[llength $failures] == 0} {
        lappend text "Every run gave its figures." ""
    } else {
        lappend text "The following runs gave no figures." "" \
            [results::rst_table "" {Corner {Strobe (ns)} Reason} [lmap item $failures {
                list [lindex $item 0] [lindex $item 1] "``[lindex $item 2]``"
            }]] ""
    }
    file mkdir [file dirname $doc]
    set parts [doc_parts $doc]
    dict set parts $mode [join $text \n]
    set whole [list ".. Generated by scripts/strobe.tcl for make strobe, do not edit." "" \
        "=====================" "Kairel Strobe Choice" "=====================" ""]
    foreach name {standard hs} {
        if {[dict exists $parts $name]} {
            lappend whole [string trimright [dict get $parts $name] \n] ""
        }
    }
    runs::save $doc [join $whole \n]
}

# The part of each mode in a document written earlier, each starting at its
# ".. mode NAME" line. A document without such lines has no parts to keep.
proc strobe::doc_parts {doc} {
    set parts {}
    if {![file isfile $doc]} {
        return $parts
    }
    set mode {}
    foreach line [split [results::read_log $doc] \n] {
        if {[regexp {^\.\. mode (\S+)$} $line -> found]} {
            set mode $found
        }
        if {$mode ne {}} {
            dict append parts $mode $line\n
        }
    }
    return $parts
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    exit [strobe::main $argv]
}
