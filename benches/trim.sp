Kairel trim: SAR search on the dummy, then reads of "0" and "1"
* ==============================================================================
* trim.sp  trim search and read margin testbench
* ==============================================================================

.include ../cells/kairel_column.spice
.include ../cells/kairel_trim_io.spice
.include kairel_tb_drivers.inc
.include kairel_tb_timing.inc
.param hs = 0
.include kairel_tb_cycle.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdda   vdda  0 {vdd}
Vpla   vpla  0 {vpl}
Vddb   vddb  0 {vdd}
Vplb   vplb  0 {vpl}

* ------------------------------------------------------------------------------
* Writes: cell 0 holds "0", cell 1 holds "1"
* ------------------------------------------------------------------------------
Vd     d_s    0 PWL(0 0 4.9n 0 5n {vdd} 9.9n {vdd} 10n 0)
Vwe0   we0_s  0 PULSE(0 {vdd} 1.5n 100p 100p 2n 100u)
Vwe1   we1_s  0 PULSE(0 {vdd} 6.5n 100p 100p 2n 100u)
Xd     d      d_s    vddb 0 sg13g2_buf_2
Xwe0   we0    we0_s  vddb 0 sg13g2_buf_2
Xwe1   we1    we1_s  vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Wordlines: dummy for cycles 1 to 4, then cell 0 and cell 1
* ------------------------------------------------------------------------------
Vdwl   dwl_s  0 PULSE(0 {vdd} 50n 100p 100p {4*cycle - 5.1n} 1)
Vwl0   wl0_s  0 PULSE(0 {vdd} {50n + 4*cycle} 100p 100p {t_wl_end - 100p} 1)
Vwl1   wl1_s  0 PULSE(0 {vdd} {50n + 5*cycle} 100p 100p {t_wl_end - 100p} 1)
Xdwl   dwl_s  dwl  vddb vplb 0 kairel_tb_wldrv
Xwl0   wl0_s  wl0  vddb vplb 0 kairel_tb_wldrv
Xwl1   wl1_s  wl1  vddb vplb 0 kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Trim logic, search started in cycle 0
* ------------------------------------------------------------------------------
Vstart start_s 0 PWL(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n 0)
Xstart start   start_s vddb 0 sg13g2_buf_2
Xtrim  clk rstn start dout 0 0 0 0 0 hs code0 code1 code2 code3 busy done vdda 0
+      kairel_trim_io

* ------------------------------------------------------------------------------
* Column, unused rows held off
* ------------------------------------------------------------------------------
Xcol   ple ose rst sae vref dwl wl0 wl1 0 0 0 0 0 0 d
+      we0 we1 0 0 0 0 0 0 code0 code1 code2 code3 busy
+      hs dout out bl pl vos vdda vpla 0 kairel_column

* ------------------------------------------------------------------------------
* Stated start
* ------------------------------------------------------------------------------
* Cells 0 and 1 start opposite to their data, so that both writes must flip
* them. Unwritten cells hold "1", whose storage node follows PL furthest. The
* hold latch starts at DOUT = 1, opposite to the first decision of the search
* (codes below 8) and to the first cell read. The shifters of the wordline
* drivers, the plate driver and the cells are decided by their inputs.
.ic v(xcol.xbl.xcell0_q)={vpl} v(xcol.xbl.xcell0_q_bar)=0
+   v(xcol.xbl.xcell1_q)=0     v(xcol.xbl.xcell1_q_bar)={vpl}
+   v(xcol.xbl.xcell2_q)={vpl} v(xcol.xbl.xcell2_q_bar)=0
+   v(xcol.xbl.xcell3_q)={vpl} v(xcol.xbl.xcell3_q_bar)=0
+   v(xcol.xbl.xcell4_q)={vpl} v(xcol.xbl.xcell4_q_bar)=0
+   v(xcol.xbl.xcell5_q)={vpl} v(xcol.xbl.xcell5_q_bar)=0
+   v(xcol.xbl.xcell6_q)={vpl} v(xcol.xbl.xcell6_q_bar)=0
+   v(xcol.xbl.xcell7_q)={vpl} v(xcol.xbl.xcell7_q_bar)=0
+   v(xcol.xsa.hold)={vdd}     v(xcol.xsa.hold_n)=0

.control
save v(out) v(vref) v(code0) v(code1) v(code2) v(code3) v(busy) v(vdda) v(vpla)
+    v(xcol.xbl.xcell0_q) v(xcol.xbl.xcell0_q_bar) v(xcol.xbl.xcell1_q) v(xcol.xbl.xcell1_q_bar)
let stop = 50n + 5*cycle + t_sae + 1n
tran 100p $&stop

let half = v(vdda)[0]/2
let plhalf = v(vpla)[0]/2
let searched = 50n + 4*cycle - 1n
meas tran c0 find v(code0) at=$&searched
meas tran c1 find v(code1) at=$&searched
meas tran c2 find v(code2) at=$&searched
meas tran c3 find v(code3) at=$&searched
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half)

* levels at the strobe
let zero_at = 50n + 4*cycle + t_sae
let one_at = 50n + 5*cycle + t_sae
meas tran zero_out find v(out) at=$&zero_at
meas tran one_out find v(out) at=$&one_at
meas tran ref_zero find v(vref) at=$&zero_at
meas tran ref_one find v(vref) at=$&one_at
let reference = (ref_zero + ref_one)/2
let mid_err_mv = 1000*abs((zero_out + one_out)/2 - reference)
let mid_signed_mv = 1000*((zero_out + one_out)/2 - reference)

* A lost write reads as the wrong level, so count it apart from the margin.
meas tran zero_q find v(xcol.xbl.xcell0_q) at=$&zero_at
meas tran zero_q_bar find v(xcol.xbl.xcell0_q_bar) at=$&zero_at
meas tran one_q find v(xcol.xbl.xcell1_q) at=$&one_at
meas tran one_q_bar find v(xcol.xbl.xcell1_q_bar) at=$&one_at
let write_errors = 0
if zero_q ge plhalf or zero_q_bar le plhalf
  let write_errors = write_errors + 1
end
if one_q le plhalf or one_q_bar ge plhalf
  let write_errors = write_errors + 1
end
let margin_mv = 1000*(zero_out - ref_zero)
if 1000*(ref_one - one_out) lt margin_mv
  let margin_mv = 1000*(ref_one - one_out)
end

let zero_out_mv = 1000*zero_out
let one_out_mv = 1000*one_out
let vsig_mv = zero_out_mv - one_out_mv

echo "code = $&code"
echo "zero_out_mv = $&zero_out_mv"
echo "one_out_mv = $&one_out_mv"
echo "vsig_mv = $&vsig_mv"
echo "mid_err_mv = $&mid_err_mv"
echo "mid_signed_mv = $&mid_signed_mv"
echo "write_errors = $&write_errors"
echo "margin_mv = $&margin_mv"
.endc

.end
