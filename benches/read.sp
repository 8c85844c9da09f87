Kairel read waveforms: a "1" and a "0" at a loaded code
* ==============================================================================
* read.sp  one read of each value, OUT, BL and PL written out
* ==============================================================================

.include ../cells/kairel_column.spice
.include kairel_tb_drivers.inc
.include kairel_tb_timing.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdda   vdda  0 {vdd}
Vpla   vpla  0 {vpl}
Vddb   vddb  0 {vdd}
Vplb   vplb  0 {vpl}

.param hs = 0
.include kairel_tb_cycle.inc

* ------------------------------------------------------------------------------
* Wordlines: cell 1 ("1") in cycle 1, cell 0 ("0") in cycle 2
* ------------------------------------------------------------------------------
Vwl1   wl1_s  0 PULSE(0 {vdd} 50n 100p 100p {t_wl_end - 100p} 1)
Vwl0   wl0_s  0 PULSE(0 {vdd} {50n + cycle} 100p 100p {t_wl_end - 100p} 1)
Xwl0   wl0_s  wl0  vddb vplb 0 kairel_tb_wldrv
Xwl1   wl1_s  wl1  vddb vplb 0 kairel_tb_wldrv
Xoff   0      off  vddb vplb 0 kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Code held at the typical trim result, 0101, half step in
* ------------------------------------------------------------------------------
Xc0    code0  vddb  vddb 0 sg13g2_buf_2
Xc1    code1  0     vddb 0 sg13g2_buf_2
Xc2    code2  vddb  vddb 0 sg13g2_buf_2
Xc3    code3  0     vddb 0 sg13g2_buf_2
Xbusy  busy   0     vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Column, cells 0 and 1 held at "0" and "1"
* ------------------------------------------------------------------------------
Xcol   ple ose rst sae vref off wl0 wl1 off off off off off off 0
+      0 0 0 0 0 0 0 0 code0 code1 code2 code3 busy
+      0 dout out bl pl vos vdda vpla 0 kairel_column
Xload  dout_n dout vddb 0 sg13g2_inv_1

* The latches are preset to their data, as no write is shown here. The hold
* latch starts at DOUT = 0, opposite to the first read, a "1".
.ic v(xcol.xbl.xcell0_q)=0     v(xcol.xbl.xcell0_q_bar)={vpl}
+   v(xcol.xbl.xcell1_q)={vpl} v(xcol.xbl.xcell1_q_bar)=0
+   v(xcol.xbl.xcell2_q)={vpl} v(xcol.xbl.xcell2_q_bar)=0
+   v(xcol.xbl.xcell3_q)={vpl} v(xcol.xbl.xcell3_q_bar)=0
+   v(xcol.xbl.xcell4_q)={vpl} v(xcol.xbl.xcell4_q_bar)=0
+   v(xcol.xbl.xcell5_q)={vpl} v(xcol.xbl.xcell5_q_bar)=0
+   v(xcol.xbl.xcell6_q)={vpl} v(xcol.xbl.xcell6_q_bar)=0
+   v(xcol.xbl.xcell7_q)={vpl} v(xcol.xbl.xcell7_q_bar)=0
+   v(xcol.xsa.hold)=0         v(xcol.xsa.hold_n)={vdd}

.control
save v(out) v(bl) v(pl) v(vos) v(dout) v(vref) v(vdda)
let stop = 50n + 2*cycle
tran 100p $&stop

let half = v(vdda)[0]/2
let one_at = 50n + t_sae
let zero_at = 50n + cycle + t_sae
let one_held = 50n + t_wl_end
let zero_held = 50n + cycle + t_wl_end
meas tran one_out  find v(out) at=$&one_at
meas tran zero_out find v(out) at=$&zero_at
meas tran one_dout find v(dout) at=$&one_held
meas tran zero_dout find v(dout) at=$&zero_held
let one_out_mv  = 1000*one_out
let zero_out_mv = 1000*zero_out
let vsig_mv     = zero_out_mv - one_out_mv
let errors      = (one_dout lt half) + (zero_dout gt half)
echo "one_out_mv = $&one_out_mv"
echo "zero_out_mv = $&zero_out_mv"
echo "vsig_mv = $&vsig_mv"
echo "errors = $&errors"

* Time in s and levels in V, on a 100 ps grid
linearize v(out) v(bl) v(pl) v(vos)
set wr_singlescale
set wr_vecnames
wrdata read.dat v(out) v(bl) v(pl) v(vos)
.endc

.end
