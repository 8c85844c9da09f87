# ==============================================================================
# primitives.tcl  Magic drawing primitives shared by the layout scripts
# ==============================================================================

drc off
snap internal
units microns

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }
proc um {value} { return [format %.3fum [grid $value]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# straight wire of width w
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

# metals by level, Metal1 to TopMetal2
set metal {- m1 m2 m3 m4 m5 m6 m7}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

# Via between levels n and n+1 centred on (x,y). Pads meet the minimum
# area of the thin metals.
proc via {n x y} {
    global metal
    set lo [lindex $metal $n]
    set hi [lindex $metal [expr {$n + 1}]]
    switch $n {
        5 { set cut 0.62; set pad_lo 0.82; set pad_hi 1.64 }
        6 { set cut 1.90; set pad_lo 1.90; set pad_hi 2.00 }
        default { set cut 0.20; set pad_lo 0.38; set pad_hi 0.38 }
    }
    if {$n == 1} { set pad_lo 0.30 }
    set c [expr {$cut / 2.0}]
    set a [expr {$pad_lo / 2.0}]
    set b [expr {$pad_hi / 2.0}]
    rect $lo [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    rect $hi [expr {$x - $b}] [expr {$y - $b}] [expr {$x + $b}] [expr {$y + $b}]
    rect via$n [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# via cut inside wires that enclose it
proc cut {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack
proc stack {lo hi x y} {
    for {set n $lo} {$n < $hi} {incr n} { via $n $x $y }
}

# Tap: a diffusion rectangle (psd, nsd, hvpsd, hvnsd) with its contact
# (psc, nsc, hvpsc, hvnsc) inset 0.07 um and Metal1 inset 0.02 um. Wells
# are the caller's.
proc tap {contact diffusion x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# ------------------------------------------------------------------------------
# Labels and devices
# ------------------------------------------------------------------------------

# label on metal
proc port_label {name n x y {size 0.3}} {
    global metal
    set h [expr {$size / 2.0}]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    label $name c [lindex $metal $n]
}

# terminal of a placed device
proc pin {inst term} {
    findlabel $inst/$term
    set v [box values]
    return [list [grid [lindex $v 0]] [grid [lindex $v 1]]]
}

proc bbox {inst} {
    select cell $inst
    set v [box values]
    select clear
    return $v
}

# kit generator placed with its corner at (x,y); returns its box
proc device {inst kind params x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $inst {*}$params
    return [bbox $inst]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Ports are numbered in the schematic's order. Magic's DRC count and the
# size are printed, then the GDS and the LEF abstract are written.
proc finish {cell order out_dir} {
    set index 1
    foreach name $order {
        findlabel $name
        port make $index
        incr index
    }
    select top cell
    property FIXED_BBOX [box values]
    drc check
    drc catchup
    set count [drc listall count total]
    puts "$cell: Magic DRC errors: $count"
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]" }
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um, %.0f um2" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
              [expr {($x2 - $x1) * ($y2 - $y1)}]]
    gds write $out_dir/$cell.gds
    lef write $out_dir/$cell.lef -hide
}
