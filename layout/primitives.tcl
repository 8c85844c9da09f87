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
# Tracks and risers
# ------------------------------------------------------------------------------

# A short gate leaves its contact on Metal1 and takes its via clear of the
# source and drain vias; returns the new pin height.
proc gate_drop {x y dir} {
    set y2 [expr {$y + $dir * 0.45}]
    wire m1 0.2 $x $y $x $y2
    rect m1 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    cut 1 $x $y2
    return $y2
}

# left-edge track packing, with gap between the ends of two spans on one track
proc pack_tracks {spans {gap 0.45}} {
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net lo hi
        set placed 0
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + $gap < $lo} {
                lset ends $k $hi
                dict set result $net $k
                set placed 1
                break
            }
        }
        if {!$placed} {
            dict set result $net [llength $ends]
            lappend ends $hi
        }
    }
    return $result
}

# Riser places: a riser keeps 0.52 um from another and 0.6 um from its ends.
set risers {}
proc claim_riser {x_want ylo yhi {lo -1e9} {hi 1e9}} {
    global risers
    set steps {0}
    for {set i 1} {$i <= 80} {incr i} { lappend steps $i -$i }
    foreach step $steps {
        set x [expr {round(($x_want + 0.1 * $step) / 0.01) * 0.01}]
        if {$x < $lo || $x > $hi} continue
        set clash 0
        foreach r $risers {
            lassign $r rx rlo rhi
            if {abs($rx - $x) < 0.52 && $rlo < $yhi + 0.6 && $ylo < $rhi + 0.6} { set clash 1; break }
        }
        if {!$clash} {
            lappend risers [list $x $ylo $yhi]
            return $x
        }
    }
    error "no riser room near $x_want in \[$lo, $hi\] over $ylo..$yhi"
}

proc reserve_riser {x ylo yhi} {
    global risers
    lappend risers [list $x $ylo $yhi]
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
