#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl  Script tests, one count at the end
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -verbose {body error}

# Every file runs in this interpreter so that the counts add up.
foreach path [lsort [glob -directory $here *.test]] {
    if {[catch {source $path} message]} {
        puts "[file tail $path] could not run: $message"
        incr ::tcltest::numTests(Failed)
    }
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
if {$passed + $failed == 0} {
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
