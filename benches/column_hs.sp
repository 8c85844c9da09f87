Kairel high-signal column: trims and reads across cell backgrounds in HS
* ==============================================================================
* column_hs.sp  high-signal trim and reads, both backgrounds
* ==============================================================================

.include ../cells/kairel_column.spice
.include ../cells/kairel_trim_io.spice
.include kairel_tb_drivers.inc
.include kairel_tb_timing.inc
.param hs = 1
.include kairel_tb_cycle.inc
.include kairel_tb_background.inc

.end
