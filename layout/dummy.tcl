# ==============================================================================
# dummy.tcl  Magic layout of the kairel_dummy midpoint cell
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dummy.tcl

set out_dir build/dummy
file mkdir $out_dir

source [file join [file dirname [info script]] primitives.tcl]

load kairel_dummy
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
#
# One bitline cell pitch along the column (y). The plate sits on the left,
# the access device on the right with BL running the full height on Metal2.
#
# The MIM is drawn 7.91 um square, 0.5 % under the schematic's 7.947 um, so
# that the extracted coupling of the storage node and BL to PL (0.85 fF,
# most of it the fringe of the generator's own top-plate pad) brings the
# charge back to 96 fF. LVS takes sizes within 1 %.

set pitch     12.0
set cap_side  7.91
set cap_x     0.4
set cap_y     [expr {($pitch - $cap_side - 1.2) / 2.0}]
set device_x  [expr {$cap_x + $cap_side + 1.415}]
set width     [expr {$device_x + 3.235}]
set device_y  [expr {$pitch / 2.0 - 1.37}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

device cmid cap_cmim [list w $cap_side l $cap_side] $cap_x $cap_y
device access sg13_hv_nmos {w 2.0 l 0.45 topc 1 botc 0 viagate 0} $device_x $device_y

lassign [pin access D] drain_x drain_y
lassign [pin access S] source_x source_y
lassign [pin access G] gate_x gate_y
lassign [pin cmid C1] top_x top_y

# ------------------------------------------------------------------------------
# Storage node
# ------------------------------------------------------------------------------
#
# The top plate leaves on TopMetal1 and drops through a Metal5 island, clear
# of the plate, straight onto the access device's source.

rect m6 [expr {$top_x + 3.0}] [expr {$source_y - 0.82}] [expr {$source_x + 0.82}] [expr {$source_y + 0.82}]
stack 2 6 $source_x $source_y

# ------------------------------------------------------------------------------
# BL, DWL and the substrate tap
# ------------------------------------------------------------------------------

wire m2 0.28 $drain_x 0.14 $drain_x [expr {$pitch - 0.14}]

set dwl_y [expr {$gate_y + 0.9}]
wire m1 0.2 $gate_x $gate_y $gate_x $dwl_y
wire m1 0.26 $gate_x $dwl_y [expr {$width - 0.13}] $dwl_y

set tap_y [expr {$device_y - 0.6}]
tap hvpsc hvpsd [expr {$drain_x - 0.3}] [expr {$tap_y - 0.18}] [expr {$source_x + 0.3}] [expr {$tap_y + 0.18}]
wire m1 0.26 [expr {$drain_x - 0.28}] $tap_y [expr {$width - 0.13}] $tap_y

# ------------------------------------------------------------------------------
# Labels, ports and output
# ------------------------------------------------------------------------------

# The storage label keeps the node's name in the extracted netlist.
port_label storage 6 [expr {$source_x - 0.5}] $source_y 0.2
port_label BL  2 $drain_x [expr {$pitch - 0.4}] 0.2
port_label PL  5 [expr {$cap_x + 0.3}] [expr {$pitch / 2.0}] 0.2
port_label DWL 1 [expr {$width - 0.3}] $dwl_y 0.2
port_label VSS 1 [expr {$width - 0.3}] $tap_y 0.2

finish kairel_dummy {BL PL DWL VSS} $out_dir
quit -noprompt
