# ==============================================================================
# timing.tcl  Routed trim logic slacks at one corner
# ==============================================================================

foreach name {TRIM_LIBERTY TRIM_ODB TRIM_SPEF TRIM_SDC} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        error "$name names no file"
    }
}

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(TRIM_LIBERTY)
read_db      $::env(TRIM_ODB)
read_spef    $::env(TRIM_SPEF)

set ::clock_tree_built 1
source $::env(TRIM_SDC)

sta::with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found (\d+) unannotated drivers.*Found (\d+) partially} $annotation -> missing partial]} {
    error "no parasitic annotation report"
}
if {$missing + $partial > 0} {
    error "$missing nets have no parasitics and $partial have only some"
}

# ------------------------------------------------------------------------------
# Slacks
# ------------------------------------------------------------------------------

# An unconstrained design reports a slack of 1e30, which is no figure.
foreach {figure side} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [worst_slack $side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no $figure: $slack"
    }
    puts [format "%s = %.4f" $figure $slack]
}
