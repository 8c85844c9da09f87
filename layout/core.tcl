# ==============================================================================
# core.tcl  Magic layout of the kairel_preamp core
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

set out_dir build/core
file mkdir $out_dir

source [file join [file dirname [info script]] primitives.tcl]

# ------------------------------------------------------------------------------
# Transistor strip
# ------------------------------------------------------------------------------
#
# Two device rows with four wiring channels of Metal3 tracks. Lower-row
# drains and sources rise to channel 1 and their gates drop to channel 0;
# upper-row drains and sources drop to channel 2 and their gates rise to
# channel 3. Metal2 stubs reach the tracks, and a net that uses several
# channels is joined by a Metal4 riser. A substrate tap strip runs under
# the lower row and well tap strips over the upper row.

set track_pitch 0.50
set edge        0.35

# The generator labels only the first two diffusions of a two-finger
# device, so the third (D2) is found from their pitch.
proc device_pins {inst terms} {
    set pins {}
    foreach {term net} $terms {
        if {$term eq "D2"} {
            lassign [pin $inst D0] x0 y0
            lassign [pin $inst S1] x1 y1
            lappend pins [list $term [expr {2 * $x1 - $x0}] $y0 $net]
        } else {
            lassign [pin $inst $term] x y
            lappend pins [list $term $x $y $net]
        }
    }
    return $pins
}

# Rows hold {inst kind params terms}, {gap width} or {at x}; capacity is the track
# count of each channel; an exit {net channel x} takes a net's track to a
# riser of the caller's. Returns the track heights by net and channel.
proc build_strip {x0 y0 lower upper capacity exits} {
    global track_pitch edge

    # channel 0 and lower row
    set tap_y    [expr {$y0 + 0.25}]
    set c0       [expr {$y0 + 0.7}]
    set h0       [expr {2 * $edge + ([lindex $capacity 0] - 1) * $track_pitch}]
    set low_y    [expr {$c0 + $h0 + 0.2}]

    # lower row
    set x $x0
    set low_top $low_y
    set pins {}
    foreach item $lower {
        if {[lindex $item 0] eq "gap"} { set x [expr {$x + [lindex $item 1]}]; continue }
        if {[lindex $item 0] eq "at"} { set x [expr {max($x, [lindex $item 1])}]; continue }
        lassign $item inst kind params terms
        set b [device $inst $kind [concat $params {topc 0 botc 1}] $x $low_y]
        set low_top [expr {max($low_top, [lindex $b 3])}]
        foreach p [device_pins $inst $terms] {
            lassign $p term px py net
            if {[string match G* $term] && [dict exists $params viagate]} {
                set py [gate_drop $px $py -1]
            } elseif {[dict exists $params viagate]} {
                # the contact pad of a narrow device is under the Metal1 area rule
                rect m1 [expr {$px - 0.13}] [expr {$py - 0.08}] [expr {$px + 0.13}] [expr {$py + 0.3}]
            }
            lappend pins [list $net [expr {[string match G* $term] ? 0 : 1}] $px $py]
        }
        set x [expr {[lindex $b 2] + 0.3}]
    }
    set right $x

    # channels 1 and 2
    set c1 [expr {$low_top + 0.2}]
    set h1 [expr {2 * $edge + ([lindex $capacity 1] - 1) * $track_pitch}]
    set c2 [expr {$c1 + $h1}]
    set h2 [expr {2 * $edge + ([lindex $capacity 2] - 1) * $track_pitch}]
    set up_y [expr {$c2 + $h2 + 0.1}]

    # upper row
    set x $x0
    set up_top $up_y
    foreach item $upper {
        if {[lindex $item 0] eq "gap"} { set x [expr {$x + [lindex $item 1]}]; continue }
        if {[lindex $item 0] eq "at"} { set x [expr {max($x, [lindex $item 1])}]; continue }
        lassign $item inst kind params terms
        set b [device $inst $kind [concat $params {topc 1 botc 0}] $x $up_y]
        set up_top [expr {max($up_top, [lindex $b 3])}]
        foreach p [device_pins $inst $terms] {
            lassign $p term px py net
            if {[string match G* $term] && [dict exists $params viagate]} {
                set py [gate_drop $px $py 1]
            }
            lappend pins [list $net [expr {[string match G* $term] ? 3 : 2}] $px $py]
        }
        set x [expr {[lindex $b 2] + 0.3}]
    }
    set right [expr {max($right, $x)}]

    # one well per run of one flavour
    set wells {}
    set run {}
    foreach item $upper {
        if {[lindex $item 0] in {gap at}} continue
        lassign $item inst kind
        switch $kind {
            sg13_lv_pmos { set flavour lv; set net VDD }
            sg13_hv_pmos { set flavour hv; set net VPL }
            default { set flavour none; set net {} }
        }
        lassign [bbox $inst] bx1 by1 bx2 by2
        if {$run ne {} && [lindex $run 1] eq $flavour} {
            lset run 3 $bx2
        } else {
            if {$run ne {} && [lindex $run 1] ne "none"} { lappend wells $run }
            set run [list $net $flavour $bx1 $bx2]
        }
    }
    if {$run ne {} && [lindex $run 1] ne "none"} { lappend wells $run }

    # channel 3 and the well taps
    set c3 [expr {$up_top + 0.2}]
    set h3 [expr {2 * $edge + ([lindex $capacity 3] - 1) * $track_pitch}]
    set ntap_y [expr {$c3 + $h3 + 0.25}]
    set top [expr {$ntap_y + 0.6}]
    set bases [list $c0 $c1 $c2 $c3]
    set spans_y [list [list $c0 [expr {$c0 + $h0}]] [list $c1 [expr {$c1 + $h1}]] \
                      [list $c2 [expr {$c2 + $h2}]] [list $c3 [expr {$c3 + $h3}]]]

    # spans per net and channel
    array set lo {}
    array set hi {}
    foreach p $pins {
        lassign $p net ch px py
        set key $net,$ch
        if {![info exists lo($key)]} { set lo($key) $px; set hi($key) $px }
        set lo($key) [expr {min($lo($key), $px)}]
        set hi($key) [expr {max($hi($key), $px)}]
    }
    foreach e $exits {
        lassign $e net ch ex
        set key $net,$ch
        if {![info exists lo($key)]} { set lo($key) $ex; set hi($key) $ex }
        set lo($key) [expr {min($lo($key), $ex)}]
        set hi($key) [expr {max($hi($key), $ex)}]
    }

    # exits fixed by a neighbouring strip, then the well risers, as they
    # have the least room
    foreach e $exits {
        if {[llength $e] > 3} { reserve_riser [lindex $e 2] $y0 $top }
    }
    set well_risers {}
    foreach w $wells {
        lassign $w net flavour x1 x2
        set rx [claim_riser [expr {($x1 + $x2) / 2.0}] $c2 $ntap_y [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]]
        lappend well_risers [list $net $rx]
        set lo($net,2) [expr {min($lo($net,2), $rx)}]
        set hi($net,2) [expr {max($hi($net,2), $rx)}]
    }

    # exits
    set placed_exits {}
    foreach e $exits {
        lassign $e net ch ex
        if {[llength $e] > 3} { set rx $ex } else { set rx [claim_riser $ex $y0 $top] }
        lappend placed_exits [list $net $ch $rx]
        set key $net,$ch
        if {![info exists lo($key)]} { set lo($key) $rx; set hi($key) $rx }
        set lo($key) [expr {min($lo($key), $rx)}]
        set hi($key) [expr {max($hi($key), $rx)}]
    }

    # risers between channels and to the substrate taps
    set nets {}
    foreach key [array names lo] { lappend nets [lindex [split $key ,] 0] }
    set nets [lsort -unique $nets]
    array set riser {}
    foreach net $nets {
        set chans {}
        foreach ch {0 1 2 3} { if {[info exists lo($net,$ch)]} { lappend chans $ch } }
        set ylo [lindex $spans_y [lindex $chans 0] 0]
        set yhi [lindex $spans_y [lindex $chans end] 1]
        if {$net eq "VSS"} { set ylo $tap_y }
        if {[llength $chans] < 2 && $net ne "VSS"} continue
        set a -1e9; set b 1e9
        foreach ch $chans { set a [expr {max($a, $lo($net,$ch))}]; set b [expr {min($b, $hi($net,$ch))}] }
        set rx {}
        foreach e $placed_exits {
            if {[lindex $e 0] ne $net} continue
            set near 1
            foreach ch $chans {
                if {[lindex $e 2] < $lo($net,$ch) - 1.5 || [lindex $e 2] > $hi($net,$ch) + 1.5} { set near 0 }
            }
            if {$near} { set rx [lindex $e 2] }
        }
        if {$rx eq {}} { set rx [claim_riser [expr {($a + $b) / 2.0}] $ylo $yhi] }
        set riser($net) [list $rx $ylo $yhi $chans]
        foreach ch $chans {
            set lo($net,$ch) [expr {min($lo($net,$ch), $rx)}]
            set hi($net,$ch) [expr {max($hi($net,$ch), $rx)}]
        }
    }

    # track assignment
    set tracks [dict create]
    foreach ch {0 1 2 3} {
        set spans {}
        foreach key [array names lo *,$ch] {
            set net [lindex [split $key ,] 0]
            if {$hi($key) - $lo($key) < 0.7} {
                set mid [expr {($lo($key) + $hi($key)) / 2.0}]
                set lo($key) [expr {$mid - 0.35}]
                set hi($key) [expr {$mid + 0.35}]
            }
            lappend spans [list $net [expr {$lo($key) - 0.25}] [expr {$hi($key) + 0.25}]]
        }
        set packed [pack_tracks $spans]
        dict for {net k} $packed {
            if {$k >= [lindex $capacity $ch]} { error "channel $ch needs [expr {[llength [lsort -unique [dict values $packed]]]}] tracks" }
            set ty [expr {[lindex $bases $ch] + $edge + $k * $track_pitch}]
            dict set tracks $net,$ch $ty
            dict set tracks span,$net,$ch [list $lo($net,$ch) $hi($net,$ch)]
            wire m3 0.2 [expr {$lo($net,$ch) - 0.05}] $ty [expr {$hi($net,$ch) + 0.05}] $ty
        }
    }

    # stubs
    foreach p $pins {
        lassign $p net ch px py
        set ty [dict get $tracks $net,$ch]
        set dir [expr {$ty > $py ? 1 : -1}]
        set end [expr {$ty + $dir * 0.05}]
        if {abs($end - $py) < 0.6} { set end [expr {$py + $dir * 0.6}] }
        wire m2 0.2 $px [expr {$py - $dir * 0.05}] $px $end
        cut 2 $px $ty
    }

    # risers
    foreach net [array names riser] {
        lassign $riser($net) rx ylo yhi chans
        wire m4 0.2 $rx [expr {$ylo - 0.05}] $rx [expr {$yhi + 0.05}]
        foreach ch $chans { cut 3 $rx [dict get $tracks $net,$ch] }
        if {$net eq "VSS"} { stack 1 4 $rx $tap_y }
    }
    foreach wr $well_risers {
        lassign $wr net rx
        set ty [dict get $tracks $net,2]
        wire m4 0.2 $rx [expr {$ty - 0.05}] $rx $ntap_y
        cut 3 $rx $ty
        stack 1 4 $rx $ntap_y
    }
    dict set tracks exits $placed_exits

    # substrate tap strip
    rect psc [expr {$x0 + 0.1}] [expr {$tap_y - 0.08}] [expr {$right - 0.4}] [expr {$tap_y + 0.08}]
    rect psd [expr {$x0 + 0.03}] [expr {$tap_y - 0.15}] [expr {$right - 0.33}] [expr {$tap_y + 0.15}]
    rect m1  [expr {$x0 + 0.05}] [expr {$tap_y - 0.13}] [expr {$right - 0.35}] [expr {$tap_y + 0.13}]

    # wells and their tap strips
    foreach w $wells {
        lassign $w net flavour x1 x2
        rect nwell $x1 $up_y $x2 [expr {$ntap_y + ($flavour eq "hv" ? 0.8 : 0.65)}]
        if {$flavour eq "hv"} { set c hvnsc; set d hvnsd; set inset 0.7 } else { set c nsc; set d nsd; set inset 0.4 }
        rect $c [expr {$x1 + $inset}] [expr {$ntap_y - 0.08}] [expr {$x2 - $inset}] [expr {$ntap_y + 0.08}]
        rect $d [expr {$x1 + $inset - 0.07}] [expr {$ntap_y - 0.15}] [expr {$x2 - $inset + 0.07}] [expr {$ntap_y + 0.15}]
        rect m1 [expr {$x1 + $inset - 0.05}] [expr {$ntap_y - 0.13}] [expr {$x2 - $inset + 0.05}] [expr {$ntap_y + 0.13}]
    }

    dict set tracks right $right
    dict set tracks top $top
    dict set tracks tap_y $tap_y
    dict set tracks ntap_y $ntap_y
    return $tracks
}

# level shifter rows; flip mirrors them
proc shifter_devices {tag in s sb flip} {
    set inb INB_$tag
    set lower [list \
        [list pdc_$tag sg13_hv_nmos {w 2.0 l 0.45} [list D $s G $inb S VSS]] \
        [list pdn_$tag sg13_hv_nmos {w 2.0 l 0.45} [list D VSS G $in S $sb]] \
        {gap 1.1} \
        [list inn_$tag sg13_lv_nmos {w 0.42 l 0.13 viagate 0} [list D VSS G $in S $inb]]]
    set upper [list \
        [list ldc_$tag sg13_hv_pmos {w 0.5 l 0.9} [list D $s G $sb S VPL]] \
        {gap -0.9} \
        [list ldn_$tag sg13_hv_pmos {w 0.5 l 0.9} [list D VPL G $s S $sb]] \
        {gap 0.5} \
        [list inp_$tag sg13_lv_pmos {w 0.84 l 0.13 viagate 0} [list D VDD G $in S $inb]]]
    if {$flip} {
        set lower [lreverse $lower]
        set upper [lreverse $upper]
    }
    return [list $lower $upper]
}

# plate switch rows
proc plate_devices {tag f s sb} {
    set lower [list \
        [list tgn_$tag sg13_hv_nmos {w 0.6 l 0.45} [list D VOS G $s S $f]] \
        [list off_$tag sg13_hv_nmos {w 0.6 l 0.45} [list D $f G $sb S VSS]]]
    set upper [list \
        [list tgp_$tag sg13_hv_pmos {w 1.2 l 0.45} [list D VOS G $sb S $f]] \
        {gap -1.0}]
    return [list $lower $upper]
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
#
# Unit: Metal5 plate 2.74 x 3.24 um with the MIM (1.54 um) in its upper part
# and the Via4 tab below it, so that the via keeps 0.81 um from the MIM.
# The top-plate pad (TopMetal1, 1.64 um) is the generator's.

set unit_w      2.74
set unit_h      3.24
set unit_params {w 1.54 l 1.54 wmin 1.14 lmin 1.14}
set pitch_x     3.04

# unit with its plate corner at (x,y)
proc unit {inst x y} {
    global unit_w unit_params
    device $inst cap_cmim $unit_params $x [expr {$y + 0.5}]
    rect m5 $x $y [expr {$x + $unit_w}] [expr {$y + 0.55}]
}

# unit tab down to a Metal4 bus
proc unit_tap {x y bus_y} {
    set cx [expr {$x + 1.37}]
    set cy [expr {$y + 0.17}]
    via 4 $cx $cy
    via 3 $cx $cy
    wire m3 0.2 $cx [expr {$cy - 0.1}] $cx [expr {$bus_y + 0.1}]
    cut 3 $cx $bus_y
    rect m4 [expr {$cx - 0.1}] [expr {$bus_y - 0.15}] [expr {$cx + 0.1}] [expr {$bus_y + 0.15}]
    return $cx
}

# ==============================================================================
# Top cell
# ==============================================================================

load kairel_preamp
box values 0 0 0 0

# riser from a track
proc riser {x y1 y2 {level 4}} {
    global metal
    wire [lindex $metal $level] 0.2 $x [expr {min($y1,$y2) - 0.05}] $x [expr {max($y1,$y2) + 0.05}]
    cut [expr {$level - 1}] $x $y1
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
#
# C_F and C_C lie over the level shifters of the transistor strip, whose
# nets are still during a read, and the amplifier sits in the gap between
# them. The BL bar runs above them; the array and the plate strip sit
# above the bar, and C_OS0 and the compensation cap lie over the plate
# strip.

set ax        1.0
set cf_x      $ax
set cf_size   [expr {19.95 + 1.2}]
set cf0_size  [expr {17.08 + 1.2}]
set cc_x      [expr {$cf_x + $cf_size + 5.0}]
set cc_size   [expr {23.04 + 1.2}]
set cap_top   $cc_size
set bar_lo    [expr {$cap_top + 0.84}]
set bar_hi    [expr {$bar_lo + 1.9}]
set column_x  [expr {$ax + 25.66 + 0.64}]
set plate_x   [expr {$column_x + 5 * 0.55 + 0.35}]
set band_y    [expr {$cap_top + 0.6}]

# ------------------------------------------------------------------------------
# Main strip: amplifier, auto-zero switch and level shifters
# ------------------------------------------------------------------------------

# The amplifier sits under the gap between the caps, where G comes down,
# so that neither G nor OUT runs under a plate.
set strip_x $ax
set amp_x [expr {$cf_x + $cf_size + 0.4}]
set amp_lower [list \
    [list at $amp_x] \
    {ampN sg13_lv_nmos {w 2.2 l 0.5} {D OUT G G S VSS}} \
    {gap 1.1} \
    {azN sg13_hv_nmos {w 1.0 l 0.45} {D G G RSTH S OUT}} \
    {gap 1.1}]
set amp_upper [list \
    [list at $amp_x] \
    {ampP sg13_lv_pmos {w 3.0 l 0.5 nf 2} {D0 OUT G0 G S1 VDD D2 OUT G1 G}} \
    {gap 0.5}]

# Alternate shifters are mirrored so that thin devices pair up in one well
# and thick ones share theirs.
set lower {}
set upper {}
set flip 0
foreach {tag in s sb} {R RST RSTH RSTHB H BUSY SBH SH 0 CODE0 S0 SB0 1 CODE1 S1 SB1 2 CODE2 S2 SB2 3 CODE3 S3 SB3 X HS SX SBX} {
    lassign [shifter_devices $tag $in $s $sb $flip] l u
    if {$tag eq "1"} {
        set lower [concat $lower $amp_lower]
        set upper [concat $upper $amp_upper]
    } elseif {$tag ne "R" && !$flip} {
        lappend upper {gap -0.9}
    }
    set lower [concat $lower $l]
    set upper [concat $upper $u]
    set flip [expr {1 - $flip}]
}

# C_FX's switches close the strip, under C_FX at its right end: the FB
# switch in two fingers, then the BL switch.
lappend lower {gap 0.6} \
    {fxF sg13_hv_nmos {w 2.0 l 0.45 nf 2} {D0 FX G0 SBX S1 FB D2 FX G1 SBX}} \
    {fxB sg13_hv_nmos {w 1.0 l 0.45} {D FX G SX S BL}}
set cfx_x [expr {$cc_x + 23.04 + 1.2 + 0.6}]

# exits: G up between the caps, VSS up to the dummy ring, the plate
# switch gates and supplies up to the plate strip, FB up to C_F0's tab,
# FX up to C_FX, and BL up under C_C's own plate, which is BL, to the
# reset device's landing under the bar
set plate_x0 [expr {$plate_x + 0.2}]
set exits [list [list G 3 [expr {$cc_x - 0.75}]] [list VSS 1 [expr {$ax + 1.37}]] \
    [list FB 1 [expr {$cf_x + $cf0_size + 0.9}]] [list FX 1 [expr {$cfx_x + 2.0}]] \
    [list BL 1 [expr {$cc_x + 23.04 + 1.2 - 0.69}]]]
set k 0
foreach {s sb} {SH SBH S0 SB0 S1 SB1 S2 SB2 S3 SB3} {
    lappend exits [list $s 3 [expr {$plate_x0 + 0.4 + 3.4 * $k}]]
    lappend exits [list $sb 3 [expr {$plate_x0 + 1.1 + 3.4 * $k}]]
    incr k
}
lappend exits [list RST 0 [expr {$plate_x + 18.6}]] [list VSS 1 [expr {$plate_x - 0.9}]] \
    [list VPL 2 [expr {$plate_x - 0.3}]]
set main [build_strip $strip_x 0 $lower $upper {5 6 7 8} $exits]

array set main_exit {}
foreach e [dict get $main exits] { lappend main_exit([lindex $e 0],[lindex $e 1]) [lindex $e 2] }

# ------------------------------------------------------------------------------
# Plate strip: plate switches and bitline reset
# ------------------------------------------------------------------------------

set lower {}
set upper {}
foreach {tag f s sb} {H FH SH SBH 0 F0 S0 SB0 1 F1 S1 SB1 2 F2 S2 SB2 3 F3 S3 SB3} {
    lassign [plate_devices $tag $f $s $sb] l u
    set lower [concat $lower $l {{gap 0.54}}]
    set upper [concat $upper $u {{gap 1.73}}]
}
lappend lower {gap 1.1} \
    {blN sg13_lv_nmos {w 2.0 l 0.13} {D BL G RST S VSS}}

set exits {}
foreach net {SH SBH S0 SB0 S1 SB1 S2 SB2 S3 SB3 RST} {
    lappend exits [list $net 0 [lindex $main_exit($net,[expr {$net eq "RST" ? 0 : 3}]) end] fixed]
}
lappend exits [list VSS 1 [lindex $main_exit(VSS,1) end] fixed] [list VPL 2 [lindex $main_exit(VPL,2) end] fixed]

# The far plates leave on the left, each up its own Metal3 column next to
# the array. Columns are ordered as their tracks, so no track crosses
# another column.
array set column {}
set k 0
foreach net {FH F0 F1 F2 F3} {
    set column($net) [expr {$column_x + 0.55 * $k}]
    lappend exits [list $net 1 $column($net) fixed]
    incr k
}
lappend exits [list VOS 1 [expr {$plate_x + 3.5}]] [list BL 1 [expr {$plate_x + 20.3}]] \
    [list VSS 1 [expr {$plate_x + 13.5}]]
set plates [build_strip $plate_x $band_y $lower $upper {4 8 5 3} $exits]
array set plate_exit {}
foreach e [dict get $plates exits] { lappend plate_exit([lindex $e 0],[lindex $e 1]) [lindex $e 2] }

# risers between the strips
foreach net {SH SBH S0 SB0 S1 SB1 S2 SB2 S3 SB3} {
    set x $plate_exit($net,0)
    if {abs($x - [lindex $main_exit($net,3) end]) > 0.001} { error "riser of $net moved" }
    riser $x [dict get $main $net,3] [dict get $plates $net,0]
    cut 3 $x [dict get $plates $net,0]
}
foreach {net chm chp} {RST 0 0 VSS 1 1 VPL 2 2} {
    set x [lindex $plate_exit($net,$chp) 0]
    riser $x [dict get $main $net,$chm] [dict get $plates $net,$chp]
    cut 3 $x [dict get $plates $net,$chp]
}

# column order against track order
set previous -1
foreach net {FH F0 F1 F2 F3} {
    set ty [dict get $plates $net,1]
    if {$ty <= $previous} { error "track of $net lies below the column to its left" }
    set previous $ty
}

# ------------------------------------------------------------------------------
# C_OS array
# ------------------------------------------------------------------------------
#
# Binary bits in three rows of five around bit 0, common centroid. The
# half-step pair has a row of its own above them. Dummy units (both plates
# on VSS) ring the array. Every row of bit units carries the same BL strap
# over the same span, which ends 0.6 um past the outer units, so that each
# unit sees the same strap. The straps meet a BL spine on the left.

# The array sits high enough that every bus lies above the tracks that
# its column comes from.
set highest 0
foreach net {FH F0 F1 F2 F3} { set highest [expr {max($highest, [dict get $plates $net,1])}] }
set ay [expr {max($bar_hi + 0.6, $highest + 0.5 - 3.54 - 0.8)}]
set col_x {}
foreach c {0 1 2 3 4} { lappend col_x [expr {$ax + 6.33 + $c * $pitch_x}] }
set ring_left  $ax
set ring_right [expr {$ax + 22.92}]
set row_y [dict create ring_b [expr {$ay}] r0 [expr {$ay + 3.54}] r1 [expr {$ay + 7.08}] \
               r2 [expr {$ay + 10.62}] r3 [expr {$ay + 14.16}] ring_t [expr {$ay + 17.7}]]
set bus_off {F3 0.8 F2 1.4 F1 1.4 F0 2.0}
set layout_rows {r0 {3 2 3 2 3} r1 {3 1 0 1 3} r2 {3 2 3 2 3}}

set n 0
array set bus_from {}
foreach {row bits} $layout_rows {
    set y [dict get $row_y $row]
    foreach bit $bits x $col_x {
        unit cu$n $x $y
        set net F$bit
        set bus_y [expr {$y + [dict get $bus_off $net]}]
        set tx [unit_tap $x $y $bus_y]
        if {![info exists bus_from($net,$row)] || $tx < $bus_from($net,$row)} { set bus_from($net,$row) $tx }
        incr n
    }
    # BL strap
    set pad_lo [expr {$y + 1.05}]
    rect m6 [expr {$ax + 3.83}] $pad_lo [expr {[lindex $col_x end] + $unit_w + 0.6}] [expr {$pad_lo + 1.64}]
}

# half-step pair: Ha (BL to HM) and Hb (HM to FH), then dummies
set y [dict get $row_y r3]
set ha_x [lindex $col_x 0]
set hb_x [expr {$ha_x + 5.3}]
unit cha $ha_x $y
unit chb $hb_x $y
via 4 [expr {$hb_x + 1.37}] [expr {$y + 0.17}]
via 3 [expr {$hb_x + 1.37}] [expr {$y + 0.17}]
rect m6 [expr {$ax + 3.83}] [expr {$y + 1.05}] [expr {$ha_x + 2.19}] [expr {$y + 2.69}]

# HM: Ha's plate reaches out to a TopVia1 under Hb's pad
set hm_via_x [expr {$ha_x + 4.46}]
set hm_via_y [expr {$y + 1.87}]
rect m5 [expr {$ha_x + 2.5}] [expr {$hm_via_y - 0.41}] [expr {$hm_via_x + 0.41}] [expr {$hm_via_y + 0.41}]
rect via5 [expr {$hm_via_x - 0.31}] [expr {$hm_via_y - 0.31}] [expr {$hm_via_x + 0.31}] [expr {$hm_via_y + 0.31}]
rect m6 [expr {$ha_x + 3.83}] [expr {$y + 1.05}] [expr {$hb_x + 2.19}] [expr {$y + 2.69}]

# dummies, plates and pads on VSS
set dummies {}
foreach x [list [expr {$hb_x + 3.28}] [expr {$hb_x + 6.56}]] { lappend dummies [list $x $y] }
foreach row {r3 r0 r1 r2} {
    lappend dummies [list $ring_left [dict get $row_y $row]] [list $ring_right [dict get $row_y $row]]
}
foreach row {ring_b ring_t} {
    foreach x [concat [list $ring_left [expr {$ax + 3.165}]] $col_x [list $ring_right]] {
        lappend dummies [list $x [dict get $row_y $row]]
    }
}
set n 0
foreach d $dummies {
    lassign $d x y
    unit cd$n $x $y
    incr n
}

# Dummy plates merge into one ring of Metal5, and so do their pads on
# TopMetal1; a TopVia1 in the gap by the half-step row joins the two.
set yb [dict get $row_y ring_b]
set yt [expr {[dict get $row_y ring_t] + $unit_h}]
rect m5 $ring_left $yb [expr {$ring_left + $unit_w}] $yt
rect m5 $ring_right $yb [expr {$ring_right + $unit_w}] $yt
rect m5 $ring_left $yb [expr {$ring_right + $unit_w}] [expr {$yb + $unit_h}]
rect m5 $ring_left [dict get $row_y ring_t] [expr {$ring_right + $unit_w}] $yt
set y3 [dict get $row_y r3]
rect m5 [expr {$hb_x + 3.28}] $y3 [expr {$ring_right + $unit_w}] [expr {$y3 + $unit_h}]
rect m6 [expr {$ring_left + 0.55}] [expr {$yb + 1.05}] [expr {$ring_left + 2.19}] [expr {$yt - 0.55}]
rect m6 [expr {$ring_right + 0.55}] [expr {$yb + 1.05}] [expr {$ring_right + 2.19}] [expr {$yt - 0.55}]
rect m6 [expr {$ring_left + 0.55}] [expr {$yb + 1.05}] [expr {$ring_right + 2.19}] [expr {$yb + 2.69}]
rect m6 [expr {$ring_left + 0.55}] [expr {$yt - 2.19}] [expr {$ring_right + 2.19}] [expr {$yt - 0.55}]
rect m6 [expr {$hb_x + 3.28 + 0.55}] [expr {$y3 + 1.05}] [expr {$ring_right + 2.19}] [expr {$y3 + 2.69}]
set ring_via_x [expr {$hb_x + 6.56 + $unit_w + 0.995}]
rect via5 [expr {$ring_via_x - 0.31}] [expr {$y3 + 1.56}] [expr {$ring_via_x + 0.31}] [expr {$y3 + 2.18}]

# BL spine on the left, up to a TopVia2 at its top
set spine_x1 [expr {$ax + 3.83}]
set spine_x2 [expr {$ax + 5.73}]
set spine_top [expr {[dict get $row_y r3] + 2.69}]
set spine_bottom [expr {[dict get $row_y r0] + 1.05}]
rect m6 $spine_x1 $spine_bottom $spine_x2 $spine_top
set bl_via6_y [expr {$spine_bottom + 0.95}]
rect via6 $spine_x1 [expr {$bl_via6_y - 0.95}] $spine_x2 [expr {$bl_via6_y + 0.95}]

# HM bleed device under Ha's own plate, with its own substrate tap, so
# that HM stays within the half-step pair
set hm_x [expr {$ha_x + 0.2}]
set hm_y [expr {$y3 + 0.75}]
device hmN sg13_hv_nmos {w 0.3 l 0.45 viasrc 0 viagate 0 topc 1 botc 0} $hm_x $hm_y
lassign [pin hmN D] hmd_x hmd_y
lassign [pin hmN S] hms_x hms_y
lassign [pin hmN G] hmg_x hmg_y
set tap_x [expr {$hms_x + 0.75}]
rect hvpsc [expr {$tap_x - 0.08}] [expr {$hms_y - 0.3}] [expr {$tap_x + 0.08}] [expr {$hmg_y + 0.08}]
rect hvpsd [expr {$tap_x - 0.15}] [expr {$hms_y - 0.37}] [expr {$tap_x + 0.15}] [expr {$hmg_y + 0.15}]
rect m1 [expr {$tap_x - 0.13}] [expr {$hms_y - 0.35}] [expr {$tap_x + 0.13}] [expr {$hmg_y + 0.13}]
rect m1 [expr {$hmg_x - 0.1}] [expr {$hmg_y - 0.08}] [expr {$tap_x + 0.13}] [expr {$hmg_y + 0.08}]
rect m1 [expr {$hms_x - 0.13}] [expr {$hms_y - 0.13}] [expr {$tap_x + 0.13}] [expr {$hmg_y + 0.08}]
rect m1 [expr {$hmd_x - 0.13}] [expr {$hmd_y - 0.3}] [expr {$hmd_x + 0.13}] [expr {$hmd_y + 0.08}]
stack 2 4 $hmd_x $hmd_y

# Ha's tab down to the bleed drain on Metal4
set tab_hx [expr {$ha_x + 1.37}]
set tab_hy [expr {$y3 + 0.17}]
via 4 $tab_hx $tab_hy
wire m4 0.2 $hmd_x $tab_hy $tab_hx $tab_hy
wire m4 0.2 $hmd_x $tab_hy $hmd_x $hmd_y

# The far unit makes up the load on HM. Under Hb's plate (FH) lies a
# stack of plates, Metal4 and Metal2 on HM between Metal3 and Metal1 on
# FH, which adds to Hb what HM carries to other nets, so that the pair
# still gives half a unit. Its height is set from the extracted netlist.
set makeup_height 2.5
set makeup_lo [expr {$y3 + 0.6}]
set makeup_hi [expr {$makeup_lo + $makeup_height}]
set makeup_mid [expr {($makeup_lo + $makeup_hi) / 2.0}]
rect m4 [expr {$hb_x + 0.1}] $makeup_lo [expr {$hb_x + 2.64}] $makeup_hi
rect m3 [expr {$hb_x + 0.75}] [expr {$y3 + 0.02}] [expr {$hb_x + 2.64}] [expr {$makeup_hi + 0.05}]
rect m2 [expr {$hb_x + 0.1}] $makeup_lo [expr {$hb_x + 2.0}] $makeup_hi
rect m1 [expr {$hb_x + 0.1}] $makeup_lo [expr {$hb_x + 2.64}] $makeup_hi
stack 2 4 [expr {$hb_x + 0.32}] $makeup_mid
stack 1 3 [expr {$hb_x + 2.43}] $makeup_mid
set hm_run_y [expr {$makeup_hi - 0.2}]
wire m4 0.2 $hmd_x $hmd_y $hmd_x $hm_run_y
wire m4 0.2 $hmd_x $hm_run_y [expr {$hb_x + 0.2}] $hm_run_y

# FH leaves on Metal3 straight to its column, the leftmost
set fh_y [expr {$y3 + 1.4}]
wire m3 0.2 [expr {$hb_x + 2.5}] $fh_y $column(FH) $fh_y

# buses out to the columns, and the columns down to their tracks
foreach key [array names bus_from] {
    lassign [split $key ,] net row
    set by [expr {[dict get $row_y $row] + [dict get $bus_off $net]}]
    set cx $column($net)
    wire m4 0.2 $bus_from($key) $by [expr {$cx + 0.05}] $by
    cut 3 $cx $by
    rect m3 [expr {$cx - 0.1}] [expr {$by - 0.15}] [expr {$cx + 0.1}] [expr {$by + 0.15}]
}
foreach net {FH F0 F1 F2 F3} {
    set top [expr {$net eq "FH" ? $fh_y + 0.1 : 0}]
    foreach key [array names bus_from $net,*] {
        set top [expr {max($top, [dict get $row_y [lindex [split $key ,] 1]] + [dict get $bus_off $net] + 0.15)}]
    }
    wire m3 0.2 $column($net) [dict get $plates $net,1] $column($net) $top
}

# ------------------------------------------------------------------------------
# Plate capacitors
# ------------------------------------------------------------------------------

# place a whole-plate MIM with its Metal5 corner at (x,y)
proc plate_cap {inst w x y} {
    device $inst cap_cmim [list w $w l $w] $x $y
}

plate_cap cf0 17.08 $cf_x 0
# C_FX stands 4 um up, so that its tab to FX keeps clear of the MIM below it
set cfx_y 4.0
device cfx cap_cmim {w 5.6 l 18.3} $cfx_x $cfx_y
plate_cap cc 23.04 $cc_x 0
set cap_y [expr {$bar_hi + 0.2}]
set cos0_x $plate_x
set cos0_size [expr {6.63 + 1.2}]
plate_cap cos0 6.63 $cos0_x $cap_y
set cbl_x [expr {$cos0_x + $cos0_size + 0.6}]
set cbl_size [expr {9.3 + 1.2}]
plate_cap cbl 9.3 $cbl_x $cap_y

# ------------------------------------------------------------------------------
# BL
# ------------------------------------------------------------------------------

# bar over the caps, from the spine bridge to the reset device's landing
set blr_x [lindex $plate_exit(BL,1) 0]
rect m6 [expr {$ax + 2.83}] $bar_lo [expr {$blr_x + 0.63}] $bar_hi

# spine to bar over TopMetal2
set bridge_x [expr {($spine_x1 + $spine_x2) / 2.0}]
rect m7 [expr {$bridge_x - 1.0}] $bar_lo [expr {$bridge_x + 1.0}] [expr {$bl_via6_y + 1.0}]
rect via6 $spine_x1 $bar_lo $spine_x2 $bar_hi

# C_F0's and C_FX's top plates join the bar, which reaches over C_FX
rect m6 [expr {$cf_x + 8.0}] [expr {$cf0_size - 0.8}] [expr {$cf_x + 12.0}] $bar_lo
lassign [bbox cfx] fx1 fy1 fx2 fy2
rect m6 [expr {$fx1 + 1.5}] [expr {$fy2 - 0.8}] [expr {$fx2 - 1.5}] $bar_lo
rect m6 [expr {$blr_x}] $bar_lo [expr {$fx2}] $bar_hi

# C_OS0 and the compensation cap join it over their whole pad width, so
# that no notch is left
rect m6 [expr {$cos0_x + 0.8}] $bar_hi [expr {$cos0_x + $cos0_size - 0.8}] [expr {$cap_y + 0.8}]
rect m6 [expr {$cbl_x + 0.8}] $bar_hi [expr {$cbl_x + $cbl_size - 0.8}] [expr {$cap_y + 0.8}]

# C_C's bottom plate comes up to the bar on a Metal5 tab
set tab_x [expr {$cc_x + 14.0}]
set tab_y [expr {($bar_lo + $bar_hi) / 2.0}]
rect m5 [expr {$tab_x - 0.41}] [expr {$cap_top - 0.5}] [expr {$tab_x + 0.41}] [expr {$tab_y + 0.41}]
rect via5 [expr {$tab_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$tab_x + 0.31}] [expr {$tab_y + 0.31}]

# down to the reset device from a Metal5 landing under the bar
rect m5 [expr {$blr_x - 0.41}] [expr {$tab_y - 0.41}] [expr {$blr_x + 0.41}] [expr {$tab_y + 0.41}]
rect via5 [expr {$blr_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$blr_x + 0.31}] [expr {$tab_y + 0.31}]
via 4 $blr_x $tab_y
riser $blr_x [dict get $plates BL,1] $tab_y

# ------------------------------------------------------------------------------
# G, FB, VOS and the grounds
# ------------------------------------------------------------------------------

# G: C_C's top plate out to its left, down to Metal4 and to the strip
set g_x [lindex $main_exit(G,3) 0]
set g_y [expr {$cap_top / 2.0}]
rect m6 [expr {$g_x - 0.63}] [expr {$g_y - 0.82}] [expr {$cc_x + 3.0}] [expr {$g_y + 0.82}]
rect m5 [expr {$g_x - 0.41}] [expr {$g_y - 0.41}] [expr {$g_x + 0.41}] [expr {$g_y + 0.41}]
rect via5 [expr {$g_x - 0.31}] [expr {$g_y - 0.31}] [expr {$g_x + 0.31}] [expr {$g_y + 0.31}]
via 4 $g_x $g_y
riser $g_x [dict get $main G,3] $g_y

# FB: C_F0's bottom plate reaches the left edge, and a tab on its right
# takes it down to the track that runs to the FB switch
set fb_x [expr {$cf_x - 1.0}]
rect m5 $fb_x [expr {$cap_top / 2.0 - 1.0}] [expr {$cf_x + 0.5}] [expr {$cap_top / 2.0 + 1.0}]
set fbr_x [lindex $main_exit(FB,1) 0]
set fbr_y [expr {$cf0_size / 2.0}]
rect m5 [expr {$cf_x + $cf0_size - 0.5}] [expr {$fbr_y - 0.41}] [expr {$fbr_x + 0.41}] [expr {$fbr_y + 0.41}]
via 4 $fbr_x $fbr_y
riser $fbr_x [dict get $main FB,1] $fbr_y

# FX: C_FX's bottom plate comes down on a tab under it to the switches
set fxr_x [lindex $main_exit(FX,1) 0]
set fxr_y [expr {$cfx_y - 0.6}]
rect m5 [expr {$fxr_x - 0.41}] [expr {$fxr_y - 0.41}] [expr {$fxr_x + 0.41}] [expr {$cfx_y + 0.3}]
via 4 $fxr_x $fxr_y
riser $fxr_x [dict get $main FX,1] $fxr_y

# BL to the BL switch, down from the reset device's landing. A riser under
# C_FX added 3.9 fF from BL to FX, which is C_F in the standard mode.
set blx_x [lindex $main_exit(BL,1) 0]
if {abs($blx_x - $blr_x) > 0.001} { error "BL riser of the main strip moved off the landing" }
riser $blx_x [dict get $main BL,1] $tab_y

# VOS: C_OS0's bottom plate comes down to the plate strip
set vos_x [lindex $plate_exit(VOS,1) 0]
rect m5 [expr {$vos_x - 0.3}] [expr {$cap_y - 0.6}] [expr {$vos_x + 0.3}] [expr {$cap_y + 0.3}]
via 4 $vos_x [expr {$cap_y - 0.35}]
riser $vos_x [dict get $plates VOS,1] [expr {$cap_y - 0.35}]

# compensation cap's bottom plate to VSS
set vss_x [lindex $plate_exit(VSS,1) end]
rect m5 [expr {$vss_x - 0.3}] [expr {$cap_y - 0.6}] [expr {$vss_x + 0.3}] [expr {$cap_y + 0.3}]
via 4 $vss_x [expr {$cap_y - 0.35}]
riser $vss_x [dict get $plates VSS,1] [expr {$cap_y - 0.35}]

# dummy ring to VSS from the strip
set ring_x [lindex $main_exit(VSS,1) 0]
via 4 $ring_x [expr {$ay + 0.17}]
riser $ring_x [dict get $main VSS,1] [expr {$ay + 0.17}]

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

proc track_label {name strip net ch} {
    lassign [dict get $strip span,$net,$ch] lo hi
    port_label $name 3 [expr {($lo + $hi) / 2.0}] [dict get $strip $net,$ch] 0.2
}

port_label BL 6 [expr {$cf_x + 8.0}] [expr {($bar_lo + $bar_hi) / 2.0}] 1.0
track_label OUT $main OUT 1
port_label FB 5 [expr {$fb_x + 0.5}] [expr {$cap_top / 2.0}] 0.5
track_label RST $main RST 0
foreach k {0 1 2 3} { track_label CODE$k $main CODE$k 0 }
track_label BUSY $main BUSY 0
track_label HS $main HS 0
port_label VOS 5 $vos_x [expr {$cap_y - 0.1}] 0.2
lassign [bbox ampP] x1 y1 x2 y2
port_label VDD 1 [expr {($x1 + $x2) / 2.0}] [dict get $main ntap_y] 0.2
lassign [bbox ldc_3] x1 y1 x2 y2
port_label VPL 1 [expr {($x1 + $x2) / 2.0}] [dict get $main ntap_y] 0.2
port_label VSS 1 [expr {$strip_x + 1.0}] [dict get $main tap_y] 0.2
port_label G 4 $g_x [expr {$g_y - 1.0}] 0.2
foreach net {FH F0 F1 F2 F3} { port_label $net 3 $column($net) [expr {[dict get $plates $net,1] + 0.5}] 0.2 }
port_label HM 4 $hmd_x $hmd_y 0.2

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

finish kairel_preamp {BL OUT FB RST CODE0 CODE1 CODE2 CODE3 BUSY HS VOS VDD VPL VSS} $out_dir
quit -noprompt
