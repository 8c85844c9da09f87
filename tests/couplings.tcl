#!/usr/bin/env tclsh
# ==============================================================================
# couplings.tcl  Tests of the extracted-coupling budget script
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases couplings]
configure -verbose {body error}

# exit code and output of the script on one case
proc couplings {name} {
    set command [list [info nameofexecutable] [file join $::project layout couplings.tcl] \
        [file join $::cases $name]]
    set code [catch {exec {*}$command 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    return [list $code $output]
}

proc figure {output pattern} {
    if {![regexp $pattern $output -> value]} { return "absent" }
    return $value
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test known-bl-out {BL to OUT, FB and FX adds the strays once, whatever their order} -body {
    lassign [couplings known.spice] code output
    list $code [figure $output {BL to OUT, FB and FX +([0-9.]+) fF}]
} -result {0 5.000}

test known-g-out {G to OUT, FB and FX adds the strays} -body {
    figure [lindex [couplings known.spice] 1] {G to OUT, FB and FX +([0-9.]+) fF}
} -result 2.000

test known-unit {unit is the MIM (3.804 fF) plus the 0.1 fF stray of each unit} -body {
    figure [lindex [couplings known.spice] 1] {unit ([0-9.]+) fF}
} -result 3.904

test known-bits {binary strays leave no bit error} -body {
    figure [lindex [couplings known.spice] 1] {worst error ([-+0-9.]+) fF}
} -result +0.000

test known-half-step {half step with HM loaded by 1 fF and the far unit made up by 0.956 fF} -body {
    set output [lindex [couplings known.spice] 1]
    list [figure $output {step ([0-9.]+) fF against}] [figure $output {HM to other nets ([0-9.]+) fF}]
} -result {1.952 1.000}

# ------------------------------------------------------------------------------
# Budgets missed, worst picked in either order
# ------------------------------------------------------------------------------

test worst-bit0 {bit 0 the worse of two} -body {
    lassign [couplings worst_bit0.spice] code output
    list $code [figure $output {on bit ([0-9]), budget}]
} -result {1 0}

test worst-bit1 {bit 1 the worse of two} -body {
    lassign [couplings worst_bit1.spice] code output
    list $code [figure $output {on bit ([0-9]), budget}]
} -result {1 1}

test over-budget {BL to OUT and FB at 11 fF and G to OUT at 3.5 fF both missed} -body {
    lassign [couplings over_budget.spice] code output
    list $code [regexp -all {missed} $output]
} -result {1 2}

test half-short {HM load not made up on the far unit} -body {
    lassign [couplings half_short.spice] code output
    list $code [figure $output {error ([-+0-9.]+) fF, budget 0.30 fF: missed}]
} -result {1 -0.460}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test missing-file {no netlist} -body {
    lindex [couplings absent.spice] 0
} -result 2

test garbled-value {unreadable capacitance} -body {
    lindex [couplings garbled.spice] 0
} -result 2

test no-half-step {half-step MIMs absent} -body {
    lindex [couplings no_half_step.spice] 0
} -result 2

test short-bit {a bit with the wrong unit count} -body {
    lindex [couplings short_bit.spice] 0
} -result 2

test top-plate {near half-step unit with its top plate on HM} -body {
    lindex [couplings top_plate.spice] 0
} -result 2

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
