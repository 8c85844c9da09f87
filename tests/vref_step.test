# ==============================================================================
# vref_step.test  Sign changes and worst midpoint of a VREF step
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project scripts vref_step.tcl]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

set sweep {{-4 5 -8.5} {-2 5 -1.5} {0 6 9.0} {2 6 3.2}}

test vref-step-known {one sign change, worst at the code step} -body {
    set result [vref_step::summarise $sweep]
    list [dict get $result sign_changes] [dict get $result worst_mv] [dict get $result worst_shift_mv]
} -result {1 9.0 0}

test vref-step-reversed {the same answer from points in reverse order} -body {
    set result [vref_step::summarise [lreverse $sweep]]
    list [dict get $result sign_changes] [dict get $result worst_mv] [dict get $result worst_shift_mv]
} -result {1 9.0 0}

test vref-step-negative-worst {a negative error can be the worst} -body {
    set result [vref_step::summarise {{-2 5 -12.25} {0 6 4.0}}]
    list [dict get $result worst_mv] [dict get $result worst_shift_mv]
} -result {12.25 -2}

test vref-step-no-change {an error of one sign has no change} -body {
    dict get [vref_step::summarise {{-2 5 1.0} {0 5 3.0} {2 5 6.0}}] sign_changes
} -result 0

test vref-step-zero-kept {a zero between two signs counts once} -body {
    dict get [vref_step::summarise {{-2 5 -1.0} {0 5 0.0} {2 6 1.0}}] sign_changes
} -result 1

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test vref-step-one-point {one point is no step} -body {
    vref_step::summarise {{0 6 1.0}}
} -returnCodes error -match glob -result {a step needs two points*}

test vref-step-garbled {a value that is not a number fails} -body {
    vref_step::summarise {{0 6 1.0} {2 6 FAILED}}
} -returnCodes error -match glob -result {'FAILED' is not a number*}

test vref-step-short {a point without its error fails} -body {
    vref_step::summarise {{0 6 1.0} {2 6}}
} -returnCodes error -match glob -result {garbled point*}
