Kairel model test deck
* ==============================================================================
* deck.sp  write_deck fixture
* ==============================================================================

.include ../cells/kairel_preamp.spice
.include probe.inc

.param vdd=1.2
.end
