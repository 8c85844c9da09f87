# ==============================================================================
# scripts.test  Corner, mismatch, sweep and crossing scripts on canned runs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kairel-script-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs a script from the project root against the canned signoff. The result is
# the exit code and what the script printed on stdout.
proc script {name args} {
    set stub [list [info nameofexecutable] [file join $::cases stub_signoff.tcl]]
    set command [list [info nameofexecutable] [file join $::project scripts $name.tcl] \
        -config tests/cases/config/schematic.toml -signoff $stub -jobs 2 {*}$args]
    set here [pwd]
    cd $::project
    set code [catch {exec {*}$command 2>/dev/null} output options]
    cd $here
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    return [list $code $output]
}

proc line {text pattern} {
    lsearch -inline -regexp [split $text \n] $pattern
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

test corners-known {figures of one bench at two corners} -body {
    lassign [script corners -benches loop -corners typ -out $scratch/corners-good] code output
    list $code [regexp -inline -all {\S+} [line $output {^loop\s}]] [regexp -inline -all {\S+} [line $output {pm_deg}]]
} -result {0 {loop lag200 -97.178} {pm_deg 82.822}}

test corners-left-off {figures that signoff left off come from the run log} -body {
    lassign [script corners -benches column -corners typ -out $scratch/corners-column] code output
    list $code [regexp -inline -all {\S+} [line $output {^\s*t_read_ns}]] \
        [regexp -inline -all {\S+} [line $output {^\s*energy_pj}]]
} -result {0 {t_read_ns 17.5..18.483} {energy_pj -11.983}}

test corners-netlists {runs on different netlists are named} -body {
    lassign [script corners -benches {loop column} -corners typ -out $scratch/corners-mixed] code output
    list $code [line $output {^Netlists}]
} -result {0 {Netlists: mixed (kairel_preamp extracted in column typ but schematic in loop typ)}}

test corners-failures {a garbled summary, a missing bench and a missed row all fail} -body {
    lassign [script corners -benches {loop garble} -corners {typ hot} -out $scratch/corners-bad] code output
    list $code [regexp -inline -all {\S+} [line $output {^\s*pm_deg}]] \
        [regexp -inline -all {\S+} [line $output {^garble}]] \
        [expr {[line $output {loop hot: signoff sim exited 1}] ne ""}] \
        [expr {[line $output {row loop_pm, missed}] ne ""}]
} -result {1 {pm_deg 82.822 54.5} {garble (no figures) FAILED FAILED} 1 1}

test corners-default-benches {benches and corners come from the configuration} -body {
    lassign [script corners -out $scratch/corners-config] code output
    list $code [regexp -inline -all {\S+} [line $output {^Bench}]] [regexp -inline -all {\S+} [line $output {^cbl}]]
} -result {1 {Bench Figure typ hot} {cbl zero_out 0.71 -}}

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

test mc-known {count, mean, sigma and floor of each figure} -body {
    lassign [script mc -corner cold -samples 3 -out $scratch/mc-good] code output
    list $code [regexp -inline -all {\S+} [line $output {^margin_mv}]] \
        [regexp -inline -all {\S+} [line $output {^write_errors}]]
} -result {0 {margin_mv 3 25 35 -132.5} {write_errors 3 0.33333 0.57735 -2.2647}}

test mc-missing-value {a sample with no number fails} -body {
    lassign [script mc -corner broken -samples 3 -out $scratch/mc-broken] code output
    list $code [regexp -inline -all {\S+} [line $output {^margin_mv}]] \
        [expr {[line $output {'failed', not a number}] ne ""}]
} -result {1 {margin_mv 2 FAILED FAILED FAILED} 1}

test mc-sample-count {fewer sample folders than asked for fails} -body {
    lassign [script mc -corner cold -samples 40 -out $scratch/mc-count] code output
    list $code [expr {[line $output {3 sample folders .* 40 expected}] ne ""}]
} -result {1 1}

test mc-no-run {no run at all fails} -body {
    lassign [script mc -corner nowhere -samples 3 -out $scratch/mc-none] code output
    list $code [expr {[line $output {no bench trim}] ne ""}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Capacitance sweep
# ------------------------------------------------------------------------------

test sweep-known {points in order of load and the data file} -body {
    lassign [script sweep_cbl -corners {typ hot} -plot "" -out $scratch/sweep-good] code output
    set channel [open $scratch/sweep-good/vsig_cbl.dat r]
    set data [split [string trim [read $channel]] \n]
    close $channel
    list $code [regexp -inline -all {\S+} [line $output {^hot}]] [lrange $data 1 2] [lindex $data end] \
        [line $output {^Netlists}]
} -result {0 {hot 460 452.5 445 437.5 430 -6.5217} {{cbl_ff typ hot} {0 500 460}} {200 490 430} {Netlists: extracted kairel_preamp, schematic otherwise}}

test sweep-missing-change {no vsig_change_pct fails} -body {
    lassign [script sweep_cbl -corners {typ bad} -plot "" -out $scratch/sweep-bad] code output
    list $code [regexp -inline -all {\S+} [line $output {^bad}]] [file exists $scratch/sweep-bad/vsig_cbl.dat]
} -result {1 {bad 460 452.5 445 437.5 430 FAILED} 0}

test sweep-no-gnuplot {a plot that cannot be drawn fails} -body {
    lassign [script sweep_cbl -corners {typ hot} -plot $scratch/sweep.png -gnuplot nognuplot \
        -out $scratch/sweep-plot] code output
    list $code [expr {[line $output {^gnuplot failed}] ne ""}] [file exists $scratch/sweep.png]
} -result {1 1 0}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

test crossings-document {generated header, conditions and figures, failures listed} -body {
    set doc $scratch/crossings.rst
    lassign [script crossings -benches {sa preamp} -only ff_low_hot -out $scratch/crossings -doc $doc] code output
    set channel [open $doc r]
    set text [read $channel]
    close $channel
    list $code [string match ".. Generated by scripts/crossings.tcl*" $text] \
        [regexp {\n   \* - ff_low_hot\n     - fast_hot\n     - 1.08\n     - 3.0\n     - 105\n     - ff, 1.08 V, 105 C, res bcs} $text] \
        [regexp {\n     - 0.4125\n     - -3.25\n} $text] \
        [regexp {\n   \* - preamp\n     - ff_low_hot\n     - ``SIGNOFF ERROR: there is no bench preamp \(exit 2\)``} $text]
} -result {1 1 1 1 1}

test crossings-plateless {a deck that never uses vpl runs without it} -body {
    lassign [script crossings -benches latch -only ff_low_hot -out $scratch/crossings-latch \
        -doc $scratch/latch.rst] code output
    list $code [regexp -inline -all {\S+} [line $output {^ff_low_hot}]]
} -result {0 {ff_low_hot -0.75 0.35}}

test crossings-none {a crossing name that matches none fails} -body {
    lindex [script crossings -benches sa -only nocrossing -out $scratch/crossings-none -doc $scratch/none.rst] 0
} -result 1

file delete -force $scratch
