#!/usr/bin/env tclsh
# ==============================================================================
# couplings.tcl  R13 and R16 coupling budgets of the extracted core
# ==============================================================================
#
# tclsh layout/couplings.tcl [build/extracted/kairel_preamp.spice]

# ------------------------------------------------------------------------------
# Budgets and kit values
# ------------------------------------------------------------------------------

set budget_bl_out  10.0
set budget_g_out    3.0
set budget_bit      0.3
set budget_half     0.3

# cap_cmim at typical: area and perimeter capacitance
set mim_area_ff  1.5
set mim_edge_ff  0.04

set bits {0 1 2 3}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

# an unreadable netlist exits 2, a missed budget 1
proc fail {message} {
    puts stderr "couplings: $message"
    exit 2
}

# SPICE number
proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        fail "unreadable number '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} { set value [expr {$value * [dict get $scale [string tolower $suffix]]}] }
    return $value
}

proc pair {a b} {
    return [join [lsort [list [string tolower $a] [string tolower $b]]] ,]
}

# Strays by net pair, and MIMs by net pair with their top plates, in fF.
# Magic writes the top plate first.
proc read_netlist {path} {
    global mim_area_ff mim_edge_ff
    if {![file readable $path]} { fail "no netlist at $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # continuation lines
    regsub -all {\n\+} $text { } text

    set inside 0
    set found 0
    set strays [dict create]
    set mims [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [string tolower [lindex $words 1]] eq "kairel_preamp"} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} { set inside 0; continue }
        switch -glob -- $head {
            c* {
                if {[llength $words] < 4} { fail "short capacitor line: $line" }
                lassign $words name a b value
                set fF [expr {[spice_number $value] * 1e15}]
                dict incr strays [pair $a $b] 0
                dict set strays [pair $a $b] [expr {[dict get $strays [pair $a $b]] + $fF}]
            }
            x* {
                if {[string tolower [lindex $words 3]] ne "cap_cmim"} continue
                lassign $words name top bottom
                set w {}
                set l {}
                foreach word [lrange $words 4 end] {
                    if {[regexp -nocase {^w=(.*)$} $word -> v]} { set w [expr {[spice_number $v] * 1e6}] }
                    if {[regexp -nocase {^l=(.*)$} $word -> v]} { set l [expr {[spice_number $v] * 1e6}] }
                }
                if {$w eq {} || $l eq {}} { fail "cap_cmim without w and l: $line" }
                set fF [expr {$mim_area_ff * $w * $l + $mim_edge_ff * 2.0 * ($w + $l)}]
                dict lappend mims [pair $top $bottom] [list [string tolower $top] $fF]
            }
        }
    }
    if {!$found} { fail "no kairel_preamp subcircuit in $path" }
    return [dict create strays $strays mims $mims]
}

proc stray {netlist a b} {
    set key [pair $a $b]
    if {[dict exists $netlist strays $key]} { return [dict get $netlist strays $key] }
    return 0.0
}

# MIM count and total between two nets
proc mim {netlist a b {top ""}} {
    set key [pair $a $b]
    if {![dict exists $netlist mims $key]} { return {0 0.0} }
    set count 0
    set total 0.0
    foreach device [dict get $netlist mims $key] {
        lassign $device plate fF
        if {$top ne "" && $plate ne [string tolower $top]} { fail "MIM between $a and $b has its top plate on $plate" }
        incr count
        set total [expr {$total + $fF}]
    }
    return [list $count $total]
}

# strays of one net to all but the listed nets
proc strays_of {netlist net except} {
    set total 0.0
    set net [string tolower $net]
    set except [string tolower $except]
    dict for {key fF} [dict get $netlist strays] {
        lassign [split $key ,] a b
        if {$a eq $net && [lsearch -exact $except $b] < 0} { set total [expr {$total + $fF}] }
        if {$b eq $net && [lsearch -exact $except $a] < 0} { set total [expr {$total + $fF}] }
    }
    return $total
}

proc verdict {ok} { return [expr {$ok ? "met" : "missed"}] }

# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

set path [expr {[llength $argv] ? [lindex $argv 0] : "build/extracted/kairel_preamp.spice"}]
set netlist [read_netlist $path]
set missed 0

puts "Couplings of kairel_preamp in $path"
puts ""

# R13. FX, C_FX's far plate, is FB in the standard mode, so its strays
# count with FB's.
set bl_out [expr {[stray $netlist BL OUT] + [stray $netlist BL FB] + [stray $netlist BL FX]}]
set ok [expr {$bl_out <= $budget_bl_out}]
if {!$ok} { incr missed }
puts [format "R13  BL to OUT, FB and FX  %7.3f fF   budget %6.2f fF   %s" $bl_out $budget_bl_out [verdict $ok]]

# R16, input to output; FB is OUT in the column
set g_out [expr {[stray $netlist G OUT] + [stray $netlist G FB] + [stray $netlist G FX]}]
set ok [expr {$g_out <= $budget_g_out}]
if {!$ok} { incr missed }
puts [format "R16  G to OUT, FB and FX   %7.3f fF   budget %6.2f fF   %s" $g_out $budget_g_out [verdict $ok]]
puts ""

# R16, binary bits
set total {}
set weight_sum 0.0
set fit_sum 0.0
foreach k $bits {
    lassign [mim $netlist BL F$k BL] count mim_fF
    if {$count != (1 << $k)} { fail "bit $k has $count MIM units to BL, not [expr {1 << $k}]" }
    set p [stray $netlist BL F$k]
    lappend total [list $count $mim_fF $p [expr {$mim_fF + $p}]]
    set fit_sum [expr {$fit_sum + (1 << $k) * ($mim_fF + $p)}]
    set weight_sum [expr {$weight_sum + (1 << $k) * (1 << $k)}]
}
set unit [expr {$fit_sum / $weight_sum}]

puts "R16  bit  units  MIM (fF)  BL strays (fF)  total (fF)  binary (fF)  error (fF)"
set worst 0.0
set worst_bit {}
foreach k $bits entry $total {
    lassign $entry count mim_fF p sum
    set ideal [expr {(1 << $k) * $unit}]
    set error [expr {$sum - $ideal}]
    if {$worst_bit eq {} || abs($error) > abs($worst)} { set worst $error; set worst_bit $k }
    puts [format "     %3d  %5d  %8.3f  %14.3f  %10.3f  %11.3f  %+10.3f" $k $count $mim_fF $p $sum $ideal $error]
}
set ok [expr {abs($worst) <= $budget_bit}]
if {!$ok} { incr missed }
puts [format "     unit %.3f fF; worst error %+.3f fF on bit %s, budget %.2f fF: %s" \
    $unit $worst $worst_bit $budget_bit [verdict $ok]]
puts ""

# R16, half step
lassign [mim $netlist BL HM BL] count_a mim_a
lassign [mim $netlist HM FH HM] count_b mim_b
if {$count_a != 1 || $count_b != 1} { fail "the half step needs one MIM from BL to HM and one from HM to FH" }
set near [expr {$mim_a + [stray $netlist BL HM]}]
set far  [expr {$mim_b + [stray $netlist HM FH]}]
set hm_other [strays_of $netlist HM {BL FH}]
set step [expr {$near * $far / ($near + $far + $hm_other)}]
set half [expr {$unit / 2.0}]
set error [expr {$step - $half}]
set needed [expr {$half * ($near + $hm_other) / ($near - $half)}]
set ok [expr {abs($error) <= $budget_half}]
if {!$ok} { incr missed }
puts [format "R16  half step: near unit %.3f fF, far unit %.3f fF, HM to other nets %.3f fF" $near $far $hm_other]
puts [format "     step %.3f fF against half a unit %.3f fF, error %+.3f fF, budget %.2f fF: %s" \
    $step $half $error $budget_half [verdict $ok]]
puts [format "     the far unit holds %.3f fF (MIM %.3f, HM to FH %.3f); half a unit needs %.3f fF" \
    $far $mim_b [stray $netlist HM FH] $needed]

exit [expr {$missed > 0}]
