# ==============================================================================
# results.test  Summary, run log, statistics and table readers
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases]
source [file join $project scripts results.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------

test summary-known {figures, signs and the corner of a plain summary} -body {
    set summary [results::parse_summary {loop typ: lag200=-97.178, pm_deg=82.822, ugf_mhz=1.8498e+02}]
    list [dict get $summary bench] [dict get $summary corner] [dict get $summary state] \
        [dict get $summary figures pm_deg low] [dict get $summary figures lag200 high] \
        [near [dict get $summary figures ugf_mhz low] 184.98]
} -result {loop typ ok 82.822 -97.178 1}

test summary-crossing {label with --at conditions} -body {
    set summary [results::parse_summary {sa fast_hot temp=-20.0 vdd=1.08 vpl=3.6: offset_mv=-3.25}]
    list [dict get $summary corner] [dict get $summary label] [dict get $summary figures offset_mv low]
} -result {fast_hot {fast_hot temp=-20.0 vdd=1.08 vpl=3.6} -3.25}

test summary-range {mismatch range with sigma, low below zero} -body {
    set summary [results::parse_summary {trim slow_cold mismatch: code=6, margin_mv=-12.5..224.83(sigma 0.527)}]
    set figure [dict get $summary figures margin_mv]
    list [dict get $summary mismatch] [dict get $figure low] [dict get $figure high] [dict get $figure sigma] \
        [dict get $figure text]
} -result {1 -12.5 224.83 0.527 {-12.5..224.83(sigma 0.527)}}

test summary-none {a figure that signoff could not read} -body {
    dict get [results::parse_summary {loop typ: pm_deg=none, ugf_mhz=184.98}] figures pm_deg text
} -result none

test summary-left-off {signoff lists 30 figures and counts the rest} -body {
    set summary [results::parse_summary {column typ: errors=0, vsig_mv=512.5 and 4 more}]
    list [dict get $summary state] [dict get $summary left_off] [dict get $summary figures vsig_mv low]
} -result {ok 4 512.5}

test summary-run-failed {a run fault is a failure} -body {
    set summary [results::parse_summary {loop typ: ngspice: Error: no such vector out; see spec/loop/typ/run.log}]
    list [dict get $summary state] [dict get $summary figures]
} -result {failed {}}

test summary-samples-failed {failed samples are a failure} -body {
    dict get [results::parse_summary {trim slow_cold mismatch: 2 of 40 runs failed: ngspice: timestep too small}] state
} -result failed

test summary-no-figures {nothing printed is a failure} -body {
    dict get [results::parse_summary {loop typ: no line 'name = number' was printed}] state
} -result failed

test summary-garbled-figure {a garbled number is a failure} -body {
    dict get [results::parse_summary {loop typ: pm_deg=8x2.8, ugf_mhz=184.98}] state
} -result failed

test summary-garbled-line {a line with no label is an error} -body {
    results::parse_summary {pm_deg=82.8}
} -returnCodes error -match glob -result {not a summary line*}

# ------------------------------------------------------------------------------
# Whole output
# ------------------------------------------------------------------------------

set loopOutput {loop typ: pm_deg=82.822, lag200=-97.178
row loop_pm, met on the schematic: 82.8216 deg (at least 55) at typ
row trim_midpoint, not measured: mid_err_mv is 0.2283 against at most 30 mV
row cbl_sensitivity, missed on the schematic: 9.5 % (at most 8) at typ
Not a sign-off. Schematic of kairel_preamp; runs in /tmp/spec}

test output-pick {the one summary and the rows not met} -body {
    set output [results::parse_output $loopOutput {loop}]
    list [dict get [results::pick_summary $output loop] figures pm_deg low] \
        [llength [results::unmet_rows $output]] [string range [dict get $output closing] 0 14]
} -result {82.822 2 {Not a sign-off.}}

test output-missing {no summary line is a failure with signoff's error} -body {
    set output [results::parse_output "SIGNOFF ERROR: there is no bench nobench" {nobench}]
    set summary [results::pick_summary $output nobench]
    list [dict get $summary state] [dict get $summary fault]
} -result {failed {SIGNOFF ERROR: there is no bench nobench}}

test output-empty {empty output is a failure} -body {
    dict get [results::pick_summary [results::parse_output "" {loop}] loop] state
} -result failed

test output-repeated {two plain summaries of one bench are a failure} -body {
    set output [results::parse_output "loop typ: pm_deg=80\nloop typ: pm_deg=81" {loop}]
    dict get [results::pick_summary $output loop] state
} -result failed

test output-mismatch {plain and mismatch summaries are told apart} -body {
    set output [results::parse_output "trim a: margin_mv=5\ntrim a mismatch: margin_mv=1..9(sigma 2)" {trim}]
    list [dict get [results::pick_summary $output trim 0] figures margin_mv text] \
        [dict get [results::pick_summary $output trim 1] figures margin_mv high]
} -result {5 9}

# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

test log-known {one echoed and one measured value} -body {
    set path [file join $cases runs trim-cold spec trim cold_sample_70002 run.log]
    list [results::log_values $path margin_mv] [results::log_values $path write_errors] \
        [results::log_values $path absent]
} -result {-10.0 1.0 {}}

test log-missing {a missing run log is an error} -body {
    results::log_values [file join $cases runs nowhere run.log] margin_mv
} -returnCodes error -match glob -result {no run log*}

test log-failed {a failed measure is an error} -body {
    results::log_values [file join $cases runs trim-broken spec trim broken_sample_70002 run.log] margin_mv
} -returnCodes error -match glob -result {margin_mv in * is 'failed', not a number}

test log-figures {every figure of a run log in order, repeats kept} -body {
    results::log_figures [file join $cases runs column-typ spec column typ run.log]
} -result {errors 0.0 vsig_mv 488.307 t_read_ns {18.4827 17.5} energy_pj -11.9831}

test left-off-filled {figures left off a summary come from the run log} -body {
    set summary [results::parse_summary {column typ: errors=0, vsig_mv=488.31 and 2 more}]
    set filled [results::fill_left_off $summary [file join $cases runs column-typ]]
    list [dict get $filled left_off] [dict get $filled figures t_read_ns text] \
        [dict get $filled figures t_read_ns low] [dict get $filled figures energy_pj text]
} -result {0 17.5..18.483 17.5 -11.983}

test left-off-order {a run log that disagrees with the summary is an error} -body {
    set summary [results::parse_summary {column typ: vsig_mv=488.31, errors=0 and 2 more}]
    results::fill_left_off $summary [file join $cases runs column-typ]
} -returnCodes error -match glob -result {the run log * does not match the summary}

test left-off-count {a count that disagrees with the run log is an error} -body {
    set summary [results::parse_summary {column typ: errors=0, vsig_mv=488.31 and 3 more}]
    results::fill_left_off $summary [file join $cases runs column-typ]
} -returnCodes error -match glob -result {the run log * does not match the summary}

test left-off-no-log {no run log to fill from is an error} -body {
    set summary [results::parse_summary {column typ: errors=0 and 2 more}]
    results::fill_left_off $summary [file join $cases runs loop-typ]
} -returnCodes error -match glob -result {0 run logs in *}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

test statistics-known {mean, sample sigma and the 4.5 sigma floor} -body {
    set result [results::statistics {60 -10 25}]
    list [dict get $result count] [near [dict get $result mean] 25] [near [dict get $result sigma] 35] \
        [near [dict get $result floor] -132.5]
} -result {3 1 1 1}

test statistics-order {unequal values give the same in both orders} -body {
    set forward [results::statistics {1.0 2.0 4.0 8.0}]
    set backward [results::statistics {8.0 4.0 2.0 1.0}]
    list [near [dict get $forward mean] 3.75] [near [dict get $forward sigma] [expr {sqrt(9.583333333333334)}]] \
        [near [dict get $forward sigma] [dict get $backward sigma]] \
        [near [dict get $forward floor] [dict get $backward floor]]
} -result {1 1 1 1}

test statistics-one {one value gives no sigma} -body {
    results::statistics {5}
} -returnCodes error -match glob -result {a sigma needs two values*}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

test config-names {benches and corners through the include} -body {
    list [results::config_names tests/cases/config/schematic.toml bench $project] \
        [results::config_names tests/cases/config/schematic.toml corner $project]
} -result {{loop cbl latch} {typ hot}}

test config-deck {the deck of a bench, and a bench that is not there} -body {
    list [results::config_deck tests/cases/config/schematic.toml cbl $project] \
        [catch {results::config_deck tests/cases/config/schematic.toml nobench $project}]
} -result {benches/cbl.sp 1}

test config-source {schematic, and a cell with a layout key} -body {
    list [results::netlist_source tests/cases/config/schematic.toml $project] \
        [results::netlist_source tests/cases/config/drawn.toml $project]
} -result {schematic {extracted kairel_preamp, schematic otherwise}}

test config-missing {a missing include is an error} -body {
    results::config_names tests/cases/config/garbled.toml bench $project
} -returnCodes error -match glob -result {no configuration *missing.toml}

test netlists-run {extracted and schematic cells of one run} -body {
    list [results::run_netlists [file join $cases runs column-typ]] \
        [results::run_netlists [file join $cases runs garble-typ]]
} -result {{kairel_preamp extracted kairel_sa schematic} {}}

test netlists-text {one phrase over runs, in either order} -body {
    set loop [results::run_netlists [file join $cases runs loop-typ]]
    set column [results::run_netlists [file join $cases runs column-typ]]
    list [results::sources_text [dict create a $loop]] \
        [results::sources_text [dict create a $column b {}]] \
        [results::sources_text [dict create loop $loop column $column]] \
        [results::sources_text [dict create column $column loop $loop]] \
        [results::sources_text [dict create a {}]]
} -result {schematic {extracted kairel_preamp, schematic otherwise} {mixed (kairel_preamp extracted in column but schematic in loop)} {mixed (kairel_preamp extracted in column but schematic in loop)} {unknown, no run wrote netlists}}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

test table-aligned {columns line up under the header} -body {
    results::format_table {Bench Figure typ} {{loop pm_deg 82.822} {column vsig_mv FAILED}}
} -result "Bench   Figure   typ\n------  -------  ------\nloop    pm_deg   82.822\ncolumn  vsig_mv  FAILED"

test table-rst {an empty cell keeps its place} -body {
    results::rst_table "" {A B} {{1 ""}}
} -result ".. list-table::\n   :header-rows: 1\n\n   * - A\n     - B\n   * - 1\n     - \\ "
