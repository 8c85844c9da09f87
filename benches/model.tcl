#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl  Column model against the transistors at one corner
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts results.tcl]
source [file join $root scripts runs.tcl]

# Cells of the sign-off netlist, so the decks drop their own copies
set cells {kairel_pldrv kairel_bitline kairel_dummy kairel_preamp kairel_sa}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
# A project file copied into the run folder, $ROOT resolved
proc local_copy {path} {
    global root folder
    set name [file tail $path]
    runs::save [file join $folder $name] [string map [list {$ROOT} $root] [results::read_log $path]]
    return $name
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# The title line stays first. The sign-off header and netlist replace the
# deck's cell includes, and the kit cells follow, because ngspice keeps the
# first of two definitions. A high-signal copy (hs 1) sets the deck's hs to 1
# and is written as BENCH_hs.sp beside the standard one.
proc write_deck {bench {hs 0}} {
    global root folder header netlist cells stdcells
    set source [file join $root benches $bench.sp]
    set lines [split [results::read_log $source] \n]
    set name [expr {$hs ? "${bench}_hs" : $bench}]

    set deck [list [lindex $lines 0] ".include $header" ".include $netlist" ".include $stdcells"]
    set switched 0
    foreach line [lrange $lines 1 end] {
        if {$hs && [regexp {^\s*\.param\s+hs\s*=\s*0\s*$} $line]} {
            set line ".param hs = 1"
            incr switched
        }
        if {[regexp {^\s*\.include\s+(\S+)} $line -> path]} {
            set path [file normalize [file join $root benches $path]]
            if {[file rootname [file tail $path]] in $cells} {
                continue
            }
            if {![file isfile $path]} {
                error "$bench.sp includes $path, which is missing"
            }
            set line ".include [local_copy $path]"
        }
        lappend deck $line
    }
    if {$hs && $switched != 1} {
        error "$bench.sp sets .param hs = 0 $switched times, once expected"
    }
    runs::save [file join $folder $name.sp] [join $deck \n]
    return $name
}

# ngspice reads .spiceinit from its working folder
proc write_spiceinit {} {
    global folder osdi
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $model.osdi]
        if {![file isfile $path]} {
            error "missing device model $path"
        }
        lappend lines "osdi $path"
    }
    runs::save [file join $folder .spiceinit] [join $lines \n]\n
}

# A run fails on a non-zero exit, an error line or a figure left unprinted.
# may_fail names the measures that a search expects to miss.
proc simulate {bench figures {may_fail {}} {hs 0}} {
    global folder
    set name [write_deck $bench $hs]
    set log [file join $folder $name.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice failed on $name.sp, see $log"
    }
    foreach line [split [results::read_log $log] \n] {
        if {[regexp {^\s*Error: measure\s+(\w+)} $line -> measure] && $measure in $may_fail} {
            continue
        }
        if {[regexp -nocase {^\s*error\y|timestep too small|simulation\(s\) aborted} $line]} {
            error "$name.sp: $line"
        }
    }
    set values {}
    foreach figure $figures {
        set found [results::log_values $log $figure]
        if {[llength $found] != 1} {
            error "$name.sp printed $figure [llength $found] times"
        }
        dict set values $figure [lindex $found 0]
    }
    return $values
}

# Chord gains of the preamp log, level in mV to gain. A level outside the
# swing of a corner is not printed and is left out.
proc gain_table {log levels} {
    set gains {}
    foreach level $levels {
        set found [results::log_values $log gain_out_${level}mv]
        if {[llength $found] > 1} {
            error "[file tail $log] gives gain_out_${level}mv [llength $found] times"
        }
        if {[llength $found] == 1} {
            dict set gains $level [lindex $found 0]
        }
    }
    if {[dict size $gains] < 2} {
        error "[file tail $log] gives [dict size $gains] chord gains"
    }
    return $gains
}

# ------------------------------------------------------------------------------
# Capacitors of the netlist
# ------------------------------------------------------------------------------
# cap_cmim as the kit models it: 1.5 fF/um2 and 40 aF/um of edge, in fF.
# Corner scaling is common to every MIM and cancels in the model.
proc mim_ff {width length} {
    return [expr {1.5 * $width * $length + 0.04 * 2.0 * ($width + $length)}]
}

proc microns {value} {
    if {![regexp {^([-+0-9.eE]+)(u?)$} $value -> number unit]} {
        error "unreadable size $value"
    }
    return [expr {$unit eq "u" ? $number : $number * 1e6}]
}

proc farads_ff {value} {
    set scale {f 1.0 p 1e3 a 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpa])?$} [string tolower $value] -> number unit]} {
        return [expr {$unit eq "" ? $number * 1e15 : $number * [dict get $scale $unit]}]
    }
    error "unreadable capacitance $value"
}

# Capacitance between two nets of a subcircuit, MIM and extracted, in fF
proc capacitance {text cell pair} {
    set pair [lsort [string tolower $pair]]
    set inside 0
    set total 0.0
    set found 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [llength $words] < 3} {
            continue
        }
        if {[lsort [lrange $words 1 2]] ne $pair} {
            continue
        }
        if {[string index $line 0] in {x X} && "cap_cmim" in $words} {
            set width [set length {}]
            foreach word $words {
                regexp {^w=(\S+)} $word -> width
                regexp {^l=(\S+)} $word -> length
            }
            set total [expr {$total + [mim_ff [microns $width] [microns $length]]}]
            incr found
        } elseif {[string index $line 0] in {c C}} {
            set total [expr {$total + [farads_ff [lindex $words 3]]}]
        }
    }
    if {$found == 0} {
        error "no cap_cmim between [join $pair { and }] in $cell"
    }
    return $total
}

# A cell's storage capacitor to one plate. The schematic has the cell as a
# subcircuit of its own; the drawn bitline is extracted flat, and cell 0's nets
# keep their names behind its instance name.
proc cell_capacitance {text plate} {
    if {[regexp -nocase -line {^\.subckt\s+kairel_cell\s} $text]} {
        return [capacitance $text kairel_cell [list storage $plate]]
    }
    return [capacitance $text kairel_bitline [list xcell0_storage xcell0_$plate]]
}

# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
# Both modes take one parameter file. The high-signal run (hs 1) trims and
# reads with HS high and keeps its own log.
proc run_model {parameters {hs 0}} {
    global root folder
    set lines {}
    dict for {name value} $parameters {
        lappend lines "$name $value"
    }
    runs::save [file join $folder model.params] [join $lines \n]\n

    set sources [lmap path {model/kairel_column.sv rtl/kairel_trim.sv tb/kairel_model_read.sv} {
        file join $root $path
    }]
    set log [file join $folder [expr {$hs ? "model_hs.log" : "model.log"}]]
    set mode [expr {$hs ? "+hs" : ""}]
    exec iverilog -g2012 -grelative-include -o [file join $folder model.vvp] {*}$sources
    set output [exec vvp -n [file join $folder model.vvp] +params=[file join $folder model.params] {*}$mode]
    runs::save $log $output\n
    return $log
}

proc model_figures {log names} {
    set values {}
    foreach name $names {
        set found [results::log_values $log $name]
        if {[llength $found] != 1} {
            error "the model printed $name [llength $found] times in [file tail $log]"
        }
        dict set values $name [lindex $found 0]
    }
    return $values
}

# Model V_SIG against the transistors', in percent
proc vsig_error {model transistor {mode standard}} {
    if {![string is double -strict $transistor] || $transistor <= 0} {
        error "transistor V_SIG in the $mode mode is $transistor mV"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
# Sourced by the script tests, the procedures above stand alone.
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VPL PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set folder   $env(SIGNOFF_DIR)
set header   $env(SIGNOFF_HEADER)
set netlist  $env(SIGNOFF_NETLIST)
set vpl      $env(SIGNOFF_VPL)
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set osdi     [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

if {[catch {
    write_spiceinit

    # Block benches
    set preamp [simulate preamp {v_rst_mv beta beta_hs fx_switch_ohm} {g_level}]
    set gains  [gain_table [file join $folder preamp.log] \
        {100 150 200 300 400 500 600 700 800 900 1000 1100}]
    set latch  [simulate sa {offset_mv}]
    set array  [simulate array {out_code0_mv out_code15_mv out_code8_mv out_half_mv vref_mv}]

    # Capacitors
    set text [results::read_log $netlist]
    # In the standard mode C_FX's far plate FX is on FB through its switch.
    # In HS it is on BL, and C_F0 is left alone.
    set c_f0    [capacitance $text kairel_preamp {bl fb}]
    set c_f     [expr {$c_f0 + [capacitance $text kairel_preamp {bl fx}]}]
    set c_one   [cell_capacitance $text plate_one]
    set c_zero  [cell_capacitance $text plate_zero]
    set c_dummy [capacitance $text kairel_dummy {storage pl}]

    # Transistor reads after trim
    set read    [simulate trim {code zero_out_mv one_out_mv vsig_mv}]
    set read_hs [simulate trim {code zero_out_mv one_out_mv vsig_mv} {} 1]

    # Model, with the same corner's figures. The sa deck takes V_OFF at
    # VREF = 0.45 VDD, which is the VREF of both modes.
    set parameters [dict create \
        v_rst        [expr {[dict get $preamp v_rst_mv] / 1000.0}] \
        beta         [dict get $preamp beta] \
        v_off        [expr {[dict get $latch offset_mv] / 1000.0}] \
        c_f          $c_f \
        beta_hs      [dict get $preamp beta_hs] \
        c_f_hs       $c_f0 \
        q_one        [expr {$c_one * $vpl}] \
        q_zero       [expr {$c_zero * $vpl}] \
        q_dummy      [expr {$c_dummy * $vpl}] \
        vref         [expr {[dict get $array vref_mv] / 1000.0}] \
        array_code0  [expr {[dict get $array out_code0_mv] / 1000.0}] \
        array_code15 [expr {[dict get $array out_code15_mv] / 1000.0}] \
        array_code8  [expr {[dict get $array out_code8_mv] / 1000.0}] \
        array_half   [expr {[dict get $array out_half_mv] / 1000.0}]]
    dict for {level gain} $gains {
        dict set parameters gain_$level $gain
    }
    set model    [model_figures [run_model $parameters] \
        {model_code model_vsig_mv model_mid_err_mv q_unit_fc q_half_fc array_code8_err_mv}]
    set model_hs [model_figures [run_model $parameters 1] {model_code model_vsig_mv}]

    set vsig         [dict get $read vsig_mv]
    set vsig_hs      [dict get $read_hs vsig_mv]
    set error_pct    [vsig_error [dict get $model model_vsig_mv] $vsig]
    set error_hs_pct [vsig_error [dict get $model_hs model_vsig_mv] $vsig_hs high-signal]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts [format "vsig_mv = %.2f" $vsig]
puts [format "model_vsig_mv = %.2f" [dict get $model model_vsig_mv]]
puts [format "vsig_err_pct = %.3f" $error_pct]
puts [format "code = %d" [expr {int([dict get $read code])}]]
puts [format "model_code = %d" [expr {int([dict get $model model_code])}]]
puts [format "model_mid_err_mv = %.2f" [dict get $model model_mid_err_mv]]
puts [format "v_rst_mv = %.2f" [dict get $preamp v_rst_mv]]
puts [format "beta = %.4f" [dict get $preamp beta]]
puts [format "fx_switch_ohm = %.1f" [dict get $preamp fx_switch_ohm]]
puts [format "v_off_mv = %.3f" [dict get $latch offset_mv]]
puts [format "c_f_ff = %.2f" $c_f]
puts [format "q_unit_fc = %.3f" [dict get $model q_unit_fc]]
puts [format "q_half_fc = %.3f" [dict get $model q_half_fc]]
puts [format "array_code8_err_mv = %.2f" [dict get $model array_code8_err_mv]]
puts [format "vsig_hs_mv = %.2f" $vsig_hs]
puts [format "model_vsig_hs_mv = %.2f" [dict get $model_hs model_vsig_mv]]
puts [format "vsig_err_hs_pct = %.3f" $error_hs_pct]
puts [format "code_hs = %d" [expr {int([dict get $read_hs code])}]]
puts [format "model_code_hs = %d" [expr {int([dict get $model_hs model_code])}]]
puts [format "c_f0_ff = %.2f" $c_f0]
puts [format "beta_hs = %.4f" [dict get $preamp beta_hs]]
dict for {level gain} $gains {
    puts [format "gain_out_%dmv = %.2f" $level $gain]
}
