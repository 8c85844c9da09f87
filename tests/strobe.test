# ==============================================================================
# strobe.test  Strobe sweep against its late reference
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project scripts strobe.tcl]

# One run's figures, the rest of them fixed
proc run {vsig zero one dummy mid {code 5}} {
    dict create code $code errors 0 vsig_mv $vsig zero_out_mv $zero one_out_mv $one \
        dummy_out_mv $dummy mid_signed_mv $mid t_read_ns 10.5 energy_pj 12.0 memory_mv 0.1 cycle_ns 41.5
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# At slow 11 ns is 1.59 % short and 8 ns 4.55 %; fast holds from 8 ns.
set sweep [dict create \
    slow [dict create 40 [run 440 700 260 530 -10] 11 [run 433 699 266 531 -12.5] 8 [run 420 698 278 533 -12]] \
    fast [dict create 8 [run 492 850 358 650 4] 40 [run 500 850 350 651 0] 11 [run 495 850 355 650 2]]]

test strobe-known {the earliest strobe that holds at both corners} -body {
    dict get [strobe::summarise $sweep 40 2 30] chosen
} -result 11

test strobe-shortfall {shortfall and level differences against the reference} -body {
    set rows [dict get [strobe::summarise $sweep 40 2 30] rows]
    foreach row $rows {
        if {[dict get $row corner] eq "slow" && [dict get $row strobe] == 11} {
            break
        }
    }
    list [format %.4f [dict get $row vsig_error_pct]] [dict get $row zero_mv] [dict get $row one_mv] \
        [dict get $row dummy_mv]
} -result {1.5909 -1 6 1}

test strobe-rows {one row a corner and strobe, corners sorted, strobes rising} -body {
    lmap row [dict get [strobe::summarise $sweep 40 2 30] rows] {
        list [dict get $row corner] [dict get $row strobe]
    }
} -result {{fast 8} {fast 11} {fast 40} {slow 8} {slow 11} {slow 40}}

test strobe-order {corners and strobes given in the other order give the same choice} -body {
    set other [dict create fast [dict get $sweep fast] slow [dict create \
        8 [dict get $sweep slow 8] 11 [dict get $sweep slow 11] 40 [dict get $sweep slow 40]]]
    dict get [strobe::summarise $other 40 2 30] chosen
} -result 11

test strobe-tighter {a tighter limit moves the choice out} -body {
    dict get [strobe::summarise $sweep 40 1.5 30] chosen
} -result 40

test strobe-midpoint {a midpoint past its limit rules a strobe out} -body {
    dict get [strobe::summarise $sweep 40 2 12] chosen
} -result 40

test strobe-later-miss {a strobe counts only when every later one holds too} -body {
    set gap [dict create slow [dict create 40 [run 440 700 260 530 0] 11 [run 400 700 300 530 0] \
        8 [run 439 700 261 530 0]]]
    dict get [strobe::summarise $gap 40 2 30] chosen
} -result 40

test strobe-missing-corner-run {a strobe that one corner lacks is not chosen} -body {
    set short [dict create slow [dict get $sweep slow] fast [dict create 40 [dict get $sweep fast 40] \
        11 [dict get $sweep fast 11]]]
    dict get [strobe::summarise $short 40 2 30] chosen
} -result 11

test strobe-none {no strobe chosen when the reference itself is left out of the rule} -body {
    set late [dict create slow [dict create 40 [run 440 700 260 530 31]]]
    dict get [strobe::summarise $late 40 2 30] chosen
} -result {}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test strobe-empty {nothing read fails} -body {
    strobe::summarise {} 40 2 30
} -returnCodes error -result {no corner was read}

test strobe-no-reference {a corner without the reference strobe fails} -body {
    strobe::summarise [dict create slow [dict create 11 [run 433 699 266 531 0]]] 40 2 30
} -returnCodes error -match glob -result {corner slow has no run at the reference*}

test strobe-garbled {a figure that is not a number fails} -body {
    strobe::summarise [dict create slow [dict create 40 [run 440 700 FAILED 530 0]]] 40 2 30
} -returnCodes error -match glob -result {*one_out_mv 'FAILED' is not a number}

test strobe-missing-figure {a run without one of its figures fails} -body {
    strobe::summarise [dict create slow [dict create 40 [dict remove [run 440 700 260 530 0] memory_mv]]] 40 2 30
} -returnCodes error -match glob -result {*no memory_mv}

test strobe-no-signal {a reference with no signal fails} -body {
    strobe::summarise [dict create slow [dict create 40 [run 0 500 500 500 0]]] 40 2 30
} -returnCodes error -match glob -result {*V_SIG at the reference strobe is 0 mV}

# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

set folder [makeDirectory strobe_tables]

proc table_file {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test strobe-table-round-trip {a written table reads back with its choice and rows} -body {
    set result [strobe::read_table [table_file round.tsv [strobe::table_text [strobe::summarise $sweep 40 2 30]]]]
    set row [lindex [dict get $result rows] 4]
    list [dict get $result chosen] [llength [dict get $result rows]] [dict get $row corner] [dict get $row strobe] \
        [dict get $row one_mv]
} -result {11 6 slow 11 6}

test strobe-table-none {a sweep with no choice reads back as none} -body {
    set late [dict create slow [dict create 40 [run 440 700 260 530 31]]]
    dict get [strobe::read_table [table_file none.tsv [strobe::table_text [strobe::summarise $late 40 2 30]]]] chosen
} -result {}

test strobe-table-no-choice-line {a table without its first line fails} -body {
    set text [strobe::table_text [strobe::summarise $sweep 40 2 30]]
    strobe::read_table [table_file headless.tsv [join [lrange [split $text \n] 1 end] \n]]
} -returnCodes error -match glob -result {*does not start with the chosen strobe}

test strobe-table-garbled {a cell that is not a number fails} -body {
    set text [string map {"\t6\t" "\tsix\t"} [strobe::table_text [strobe::summarise $sweep 40 2 30]]]
    strobe::read_table [table_file garbled.tsv $text]
} -returnCodes error -match glob -result {garbled line*}

test strobe-table-repeated {a corner and strobe given twice fails} -body {
    set lines [split [string trimright [strobe::table_text [strobe::summarise $sweep 40 2 30]] \n] \n]
    strobe::read_table [table_file twice.tsv [join [list {*}$lines [lindex $lines end]] \n]]
} -returnCodes error -match glob -result {*twice}

test strobe-table-empty {a table with no rows fails} -body {
    set lines [split [strobe::table_text [strobe::summarise $sweep 40 2 30]] \n]
    strobe::read_table [table_file empty.tsv [join [lrange $lines 0 1] \n]]
} -returnCodes error -match glob -result {*has no rows}

# ------------------------------------------------------------------------------
# Document parts
# ------------------------------------------------------------------------------

test strobe-doc-parts {each mode's part is kept from its marker line on} -body {
    set path [table_file parts.rst "title\n.. mode standard\nfirst\n.. mode hs\nsecond\n"]
    set parts [strobe::doc_parts $path]
    list [dict keys $parts] [dict get $parts standard] [dict get $parts hs]
} -result [list {standard hs} ".. mode standard\nfirst\n" ".. mode hs\nsecond\n\n"]

test strobe-doc-parts-none {a document without markers or a missing one has no parts} -body {
    list [strobe::doc_parts [table_file plain.rst "title\ntext\n"]] \
        [strobe::doc_parts [file join $folder missing.rst]]
} -result {{} {}}

removeDirectory strobe_tables
