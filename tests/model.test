# ==============================================================================
# model.test  Model bench procedures and the model's parameter loader
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases model]
source [file join $project benches model.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kairel-model-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Sizes and units
# ------------------------------------------------------------------------------

# 1.5 x 19.95^2 + 0.04 x 2 x 39.9 = 597.00375 + 3.192
test mim-known {area and edge of a square MIM} -body {
    within [mim_ff 19.95 19.95] 600.19575 1e-9
} -result 1

# 10 x 5 um is 75 fF of area and 1.2 fF of edge.
test mim-edge {area and edge of an oblong MIM} -body {
    list [within [mim_ff 10 5] 76.2 1e-9] [within [mim_ff 5 10] 76.2 1e-9] [within [mim_ff 1 1] 1.66 1e-9]
} -result {1 1 1}

test microns-units {microns, metres and exponents} -body {
    list [within [microns 19.95u] 19.95 1e-12] [within [microns 2e-5] 20.0 1e-9] \
        [within [microns 1.54] 1.54e6 1e-3] [within [microns 4e-6] 4.0 1e-9]
} -result {1 1 1 1}

test microns-garbled {a size that is not a number is an error} -body {
    list [catch {microns 19.95um}] [catch {microns abc}] [catch {microns {}}] [catch {microns 1.5n}]
} -result {1 1 1 1}

test farads-units {farads, femto, pico and atto in either case} -body {
    list [within [farads_ff 1.96191e-15] 1.96191 1e-12] [within [farads_ff 2f] 2.0 1e-12] \
        [within [farads_ff 2F] 2.0 1e-12] [within [farads_ff 1.5p] 1500.0 1e-9] \
        [within [farads_ff 250a] 0.25 1e-12]
} -result {1 1 1 1 1}

test farads-garbled {a capacitance that is not a number is an error} -body {
    list [catch {farads_ff 2fF}] [catch {farads_ff x1p}] [catch {farads_ff {}}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Capacitors of a netlist
# ------------------------------------------------------------------------------

set netlist_text [results::read_log [file join $cases cells.spice]]

# XCf 600.19575, XCf2 (2 x 3) 9.4, XCsplit (4 x 5, continued) 30.72, Cw5 1.96191
# and Cw6 0.5. The MIM of kairel_other, the MIM to G, the capacitors to OUT and
# the transistor between BL and FB stay out.
test capacitance-known {parallel MIMs and extracted capacitors between two nets} -body {
    within [capacitance $netlist_text kairel_preamp {bl fb}] 642.77766 1e-9
} -result 1

test capacitance-order {nets in either order and either case} -body {
    set forward [capacitance $netlist_text kairel_preamp {BL FB}]
    set backward [capacitance $netlist_text kairel_preamp {fb Bl}]
    list [within $forward 642.77766 1e-9] [within $backward 642.77766 1e-9]
} -result {1 1}

# XCout (2 x 2) 6.32 and Cw7 3
test capacitance-other-pair {another pair of the same cell} -body {
    within [capacitance $netlist_text kairel_preamp {out bl}] 9.32 1e-9
} -result 1

test capacitance-other-cell {the MIM of another subcircuit alone} -body {
    within [capacitance $netlist_text kairel_other {bl fb}] [mim_ff 10 10] 1e-9
} -result 1

test capacitance-none {a cell with no MIM between the nets is an error} -body {
    list [catch {capacitance $netlist_text kairel_sa {out vref}} message] $message \
        [catch {capacitance $netlist_text kairel_preamp {bl rst}}] \
        [catch {capacitance $netlist_text kairel_absent {bl fb}}]
} -result {1 {no cap_cmim between out and vref in kairel_sa} 1 1}

# 1.5 x 7.947^2 + 0.08 x 15.894. XCtop sits on the top level after .ends.
test capacitance-after-ends {a MIM after the cell's .ends stays out} -body {
    within [capacitance [results::read_log [file join $cases after_ends.spice]] kairel_dummy {storage pl}] \
        96.0037335 1e-9
} -result 1

# A cell subcircuit (schematic) and the flat drawn bitline (extraction), with
# unequal plates so that a swapped plate or cell shows
set cell_schematic ".subckt kairel_cell BL PL WL\nXCone storage plate_one cap_cmim w=10u l=10u\nXCzero storage plate_zero cap_cmim w=5u l=5u\n.ends\n"
set cell_flat ".subckt kairel_bitline BL PL\nX1 xcell1_storage xcell1_plate_one cap_cmim w=2u l=2u\nX2 xcell0_storage xcell0_plate_one cap_cmim l=10u w=10u\nC3 xcell0_storage xcell0_plate_one 0.25f\nX4 xcell0_storage xcell0_plate_zero cap_cmim w=5u l=5u\n.ends\n"
test cell-capacitance-schematic {the cell subcircuit of the schematic} -body {
    list [within [cell_capacitance $cell_schematic plate_one] [mim_ff 10 10] 1e-9] \
         [within [cell_capacitance $cell_schematic plate_zero] [mim_ff 5 5] 1e-9]
} -result {1 1}

test cell-capacitance-extracted {cell 0 of the flat extracted bitline, with its strays} -body {
    list [within [cell_capacitance $cell_flat plate_one] [expr {[mim_ff 10 10] + 0.25}] 1e-9] \
         [within [cell_capacitance $cell_flat plate_zero] [mim_ff 5 5] 1e-9]
} -result {1 1}

test cell-capacitance-missing {a bitline without cell 0's capacitor is an error} -body {
    catch {cell_capacitance ".subckt kairel_bitline BL PL\n.ends\n" plate_one}
} -result 1

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

set root     $cases
set folder   [file join $scratch decks]
set header   /kit/header.spice
set netlist  /run/cells.spice
set stdcells /kit/sg13g2_stdcell.spice
file mkdir $folder

test deck-layout {title first, then the sign-off includes, the cell include dropped} -body {
    write_deck deck
    set lines [split [results::read_log [file join $folder deck.sp]] \n]
    list [lrange $lines 0 3] [lsearch -all -inline $lines .include*]
} -result {{{Kairel model test deck} {.include /kit/header.spice} {.include /run/cells.spice} {.include /kit/sg13g2_stdcell.spice}} {{.include /kit/header.spice} {.include /run/cells.spice} {.include /kit/sg13g2_stdcell.spice} {.include probe.inc}}}

test deck-body {the deck's own lines follow unchanged} -body {
    set lines [split [results::read_log [file join $folder deck.sp]] \n]
    set source [split [results::read_log [file join $cases benches deck.sp]] \n]
    set kept [lsearch -all -inline -not [lrange $source 1 end] {.include ../cells/*}]
    expr {[lrange $lines 4 end] eq $kept ? "same" : $lines}
} -result same

test deck-include-copied {a testbench include is copied with $ROOT resolved} -body {
    set text [results::read_log [file join $folder probe.inc]]
    list [string first {$ROOT} $text] \
        [expr {[string first "sim_args=\[\"$cases/build/rtl/probe.vvp\"\]" $text] > 0}]
} -result {-1 1}

test deck-include-missing {a missing include is an error} -body {
    write_deck missing
} -returnCodes error -match glob -result {missing.sp includes */absent.inc, which is missing}

test deck-hs {the high-signal copy sets hs to 1 in its own file} -body {
    set name [write_deck modes 1]
    set lines [split [results::read_log [file join $folder modes_hs.sp]] \n]
    list $name [lrange $lines 0 3] [lsearch -all -inline $lines .param*]
} -result {modes_hs {{Kairel model test deck in two modes} {.include /kit/header.spice} {.include /run/cells.spice} {.include /kit/sg13g2_stdcell.spice}} {{.param hs_delay = 0} {.param hs = 1} {.param vdd=1.2}}}

test deck-hs-standard {the standard copy keeps hs at 0} -body {
    set name [write_deck modes]
    list $name [lsearch -all -inline [split [results::read_log [file join $folder modes.sp]] \n] {.param hs*}]
} -result {modes {{.param hs_delay = 0} {.param hs = 0}}}

test deck-hs-absent {a high-signal copy of a deck without hs is an error} -body {
    list [catch {write_deck deck 1} message] $message [file exists [file join $folder deck_hs.sp]]
} -result {1 {deck.sp sets .param hs = 0 0 times, once expected} 0}

test deck-hs-twice {a deck that sets hs twice is an error} -body {
    write_deck modes_twice 1
} -returnCodes error -result {modes_twice.sp sets .param hs = 0 2 times, once expected}

# ------------------------------------------------------------------------------
# Simulation runs
# ------------------------------------------------------------------------------

set fake_bin [file join $scratch bin]
file mkdir $fake_bin
file copy -force [file join $cases bin ngspice] [file join $fake_bin ngspice]
file attributes [file join $fake_bin ngspice] -permissions 0755
set saved_path $env(PATH)
set env(PATH) $fake_bin:$env(PATH)
set folder [file join $scratch runs]
file mkdir $folder

# Runs simulate on the deck fixture against a canned log and exit code
proc fake_run {log code figures {may_fail {}}} {
    set ::env(KAIREL_FAKE_LOG) [file join $::cases logs $log.log]
    set ::env(KAIREL_FAKE_EXIT) $code
    simulate deck $figures $may_fail
}

test simulate-clean {a clean log gives its figures} -body {
    fake_run clean 0 {v_rst_mv beta gain_out_200mv}
} -result {v_rst_mv 535.964 beta 0.37785 gain_out_200mv 23.512}

test simulate-log-kept {the log is kept in the run folder} -body {
    fake_run clean 0 {beta}
    expr {[results::read_log [file join $folder deck.log]] eq [results::read_log [file join $cases logs clean.log]]}
} -result 1

test simulate-exit {a non-zero exit fails} -body {
    fake_run clean 1 {v_rst_mv beta}
} -returnCodes error -match glob -result {ngspice failed on deck.sp*}

test simulate-error-line {an Error line fails} -body {
    fake_run error 0 {v_rst_mv beta}
} -returnCodes error -result {deck.sp: Error: no such vector out}

test simulate-timestep {a timestep failure fails} -body {
    fake_run timestep 0 {v_rst_mv beta}
} -returnCodes error -match glob -result {deck.sp: doAnalyses: TRAN:  Timestep too small*}

test simulate-aborted {an aborted run fails} -body {
    fake_run aborted 0 {v_rst_mv beta}
} -returnCodes error -result {deck.sp: run simulation(s) aborted}

test simulate-missing {a figure left unprinted fails} -body {
    fake_run clean 0 {v_rst_mv cin_ff}
} -returnCodes error -result {deck.sp printed cin_ff 0 times}

test simulate-twice {a figure printed twice fails} -body {
    fake_run twice 0 {v_rst_mv beta}
} -returnCodes error -result {deck.sp printed beta 2 times}

test simulate-may-fail {a failed measure passes only where it may fail} -body {
    list [fake_run measure 0 {v_rst_mv beta} {g_level}] \
        [catch {fake_run measure 0 {v_rst_mv beta}} message] $message \
        [catch {fake_run measure 0 {v_rst_mv beta} {beta g_ref}}]
} -result {{v_rst_mv 535.964 beta 0.37785} 1 {deck.sp: Error: measure  g_level  find(AT) : out of interval} 1}

test simulate-hs {a high-signal run keeps its own deck and log} -body {
    set ::env(KAIREL_FAKE_LOG) [file join $cases logs clean.log]
    set ::env(KAIREL_FAKE_EXIT) 0
    list [simulate modes {beta} {} 1] [file exists [file join $folder modes_hs.sp]] \
        [file exists [file join $folder modes_hs.log]] [file exists [file join $folder modes.log]]
} -result {{beta 0.37785} 1 1 0}

test simulate-hs-error {an error line names the high-signal deck} -body {
    set ::env(KAIREL_FAKE_LOG) [file join $cases logs error.log]
    set ::env(KAIREL_FAKE_EXIT) 0
    simulate modes {beta} {} 1
} -returnCodes error -result {modes_hs.sp: Error: no such vector out}

set env(PATH) $saved_path
unset env(KAIREL_FAKE_LOG) env(KAIREL_FAKE_EXIT)

# ------------------------------------------------------------------------------
# Gain table
# ------------------------------------------------------------------------------

set levels {200 300 400 500 600 700 800 900 1000 1100}

# 1500 mV is outside the levels asked for, and 200 and 1100 are not printed.
test gain-table-known {the printed levels in order, from the ramp and the DC curve} -body {
    gain_table [file join $cases logs gains.log] $levels
} -result {300 29.6766 700 33.7843 1000 20.7403}

test gain-table-short {a single chord gain is an error} -body {
    gain_table [file join $cases logs clean.log] $levels
} -returnCodes error -result {clean.log gives 1 chord gains}

test gain-table-twice {a level printed twice is an error} -body {
    gain_table [file join $cases logs gains_twice.log] $levels
} -returnCodes error -result {gains_twice.log gives gain_out_700mv 2 times}

test gain-table-garbled {a gain that is not a number is an error} -body {
    gain_table [file join $cases logs gains_garbled.log] $levels
} -returnCodes error -match glob -result {gain_out_700mv in *gains_garbled.log is '33.78.43', not a number}

test gain-table-missing {a missing log is an error} -body {
    catch {gain_table [file join $cases logs absent.log] $levels}
} -result 1

# ------------------------------------------------------------------------------
# Parameter file of the model
# ------------------------------------------------------------------------------

set model_vvp [file join $scratch model_test.vvp]
exec iverilog -g2012 -grelative-include -o $model_vvp [file join $project model kairel_column.sv] \
    [file join $project tb kairel_model_test.sv]

# The exit code and output of a load of one parameter file
proc load_params {name} {
    set code [catch {exec vvp -n $::model_vvp +load=[file join $::cases params $name.params] 2>@1} \
        output options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    return [list $code $output]
}

test load-good {a complete file is read} -body {
    lassign [load_params good] code output
    list $code [lindex [regexp -inline -line {^loaded .*$} $output] 0]
} -result {0 {loaded v_rst 0.5 beta 0.4 v_off -0.002 c_f 500 gain points 2}}

test load-garbled {a value that is not a number stops the run} -body {
    lassign [load_params garbled] code output
    list $code [regexp {unreadable line in \S+garbled.params: c_f +five hundred} $output]
} -result {1 1}

test load-missing {a missing c_f stops the run} -body {
    lassign [load_params no_c_f] code output
    list $code [regexp {no_c_f.params gives v_rst, beta, v_off, c_f 1, 1, 1, 0 times and 2 gain points} $output]
} -result {1 1}

test load-one-gain {a single gain point stops the run} -body {
    lassign [load_params one_gain] code output
    list $code [regexp {gives v_rst, beta, v_off, c_f 1, 1, 1, 1 times and 1 gain points} $output]
} -result {1 1}

test load-order {gain levels out of order stop the run} -body {
    lassign [load_params unordered] code output
    list $code [regexp {gain_200 out of order} $output]
} -result {1 1}

test load-repeated {a repeated name does not stand in for a missing one} -body {
    lassign [load_params repeated] code output
    list $code [regexp {loaded} $output]
} -result {1 0}

# ------------------------------------------------------------------------------
# Model runs in both modes
# ------------------------------------------------------------------------------

set root   $project
set folder [file join $scratch model]
file mkdir $folder
set mode_params [dict create]
foreach line [split [results::read_log [file join $cases params modes.params]] \n] {
    if {[regexp {^(\w+)\s+(\S+)$} $line -> name value]} {
        dict set mode_params $name $value
    }
}

# Q_mid of 96 fC on 600 fF and on 400 fF, the loss under 1 uV
test run-model-modes {V_SIG on C_F in the standard mode and on C_F0 in HS} -body {
    set standard [model_figures [run_model $mode_params] {model_code model_vsig_mv}]
    set high [model_figures [run_model $mode_params 1] {model_code model_vsig_mv}]
    list $standard $high
} -result {{model_code 8.0 model_vsig_mv 160.0} {model_code 8.0 model_vsig_mv 240.0}}

test run-model-logs {each mode keeps its own log} -body {
    run_model $mode_params
    list [file tail [run_model $mode_params 1]] \
        [expr {[results::log_values [file join $folder model.log] model_vsig_mv] eq {160.0}}] \
        [expr {[results::log_values [file join $folder model_hs.log] model_vsig_mv] eq {240.0}}]
} -result {model_hs.log 1 1}

test model-figures-known {figures of a model log} -body {
    model_figures [file join $cases logs model.log] {model_code model_vsig_mv q_half_fc}
} -result {model_code 5.0 model_vsig_mv 645.76 q_half_fc 7.0324}

test model-figures-missing {a figure the model did not print is an error} -body {
    model_figures [file join $cases logs model.log] {model_code model_vsig_hs_mv}
} -returnCodes error -result {the model printed model_vsig_hs_mv 0 times in model.log}

test model-figures-twice {a figure printed twice is an error} -body {
    model_figures [file join $cases logs gains_twice.log] {gain_out_700mv}
} -returnCodes error -result {the model printed gain_out_700mv 2 times in gains_twice.log}

# |645 - 600| / 600 and |570 - 600| / 600
test vsig-error-known {error in percent of the transistor V_SIG, either sign} -body {
    list [within [vsig_error 645.0 600.0] 7.5 1e-12] [within [vsig_error 570.0 600.0 high-signal] 5.0 1e-12]
} -result {1 1}

test vsig-error-bad {a transistor V_SIG that is not positive is an error} -body {
    list [catch {vsig_error 600.0 0.0} message] $message \
        [catch {vsig_error 600.0 -12.5 high-signal} message] $message \
        [catch {vsig_error 600.0 {}}]
} -result {1 {transistor V_SIG in the standard mode is 0.0 mV} 1 {transistor V_SIG in the high-signal mode is -12.5 mV} 1}

file delete -force $scratch
