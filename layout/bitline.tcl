# ==============================================================================
# bitline.tcl  Magic layout of kairel_bitline and its eight cells
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bitline.tcl

set out_dir build/bitline
file mkdir $out_dir

source [file join [file dirname [info script]] primitives.tcl]

# ------------------------------------------------------------------------------
# Column plan
# ------------------------------------------------------------------------------
#
# Each cell has a lower row of NMOS with their gates up, an upper row of
# mostly PMOS with their gates down, and one channel of Metal3 tracks
# between them. Drains and sources climb to Metal4 at the device and reach
# their track on a Metal4 riser; sources on a rail go straight to their tap
# strip in Metal1. BL is a Metal2 line with a VSS line on either side, and
# the long nets run the column in Metal4. PL runs at the cell's far edge
# from BL, where each cell's feed switches take it; the plate switches
# beside BL reach only their own cell's plate_feed.

set pitch      12.0
set width      25.2
set bl_x       12.45
set shield_off 1.45
set plate_off  1.50
set row_n      0.75
set row_p      7.05
set tap_y      0.25
set ntap_y     10.25
set rail_y     10.80

# channel tracks above the base of the cell or driver being drawn
set base 0.0
set track [dict create \
    WL 3.85 q 4.40 wl_bar 4.40 we_bar 4.95 q_bar 4.95 WE 5.50 we_level 5.50 plate_feed 5.50 \
    we_level_bar 6.05 write 6.60]

# long Metal4 lines
set line [dict create data 0.95 VDD 3.2 plate_one 9.76 feed_left 10.59 \
              feed_right 14.31 plate_zero 15.14 VPL 16.1 data_bar 20.26 PL 23.16]

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------

array set span {}
proc reach {net x} {
    global span
    if {![info exists span($net)]} { set span($net) [list $x $x]; return }
    lassign $span($net) lo hi
    set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# track height in the block being drawn
proc track_y {net} {
    global track base
    return [expr {$base + [dict get $track $net]}]
}

# gate pad to its track on Metal2
proc gate {inst term net} {
    lassign [pin $inst $term] x y
    set ty [track_y $net]
    set dir [expr {$ty > $y ? 1 : -1}]
    wire m2 0.2 $x [expr {$y - $dir * 0.05}] $x [expr {$ty + $dir * 0.05}]
    cut 2 $x $ty
    reach $net $x
}

# Diffusion up to Metal4 at the device, through the generator's Metal2.
# The Metal2 of a narrow device is stretched away from its gate to meet
# the minimum area.
proc lift {x y} {
    global row_p base
    if {$y < $base + $row_p} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.55}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.55}]
    }
    cut 2 $x $y
    via 3 $x $y
}

# drain or source to its track on a Metal4 riser
proc rise {inst term net} {
    lassign [pin $inst $term] x y
    lift $x $y
    set ty [track_y $net]
    set dir [expr {$ty > $y ? 1 : -1}]
    wire m4 0.2 $x [expr {$y - $dir * 0.05}] $x [expr {$ty + $dir * 0.05}]
    cut 3 $x $ty
    reach $net $x
}

# Metal4 from one device to another, cut down to the net's track on the way
proc riser {net x y1 y2} {
    set ty [track_y $net]
    wire m4 0.2 $x [expr {min($y1, $y2, $ty) - 0.05}] $x [expr {max($y1, $y2, $ty) + 0.05}]
    cut 3 $x $ty
    reach $net $x
}

# second gate stub ending on the Metal2 of a first one at the track
proc gate_join {inst term net x_first} {
    lassign [pin $inst $term] x y
    set ty [track_y $net]
    set dir [expr {$ty > $y ? 1 : -1}]
    wire m2 0.2 $x [expr {$y - $dir * 0.05}] $x $ty
    rect m2 [expr {min($x, $x_first) - 0.1}] [expr {$ty - 0.25}] [expr {max($x, $x_first) + 0.1}] [expr {$ty + 0.25}]
}

# two-finger gate joined on Metal1, dropping to its track at x_via
proc paired_gate {inst net x_via} {
    lassign [pin $inst G0] x0 y
    lassign [pin $inst G1] x1
    rect m1 [expr {$x0 - 0.15}] [expr {$y - 0.1}] [expr {$x1 + 0.15}] [expr {$y + 0.1}]
    set yv [gate_drop $x_via $y -1]
    set ty [track_y $net]
    wire m2 0.2 $x_via [expr {$yv + 0.05}] $x_via [expr {$ty - 0.05}]
    cut 2 $x_via $ty
    reach $net $x_via
}

# source straight to a tap strip on Metal1
proc to_rail {inst term y_rail} {
    lassign [pin $inst $term] x y
    wire m1 0.26 $x $y $x $y_rail
}

# two pins joined on Metal3 in the row
proc jog {x1 y1 x2 y2} {
    wire m3 0.2 $x1 $y1 $x2 $y1
    if {$y1 != $y2} { wire m3 0.2 $x2 $y1 $x2 $y2 }
}

proc draw_tracks {} {
    global span
    foreach net [array names span] {
        lassign $span($net) lo hi
        if {$hi - $lo < 0.7} {
            set mid [expr {($lo + $hi) / 2.0}]
            set lo [expr {$mid - 0.35}]
            set hi [expr {$mid + 0.35}]
        }
        set ty [track_y $net]
        wire m3 0.2 [expr {$lo - 0.05}] $ty [expr {$hi + 0.05}] $ty
    }
    array unset span
}

# device at a height above the block's base
proc place {inst kind params x y} {
    global base
    device $inst $kind $params $x [expr {$base + $y}]
}

# Level shifter from the core supply to VPL: an inverter, two cross-loaded
# inputs and their loads. Each input's third diffusion shares a riser with
# the load above it.
proc level_shifter {tag in in_bar level level_bar} {
    global row_n row_p lower upper tap_y ntap_y base
    place ${tag}invN sg13_lv_nmos [concat {w 0.74 l 0.13 viasrc 0} $upper] 0.30 $row_p
    place ${tag}invP sg13_lv_pmos [concat {w 1.12 l 0.13} $upper]          1.50 $row_p
    place ${tag}inN  sg13_hv_nmos [concat {w 2 l 0.45 nf 2} $lower]        2.23 $row_n
    place ${tag}inbN sg13_hv_nmos [concat {w 2 l 0.45 nf 2} $lower]        4.49 $row_n
    place ${tag}ldP  sg13_hv_pmos [concat {w 0.5 l 1 viasrc 0} $upper]    3.55 $row_p
    place ${tag}ldbP sg13_hv_pmos [concat {w 0.5 l 1 viasrc 0} $upper]    5.50 $row_p

    gate ${tag}invN G $in
    gate ${tag}invP G $in
    gate ${tag}inN G0 $in
    gate ${tag}inN G1 $in
    gate ${tag}inbN G0 $in_bar
    gate ${tag}inbN G1 $in_bar
    gate ${tag}ldP G $level
    gate ${tag}ldbP G $level_bar
    reach $in 0.15

    rise ${tag}invN D $in_bar
    lassign [pin ${tag}invN D] x1 y1
    lassign [pin ${tag}invP D] x2 y2
    via 2 $x2 $y2
    jog $x1 $y1 $x2 $y2

    rise ${tag}inN D0 $level_bar
    lassign [pin ${tag}inN D0] x0 y0
    lassign [pin ${tag}inN S1] xs ys
    set x_d2 [expr {2 * $xs - $x0}]
    lift $x_d2 $y0
    lassign [pin ${tag}ldP D] xp yp
    lift $xp $yp
    set y_turn [expr {[track_y $level_bar] + 0.25}]
    riser $level_bar $x_d2 $y0 [expr {$y_turn - 0.05}]
    wire m4 0.2 $x_d2 $y_turn $xp $y_turn
    wire m4 0.2 $xp $y_turn $xp $yp

    rise ${tag}inbN D0 $level
    lassign [pin ${tag}inbN D0] x0 y0
    lassign [pin ${tag}inbN S1] xs ys
    set x_d2 [expr {2 * $xs - $x0}]
    lift $x_d2 $y0
    lift {*}[pin ${tag}ldbP D]
    riser $level $x_d2 $y0 [lindex [pin ${tag}ldbP D] 1]

    to_rail ${tag}invN S [expr {$base + $ntap_y}]
    to_rail ${tag}invP S [expr {$base + $ntap_y}]
    to_rail ${tag}inN S1 [expr {$base + $tap_y}]
    to_rail ${tag}inbN S1 [expr {$base + $tap_y}]
    to_rail ${tag}ldP S [expr {$base + $ntap_y}]
    to_rail ${tag}ldbP S [expr {$base + $ntap_y}]
}

# Tap strips and wells of a block; its hv well ends at well_end. The
# inverter's own VSS tap reaches the left shield on Metal2.
proc strips {well_end} {
    global base tap_y ntap_y row_p rail_y width bl_x shield_off line
    set y_tap [expr {$base + $tap_y}]
    set y_ntap [expr {$base + $ntap_y}]
    rect nwell 3.55 [expr {$base + $row_p}] $well_end [expr {$y_ntap + 0.8}]
    rect nwell 1.50 [expr {$base + $row_p}] 2.93 [expr {$y_ntap + 0.65}]
    tap hvpsc hvpsd 0.10 [expr {$y_tap - 0.15}] [expr {$width - 0.1}] [expr {$y_tap + 0.15}]
    tap hvnsc hvnsd 4.20 [expr {$y_ntap - 0.15}] [expr {$well_end - 0.62}] [expr {$y_ntap + 0.15}]
    tap nsc nsd 1.90 [expr {$y_ntap - 0.15}] 2.53 [expr {$y_ntap + 0.15}]
    tap psc psd 0.35 [expr {$y_ntap - 0.15}] 1.05 [expr {$y_ntap + 0.15}]

    via 1 0.7 $y_ntap
    set y_rail [expr {$base + $rail_y}]
    wire m2 0.2 0.7 $y_ntap 0.7 $y_rail
    wire m2 0.2 0.7 $y_rail [expr {$bl_x - $shield_off}] $y_rail

    # supplies up to their lines
    set x_vdd [dict get $line VDD]
    set x_vpl [dict get $line VPL]
    stack 1 4 $x_vdd $y_ntap
    wire m1 0.26 2.4 $y_ntap $x_vdd $y_ntap
    stack 1 4 $x_vpl $y_ntap
    if {$well_end < $x_vpl + 0.4} { wire m1 0.26 [expr {$well_end - 0.7}] $y_ntap $x_vpl $y_ntap }
    foreach side {-1 1} { via 1 [expr {$bl_x + $side * $shield_off}] $y_tap }
}

# ==============================================================================
# Cell
# ==============================================================================

load kairel_bitline_cell
box values 0 0 0 0

set lower {topc 1 botc 0}
set upper {topc 0 botc 1}

# ------------------------------------------------------------------------------
# Write enable shifter and write gates
# ------------------------------------------------------------------------------

level_shifter we WE we_bar we_level we_level_bar
reach WL 0.15

place wqN    sg13_hv_nmos [concat {w 1 l 0.45} $lower]                   0.80 $row_n
place wenN   sg13_hv_nmos [concat {w 0.6 l 0.45 viasrc 0} $lower]        6.75 $row_n
place weP    sg13_hv_pmos [concat {w 1 l 0.45} $upper]                   7.52 $row_p
place wqbN   sg13_hv_nmos [concat {w 1 l 0.45} $lower]                  19.28 $row_n

gate_join wenN G we_level_bar [lindex [pin weldbP G] 0]
gate weP G we_level_bar
gate wqN G write
gate wqbN G write
rise wenN D write
rise weP D write
to_rail wenN S $tap_y
to_rail weP S $ntap_y

# ------------------------------------------------------------------------------
# Latch and plate switches
# ------------------------------------------------------------------------------

place ognN   sg13_hv_nmos [concat {w 1 l 0.45 viadrn 0} $lower]          8.18 $row_n
place oneN   sg13_hv_nmos [concat {w 0.6 l 0.45} $lower]                 9.61 $row_n
place accN   sg13_hv_nmos [concat {w 2 l 0.45 viagate 0 viasrc 0} $lower] 12.30 $row_n
place zeroN  sg13_hv_nmos [concat {w 0.6 l 0.45} $lower]                14.16 $row_n
place zgnN   sg13_hv_nmos [concat {w 1 l 0.45 viasrc 0} $lower]         15.59 $row_n
place latN   sg13_hv_nmos [concat {w 0.6 l 0.45 nf 2 viasrc 0} $lower]  17.02 $row_n
place oneP   sg13_hv_pmos [concat {w 1.5 l 0.45 nf 2 viagate 0} $upper]  8.99 $row_p
place zeroP  sg13_hv_pmos [concat {w 1.5 l 0.45 nf 2 viagate 0} $upper] 12.71 $row_p
place qP     sg13_hv_pmos [concat {w 0.5 l 1 viasrc 0} $upper]          15.84 $row_p
place qbP    sg13_hv_pmos [concat {w 0.5 l 1 viasrc 0} $upper]          17.86 $row_p

gate ognN G q_bar
gate oneN G q
paired_gate oneP q_bar [dict get $line feed_left]
gate zeroN G q_bar
gate zgnN G q
paired_gate zeroP q [dict get $line feed_right]
gate latN G1 q
gate qP G q_bar
gate_join latN G0 q_bar [lindex [pin qP G] 0]
gate qbP G q

# The access gate leaves on Metal1, as its pad would crowd BL on Metal2.
lassign [pin accN G] x y
rect m1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.6}]
cut 1 $x [expr {$y + 0.4}]
wire m2 0.2 $x [expr {$y + 0.35}] $x [expr {[track_y WL] + 0.25}]
cut 2 $x [track_y WL]
reach WL $x

rise wqN S q
rise latN D0 q
rise qP D q
lassign [pin latN D0] x0 y0
lassign [pin latN S1] xs ys
set x_d2 [expr {2 * $xs - $x0}]
lift $x_d2 $y0
lift {*}[pin qbP D]
riser q_bar $x_d2 $y0 [lindex [pin qbP D] 1]
rise wqbN D q_bar

to_rail ognN D $tap_y
to_rail zgnN S $tap_y
to_rail latN S1 $tap_y
foreach inst {qP qbP} { to_rail $inst S $ntap_y }

# ------------------------------------------------------------------------------
# Plate feed
# ------------------------------------------------------------------------------
#
# At the cell's far edge from BL: the wordline's inverter, and the feed
# switches, whose PL sources sit on the PL line and whose drains share a
# riser with the device above or below.

place wlinvN  sg13_hv_nmos [concat {w 0.6 l 0.45 viasrc 0} $lower]   20.71 $row_n
place feedN   sg13_hv_nmos [concat {w 0.6 l 0.45} $lower]            22.18 $row_n
place feedgN  sg13_hv_nmos [concat {w 0.6 l 0.45 viasrc 0} $lower]   23.84 $row_n
place wlinvP  sg13_hv_pmos [concat {w 0.5 l 0.45 viasrc 0} $upper]   20.09 $row_p
place feedP   sg13_hv_pmos [concat {w 1.5 l 0.45 nf 2} $upper]       21.56 $row_p

gate wlinvN G WL
gate wlinvP G WL
gate feedN G WL
gate feedgN G wl_bar
gate feedP G0 wl_bar
gate feedP G1 wl_bar

lift {*}[pin wlinvN D]
lift {*}[pin wlinvP D]
riser wl_bar [lindex [pin wlinvN D] 0] [lindex [pin wlinvN D] 1] [lindex [pin wlinvP D] 1]
lift {*}[pin feedN D]
lift {*}[pin feedP D0]
riser plate_feed [lindex [pin feedN D] 0] [lindex [pin feedN D] 1] [lindex [pin feedP D0] 1]
lift {*}[pin feedgN D]
lassign [pin feedP D0] x0 y0
lassign [pin feedP S1] xs ys
set x_d2 [expr {2 * $xs - $x0}]
lift $x_d2 $y0
riser plate_feed $x_d2 [lindex [pin feedgN D] 1] $y0
lift {*}[pin feedN S]
lift {*}[pin feedP S1]
to_rail wlinvN S $tap_y
to_rail feedgN S $tap_y
to_rail wlinvP S $ntap_y

# The plate nets mirror each other about BL, so that the plate that rises
# in a "1" cell and the one that rises in a "0" cell couple alike to BL.
set y_low  [lindex [pin oneN D] 1]
set y_high 7.95
set y_pl   8.95
set x_one  [dict get $line plate_one]
set x_zero [dict get $line plate_zero]
lift $x_one $y_low
lift $x_one $y_high
lassign [pin ognN S] x y
via 2 $x $y
jog $x $y $x_one $y
lift $x_zero $y_low
lift $x_zero $y_high
lassign [pin zgnN D] x y
via 2 $x $y
jog $x $y $x_zero $y
foreach x [list $x_one $x_zero] { rect m4 [expr {$x - 0.1}] 0.06 [expr {$x + 0.1}] 8.27 }

set x_left  [dict get $line feed_left]
set x_right [dict get $line feed_right]
lift $x_left $y_low
lift $x_left $y_pl
lift $x_right $y_low
lift $x_right $y_pl

# Each plate switch's inner finger faces BL inside the shields, at equal
# distance on either side, and reaches its plate line on Metal3.
foreach {inst term x_line} [list oneP D2 $x_one zeroP D0 $x_zero] {
    if {$term eq "D2"} {
        lassign [pin $inst D0] x0 y0
        lassign [pin $inst S1] xs
        set x [expr {2 * $xs - $x0}]
    } else {
        set x [lindex [pin $inst D0] 0]
    }
    cut 2 $x $y_high
    set end [expr {$x + ($x > $x_line ? 0.05 : -0.05)}]
    wire m3 0.2 $end $y_high $x_line $y_high
}
riser plate_feed $x_left $y_low $y_pl
riser plate_feed $x_right $y_low $y_pl

lift {*}[pin wqN D]
lift {*}[pin wqbN S]

draw_tracks
strips 24.76

# ------------------------------------------------------------------------------
# Long lines, BL and its shields
# ------------------------------------------------------------------------------

foreach net {data VDD VPL data_bar PL} {
    set x [dict get $line $net]
    wire m4 0.2 $x 0 $x $pitch
}
foreach x [list $bl_x [expr {$bl_x - $shield_off}] [expr {$bl_x + $shield_off}]] {
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $pitch
}

# ------------------------------------------------------------------------------
# Storage node and plates
# ------------------------------------------------------------------------------

# The storage node climbs beside BL to a TopMetal1 bridge between the two
# top plates. A VSS Metal4 lid keeps the bridge off BL.
set cap_y  0.60
set zero_y 2.675
device Cone cap_cmim {w 9.745 l 9.745} [expr {$bl_x - $plate_off - 10.945}] $cap_y
device Czero cap_cmim {w 5.604 l 5.604} [expr {$bl_x + $plate_off}] $zero_y

# The storage diffusion carries no Metal2 beside BL: one via pair at its
# foot takes it up.
lassign [pin accN S] x y
set x_store 13.75
set y_foot [expr {$y - 0.73}]
via 1 $x $y_foot
cut 2 $x $y_foot
rect m3 [expr {$x - 0.19}] [expr {$y_foot - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x_store + 0.19}] [expr {$y + 0.19}]
stack 3 6 $x_store $y
rect m6 9.5 [expr {$y - 0.9}] [expr {$x_store + 0.82}] [expr {$y + 1.0}]
rect m6 13.93 [expr {$y - 0.82}] 15.64 [expr {$zero_y + 6.0}]

rect m4 11.2 1.0 13.35 2.9
via 2 [expr {$bl_x - $shield_off}] 2.0
rect m3 [expr {$bl_x - $shield_off - 0.19}] 1.81 11.59 2.19
via 3 11.4 2.0

# plate tabs clear of the MIM
rect m5 [expr {$x_one - 0.19}] 0.06 [expr {$x_one + 0.19}] $cap_y
via 4 $x_one 0.25
rect m5 [expr {$x_zero - 0.19}] [expr {$zero_y - 0.54}] [expr {$x_zero + 0.19}] $zero_y
via 4 $x_zero [expr {$zero_y - 0.35}]

# ------------------------------------------------------------------------------
# Names kept through extraction
# ------------------------------------------------------------------------------

port_label storage 6 12.0 [lindex [pin accN S] 1] 0.3
port_label plate_one 4 $x_one 4.0 0.2
port_label plate_zero 4 $x_zero 4.0 0.2
port_label plate_feed 4 $x_left 4.0 0.2
port_label q 3 15.0 [track_y q] 0.2
port_label q_bar 3 15.0 [track_y q_bar] 0.2

# ==============================================================================
# Column
# ==============================================================================

load kairel_bitline
box values 0 0 0 0

for {set k 0} {$k < 8} {incr k} {
    box values 0 [um [expr {$k * $pitch}]] 0 [um [expr {$k * $pitch}]]
    getcell kairel_bitline_cell child 0 0
    identify xcell$k
}

# ------------------------------------------------------------------------------
# Data shifter and line drivers
# ------------------------------------------------------------------------------
#
# They take a cell's place below cell 0, with its rows and channel.

set base [expr {-$pitch}]
set cell_track $track
set track [dict create \
    data_bar 3.85 data 4.40 d_bar 4.95 D 5.50 data_level 5.50 data_level_bar 6.05]

level_shifter data D d_bar data_level data_level_bar

place drvN   sg13_hv_nmos [concat {w 1 l 0.45} $lower]                   6.75 $row_n
place drvbN  sg13_hv_nmos [concat {w 1 l 0.45} $lower]                   8.18 $row_n
place drvP   sg13_hv_pmos [concat {w 2 l 0.45} $upper]                   7.52 $row_p
place drvbP  sg13_hv_pmos [concat {w 2 l 0.45} $upper]                   8.99 $row_p

gate_join drvN G data_level_bar [lindex [pin dataldbP G] 0]
gate drvP G data_level_bar
gate drvbN G data_level
gate drvbP G data_level
rise drvN D data
rise drvP D data
rise drvbN D data_bar
rise drvbP D data_bar
to_rail drvN S [expr {$base + $tap_y}]
to_rail drvbN S [expr {$base + $tap_y}]
to_rail drvP S [expr {$base + $ntap_y}]
to_rail drvbP S [expr {$base + $ntap_y}]

foreach net {data data_bar} {
    set x [dict get $line $net]
    riser $net $x [track_y $net] 0
}
draw_tracks
strips 11.36

foreach net {VDD VPL} {
    set x [dict get $line $net]
    wire m4 0.2 $x [expr {$base + $ntap_y}] $x 0
}
foreach x [list [expr {$bl_x - $shield_off}] [expr {$bl_x + $shield_off}]] {
    rect m2 [expr {$x - 0.1}] $base [expr {$x + 0.1}] 0
}

# PL leaves at the drivers' end of the column.
set pl_y [expr {$base + 0.8}]
wire m4 0.2 [dict get $line PL] $pl_y [dict get $line PL] 0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# a label with its own paint over the wire it names
proc edge_label {name n x y} {
    global metal
    set layer [lindex $metal $n]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    port_label $name $n $x $y 0.2
}

set top [expr {8 * $pitch}]
edge_label BL 2 $bl_x [expr {$top - 0.2}]
edge_label PL 4 [dict get $line PL] $pl_y
for {set k 0} {$k < 8} {incr k} {
    edge_label WL$k 3 0.1 [expr {$k * $pitch + [dict get $cell_track WL]}]
    edge_label WE$k 3 0.1 [expr {$k * $pitch + [dict get $cell_track WE]}]
}
edge_label D 3 0.1 [track_y D]
edge_label VDD 4 [dict get $line VDD] [expr {$top / 2.0}]
edge_label VPL 4 [dict get $line VPL] [expr {$top / 2.0}]
edge_label VSS 2 [expr {$bl_x - $shield_off}] [expr {$top / 2.0}]

finish kairel_bitline {BL PL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 D WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD VPL VSS} $out_dir
quit -noprompt
