Kairel background: trim on one background of cells, read on the other
* ==============================================================================
* trim_background.sp  trim midpoint across cell backgrounds
* ==============================================================================

.include ../cells/kairel_column.spice
.include ../cells/kairel_trim_io.spice
.include kairel_tb_drivers.inc
.include kairel_tb_timing.inc
.param hs = 0
.include kairel_tb_cycle.inc
.include kairel_tb_background.inc

.end
