#!/usr/bin/env tclsh
# ==============================================================================
# datasheet.tcl  Datasheet tables and plots from the runs
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
source [file join $here runs.tcl]
source [file join $here strobe.tcl]
package require csv

set options [runs::options $argv {
    config    signoff/kairel.toml
    limits    signoff/kairel.limits.toml
    pending   signoff/pending
    run       build/signoff/kairel
    schematic build/datasheet/schematic
    blocks    build/datasheet/blocks
    read      build/datasheet/read
    strobe    build/strobe
    sweep     build/sweep-code
    cbl       build/sweep-cbl
    yield     doc/yield.rst
    template  doc/datasheet.in
    output    doc/datasheet.rst
    plot      doc/plots/read_typ.png
    gnuplot   gnuplot
}]
dict with options {}

set corners [results::config_names $config corner]
set failures {}

# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

# Rows of a values.csv: a list of dicts with row, where, value, unit, netlist
proc values_rows {path} {
    set lines [split [string trim [results::read_log $path]] \n]
    set header [csv::split [lindex $lines 0]]
    if {$header ne {row where value unit netlist}} {
        error "$path has the header '$header'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set cells [csv::split $line]
        if {[llength $cells] != 5 || ![string is double -strict [lindex $cells 2]]} {
            error "garbled line in $path: $line"
        }
        lappend rows [dict create {*}[concat {*}[lmap name $header cell $cells {list $name $cell}]]]
    }
    return $rows
}

# The log of one bench at one corner in a signoff output folder
proc bench_log {folder bench corner} {
    foreach name {run.log command.log} {
        set path [file join $folder spec $bench $corner $name]
        if {[file isfile $path]} {
            return $path
        }
    }
    error "no log of $bench at $corner under $folder"
}

# One figure of a log, printed exactly once
proc log_figure {path name} {
    set values [results::log_values $path $name]
    if {[llength $values] != 1} {
        error "$name is printed [llength $values] times in $path"
    }
    return [lindex $values 0]
}

# A figure of the sign-off run or of a schematic run, or an error
# Benches that no sign-off row uses come from the block runs.
proc figure {source bench corner name} {
    global run schematic blocks
    if {$source eq "extracted"} {
        if {[file isdirectory [file join $run spec $bench]]} {
            set log [bench_log $run $bench $corner]
        } else {
            set log [bench_log [file join $blocks $bench-$corner] $bench $corner]
        }
    } else {
        set log [bench_log [file join $schematic $bench-$corner] $bench $corner]
    }
    return [log_figure $log $name]
}

proc number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [expr {round($value)}]
    }
    if {abs($value) >= 100} {
        return [format %.1f $value]
    }
    if {abs($value) >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

# A figure as text, FAILED where it can't be read (and the failure kept)
proc shown {source bench corner name} {
    global failures
    if {[catch {number [figure $source $bench $corner $name]} text]} {
        lappend failures "$source $bench $corner $name: $text"
        return FAILED
    }
    return $text
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# [[spec]] entries of the locked limits, as dicts
proc spec_rows {path} {
    set rows {}
    set entry {}
    set inside 0
    foreach line [split [results::read_log $path] \n] {
        if {[regexp {^\s*\[\[\s*spec\s*\]\]} $line]} {
            if {$inside} {
                lappend rows $entry
            }
            set entry {}
            set inside 1
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend rows $entry
            }
            set inside 0
            continue
        }
        if {$inside && [regexp {^\s*(\w+)\s*=\s*("[^"]*"|\[[^\]]*\]|[^\s#]+)} $line -> key value]} {
            if {[string index $value 0] eq "\""} {
                set value [string range $value 1 end-1]
            } elseif {[string index $value 0] eq "\["} {
                set value [regexp -all -inline {[^\[\]",\s]+} $value]
            }
            dict set entry $key $value
        }
    }
    if {$inside} {
        lappend rows $entry
    }
    return $rows
}

proc limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]"
    }
    if {$parts eq {}} {
        return "none"
    }
    return [join $parts ", "]
}

proc meets {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} {
        return 0
    }
    if {[dict exists $spec max] && $value > [dict get $spec max]} {
        return 0
    }
    return 1
}

# ------------------------------------------------------------------------------
# Generated parts
# ------------------------------------------------------------------------------

proc generated {what} {
    return ".. Generated by scripts/datasheet.tcl from $what.\n\n"
}

proc part_verdict {} {
    global run
    set report [results::read_log [file join $run report.json]]
    if {![regexp {"verdict"\s*:\s*"([^"]*)"} $report -> verdict]} {
        error "no verdict in $run/report.json"
    }
    if {![string match SIGNOFF* $verdict]} {
        set verdict "SIGNOFF $verdict"
    }
    return "[generated "$run/report.json"]The sign-off run ``signoff run signoff/kairel.toml`` ended **$verdict**.\
        Only SIGNOFF PASS is signed off, and section 11 lists what stands open."
}

proc part_runs {} {
    global run schematic blocks read sweep strobe
    set rows [list \
        [list "Sign-off" "``signoff run signoff/kairel.toml``" "extracted core" "$run"] \
        [list "Schematic" "``tclsh scripts/corners.tcl -schematic 1``, which runs ``signoff sim ... --schematic``" \
            "schematic core" "$schematic"] \
        [list "Blocks" "``tclsh scripts/corners.tcl`` (``make corners``, or the block benches alone under\
            ``make datasheet``), for the block benches that no sign-off row uses" \
            "extracted core" "$blocks"] \
        [list "Read" "``signoff sim scripts/datasheet.toml read --corner typ``" "extracted core" "$read"] \
        [list "Strobe" "``make strobe`` (column bench with the strobe stepped to 40 ns at each corner)" \
            "extracted core" "$strobe"] \
        [list "Code sweep" "``make sweep-code`` (model bench at each corner, then the model)" \
            "extracted core, then the model" "$sweep"] \
        [list "Yield" "``make yield SEED=7``" "extracted core, then the model" "build/yield"]]
    return "[generated "the run folders it names"][results::rst_table "Runs" {Run Command Netlist Folder} $rows]"
}

# Rows with their least, typical and greatest value, extracted and schematic
proc rows_table {specs title} {
    global run schematic corners failures
    set extracted [values_rows [file join $run spec values.csv]]
    set drawn {}
    foreach folder [glob -nocomplain -type d [file join $schematic *]] {
        if {[file isfile [file join $folder spec values.csv]]} {
            lappend drawn {*}[values_rows [file join $folder spec values.csv]]
        }
    }

    set rows {}
    foreach spec $specs {
        set name [dict get $spec name]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set line [list $name]
        foreach source [list $extracted $drawn] {
            set values {}
            set typical -
            foreach row $source {
                if {[dict get $row row] ne $name} {
                    continue
                }
                # signoff sim judges a row at every corner that it runs
                set corner [lindex [split [dict get $row where] ,] 0]
                if {[dict exists $spec corners] && $corner ni [dict get $spec corners]} {
                    continue
                }
                lappend values [dict get $row value]
                if {[dict get $row where] eq "typ"} {
                    set typical [number [dict get $row value]]
                }
            }
            if {$values eq {}} {
                lappend line - - -
                continue
            }
            lappend line [number [tcl::mathfunc::min {*}$values]] $typical \
                [number [tcl::mathfunc::max {*}$values]]
            if {$source eq $extracted} {
                set worst_ok [expr {[meets $spec [tcl::mathfunc::min {*}$values]] \
                    && [meets $spec [tcl::mathfunc::max {*}$values]]}]
            }
        }
        if {![info exists worst_ok]} {
            lappend failures "row $name has no value in the sign-off run"
            set status "not run"
        } elseif {$worst_ok} {
            set status met
        } elseif {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            set status "stretch, not met"
        } else {
            set status "NOT MET"
        }
        unset -nocomplain worst_ok
        set where [expr {[dict exists $spec corners] ? [join [dict get $spec corners] ", "] : "all"}]
        if {[dict exists $spec statistic]} {
            set where "$where, [dict get $spec statistic] of [dict get $spec samples]"
        }
        lappend rows [list {*}$line [limit_text $spec] $unit $where $status]
    }
    return "[generated "$run/spec/values.csv and $schematic/*/spec/values.csv"][results::rst_table \
        $title \
        {Row {Extracted min} {Extracted typ} {Extracted max} {Schematic min} {Schematic typ} {Schematic max} \
            Limit Unit Corners Status} $rows]"
}

proc part_electrical {} {
    global limits
    rows_table [spec_rows $limits] "Rows of the specification"
}

proc part_own_rows {} {
    global config
    rows_table [spec_rows $config] "Rows of the project's own"
}

# One line a figure and netlist, one column a corner
proc corner_rows {items {sources {extracted schematic}}} {
    global corners
    set rows {}
    foreach item $items {
        lassign $item label bench name
        foreach source $sources {
            set row [list [expr {$source eq [lindex $sources 0] ? $label : ""}] $source]
            foreach corner $corners {
                lappend row [shown $source $bench $corner $name]
            }
            lappend rows $row
        }
    }
    return $rows
}

proc part_corners {} {
    global run schematic blocks corners
    set items {
        {{Read errors, pattern 1,0,1,1,0,0}     column errors}
        {{V_SIG (mV)}                           column vsig_mv}
        {{Read time (ns)}                       column t_read_ns}
        {{Energy per read (pJ)}                 column energy_pj}
        {{Lowest BL during reads (mV)}          column bl_min_mv}
        {{OUT change, strobe to 2 ns later (mV)} column settle_mv}
        {{V_SIG change, 0 to 200 fF (%)}        cbl vsig_change_pct}
        {{Phase margin, 200 fF added (deg)}     loop pm_deg}
        {{Phase margin, nothing added (deg)}    loop pm_bare_deg}
        {{Loop unity-gain frequency (MHz)}      loop ugf_mhz}
        {{Reset point V_RST (mV)}               preamp v_rst_mv}
        {{Feedback factor beta}                 preamp beta}
        {{Inverter input capacitance (fF)}      preamp cin_ff}
        {{Reset noise at OUT, estimate (uV)}    noise noise_uv}
    }
    set rows [corner_rows $items]
    lappend rows {*}[corner_rows {
        {{Latch offset (mV)}                    sa offset_mv}
        {{Latch decision, 20 mV, DOUT rising (ns)} sa decision_ns}
        {{PL rise, 10 to 90 % (ns)}             pldrv pl_rise_ns}
        {{VOS fall, 10 to 90 % (ns)}            pldrv vos_fall_ns}
        {{Write errors, bitline bench}          bitline write_errors}
    } extracted]
    return "[generated "the logs of $run/spec, $blocks and $schematic"][results::rst_table \
        "Figures at each corner" [list Figure Netlist {*}$corners] $rows]\n\nThe latch, plate-line driver\
        and bitline benches do not contain the preamplifier, so they simulate schematics only and are given\
        once. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis."
}

proc part_trim {} {
    global run schematic corners
    set rows [corner_rows {
        {{Code}                                 trim code}
        {{Midpoint - VREF (mV)}                 trim mid_signed_mv}
        {{Read margin (mV)}                     trim margin_mv}
        {{Write errors}                         trim write_errors}
    }]
    set text "[generated "the logs of $run/spec and $schematic"][results::rst_table "Trim at each corner" \
        [list Figure Netlist {*}$corners] $rows]"

    set statistics {}
    foreach row [values_rows [file join $run spec values.csv]] {
        if {[dict get $row row] in {read_margin_mean read_margin_sigma}} {
            dict set statistics [dict get $row row] [dict get $row value]
        }
    }
    if {[dict size $statistics] != 2} {
        error "the sign-off run gives no read margin statistics"
    }
    set mean [dict get $statistics read_margin_mean]
    set sigma [dict get $statistics read_margin_sigma]
    append text "\n\nOver the sign-off run's 40 mismatch samples at slow_cold (extracted core) the read margin\
        after trim has a mean of [number $mean] mV and a sigma of [number $sigma] mV, so the mean less 4.5\
        sigma is [number [expr {$mean - 4.5 * $sigma}]] mV against a bound of 50 mV."
    return $text
}

proc part_sweep {} {
    global sweep corners
    set data [results::read_log [file join $sweep out_code.dat]]
    set lines [lmap line [split [string trim $data] \n] {expr {[string match #* $line] ? [continue] : $line}}]
    set header [lindex $lines 0]
    if {[lrange $header 1 end] ne $corners} {
        error "$sweep/out_code.dat has the columns '$header'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "garbled line in $sweep/out_code.dat: $line"
        }
        lappend rows $line
    }
    if {[llength $rows] != 16} {
        error "$sweep/out_code.dat has [llength $rows] codes"
    }
    return "[generated "$sweep/out_code.dat, written by make sweep-code"].. image:: plots/out_code.png\n  \
        :alt: Dummy output against code\n\n[results::rst_table \
        "Dummy output (mV) against code, half step out, model with each corner's parameters" \
        [list Code {*}$corners] $rows]"
}

proc part_startup {} {
    global run schematic corners
    return "[generated "the logs of $run/spec and $schematic"][results::rst_table "Start-up" \
        [list Figure Netlist {*}$corners] [corner_rows {
            {{Read errors after power-up}           startup errors}
            {{PL peak, VPL first (mV)}              startup pl_peak_mv}
            {{VOS peak, VPL first (mV)}             startup vos_peak_mv}
            {{PL peak, VDD first (mV)}              startup vdd_first_pl_peak_mv}
            {{VOS peak, VDD first (mV)}             startup vdd_first_vos_peak_mv}
        }]]"
}

proc part_dummy {} {
    global run corners
    set rows [list [list "Dummy storage node peak (V)" {*}[lmap corner $corners {
        shown extracted column $corner dummy_peak_v}]]]
    lappend rows [list "VPL (V)" 3.3 3.0 3.6 3.6 3.0]
    return "[generated "the column logs of $run/spec"][results::rst_table "Dummy storage node, data reads" \
        [list Figure {*}$corners] $rows]"
}

proc part_model {} {
    global run schematic corners
    set rows [corner_rows {
        {{Transistor V_SIG (mV)}                model vsig_mv}
        {{Model V_SIG (mV)}                     model model_vsig_mv}
        {{Disagreement (%)}                     model vsig_err_pct}
        {{Transistor trim code}                 model code}
        {{Model trim code}                      model model_code}
    }]
    lappend rows {*}[corner_rows {
        {{V_RST (mV)}                           model v_rst_mv}
        {{beta}                                 model beta}
        {{V_OFF (mV)}                           model v_off_mv}
        {{C_F with strays (fF)}                 model c_f_ff}
        {{C_OS step (fC)}                       model q_unit_fc}
        {{Half step (fC)}                       model q_half_fc}
        {{Chord gain to 400 mV}                 model gain_out_400mv}
        {{Chord gain to 700 mV}                 model gain_out_700mv}
        {{Code 8 level, model - transistors (mV)} model array_code8_err_mv}
    } extracted]
    return "[generated "the model logs of $run/spec and $schematic"][results::rst_table \
        "Model against transistors, and the model's parameters" [list Figure Netlist {*}$corners] $rows]"
}

proc part_cbl_plot {} {
    global cbl
    set data [file join $cbl vsig_cbl.dat]
    if {![file isfile $data]} {
        error "missing $data"
    }
    return "[generated "$data, written by make sweep-cbl with doc/plots/vsig_cbl.png"].. image::\
        plots/vsig_cbl.png\n   :alt: V_SIG against added bitline capacitance"
}

proc part_yield {} {
    global yield
    return [string trim [results::read_log $yield]]
}

proc part_logic {} {
    global run
    set rows {}
    foreach {label bench name} {
        "Logic bench failures"             logic failures
        "Outputs unknown after reset"      logic unknown_outputs
        "Setup slack, slow and fast (ns)"  flow  setup_slack_ns
        "Hold slack, slow and fast (ns)"   flow  hold_slack_ns
        "Detailed-route violations"        flow  route_violations
    } {
        set logs [glob -nocomplain [file join $run spec $bench * command.log]]
        if {[llength $logs] != 1} {
            error "[llength $logs] logs of $bench under $run/spec"
        }
        lappend rows [list $label [number [log_figure [lindex $logs 0] $name]]]
    }
    return "[generated "the logic and flow logs of $run/spec"][results::rst_table "Trim logic" \
        {Figure Value} $rows]"
}

proc part_open {} {
    global run pending limits config
    set text "The sign-off run's rows that are not met are given below with their worst figure and its\
        corner.\n\n"
    set extracted [values_rows [file join $run spec values.csv]]
    set rows {}
    foreach spec [concat [spec_rows $limits] [spec_rows $config]] {
        set name [dict get $spec name]
        set worst {}
        foreach row $extracted {
            if {[dict get $row row] ne $name || [meets $spec [dict get $row value]]} {
                continue
            }
            set value [dict get $row value]
            if {$worst eq {} || ([dict exists $spec min] && $value < [dict get $worst value])
                    || (![dict exists $spec min] && $value > [dict get $worst value])} {
                set worst $row
            }
        }
        if {$worst ne {}} {
            lappend rows [list $name [dict get $worst where] [number [dict get $worst value]] \
                [limit_text $spec] [dict get $worst unit] \
                [expr {[dict exists $spec stretch] ? "stretch, gates nothing" : "binding"}]]
        }
    }
    if {$rows eq {}} {
        append text "Every row is met.\n\n"
    } else {
        append text "[results::rst_table "Unmet rows" {Row Corner Figure Limit Unit Kind} $rows]\n\n"
    }
    set rows {}
    foreach line [split [results::read_log $pending] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        regexp {^(\S+)\s+(.*)$} $line -> key reason
        lappend rows [list "``$key``" $reason]
    }
    append text "The open items of ``signoff/pending`` are listed below.\n\n"
    append text [results::rst_table "Open items" {Key Reason} $rows]
    return "[generated "$run/spec/values.csv and $pending"]$text"
}

# ------------------------------------------------------------------------------
# Read cycle
# ------------------------------------------------------------------------------

# The edges as the column bench of the sign-off run printed them
proc part_cycle {} {
    global run
    set log [bench_log $run column typ]
    set rows {}
    foreach {name event} {
        t_start_ns   "RST high, inverter at its trip point, BL at VSS; WL or DWL rises to VPL"
        t_ose_ns     "OSE rises; VOS rises to VPL and charges the enabled C_OS elements"
        t_rst_ns     "RST falls and the loop closes"
        t_ose_end_ns "OSE falls; VOS falls and puts the C_OS charge onto BL, OUT rises"
        t_ple_ns     "PLE rises; PL rises and the read time counts from its 50 % point"
        t_sae_ns     "SAE rises and DOUT is latched"
        t_rst_end_ns "RST rises and grounds BL again"
        t_ple_end_ns "PLE falls"
        t_clk_ns     "CLK rises; the trim logic takes its decision"
        t_wl_end_ns  "WL or DWL falls"
        t_sae_end_ns "SAE falls"
        cycle_ns     "The next cycle starts"
    } {
        set time [expr {$name eq "t_start_ns" ? 0 : [log_figure $log $name]}]
        lappend rows [list $time $event]
    }
    set rows [lmap row [lsort -real -index 0 $rows] {lreplace $row 0 0 [format %g [lindex $row 0]]}]
    set strobe [format %g [log_figure $log strobe_ns]]
    set cycle [log_figure $log cycle_ns]
    set tail [expr {$cycle - [log_figure $log t_rst_end_ns]}]
    set head [log_figure $log t_rst_ns]
    return "[generated "$log"]One [format %g $cycle] ns cycle serves every corner, with SAE $strobe ns\
        after PLE. PL and VOS move only while BL is held, by the reset switch or by the closed loop. RST is\
        high for [format %g [expr {$tail + $head}]] ns of every cycle, [format %g $tail] ns at its end and\
        [format %g $head] ns at the start of the next. The events of a read are listed below, from the start\
        of the cycle, as the column testbench of the sign-off run drives them at its sources.\n\n[results::rst_table \
        "Read cycle" {{Time (ns)} Event} $rows]"
}

# V_SIG short of the 40 ns strobe and the midpoint, strobe against corner
proc part_strobe {} {
    global strobe corners run
    set path [file join $strobe strobe.tsv]
    set table [strobe::read_table $path]
    set used [log_figure [bench_log $run column typ] strobe_ns]
    if {[dict get $table chosen] eq "" || [dict get $table chosen] != $used} {
        error "make strobe chose '[dict get $table chosen]' ns, but the sign-off run strobes at $used ns"
    }
    set steps {}
    foreach row [dict get $table rows] {
        set key [dict get $row strobe]
        if {$key ni $steps} {
            lappend steps $key
        }
        dict set short $key [dict get $row corner] \
            [format %.2f [expr {round(100 * [dict get $row vsig_error_pct]) / 100.0}]]
        dict set middle $key [dict get $row corner] [format %+.1f [dict get $row mid_mv]]
    }
    set rows {}
    foreach step [lsort -real $steps] {
        set line [list $step]
        foreach corner $corners {
            if {![dict exists $short $step $corner]} {
                error "$path has no row for $corner at $step ns"
            }
            lappend line "[dict get $short $step $corner] / [dict get $middle $step $corner]"
        }
        lappend rows $line
    }
    set chosen [dict get $table chosen]
    set text [expr {$chosen eq "" ? "No stepped strobe met the rule at every corner." :
        "The earliest stepped strobe that meets the rule at every corner is $chosen ns."}]
    return "[generated "$path, written by make strobe"]Each cell gives the shortfall of V_SIG from its value\
        with a 40 ns strobe, in percent, and the midpoint of the worst \"0\" and \"1\" levels less VREF, in\
        mV, from the column bench's pattern read after its own trim search (extracted core). $text\
        \n\n[results::rst_table "V_SIG shortfall (%) / midpoint - VREF (mV) against strobe" \
        [list {Strobe (ns)} {*}$corners] $rows]"
}

# ------------------------------------------------------------------------------
# Read plot
# ------------------------------------------------------------------------------

proc part_read_plot {} {
    global read plot gnuplot
    set log [bench_log $read read typ]
    set vsig [number [log_figure $log vsig_mv]]
    set errors [number [log_figure $log errors]]
    set data [file join $read spec read typ read.dat]
    if {![file isfile $data]} {
        error "missing $data"
    }
    set script [file join $read read.gp]
    runs::save $script [join [list \
        "# Made from $data by scripts/datasheet.tcl" \
        "set terminal png size 640,400 noenhanced" \
        "set output '$plot'" \
        "set title \"One read of a 1, then a 0, at typ (extracted core)\"" \
        "set xlabel 'Time (ns)'" \
        "set ylabel 'OUT, BL (V)'" \
        "set y2label 'PL (V)'" \
        "set ytics nomirror" \
        "set y2tics" \
        "set grid" \
        "set key below horizontal" \
        "plot '$data' using (\$1*1e9):2 with lines title 'OUT', '' using (\$1*1e9):3 with lines title 'BL',\
            '' using (\$1*1e9):4 axes x1y2 with lines title 'PL'" \
        ] \n]\n
    runs::plot $gnuplot $script $plot
    return "[generated "$data, signoff sim scripts/datasheet.toml read --corner typ"].. image::\
        plots/[file tail $plot]\n   :alt: One read at typ\n\nThe cell holding \"1\" is read in the first\
        cycle and the cell holding \"0\" in the second, at code 0101 with the half step in. V_SIG is $vsig mV\
        and the run read $errors bits wrong."
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

set parts {
    VERDICT     part_verdict
    RUNS        part_runs
    ELECTRICAL  part_electrical
    OWN_ROWS    part_own_rows
    CYCLE       part_cycle
    STROBE      part_strobe
    CORNERS     part_corners
    CBL_PLOT    part_cbl_plot
    READ_PLOT   part_read_plot
    TRIM        part_trim
    SWEEP       part_sweep
    STARTUP     part_startup
    DUMMY       part_dummy
    MODEL       part_model
    YIELD       part_yield
    LOGIC       part_logic
    OPEN        part_open
}

set lines [list ".. This file is generated by scripts/datasheet.tcl from doc/datasheet.in and the runs" \
    "   that its tables name. Edit the template, then run make datasheet." ""]
foreach line [split [results::read_log $template] \n] {
    if {[regexp {^@(\w+)@$} $line -> name]} {
        if {![dict exists $parts $name]} {
            lappend failures "the template names an unknown part @$name@"
            continue
        }
        if {[catch {[dict get $parts $name]} text]} {
            lappend failures "$name: $text"
            set text "**This part could not be made: $text**"
        }
        lappend lines {*}[split $text \n]
    } else {
        lappend lines $line
    }
}
runs::save $output [join $lines \n]\n

if {[llength $failures]} {
    puts stderr "datasheet: $output is written, but these parts failed:"
    foreach line $failures {
        puts stderr "  $line"
    }
    exit 1
}
puts "datasheet: $output"
