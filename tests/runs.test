# ==============================================================================
# runs.test  Options and the job pool
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project scripts runs.tcl]
set runs::progress ""

test options-known {a given value replaces its default} -body {
    runs::options {-jobs 2} {jobs 4 out build}
} -result {jobs 2 out build}

test options-unknown {an unknown option is an error} -body {
    runs::options {-job 2} {jobs 4}
} -returnCodes error -match glob -result {unknown option -job*}

test options-lone {an option without a value is an error} -body {
    runs::options {-jobs} {jobs 4}
} -returnCodes error -match glob -result {options come as*}

test first-of {named items first, the rest in order} -body {
    runs::first_of {loop column sa trim} {trim column nobench}
} -result {trim column loop sa}

test pool-codes {exit codes and output of each job, two at once} -body {
    set jobs [list \
        [dict create key a command {sh -c {echo one; exit 0}}] \
        [dict create key b command {sh -c {echo two >&2; exit 3}}] \
        [dict create key c command {nocommand --now}]]
    set results [runs::pool $jobs 2]
    list [dict get $results a code] [string trim [dict get $results a output]] \
        [dict get $results b code] [string trim [dict get $results b output]] \
        [dict get $results c code]
} -result {0 one 3 two -1}

test pool-limit {a job count below one is an error} -body {
    runs::pool [list [dict create key a command {true}]] 0
} -returnCodes error -match glob -result {the job count must be*}
