# ==============================================================================
# sweeps.test  Model code sweep and mismatch sample readers
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases model]
source [file join $project scripts results.tcl]

proc sweep_of {name} {
    results::sweep_points [results::read_log [file join $::cases sweeps $name.txt]]
}

proc sample_of {name} {
    results::sample_values [file join $::cases samples $name]
}

# ------------------------------------------------------------------------------
# Code sweep
# ------------------------------------------------------------------------------

test sweep-known {both halves of the first and last code} -body {
    set points [sweep_of good]
    list [dict size $points] [dict get $points 0 0] [dict get $points 0 1] [dict get $points 15 0] \
        [dict get $points 15 1]
} -result {16 {414.16 657.54 200.00 457.54} {424.78 668.23 200.00 468.23} {734.49 900.00 490.81 409.19} {745.11 900.00 501.45 398.55}}

test sweep-other-lines {lines other than sweep lines are passed over} -body {
    dict size [results::sweep_points "q_os0_fc = 237.399\n[results::read_log [file join $cases sweeps good.txt]]"]
} -result 16

test sweep-garbled {a short sweep line is an error} -body {
    sweep_of garbled
} -returnCodes error -result {garbled sweep line 'sweep 7 0 563.40 806.66 321.36'}

test sweep-code-word {a code that is not an integer is an error} -body {
    results::sweep_points "sweep 7.5 0 563.40 806.66 321.36 485.30"
} -returnCodes error -result {garbled sweep line 'sweep 7.5 0 563.40 806.66 321.36 485.30'}

test sweep-fifteen {15 codes are an error} -body {
    sweep_of fifteen
} -returnCodes error -result {the sweep printed 15 codes, not 16}

test sweep-empty {no sweep lines are an error} -body {
    results::sweep_points "tb/kairel_model_read.sv:180: \$finish called at 2000 (1ps)"
} -returnCodes error -result {the sweep printed 0 codes, not 16}

# vvp prints nan for a level it cannot compute
test sweep-level-word {a level that is not a number is an error} -body {
    sweep_of nan
} -returnCodes error -match glob -result {garbled sweep line*}

test sweep-half-missing {a code without one of its halves is an error} -body {
    sweep_of halfless
} -returnCodes error -match glob -result {*code 9*}

test sweep-repeated {a code and half printed twice is an error} -body {
    sweep_of repeated
} -returnCodes error -match glob -result {*11*}

# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

test sample-known {block figures from model.params, C_OS charges from model.log} -body {
    set values [sample_of good]
    list [dict get $values v_rst] [dict get $values v_off] [dict get $values c_f] \
        [dict get $values gain_900] [dict get $values q_os0] [dict get $values q_unit] \
        [dict get $values q_half] [dict size $values]
} -result {0.5359640000000001 0.0002811 602.15766 29.474 237.399 13.8944 6.9341 21}

test sample-no-half {a missing q_half_fc line is an error} -body {
    sample_of no_half
} -returnCodes error -match glob -result {q_half_fc is printed 0 times in */no_half/model.log}

test sample-twice {a charge printed twice is an error} -body {
    sample_of twice
} -returnCodes error -match glob -result {q_unit_fc is printed 2 times in */twice/model.log}

test sample-no-params {a sample without model.params is an error} -body {
    results::sample_values [file join $cases samples absent]
} -returnCodes error -match glob -result {no run log */absent/model.params}

test sample-repeated {a name given twice in model.params is an error} -body {
    sample_of repeated
} -returnCodes error -match glob -result {*v_rst*}

test sample-garbled {a garbled model.params line is an error} -body {
    sample_of garbled
} -returnCodes error -match glob -result {*v_off 0.0002811 V*}

