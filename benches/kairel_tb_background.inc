* ==============================================================================
* kairel_tb_background.inc  trims and reads across cell backgrounds
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdda   vdda  0 {vdd}
Vpla   vpla  0 {vpl}
Vddb   vddb  0 {vdd}
Vplb   vplb  0 {vpl}

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* Cell 0 is read, cells 1 to 7 are the background. Search A runs in cycles
* 0 to 3 with every cell "0", then cell 0 is read as "0" and as "1" with the
* background "1" (cycles 4 and 5). Search B runs in cycles 6 to 9 with every
* cell "1", then cell 0 is read as "0" and as "1" with the background "0"
* (cycles 10 and 11). Writes fall after WL and PL are low at the end of a
* cycle: D changes at 36.6 ns and WE is high from 38 to 40 ns.
.param t_data  = {t_wl_end + 0.1n}
.param t_write = {t_wl_end + 1.5n}
.param t_high  = {t_wl_end + 3.5n}

* ------------------------------------------------------------------------------
* Writes
* ------------------------------------------------------------------------------
Vd     d_s    0 PWL(0 0 {50n + 3*cycle + t_data} 0 {50n + 3*cycle + t_data + 0.1n} {vdd}
+                   {50n + 9*cycle + t_data} {vdd} {50n + 9*cycle + t_data + 0.1n} 0
+                   {50n + 10*cycle + t_data} 0 {50n + 10*cycle + t_data + 0.1n} {vdd})
Vwe0   we0_s  0 PWL(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0
+                   {50n + 4*cycle + t_write} 0 {50n + 4*cycle + t_write + 0.1n} {vdd}
+                   {50n + 4*cycle + t_high} {vdd} {50n + 4*cycle + t_high + 0.1n} 0
+                   {50n + 9*cycle + t_write} 0 {50n + 9*cycle + t_write + 0.1n} {vdd}
+                   {50n + 9*cycle + t_high} {vdd} {50n + 9*cycle + t_high + 0.1n} 0
+                   {50n + 10*cycle + t_write} 0 {50n + 10*cycle + t_write + 0.1n} {vdd}
+                   {50n + 10*cycle + t_high} {vdd} {50n + 10*cycle + t_high + 0.1n} 0)
Vweb   web_s  0 PWL(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0
+                   {50n + 3*cycle + t_write} 0 {50n + 3*cycle + t_write + 0.1n} {vdd}
+                   {50n + 3*cycle + t_high} {vdd} {50n + 3*cycle + t_high + 0.1n} 0
+                   {50n + 9*cycle + t_write} 0 {50n + 9*cycle + t_write + 0.1n} {vdd}
+                   {50n + 9*cycle + t_high} {vdd} {50n + 9*cycle + t_high + 0.1n} 0)
Xd     d      d_s    vddb 0 sg13g2_buf_2
Xwe0   we0    we0_s  vddb 0 sg13g2_buf_2
Xwe1   we1    web_s  vddb 0 sg13g2_buf_2
Xwe2   we2    web_s  vddb 0 sg13g2_buf_2
Xwe3   we3    web_s  vddb 0 sg13g2_buf_2
Xwe4   we4    web_s  vddb 0 sg13g2_buf_2
Xwe5   we5    web_s  vddb 0 sg13g2_buf_2
Xwe6   we6    web_s  vddb 0 sg13g2_buf_2
Xwe7   we7    web_s  vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Wordlines
* ------------------------------------------------------------------------------
* Each pair of sources in series gives two pulses every six cycles.
Vdwl   dwl_s  0 PULSE(0 {vdd} 50n 100p 100p {4*cycle - 5.1n} {6*cycle})
Vwl0a  wl0_s  wl0_m PULSE(0 {vdd} {50n + 4*cycle} 100p 100p {t_wl_end - 100p} {6*cycle})
Vwl0b  wl0_m  0     PULSE(0 {vdd} {50n + 5*cycle} 100p 100p {t_wl_end - 100p} {6*cycle})
Xdwl   dwl_s  dwl  vddb vplb 0 kairel_tb_wldrv
Xwl0   wl0_s  wl0  vddb vplb 0 kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Trim logic, searches started in cycles 0 and 5
* ------------------------------------------------------------------------------
Vstart start_s 0 PWL(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n 0
+                    {50n + 5*cycle + t_sae} 0 {50n + 5*cycle + t_sae + 0.1n} {vdd}
+                    {50n + 5*cycle + t_clk + 3n} {vdd} {50n + 5*cycle + t_clk + 3.1n} 0)
Xstart start   start_s vddb 0 sg13g2_buf_2
Xtrim  clk rstn start dout 0 0 0 0 0 hs code0 code1 code2 code3 busy done vdda 0
+      kairel_trim_io

* ------------------------------------------------------------------------------
* Column, cells 1 to 7 unselected
* ------------------------------------------------------------------------------
Xcol   ple ose rst sae vref dwl wl0 0 0 0 0 0 0 0 d
+      we0 we1 we2 we3 we4 we5 we6 we7 code0 code1 code2 code3 busy
+      hs dout out bl pl vos vdda vpla 0 kairel_column

* ------------------------------------------------------------------------------
* Stated start
* ------------------------------------------------------------------------------
* Every cell starts at "1", opposite to its first datum, so that every write
* must flip it. The hold latch starts at DOUT = 1, opposite to the first
* decision of the search (codes below 8 in either mode).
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
save v(out) v(vref) v(code0) v(code1) v(code2) v(code3) v(vdda) v(vpla) i(vdda) i(vpla)
+    v(bl) v(pl) v(vos) v(dout) v(rst) v(xcol.xpre.g) v(xcol.xsa.set) v(xcol.xsa.clear)
+    v(xcol.xbl.xcell0_q) v(xcol.xbl.xcell1_q) v(xcol.xbl.xcell2_q) v(xcol.xbl.xcell3_q)
+    v(xcol.xbl.xcell4_q) v(xcol.xbl.xcell5_q) v(xcol.xbl.xcell6_q) v(xcol.xbl.xcell7_q)
let stop = 50n + 12*cycle
tran 100p $&stop

let supply = v(vdda)[0]
let plate  = v(vpla)[0]
let half   = supply/2
let plhalf = plate/2
let decision = abs(v(xcol.xsa.set) - v(xcol.xsa.clear))

* codes of both searches
let at = 50n + 4*cycle - 1n
meas tran a0 find v(code0) at=$&at
meas tran a1 find v(code1) at=$&at
meas tran a2 find v(code2) at=$&at
meas tran a3 find v(code3) at=$&at
let at = 50n + 10*cycle - 1n
meas tran b0 find v(code0) at=$&at
meas tran b1 find v(code1) at=$&at
meas tran b2 find v(code2) at=$&at
meas tran b3 find v(code3) at=$&at
let code_a = (a0 gt half) + 2*(a1 gt half) + 4*(a2 gt half) + 8*(a3 gt half)
let code_b = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)

* Reads in cycles 4, 5, 10 and 11: cell 0 and then the background
let want = vector(4)
let want[0] = 0
let want[1] = 1
let want[2] = 0
let want[3] = 1
let background = vector(4)
let background[0] = 1
let background[1] = 1
let background[2] = 0
let background[3] = 0
let reads = vector(4)
let reads[0] = 4
let reads[1] = 5
let reads[2] = 10
let reads[3] = 11
let levels = vector(4)
let refs   = vector(4)
let gates  = vector(4)
let starts = vector(4)
let edges  = vector(4)
let write_errors = 0
let errors = 0
let decide = 0
let latch  = 0
let energy = 0
let cycle_energy = 0
let vos_lag = -1
let k = 0
while k lt 4
  let t0 = 50n + reads[k]*cycle
  let at = t0 + t_sae
  let at_reset = t0 + t_rst - 0.2n
  let at_dout = t0 + t_rst_end
  let t_sae0 = at - 1n
  let t_end = t0 + cycle
  meas tran level find v(out) at=$&at
  meas tran reference find v(vref) at=$&at
  meas tran gate find v(xcol.xpre.g) at=$&at
  meas tran level_reset find v(out) at=$&at_reset
  meas tran gate_reset find v(xcol.xpre.g) at=$&at_reset
  meas tran bit_before find v(dout) at=$&t_sae0
  meas tran bit find v(dout) at=$&at_dout
  let levels[k] = level
  let refs[k]   = reference
  let gates[k]  = gate
  let starts[k] = level_reset
  let edges[k]  = gate_reset
  if (bit gt half) ne want[k]
    let errors = errors + 1
  end

* read time: the PL edge to the decision, then the hold latch
  meas tran tpl when v(pl)=$&plhalf rise=1 from=$&t0
  meas tran tdecide when decision=$&half rise=1 from=$&t_sae0 to=$&t_end
  if tdecide - tpl gt decide
    let decide = tdecide - tpl
  end
  if (bit gt half) ne (bit_before gt half)
    meas tran tq when v(dout)=$&half cross=1 from=$&t_sae0 to=$&t_end
    if tq - tdecide gt latch
      let latch = tq - tdecide
    end
  end

* edge order: VOS starts to fall (10 % down) against PL starting to rise
  let pl_start = 0.1*plate
  let vos_start = 0.9*plate
  meas tran tpl_start when v(pl)=$&pl_start rise=1 from=$&t0
  meas tran tvos_start when v(vos)=$&vos_start fall=1 from=$&t0
  if tvos_start - tpl_start gt vos_lag
    let vos_lag = tvos_start - tpl_start
  end

* Energy from the column's own supplies over the read cycle. Only the last
* read's cycle holds nothing else: cycles 4 and 10 end with a write, and in
* cycle 5 the logic takes START and switches the code shifters for the next
* search. A "1" draws the most, from its 144 fF plate.
  meas tran qvdd integ i(vdda) from=$&t0 to=$&t_end
  meas tran qvpl integ i(vpla) from=$&t0 to=$&t_end
  let e = -1e12*(supply*qvdd + plate*qvpl)
  if e gt cycle_energy
    let cycle_energy = e
  end
  if k eq 3
    let energy = e
  end

  meas tran s0 find v(xcol.xbl.xcell0_q) at=$&at
  meas tran s1 find v(xcol.xbl.xcell1_q) at=$&at
  meas tran s2 find v(xcol.xbl.xcell2_q) at=$&at
  meas tran s3 find v(xcol.xbl.xcell3_q) at=$&at
  meas tran s4 find v(xcol.xbl.xcell4_q) at=$&at
  meas tran s5 find v(xcol.xbl.xcell5_q) at=$&at
  meas tran s6 find v(xcol.xbl.xcell6_q) at=$&at
  meas tran s7 find v(xcol.xbl.xcell7_q) at=$&at
  let write_errors = write_errors + ((s0 gt plhalf) ne want[k])
  let write_errors = write_errors + ((s1 gt plhalf) ne background[k]) + ((s2 gt plhalf) ne background[k])
  let write_errors = write_errors + ((s3 gt plhalf) ne background[k]) + ((s4 gt plhalf) ne background[k])
  let write_errors = write_errors + ((s5 gt plhalf) ne background[k]) + ((s6 gt plhalf) ne background[k])
  let write_errors = write_errors + ((s7 gt plhalf) ne background[k])
  let k = k + 1
end

* lowest BL while the loop holds it, in every cycle, searches included
let blmin = 10
let k = 0
while k lt 12
  let t_bl0 = 50n + k*cycle + t_rst
  let t_bl1 = 50n + k*cycle + t_rst_end
  meas tran bl_low min v(bl) from=$&t_bl0 to=$&t_bl1
  if bl_low lt blmin
    let blmin = bl_low
  end
  let k = k + 1
end

let mid_a = (levels[0] + levels[1])/2 - refs[0]
let mid_b = (levels[2] + levels[3])/2 - refs[2]
let mid_a_mv = 1000*mid_a
let mid_b_mv = 1000*mid_b
let mid_err_mv = 1000*abs(mid_a)
if abs(mid_b) gt abs(mid_a)
  let mid_err_mv = 1000*abs(mid_b)
end
let vsig_a_mv = 1000*(levels[0] - levels[1])
let vsig_b_mv = 1000*(levels[2] - levels[3])
let vsig_mv = vsig_a_mv
if vsig_b_mv lt vsig_a_mv
  let vsig_mv = vsig_b_mv
end

* Chord gain of each level from the reset point, on the background that
* gives the smaller V_SIG: A_s = (OUT - V_RST)/(V_RST - G), G being the
* inverter input, both taken just before RST falls.
let pick = 0
if vsig_b_mv lt vsig_a_mv
  let pick = 2
end
let zero_out_mv = 1000*levels[pick]
let one_out_mv  = 1000*levels[pick + 1]
let gain_zero = (levels[pick] - starts[pick])/(edges[pick] - gates[pick])
let gain_one  = (levels[pick + 1] - starts[pick + 1])/(edges[pick + 1] - gates[pick + 1])
let t_read_ns  = 1e9*(decide + latch)
let energy_pj  = energy
let cycle_energy_pj = cycle_energy
let bl_min_mv  = 1000*blmin
let vos_lag_ns = 1e9*vos_lag

echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "mid_a_mv = $&mid_a_mv"
echo "mid_b_mv = $&mid_b_mv"
echo "mid_err_mv = $&mid_err_mv"
echo "vsig_a_mv = $&vsig_a_mv"
echo "vsig_b_mv = $&vsig_b_mv"
echo "vsig_mv = $&vsig_mv"
echo "zero_out_mv = $&zero_out_mv"
echo "one_out_mv = $&one_out_mv"
echo "gain_zero = $&gain_zero"
echo "gain_one = $&gain_one"
echo "errors = $&errors"
echo "write_errors = $&write_errors"
echo "t_read_ns = $&t_read_ns"
echo "energy_pj = $&energy_pj"
echo "cycle_energy_pj = $&cycle_energy_pj"
echo "bl_min_mv = $&bl_min_mv"
echo "vos_lag_ns = $&vos_lag_ns"
.endc
