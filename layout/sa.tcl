# ==============================================================================
# sa.tcl  Magic layout of the kairel_sa sense latch
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sa.tcl

set out_dir build/sa
file mkdir $out_dir

source [file join [file dirname [info script]] primitives.tcl]

load kairel_sa
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
#
# Three device rows, mirrored about x = axis: the input pair and the strobe
# inverter's PMOS on top, the regeneration and hold PMOS in the middle, every
# NMOS at the bottom. The top row's gates rise to the OUT and VREF tracks and
# its drains drop to channel A over the well tap strip. The middle row's gates
# and the bottom row's gates meet on the Metal3 tracks of channel B. Sources on
# a supply reach their tap strip on Metal1, and channel A reaches the bottom
# row on Metal4.
#
# drain_out and drain_ref share two tracks of channel A and change places at
# the axis, and so do set and clear in channel B, so that each of a pair has
# the same neighbours. At typ, 1 fF more on one drain node moves the offset by
# about 17 mV, so the rest of the imbalance is trimmed by the length of one
# Metal3 piece (balance, below).

set axis   7.40
set width 13.40

set tap_y   0.30
set row_n   0.75
set row_p   6.10
set ntap_y  9.15
set row_in 11.15

# channel B, bottom up
set track_b [dict create sae_n 2.75 low 3.50 high 4.00 hold 4.75 hold_n 5.25 SAE 5.75]
# channel A, bottom up
set track_a [dict create tail 9.65 low 10.15 high 10.75]
# over the input pair
set track_t [dict create VREF 15.25 SAE 15.25 OUT 15.75]

proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# diffusion x of a placed device: L and R for one finger, or the index of a
# diffusion of a multi-finger device
proc diff {inst side} {
    if {$side eq "L"} { return [lindex [pin $inst D] 0] }
    if {$side eq "R"} { return [lindex [pin $inst S] 0] }
    lassign [pin $inst D0] x0 y0
    lassign [pin $inst S1] x1 y1
    return [expr {$x0 + $side * ($x1 - $x0)}]
}

proc diff_y {inst {term D}} {
    return [lindex [pin $inst $term] 1]
}

# Metal2 from a diffusion to a Metal3 track
proc stub {x y track} {
    set dir [expr {$track > $y ? 1 : -1}]
    wire m2 0.2 $x [expr {$y - $dir * 0.05}] $x [expr {$track + $dir * 0.05}]
    cut 2 $x $track
}

# Gate out on Metal1: a jog along the contact to x_via, then straight to the
# track, where a via stack lands on Metal3. The jog keeps the via clear of a
# drain stub beside the gate.
proc gate_out {inst x_via track} {
    lassign [pin $inst G] gx gy
    rect m1 [expr {min($gx, $x_via) - 0.13}] [expr {$gy - 0.08}] [expr {max($gx, $x_via) + 0.13}] [expr {$gy + 0.08}]
    wire m1 0.2 $x_via $gy $x_via $track
    via 1 $x_via $track
    cut 2 $x_via $track
}

proc track {layer y x1 x2} {
    wire $layer 0.2 [expr {min($x1,$x2) - 0.05}] $y [expr {max($x1,$x2) + 0.05}] $y
}

# Metal1 from a diffusion strip to a tap strip
proc strap {x y tap} {
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $tap
}

# Metal1 bridge between two facing diffusions, with a Metal2 stub from its
# middle when a track is given
proc bridge {x1 x2 y {track {}}} {
    rect m1 [expr {$x1 - 0.13}] [expr {$y - 0.15}] [expr {$x2 + 0.13}] [expr {$y + 0.15}]
    set xm [expr {($x1 + $x2) / 2.0}]
    if {$track ne {}} {
        via 1 $xm $y
        stub $xm $y $track
    }
    return $xm
}

# Metal4 riser from a Metal3 track
proc riser {x y1 y2} {
    wire m4 0.2 $x [expr {min($y1,$y2) - 0.05}] $x [expr {max($y1,$y2) + 0.05}]
    cut 3 $x $y1
}

# ------------------------------------------------------------------------------
# Input pair row
# ------------------------------------------------------------------------------
#
# Fingers A (OUT) and B (VREF) in the order dummy A B B A dummy. Each A drain
# faces a B drain, and every source faces a source or a dummy.

set finger_a {w 3 l 0.4 topc 1 botc 0 viagate 0}
set finger_b $finger_a
set pitch_in 1.70
set left [expr {$axis - 3 * $pitch_in}]
foreach {inst k kind} {dummy_l 0 a pair_a_l 1 a pair_b_l 2 b pair_b_r 3 b pair_a_r 4 a dummy_r 5 a} {
    device $inst sg13_lv_pmos [set finger_$kind] [expr {$left + $k * $pitch_in}] $row_in
}
device sae_p sg13_lv_pmos {w 2 l 0.13 topc 1 botc 0 viagate 0 viasrc 0} [expr {$left - 1.53}] $row_in

# drains and sources down to channel A, each drain to its own side's track
set in_y [diff_y pair_a_l]
set tail_x [list [diff pair_a_l L] [diff pair_b_l R] [diff pair_b_r L] [diff pair_a_r R]]
foreach x $tail_x { stub $x $in_y [dict get $track_a tail] }
set out_left  [diff pair_a_l R]
set out_right [diff pair_a_r L]
set ref_left  [diff pair_b_l L]
set ref_right [diff pair_b_r R]
stub $out_left  $in_y [dict get $track_a low]
stub $out_right $in_y [dict get $track_a high]
stub $ref_left  $in_y [dict get $track_a high]
stub $ref_right $in_y [dict get $track_a low]

# gates up to OUT and VREF
foreach inst {pair_a_l pair_a_r} {
    set x [lindex [pin $inst G] 0]
    gate_out $inst $x [dict get $track_t OUT]
    lappend out_gate_x $x
}
foreach inst {pair_b_l pair_b_r} {
    set x [lindex [pin $inst G] 0]
    gate_out $inst $x [dict get $track_t VREF]
    lappend ref_gate_x $x
}
track m3 [dict get $track_t OUT] {*}$out_gate_x
track m3 [dict get $track_t VREF] {*}$ref_gate_x

# Dummies: gate and both diffusions on one Metal1 piece, down to the well tap
foreach inst {dummy_l dummy_r} {
    set xl [diff $inst L]
    set xr [diff $inst R]
    lassign [pin $inst G] gx gy
    rect m1 [expr {$xl - 0.15}] [expr {$gy - 0.33}] [expr {$xr + 0.15}] [expr {$gy + 0.08}]
    strap $xl $in_y $ntap_y
    strap $xr $in_y $ntap_y
}

# Strobe inverter PMOS: SAE from the top, then sae_n and SAE down on Metal4
# at the cell's edge, clear of the set gates under them
set sae_gate_x [diff sae_p R]
set sae_x 0.80
set sae_n_x 0.30
gate_out sae_p $sae_gate_x [dict get $track_t SAE]
track m3 [dict get $track_t SAE] $sae_x $sae_gate_x
riser $sae_x [dict get $track_t SAE] [dict get $track_b SAE]
cut 3 $sae_x [dict get $track_b SAE]
strap $sae_gate_x [diff_y sae_p] $ntap_y
stack 2 3 [diff sae_p L] [diff_y sae_p]
track m3 [diff_y sae_p] $sae_n_x [diff sae_p L]
via 3 $sae_n_x [diff_y sae_p]
wire m4 0.2 $sae_n_x [diff_y sae_p] $sae_n_x [expr {[dict get $track_b sae_n] - 0.05}]
cut 3 $sae_n_x [dict get $track_b sae_n]

# ------------------------------------------------------------------------------
# Regeneration and hold PMOS row
# ------------------------------------------------------------------------------

set small {l 0.13 topc 0 botc 1 viagate 0}
set pitch_p 1.43
set tail_left [expr {$axis - 1.48}]
device tail_p sg13_lv_pmos [concat $small {w 2 nf 4 viadrn 0}] $tail_left $row_p
set x [expr {$tail_left - $pitch_p}]
device regen_pa sg13_lv_pmos [concat $small {w 1.4}] $x $row_p
device hold_p4 sg13_lv_pmos [concat $small {w 1 viadrn 0}] [expr {$x - $pitch_p}] $row_p
device hold_p3 sg13_lv_pmos [concat $small {w 1 viadrn 0 viasrc 0}] [expr {$x - 2 * $pitch_p}] $row_p
device out_p sg13_lv_pmos [concat $small {w 2 viasrc 0}] [expr {$x - 3 * $pitch_p}] $row_p
set x [expr {$tail_left + 2.96}]
device regen_pb sg13_lv_pmos [concat $small {w 1.4}] $x $row_p
device hold_p2 sg13_lv_pmos [concat $small {w 1 viasrc 0}] [expr {$x + $pitch_p}] $row_p
device hold_p1 sg13_lv_pmos [concat $small {w 1 viadrn 0 viasrc 0}] [expr {$x + 2 * $pitch_p}] $row_p

set mid_y [diff_y regen_pa]

# tail: fingers 1 and 3 up to channel A, 0, 2 and 4 on VDD
foreach k {1 3} {
    set x [diff tail_p $k]
    stub $x [diff_y tail_p D0] [dict get $track_a tail]
    lappend tail_x $x
}
foreach k {0 2 4} { strap [diff tail_p $k] [diff_y tail_p D0] $ntap_y }
lassign [pin tail_p G0] g0x gy
lassign [pin tail_p G3] g3x gy
rect m1 [expr {$g0x - 0.13}] [expr {$gy - 0.08}] [expr {$g3x + 0.13}] [expr {$gy + 0.08}]
set tail_gate_x [expr {$axis - 0.45}]
wire m1 0.2 $tail_gate_x $gy $tail_gate_x [dict get $track_b sae_n]
via 1 $tail_gate_x [dict get $track_b sae_n]
cut 2 $tail_gate_x [dict get $track_b sae_n]

# Regeneration pair: set and clear down, drain_out and drain_ref up. The
# source of regen_pa meets the drain stub of pair_a_l on Metal2, with one via
# for both, and so do regen_pb and pair_b_r.
stub [diff regen_pa L] $mid_y [dict get $track_b low]
stub [diff regen_pb R] $mid_y [dict get $track_b low]
set y [dict get $track_a low]
wire m2 0.2 [diff regen_pa R] $mid_y [diff regen_pa R] $y
rect m2 [expr {$out_left - 0.1}] [expr {$y - 0.15}] [expr {[diff regen_pa R] + 0.1}] [expr {$y + 0.1}]
wire m2 0.2 [diff regen_pb L] $mid_y [diff regen_pb L] $y
rect m2 [expr {[diff regen_pb L] - 0.1}] [expr {$y - 0.15}] [expr {$ref_right + 0.1}] [expr {$y + 0.1}]
gate_out regen_pa [expr {$axis - 1.30}] [dict get $track_b high]
gate_out regen_pb [mirror [expr {$axis - 1.30}]] [dict get $track_b high]

# hold latch, mirrored but for the output driver
set hold_col_set   [expr {$axis - 5.40}]
set hold_col_hold  [expr {$axis - 4.32}]
set hold_col_clear [mirror $hold_col_set]
set hold_col_holdn [mirror $hold_col_hold]
gate_out hold_p3 $hold_col_set   [dict get $track_b low]
gate_out hold_p4 $hold_col_hold  [dict get $track_b hold]
gate_out hold_p1 $hold_col_clear [dict get $track_b low]
gate_out hold_p2 $hold_col_holdn [dict get $track_b hold_n]
bridge [diff hold_p3 R] [diff hold_p4 L] [diff_y hold_p3]
bridge [diff hold_p2 R] [diff hold_p1 L] [diff_y hold_p1]
stub [diff hold_p4 R] [diff_y hold_p4] [dict get $track_b hold_n]
stub [diff hold_p2 L] [diff_y hold_p2] [dict get $track_b hold]
strap [diff hold_p3 L] [diff_y hold_p3] $ntap_y
strap [diff hold_p1 R] [diff_y hold_p1] $ntap_y

# output driver PMOS
gate_out out_p [diff out_p R] [dict get $track_b hold_n]
strap [diff out_p R] [diff_y out_p] $ntap_y

# ------------------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------------------
#
# One finger every 1.08 um about the strobe inverter's NMOS on the axis.
# Drains that two neighbours share are bridged on Metal1.

set pitch_n 1.08
set nmos {l 0.13 topc 1 botc 0 viagate 0}
proc nmos_at {k} {
    global axis pitch_n
    return [expr {$axis - 0.405 + $k * $pitch_n}]
}
device sae_n_n sg13_lv_nmos [concat $nmos {w 1 viasrc 0}] [nmos_at 0] $row_n
device reset_n3 sg13_lv_nmos [concat $nmos {w 0.5 viasrc 0}] [nmos_at -1] $row_n
device reset_n1 sg13_lv_nmos [concat $nmos {w 0.5 viadrn 0 viasrc 0}] [nmos_at -2] $row_n
device regen_na sg13_lv_nmos [concat $nmos {w 0.7 viadrn 0 viasrc 0}] [nmos_at -3] $row_n
device hold_n4 sg13_lv_nmos [concat $nmos {w 0.5 viadrn 0 viasrc 0}] [nmos_at -4] $row_n
device hold_n3 sg13_lv_nmos [concat $nmos {w 0.5 viadrn 0 viasrc 0}] [nmos_at -5] $row_n
device reset_n4 sg13_lv_nmos [concat $nmos {w 0.5 viadrn 0}] [nmos_at 1] $row_n
device reset_n2 sg13_lv_nmos [concat $nmos {w 0.5 viadrn 0 viasrc 0}] [nmos_at 2] $row_n
device regen_nb sg13_lv_nmos [concat $nmos {w 0.7 viadrn 0 viasrc 0}] [nmos_at 3] $row_n
device hold_n2 sg13_lv_nmos [concat $nmos {w 0.5 viadrn 0 viasrc 0}] [nmos_at 4] $row_n
device hold_n1 sg13_lv_nmos [concat $nmos {w 0.5 viadrn 0 viasrc 0}] [nmos_at 5] $row_n
set out_n_x [expr {[diff out_p L] - 0.15}]
device out_n sg13_lv_nmos [concat $nmos {w 1 viasrc 0}] $out_n_x $row_n

# sources to the substrate tap
foreach {inst side} {sae_n_n R reset_n3 R reset_n1 R regen_na L hold_n4 R hold_n3 L out_n R
                     reset_n4 L reset_n2 L regen_nb R hold_n2 L hold_n1 R} {
    strap [diff $inst $side] [diff_y $inst] $tap_y
}

# shared drains; the set and clear stubs meet the regeneration PMOS drains
set low_y [diff_y reset_n1]
foreach {na nb pmos side} {regen_na reset_n1 regen_pa L reset_n2 regen_nb regen_pb R} {
    set x [bridge [diff $na R] [diff $nb L] $low_y]
    set y [dict get $track_b low]
    via 1 $x $low_y
    wire m2 0.2 $x $low_y $x $y
    rect m2 [expr {min($x, [diff $pmos $side]) - 0.1}] [expr {$y - 0.15}] [expr {max($x, [diff $pmos $side]) + 0.1}] [expr {$y + 0.1}]
}
bridge [diff hold_n3 R] [diff hold_n4 L] $low_y [dict get $track_b hold_n]
set hold_bridge_x [bridge [diff hold_n2 R] [diff hold_n1 L] $low_y [dict get $track_b hold]]

# gates
gate_out reset_n1 [diff reset_n1 R] [dict get $track_b sae_n]
gate_out reset_n2 [diff reset_n2 L] [dict get $track_b sae_n]
foreach inst {reset_n3 reset_n4} {
    gate_out $inst [lindex [pin $inst G] 0] [dict get $track_b sae_n]
}
gate_out regen_na [lindex [pin regen_na G] 0] [dict get $track_b high]
gate_out regen_nb [lindex [pin regen_nb G] 0] [dict get $track_b high]
gate_out hold_n3 $hold_col_set   [dict get $track_b low]
gate_out hold_n4 $hold_col_hold  [dict get $track_b hold]
gate_out hold_n1 $hold_col_clear [dict get $track_b low]
gate_out hold_n2 $hold_col_holdn [dict get $track_b hold_n]
gate_out sae_n_n [diff sae_n_n R] [dict get $track_b SAE]
gate_out out_n [diff out_n R] [dict get $track_b hold_n]

# strobe inverter output up to sae_n
stub [diff sae_n_n L] [diff_y sae_n_n] [dict get $track_b sae_n]

# drain_out and drain_ref down from channel A onto the reset drains
foreach {inst side} {reset_n3 L reset_n4 R} {
    set x [diff $inst $side]
    stack 2 4 $x [diff_y $inst]
    wire m4 0.2 $x [diff_y $inst] $x [expr {[dict get $track_a low] + 0.05}]
    cut 3 $x [dict get $track_a low]
}
set out_riser [diff reset_n3 L]

# DOUT straight down from the driver PMOS to its NMOS
set dout_x [diff out_p L]
wire m2 0.2 $dout_x [diff_y out_p] $dout_x [diff_y out_n]

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
#
# At the axis, drain_out rises on Metal4 over drain_ref's jog on Metal3, and
# set crosses on Metal2 under clear's jog. Both halves of a pair of nets
# reach equally far out.

set a_low  [dict get $track_a low]
set a_high [dict get $track_a high]
set a_lo [expr {min($out_left, $ref_left)}]
set a_hi [mirror $a_lo]
set jog [expr {$axis - 0.30}]
set rise [expr {$axis + 0.30}]

# drain_out: low on the left, high on the right. The length of its low half
# balances the Metal4 of the crossing and is set from the extracted offset.
set balance 1.0
track m3 $a_low [expr {$out_riser - $balance}] $out_riser
wire m4 0.2 $out_riser $a_low $out_riser $a_high
wire m4 0.2 $out_riser $a_high $rise $a_high
via 3 $rise $a_high
track m3 $a_high $rise $a_hi

# drain_ref: high on the left, low on the right
track m3 $a_high $a_lo $jog
wire m3 0.2 $jog $a_high $jog $a_low
track m3 $a_low $jog $a_hi

track m3 [dict get $track_a tail] [lindex [lsort -real $tail_x] 0] [lindex [lsort -real $tail_x] end]

set b_low  [dict get $track_b low]
set b_high [dict get $track_b high]
set b_lo $hold_col_set
set b_hi [mirror $b_lo]
set cross_l [expr {$axis - 0.60}]
set cross_r [expr {$axis + 0.60}]

# set: low on the left, high on the right
track m3 $b_low $b_lo $cross_l
via 2 $cross_l $b_low
wire m2 0.2 $cross_l $b_low $cross_r $b_low
wire m2 0.2 $cross_r $b_low $cross_r $b_high
via 2 $cross_r $b_high
track m3 $b_high $cross_r $b_hi

# clear: high on the left, low on the right
track m3 $b_high $b_lo $axis
wire m3 0.2 $axis $b_high $axis $b_low
track m3 $b_low $axis $b_hi

# hold latch and strobe
track m3 [dict get $track_b hold] $hold_col_hold $hold_bridge_x
track m3 [dict get $track_b hold_n] [diff out_p R] $hold_col_holdn
track m3 [dict get $track_b sae_n] $sae_n_x [expr {$b_hi + 0.1}]
track m3 [dict get $track_b SAE] $sae_x [mirror $sae_gate_x]

# ------------------------------------------------------------------------------
# Taps and well
# ------------------------------------------------------------------------------

set edge 0.10
rect psd [expr {$edge + 0.03}] [expr {$tap_y - 0.15}] [expr {$width - $edge - 0.03}] [expr {$tap_y + 0.15}]
rect psc [expr {$edge + 0.10}] [expr {$tap_y - 0.08}] [expr {$width - $edge - 0.10}] [expr {$tap_y + 0.08}]
rect m1  [expr {$edge + 0.05}] [expr {$tap_y - 0.13}] [expr {$width - $edge - 0.05}] [expr {$tap_y + 0.13}]

rect nwell $edge [expr {$row_p - 0.05}] [expr {$width - $edge}] [expr {$row_in + 3.62}]
rect nsd [expr {$edge + 0.33}] [expr {$ntap_y - 0.15}] [expr {$width - $edge - 0.33}] [expr {$ntap_y + 0.15}]
rect nsc [expr {$edge + 0.40}] [expr {$ntap_y - 0.08}] [expr {$width - $edge - 0.40}] [expr {$ntap_y + 0.08}]
rect m1  [expr {$edge + 0.35}] [expr {$ntap_y - 0.13}] [expr {$width - $edge - 0.35}] [expr {$ntap_y + 0.13}]

# ------------------------------------------------------------------------------
# Labels, ports and output
# ------------------------------------------------------------------------------

port_label OUT 3 $axis [dict get $track_t OUT] 0.2
port_label VREF 3 $axis [dict get $track_t VREF] 0.2
port_label SAE 3 [expr {$sae_x + 0.45}] [dict get $track_t SAE] 0.2
port_label DOUT 2 $dout_x [expr {[dict get $track_b sae_n] - 0.3}] 0.2
port_label VDD 1 $axis $ntap_y 0.2
port_label VSS 1 $axis $tap_y 0.2

finish kairel_sa {OUT VREF SAE DOUT VDD VSS} $out_dir
quit -noprompt
