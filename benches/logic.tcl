#!/usr/bin/env tclsh
# ==============================================================================
# logic.tcl  Trim logic bench and reset test in Icarus
# ==============================================================================

set folder build/logic
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
}

# A typical parameter set of the column model, written from the model bench
# at the typical corner
set params tb/kairel_model_typ.params

set rtl   rtl/kairel_trim.sv
set model model/kairel_column.sv

# At most this many failure lines are repeated here, the rest stay in the logs
set shown_lines 40

proc fail {message} {
    puts "logic: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

# Runs a command with its output in log, and returns the output. A command
# that can't start, is killed or exits non-zero ends the script.
proc run {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        puts $output
        fail "[lindex $args 0] failed ([dict get $options -errorcode]), see $log"
    }
    return $output
}

# The value of the one line "name = N" in a test's output
proc figure {output name test} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        fail "$test printed [expr {[llength $values] / 2}] lines '$name = N', not one"
    }
    return [lindex $values 1]
}

# Failure lines of a test, cut short where there are many
proc show {output prefix} {
    global shown_lines
    set lines [lsearch -all -inline [split $output \n] "$prefix *"]
    foreach line [lrange $lines 0 [expr {$shown_lines - 1}]] {
        puts $line
    }
    if {[llength $lines] > $shown_lines} {
        puts "and [expr {[llength $lines] - $shown_lines}] more lines of $prefix"
    }
}

foreach path [list $rtl $model $params tb/kairel_trim_bench.sv tb/kairel_trim_reset.sv] {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
}
file mkdir $folder

# Search bench on the column model
set bench_vvp [file join $folder kairel_trim_bench.vvp]
file delete $bench_vvp
run [file join $folder kairel_trim_bench.compile.log] iverilog -g2012 -grelative-include -Wall \
    -s kairel_trim_bench -o $bench_vvp $rtl $model tb/kairel_trim_bench.sv
set bench_log [file join $folder kairel_trim_bench.log]
set bench [run $bench_log vvp -n $bench_vvp +params=$params]
set cases    [figure $bench cases kairel_trim_bench]
set failures [figure $bench failures kairel_trim_bench]
if {$cases == 0} {
    fail "kairel_trim_bench ran no cases"
}

# Reset from unknown inputs
set reset_vvp [file join $folder kairel_trim_reset.vvp]
file delete $reset_vvp
run [file join $folder kairel_trim_reset.compile.log] iverilog -g2012 -grelative-include -Wall \
    -s kairel_trim_reset -o $reset_vvp $rtl tb/kairel_trim_reset.sv
set reset_log [file join $folder kairel_trim_reset.log]
set reset [run $reset_log vvp -n $reset_vvp]
set unknown [figure $reset unknown_outputs kairel_trim_reset]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts "kairel_trim_bench: $cases cases, $failures failed, log in $bench_log"
show $bench FAIL
puts "kairel_trim_reset: log in $reset_log"
show $reset UNKNOWN
puts "failures = $failures"
puts "unknown_outputs = $unknown"
