Kairel model test deck in two modes
* ==============================================================================
* modes.sp  write_deck fixture with a mode parameter
* ==============================================================================

.include ../cells/kairel_preamp.spice
.param hs_delay = 0
.param hs = 0
.param vdd=1.2
.end
