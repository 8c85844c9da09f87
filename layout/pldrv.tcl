# ==============================================================================
# pldrv.tcl  Magic layout of the kairel_pldrv plate-line driver
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pldrv.tcl

set out_dir build/pldrv
file mkdir $out_dir

source [file join [file dirname [info script]] primitives.tcl]

load kairel_pldrv
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------
#
# Each strip holds an n row and a p row over four channels of Metal3
# tracks: n gates drop to channel 0, n drains and sources rise to channel 1,
# p drains and sources drop to channel 2 and p gates rise to channel 3.
# Metal2 stubs reach the tracks and Metal4 risers join the channels and
# strips. A substrate tap runs under the n row and well taps over the p row.

set track_pitch 0.50
set edge        0.35
set strip_gap   1.0
set channels    [dict create]
set pins        {}
set power       {}

# diffusion and gate pins of a placed device; diffusions alternate between
# the drain and source nets, and the last diffusion of a multi-finger
# device carries no label
proc device_pins {inst params nets} {
    lassign $nets drain gate source
    set fingers [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    if {$fingers == 1} {
        return [list [concat D [pin $inst D] $drain] [concat D [pin $inst S] $source] \
                     [concat G [pin $inst G] $gate]]
    }
    lassign [pin $inst D0] x0 y0
    lassign [pin $inst S1] x1
    lassign [pin $inst G0] gx gy
    set step [expr {$x1 - $x0}]
    set result {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend result [list D [grid [expr {$x0 + $k * $step}]] $y0 [expr {$k % 2 ? $source : $drain}]]
    }
    for {set k 0} {$k < $fingers} {incr k} {
        lappend result [list G [grid [expr {$gx + $k * $step}]] $gy $gate]
    }
    return $result
}

# A thin gate leaves its contact on Metal1 and takes its via clear of the
# source and drain vias; returns the new pin height.

# one row of devices from x0, the n row when lower is set; returns the
# row's top and right edge
proc place_row {name items x0 y lower} {
    global pins
    set x $x0
    set top $y
    foreach item $items {
        if {[lindex $item 0] eq "gap"} { set x [expr {$x + [lindex $item 1]}]; continue }
        lassign $item inst kind params nets
        set thin [string match *_lv_* $kind]
        set contacts [expr {$lower ? {topc 0 botc 1} : {topc 1 botc 0}}]
        if {$thin} { lappend contacts viagate 0 }
        set b [device $inst $kind [concat $params $contacts] $x $y]
        set top [expr {max($top, [lindex $b 3])}]
        foreach p [device_pins $inst $params $nets] {
            lassign $p term px py net
            if {$term eq "G"} {
                if {$thin} { set py [gate_drop $px $py [expr {$lower ? -1 : 1}]] }
                set ch [expr {$lower ? 0 : 3}]
            } else {
                # the contact pad of a narrow device is under the Metal1 area rule
                if {$thin && $lower} {
                    rect m1 [expr {$px - 0.13}] [expr {$py - 0.08}] [expr {$px + 0.13}] [expr {$py + 0.3}]
                } elseif {[dict get $params w] < 0.5} {
                    rect m1 [expr {$px - 0.13}] [expr {$py - 0.3}] [expr {$px + 0.13}] [expr {$py + 0.08}]
                }
                set ch [expr {$lower ? 1 : 2}]
            }
            lappend pins [list $net $name,$ch $px $py]
        }
        set x [expr {[lindex $b 2] + 0.3}]
    }
    return [list $top $x]
}

# A strip from y0 with its track capacity per channel; returns its top.
proc strip {name y0 lower upper capacity} {
    global track_pitch edge channels power
    set heights [lmap n $capacity { expr {$n ? 2 * $edge + ($n - 1) * $track_pitch : 0.0} }]
    set tap_y [expr {$y0 + 0.25}]
    set c0 [expr {$y0 + 0.7}]
    dict set channels $name,0 [list $c0 [lindex $capacity 0]]

    if {$lower eq {}} {
        set low_top [expr {$y0 - 0.2}]
        set right 0
    } else {
        lassign [place_row $name $lower 0 [expr {$c0 + [lindex $heights 0] + 0.2}] 1] low_top right
    }
    set c1 [expr {$low_top + 0.2}]
    set c2 [expr {$c1 + [lindex $heights 1]}]
    dict set channels $name,1 [list $c1 [lindex $capacity 1]]
    dict set channels $name,2 [list $c2 [lindex $capacity 2]]

    set up_y [expr {$c2 + [lindex $heights 2] + 0.1}]
    lassign [place_row $name $upper 0 $up_y 0] up_top up_right
    set c3 [expr {$up_top + 0.2}]
    dict set channels $name,3 [list $c3 [lindex $capacity 3]]
    set ntap_y [expr {$c3 + [lindex $heights 3] + 0.25}]
    set right [expr {max($right, $up_right)}]

    # substrate tap, under an n row only
    if {$lower ne {}} {
        rect psc 0.1 [expr {$tap_y - 0.08}] [expr {$right - 0.4}] [expr {$tap_y + 0.08}]
        rect psd 0.03 [expr {$tap_y - 0.15}] [expr {$right - 0.33}] [expr {$tap_y + 0.15}]
        rect m1  0.05 [expr {$tap_y - 0.13}] [expr {$right - 0.35}] [expr {$tap_y + 0.13}]
        lappend power [list VSS $name,1 $tap_y 0.5 [expr {$right - 0.8}]]
    }

    # one well per run of one flavour, with its tap strip
    set run {}
    set wells {}
    foreach item $upper {
        if {[lindex $item 0] eq "gap"} continue
        lassign $item inst kind
        set flavour [expr {[string match *_hv_* $kind] ? "hv" : "lv"}]
        lassign [bbox $inst] bx1 by1 bx2 by2
        if {$run ne {} && [lindex $run 0] eq $flavour} {
            lset run 2 $bx2
        } else {
            if {$run ne {}} { lappend wells $run }
            set run [list $flavour $bx1 $bx2]
        }
    }
    lappend wells $run
    foreach w $wells {
        lassign $w flavour x1 x2
        if {$flavour eq "hv"} {
            set c hvnsc; set d hvnsd; set inset 0.7; set over 0.8; set net VPL
        } else {
            set c nsc; set d nsd; set inset 0.4; set over 0.65; set net VDD
        }
        rect nwell $x1 $up_y $x2 [expr {$ntap_y + $over}]
        rect $c [expr {$x1 + $inset}] [expr {$ntap_y - 0.08}] [expr {$x2 - $inset}] [expr {$ntap_y + 0.08}]
        rect $d [expr {$x1 + $inset - 0.07}] [expr {$ntap_y - 0.15}] [expr {$x2 - $inset + 0.07}] [expr {$ntap_y + 0.15}]
        rect m1 [expr {$x1 + $inset - 0.05}] [expr {$ntap_y - 0.13}] [expr {$x2 - $inset + 0.05}] [expr {$ntap_y + 0.13}]
        lappend power [list $net $name,2 $ntap_y [expr {$x1 + $inset + 0.2}] [expr {$x2 - $inset - 0.2}]]
    }
    return [expr {$ntap_y + 0.6 + $::strip_gap}]
}

# ------------------------------------------------------------------------------
# Riser places
# ------------------------------------------------------------------------------

set risers {}

# channel's lower and upper edges
proc channel_span {ch} {
    global channels track_pitch edge
    lassign [dict get $channels $ch] base capacity
    return [list $base [expr {$base + 2 * $edge + ($capacity - 1) * $track_pitch}]]
}

# ==============================================================================
# Devices
# ==============================================================================
#
# From the bottom: the VDD-absent detector with the input inverters, the
# detector's second half with vdd_good's p device and the shifter supply
# gates, the VOS shifter and chain, then the PL shifter and chain under the
# top edge, which faces the array. Each shifter's loads sit over its input
# pair and hold device. Neighbouring p devices overlap their wells.

set hv_n sg13_hv_nmos
set hv_p sg13_hv_pmos
set lv_n sg13_lv_nmos
set lv_p sg13_lv_pmos

set y 0.0
set y [strip detect $y [list \
    [list detN  $hv_n {w 1 l 0.45}    {vdd_missing VDD VSS}] \
    [list goodN $hv_n {w 1 l 0.45}    {vdd_good vdd_missing VSS}] \
    {gap 1.1} \
    [list pleInvN $lv_n {w 0.74 l 0.13} {ple_bar PLE VSS}] \
    [list oseInvN $lv_n {w 0.74 l 0.13} {ose_bar OSE VSS}]] [list \
    [list detP1 $hv_p {w 0.4 l 12}    {vdd_missing VDD detector_mid}] \
    {gap 0.5} \
    [list pleInvP $lv_p {w 1.12 l 0.13} {ple_bar PLE VDD}] \
    [list oseInvP $lv_p {w 1.12 l 0.13} {ose_bar OSE VDD}]] {4 4 5 3}]

set y [strip hold $y {} [list \
    [list detP2   $hv_p {w 0.4 l 12}   {detector_mid VDD VPL}] \
    {gap -0.9} \
    [list goodP   $hv_p {w 0.5 l 0.45} {vdd_good vdd_missing VPL}] \
    {gap -0.9} \
    [list plGateP $hv_p {w 1 l 0.45}   {pl_supply vdd_missing VPL}] \
    {gap -0.9} \
    [list osGateP $hv_p {w 1 l 0.45}   {os_supply vdd_missing VPL}]] {0 0 4 2}]

set y [strip vos $y [list \
    [list osInN  $hv_n {w 2 l 0.45 nf 2} {os_level_bar OSE VSS}] \
    [list osInbN $hv_n {w 2 l 0.45 nf 2} {os_level ose_bar VSS}] \
    [list osHoldN $hv_n {w 2 l 0.45}     {os_level vdd_missing VSS}] \
    [list os1N   $hv_n {w 0.6 l 0.45}    {os_stage1 os_level VSS}] \
    [list os2N   $hv_n {w 0.6 l 0.45}    {os_stage2 os_stage1 VSS}] \
    [list os3N   $hv_n {w 0.8 l 0.45}    {os_stage3 os_stage2 VSS}] \
    [list os4N   $hv_n {w 0.6 l 1.2}     {VOS os_stage3 VSS}]] [list \
    [list osLdP    $hv_p {w 0.5 l 1}    {os_level_bar os_level VPL}] \
    {gap -0.9} \
    [list osLdbP   $hv_p {w 0.5 l 1}    {os_level os_level_bar os_supply}] \
    {gap -0.9} \
    [list os1P     $hv_p {w 1 l 0.45}   {os_stage1 os_level VPL}] \
    {gap -0.9} \
    [list os1HoldP $hv_p {w 2 l 0.45}   {os_stage1 vdd_good VPL}] \
    {gap -0.9} \
    [list os2P     $hv_p {w 1 l 0.45}   {os_stage2 os_stage1 VPL}] \
    {gap -0.9} \
    [list os3P     $hv_p {w 1.5 l 0.45} {os_stage3 os_stage2 VPL}] \
    {gap -0.9} \
    [list os3HoldP $hv_p {w 2 l 0.45}   {os_stage3 vdd_good VPL}] \
    {gap -0.9} \
    [list os4P     $hv_p {w 1.5 l 0.45} {VOS os_stage3 VPL}]] {4 4 3 3}]

set y [strip pl $y [list \
    [list plInN  $hv_n {w 2 l 0.45 nf 2} {pl_level_bar PLE VSS}] \
    [list plInbN $hv_n {w 2 l 0.45 nf 2} {pl_level ple_bar VSS}] \
    [list plHoldN $hv_n {w 2 l 0.45}     {pl_level vdd_missing VSS}] \
    [list pl1N   $hv_n {w 0.6 l 0.45}    {pl_stage1 pl_level VSS}] \
    [list pl2N   $hv_n {w 0.8 l 0.45}    {pl_stage2 pl_stage1 VSS}] \
    [list pl3N   $hv_n {w 2.5 l 0.45}    {pl_stage3 pl_stage2 VSS}] \
    [list pl4N   $hv_n {w 2 l 0.45}      {PL pl_stage3 VSS}] \
    [list plClampN $hv_n {w 1 l 0.45}    {PL vdd_missing VSS}]] [list \
    [list plLdP    $hv_p {w 0.5 l 1}    {pl_level_bar pl_level VPL}] \
    {gap -0.9} \
    [list plLdbP   $hv_p {w 0.5 l 1}    {pl_level pl_level_bar pl_supply}] \
    {gap -0.9} \
    [list pl1P     $hv_p {w 1 l 0.45}   {pl_stage1 pl_level VPL}] \
    {gap -0.9} \
    [list pl1HoldP $hv_p {w 2 l 0.45}   {pl_stage1 vdd_good VPL}] \
    {gap -0.9} \
    [list pl2P     $hv_p {w 2 l 0.45}   {pl_stage2 pl_stage1 VPL}] \
    {gap -0.9} \
    [list pl3P     $hv_p {w 2 l 0.45}   {pl_stage3 pl_stage2 VPL}] \
    {gap -0.9} \
    [list pl3HoldP $hv_p {w 3 l 0.45}   {pl_stage3 vdd_good VPL}] \
    {gap -0.9} \
    [list pl4P     $hv_p {w 3 l 0.45 nf 4} {PL pl_stage3 VPL}]] {3 3 3 3}]
set top [expr {$y - $strip_gap}]

# ==============================================================================
# Wiring
# ==============================================================================

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------
#
# Supply risers first, as they have the least room: one from each tap strip
# to its supply track. Then one riser per net joins every channel that the
# net uses. PL and VOS rise on to the top edge.

array set spans {}
foreach p $pins {
    lassign $p net ch px
    lappend spans($net,$ch) $px
}

# The MIM plates over the detector drop onto these risers, so their places
# are fixed and kept clear first.
set fixed_x {vdd_missing 8.70 VPL 11.82 vdd_good 18.9}
foreach {net x} $fixed_x { lappend risers [list $x 0.0 $top] }

set vias {}
foreach p $power {
    lassign $p net ch tap_y lo hi
    set xs [expr {[info exists spans($net,$ch)] ? $spans($net,$ch) : [list [expr {($lo + $hi) / 2.0}]]}]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    lassign [channel_span $ch] ylo yhi
    set rx [claim_riser $mean [expr {min($ylo, $tap_y)}] [expr {max($yhi, $tap_y)}] [expr {max($lo, 0.3)}] $hi]
    lappend spans($net,$ch) $rx
    lappend vias [list $net $rx $tap_y $ch]
}

array set net_channels {}
foreach key [array names spans] {
    lassign [split $key ,] net strip_name k
    lappend net_channels($net) $strip_name,$k
}
set port_nets {PL VOS}
set input_nets {PLE OSE VDD}
set bottom -0.05
foreach net [lsort [array names net_channels]] {
    set chans [lsort -unique $net_channels($net)]
    if {[llength $chans] < 2 && $net ni $port_nets} continue
    set ylo 1e9; set yhi -1e9; set xs {}
    foreach ch $chans {
        lassign [channel_span $ch] a b
        set ylo [expr {min($ylo, $a)}]; set yhi [expr {max($yhi, $b)}]
        set xs [concat $xs $spans($net,$ch)]
    }
    if {$net in $port_nets} { set yhi $top }
    set want [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    if {$net in $port_nets} { set want [tcl::mathfunc::max {*}$xs] }
    if {[dict exists $fixed_x $net]} {
        set rx [dict get $fixed_x $net]
    } else {
        set rx [claim_riser $want $ylo $yhi 0.3]
    }
    foreach ch $chans { lappend spans($net,$ch) $rx }
    lappend vias [list $net $rx {} $chans $ylo $yhi]
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------


set track_y [dict create]
foreach ch [dict keys $channels] {
    set intervals {}
    foreach key [array names spans *,$ch] {
        set net [lindex [split $key ,] 0]
        set lo [tcl::mathfunc::min {*}$spans($key)]
        set hi [tcl::mathfunc::max {*}$spans($key)]
        if {$hi - $lo < 0.7} {
            set mid [expr {($lo + $hi) / 2.0}]
            set lo [expr {$mid - 0.35}]; set hi [expr {$mid + 0.35}]
        }
        lappend intervals [list $net $lo $hi]
    }
    set order [pack_tracks $intervals 0.55]
    lassign [dict get $channels $ch] base capacity
    set used [expr {[llength [lsort -unique [dict values $order]]]}]
    if {$used > $capacity} { error "channel $ch needs $used tracks, has $capacity" }
    foreach span $intervals {
        lassign $span net lo hi
        set ty [expr {$base + $edge + [dict get $order $net] * $track_pitch}]
        dict set track_y $net,$ch $ty
        wire m3 0.2 [expr {$lo - 0.05}] $ty [expr {$hi + 0.05}] $ty
    }
}

# stubs
foreach p $pins {
    lassign $p net ch px py
    set ty [dict get $track_y $net,$ch]
    set dir [expr {$ty > $py ? 1 : -1}]
    set end [expr {$ty + $dir * 0.05}]
    if {abs($end - $py) < 0.6} { set end [expr {$py + $dir * 0.6}] }
    wire m2 0.2 $px [expr {$py - $dir * 0.05}] $px $end
    cut 2 $px $ty
}

# risers
foreach v $vias {
    if {[lindex $v 2] ne {}} {
        lassign $v net rx tap_y ch
        set ty [dict get $track_y $net,$ch]
        wire m4 0.2 $rx [expr {min($ty, $tap_y) - 0.05}] $rx [expr {max($ty, $tap_y) + 0.05}]
        cut 3 $rx $ty
        stack 1 4 $rx $tap_y
    } else {
        lassign $v net rx - chans ylo yhi
        set ys [lmap ch $chans { dict get $track_y $net,$ch }]
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        if {$net in $port_nets} { set hi [expr {$top - 0.1}] }
        if {$net in $input_nets} { set lo [expr {$bottom + 0.05}] }
        wire m4 0.2 $rx [expr {$lo - 0.05}] $rx [expr {$hi + 0.05}]
        foreach ty $ys { cut 3 $rx $ty }
    }
}

# ==============================================================================
# Detector capacitors
# ==============================================================================
#
# Both MIMs lie over the detector strips. Each plate and top plate reaches
# its riser past the plate's edge, because Magic takes no Via4 on a bottom
# plate, and the TopVia1 keeps 1.17 um from the MIM. Top-plate straps span
# the whole pad, so that no notch is left. C_good sits above the substrate
# tap, where its plate (VSS) drops onto it.

set det_x     0.3
set det_side  [expr {10.0 + 1.2}]
set good_side [expr {5.0 + 1.2}]
set good_x    [expr {19.7 - $good_side}]
set det_y     $bottom
set good_y    0.7

device cdet  cap_cmim {w 10 l 10} $det_x $det_y
device cgood cap_cmim {w 5 l 5} $good_x $good_y
set det_top  [expr {$det_y + $det_side}]
set good_top [expr {$good_y + $good_side}]

# vdd_missing
set x [dict get $fixed_x vdd_missing]
rect m5 [expr {$x - 0.3}] [expr {$det_top - 0.3}] [expr {$x + 0.3}] [expr {$det_top + 0.65}]
via 4 $x [expr {$det_top + 0.45}]

# VPL
set x [dict get $fixed_x VPL]
set y [expr {$det_top + 0.9}]
via 4 $x $y
via 5 $x $y
rect m6 [expr {$det_x + 0.8}] [expr {$det_top - 2.5}] [expr {$x + 0.82}] [expr {$y + 0.82}]

# VSS
set x [expr {$good_x + $good_side / 2.0}]
rect m5 [expr {$x - 0.3}] 0.05 [expr {$x + 0.3}] [expr {$good_y + 0.3}]
stack 1 5 $x 0.25

# vdd_good
set x [dict get $fixed_x vdd_good]
set y [expr {$good_top + 0.9}]
via 4 $x $y
via 5 $x $y
rect m6 [expr {$good_x + 0.8}] [expr {$good_top - 2.5}] [expr {$x + 0.82}] [expr {$y + 0.82}]

# ------------------------------------------------------------------------------
# PL hold capacitor
# ------------------------------------------------------------------------------
#
# Over the PL strip, left of PL's riser. The top plate reaches the riser on
# a TopMetal1 strap above the MIM; the bottom plate (VSS) drops past its
# lower edge to the strip's substrate tap.

foreach v $vias {
    if {[lindex $v 0] eq "PL" && [lindex $v 2] eq {}} { set x_pl [lindex $v 1] }
}
set hold_side [expr {3.6 + 1.2}]
set hold_x [expr {$x_pl - $hold_side - 0.6}]
set hold_y [expr {$top - $hold_side - 2.4}]
device cplhold cap_cmim {w 3.6 l 3.6} $hold_x $hold_y
set hold_top [expr {$hold_y + $hold_side}]

set y [expr {$hold_top + 0.9}]
via 4 $x_pl $y
via 5 $x_pl $y
rect m6 [expr {$hold_x + 0.8}] [expr {$hold_top - 2.5}] [expr {$x_pl + 0.82}] [expr {$y + 0.82}]

lassign [dict get $channels pl,0] c0
set tap_pl [expr {$c0 - 0.45}]
set x [claim_riser [expr {$hold_x + $hold_side / 2.0}] [expr {$tap_pl - 0.3}] [expr {$tap_pl + 0.3}]]
rect m5 [expr {$x - 0.3}] [expr {$tap_pl - 0.2}] [expr {$x + 0.3}] [expr {$hold_y + 0.3}]
stack 1 5 $x $tap_pl

# ==============================================================================
# Labels, ports and output
# ==============================================================================
#
# PL and VOS leave on Metal4 at the top edge, which faces the array. PLE,
# OSE and VDD leave at the bottom edge.

foreach v $vias {
    lassign $v net rx
    if {[lindex $v 2] ne {}} continue
    if {$net in $input_nets} { port_label $net 4 $rx [expr {$bottom + 0.15}] 0.2 }
    if {$net in $port_nets} { port_label $net 4 $rx [expr {$top - 0.25}] 0.2 }
}
port_label VSS 1 1.0 0.25 0.2

# VPL on the top well tap
lassign [bbox pl4P] x1 y1 x2 y2
port_label VPL 1 [expr {($x1 + $x2) / 2.0}] [expr {$top - 0.6}] 0.2

finish kairel_pldrv {PLE OSE PL VOS VDD VPL VSS} $out_dir
quit -noprompt
