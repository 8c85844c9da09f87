Kairel C_OS array: dummy reads at fixed codes, half step out and in
* ==============================================================================
* array.sp  preamplifier with its C_OS array, code steps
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
* Dummy wordline, cycles 1 to 4
* ------------------------------------------------------------------------------
Vdwl   dwl_s  0 PULSE(0 {vdd} 50n 100p 100p {4*cycle - 5.1n} 1)
Xdwl   dwl_s  dwl  vddb vplb 0 kairel_tb_wldrv
Xwl    0      wl   vddb vplb 0 kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Codes: 0, 15 and 8 with BUSY high, then 0 with BUSY low
* ------------------------------------------------------------------------------
* Each step follows the strobe by 4 ns, as the trim logic's clock does.
Vlow   low_s   0 PULSE(0 {vdd} {50n + t_clk} 100p 100p {cycle - 100p} 1)
Vhigh  high_s  0 PULSE(0 {vdd} {50n + t_clk} 100p 100p {2*cycle - 100p} 1)
Vbusy  busy_s  0 PULSE({vdd} 0 {50n + t_clk + 2*cycle} 100p 100p 1 1)
Xc0    code0   low_s   vddb 0 sg13g2_buf_2
Xc1    code1   low_s   vddb 0 sg13g2_buf_2
Xc2    code2   low_s   vddb 0 sg13g2_buf_2
Xc3    code3   high_s  vddb 0 sg13g2_buf_2
Xbusy  busy    busy_s  vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Column, cells held written and unselected
* ------------------------------------------------------------------------------
Xcol   ple ose rst sae vref dwl wl wl wl wl wl wl wl wl 0
+      0 0 0 0 0 0 0 0 code0 code1 code2 code3 busy
+      0 dout out bl pl vos vdda vpla 0 kairel_column
Xload  dout_n dout vddb 0 sg13g2_inv_1

* Unwritten cells hold "1". The hold latch starts at DOUT = 1, the value of the
* first dummy read (code 0 lies below VREF). No DOUT is judged here, only OUT
* at the strobe.
.ic v(xcol.xbl.xcell0_q)={vpl} v(xcol.xbl.xcell0_q_bar)=0
+   v(xcol.xbl.xcell1_q)={vpl} v(xcol.xbl.xcell1_q_bar)=0
+   v(xcol.xbl.xcell2_q)={vpl} v(xcol.xbl.xcell2_q_bar)=0
+   v(xcol.xbl.xcell3_q)={vpl} v(xcol.xbl.xcell3_q_bar)=0
+   v(xcol.xbl.xcell4_q)={vpl} v(xcol.xbl.xcell4_q_bar)=0
+   v(xcol.xbl.xcell5_q)={vpl} v(xcol.xbl.xcell5_q_bar)=0
+   v(xcol.xbl.xcell6_q)={vpl} v(xcol.xbl.xcell6_q_bar)=0
+   v(xcol.xbl.xcell7_q)={vpl} v(xcol.xbl.xcell7_q_bar)=0
+   v(xcol.xsa.hold)={vdd}     v(xcol.xsa.hold_n)=0

.control
save v(out) v(vref) v(vdda)
let stop = 50n + 4*cycle - 5n
tran 100p $&stop

* levels at the strobe
let code0_at  = 50n + t_sae
let code15_at = code0_at + cycle
let code8_at  = code0_at + 2*cycle
let half_at   = code0_at + 3*cycle
meas tran out_code0  find v(out) at=$&code0_at
meas tran out_code15 find v(out) at=$&code15_at
meas tran out_code8  find v(out) at=$&code8_at
meas tran out_half   find v(out) at=$&half_at
meas tran reference  find v(vref) at=$&code0_at

let out_code0_mv  = 1000*out_code0
let out_code15_mv = 1000*out_code15
let out_code8_mv  = 1000*out_code8
let out_half_mv   = 1000*out_half
let vref_mv       = 1000*reference

* Codes to spare at each end of the C_OS range, from the code at which the
* dummy would cross VREF with the steps taken as equal
let step = (out_code15 - out_code0)/15
let crossing = (reference - out_code0)/step
let code_room = crossing
if 15 - crossing lt code_room
  let code_room = 15 - crossing
end
let code_step_mv = 1000*step
echo "out_code0_mv = $&out_code0_mv"
echo "out_code15_mv = $&out_code15_mv"
echo "out_code8_mv = $&out_code8_mv"
echo "out_half_mv = $&out_half_mv"
echo "vref_mv = $&vref_mv"
echo "code_step_mv = $&code_step_mv"
echo "crossing_code = $&crossing"
echo "code_room = $&code_room"
.endc

.end
