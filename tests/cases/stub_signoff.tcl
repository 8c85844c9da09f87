#!/usr/bin/env tclsh
# ==============================================================================
# stub_signoff.tcl  Canned signoff sim output for the script tests
# ==============================================================================

# Answers 'sim CONFIG BENCH --corner C ... --out DIR' from runs/BENCH-C: prints
# its stdout.txt, copies its spec and netlists folders into DIR and exits with its exit file.
set cases [file join [file dirname [file normalize [info script]]] runs]
set bench [lindex $argv 2]
set corner [lindex $argv [expr {[lsearch -exact $argv --corner] + 1}]]
set out [lindex $argv [expr {[lsearch -exact $argv --out] + 1}]]
set case [file join $cases $bench-$corner]

if {[lindex $argv 0] ne "sim" || ![file isdirectory $case]} {
    puts "SIGNOFF ERROR: there is no bench $bench"
    exit 2
}

# a case marked plateless refuses a plate supply, as signoff does for a deck
# that never uses vpl
if {[file exists [file join $case plateless]] && [lsearch -glob $argv vpl=*] >= 0} {
    puts "SIGNOFF ERROR: the deck of bench $bench never uses {vpl}, which this row or its corners set"
    exit 2
}

file delete -force $out
file mkdir $out
foreach folder {spec netlists} {
    if {[file isdirectory [file join $case $folder]]} {
        file copy [file join $case $folder] [file join $out $folder]
    }
}
set channel [open [file join $case stdout.txt] r]
puts -nonewline [read $channel]
close $channel

set code 0
if {[file isfile [file join $case exit]]} {
    set channel [open [file join $case exit] r]
    set code [string trim [read $channel]]
    close $channel
}
exit $code
