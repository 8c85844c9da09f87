Kairel model test deck with the mode set twice
* ==============================================================================
* modes_twice.sp  write_deck fixture, hs given twice
* ==============================================================================

.param hs = 0
.param hs = 0
.end
