* ==============================================================================
* kairel_column.spice  one Kairel read column, blocks and wire loads
* ==============================================================================

.subckt kairel_column PLE OSE RST SAE VREF DWL
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 D WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7
+ CODE0 CODE1 CODE2 CODE3 BUSY HS DOUT OUT BL PL VOS VDD VPL VSS

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xdrv  PLE OSE PL VOS VDD VPL VSS kairel_pldrv
Xbl   BL PL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 D WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7
+     VDD VPL VSS kairel_bitline
Xdum  BL PL DWL VSS kairel_dummy
Xpre  BL OUT OUT RST CODE0 CODE1 CODE2 CODE3 BUSY HS VOS VDD VPL VSS kairel_preamp
Xsa   OUT VREF SAE DOUT VDD VSS kairel_sa

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
* Estimates until the column is drawn whole. BL and PL along the cells are
* drawn in the bitline, so only the hops between blocks are left here.
XwBL  BL  VSS cparasitic c=6f   $ est. 40 um from the array through the dummy to the preamplifier
XwPL  PL  VSS cparasitic c=3f   $ est. 20 um from the driver to the array and on to the dummy
XwVOS VOS VSS cparasitic c=12f  $ est. 80 um from the driver to the C_OS array
XwOUT OUT VSS cparasitic c=4f   $ est. 25 um to the latch
.ends kairel_column
