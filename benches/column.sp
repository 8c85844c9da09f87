Kairel column: write 1,0,1,1,0,0, trim search, read back
* ==============================================================================
* column.sp  whole-column write, trim and read testbench
* ==============================================================================

.include ../cells/kairel_column.spice
.include ../cells/kairel_trim_io.spice
.include kairel_tb_drivers.inc
.include kairel_tb_timing.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The column has its own VDD and VPL sources so that the energy per read
* excludes the testbench drivers.
Vdda   vdda  0 {vdd}
Vpla   vpla  0 {vpl}
Vddb   vddb  0 {vdd}
Vplb   vplb  0 {vpl}

.param hs = 0
.include kairel_tb_cycle.inc

* ------------------------------------------------------------------------------
* Wordlines, one cycle each
* ------------------------------------------------------------------------------
Vdwl   dwl_s  0 PULSE(0 {vdd} 50n 100p 100p {4*cycle - 5.1n} 1)
Vwl0   wl0_s  0 PULSE(0 {vdd} {50n + 4*cycle} 100p 100p {t_wl_end - 100p} 1)
* Cell 1 is read again after cell 5, for the read memory.
Vwl1   wl1_s  0 PULSE(0 {vdd} {50n + 5*cycle} 100p 100p {t_wl_end - 100p} {5*cycle})
Vwl2   wl2_s  0 PULSE(0 {vdd} {50n + 6*cycle} 100p 100p {t_wl_end - 100p} 1)
Vwl3   wl3_s  0 PULSE(0 {vdd} {50n + 7*cycle} 100p 100p {t_wl_end - 100p} 1)
Vwl4   wl4_s  0 PULSE(0 {vdd} {50n + 8*cycle} 100p 100p {t_wl_end - 100p} 1)
Vwl5   wl5_s  0 PULSE(0 {vdd} {50n + 9*cycle} 100p 100p {t_wl_end - 100p} 1)
Xdwl   dwl_s  dwl  vddb vplb 0 kairel_tb_wldrv
Xwl0   wl0_s  wl0  vddb vplb 0 kairel_tb_wldrv
Xwl1   wl1_s  wl1  vddb vplb 0 kairel_tb_wldrv
Xwl2   wl2_s  wl2  vddb vplb 0 kairel_tb_wldrv
Xwl3   wl3_s  wl3  vddb vplb 0 kairel_tb_wldrv
Xwl4   wl4_s  wl4  vddb vplb 0 kairel_tb_wldrv
Xwl5   wl5_s  wl5  vddb vplb 0 kairel_tb_wldrv
Xwl6   0      wl6  vddb vplb 0 kairel_tb_wldrv
Xwl7   0      wl7  vddb vplb 0 kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Writes: 1,0,1,1,0,0 into cells 0 to 5, then 1,0 into cells 6 and 7
* ------------------------------------------------------------------------------
Vd     d_s    0 PWL(0 {vdd} 4.9n {vdd} 5n 0 9.9n 0 10n {vdd} 19.9n {vdd}
+                   20n 0 29.9n 0 30n {vdd} 34.9n {vdd} 35n 0)
Vwe0   we0_s  0 PULSE(0 {vdd} 1.5n 100p 100p 2n 100u)
Vwe1   we1_s  0 PULSE(0 {vdd} 6.5n 100p 100p 2n 100u)
Vwe2   we2_s  0 PULSE(0 {vdd} 11.5n 100p 100p 2n 100u)
Vwe3   we3_s  0 PULSE(0 {vdd} 16.5n 100p 100p 2n 100u)
Vwe4   we4_s  0 PULSE(0 {vdd} 21.5n 100p 100p 2n 100u)
Vwe5   we5_s  0 PULSE(0 {vdd} 26.5n 100p 100p 2n 100u)
Vwe6   we6_s  0 PULSE(0 {vdd} 31.5n 100p 100p 2n 100u)
Vwe7   we7_s  0 PULSE(0 {vdd} 36.5n 100p 100p 2n 100u)
Xd     d      d_s    vddb 0 sg13g2_buf_2
Xwe0   we0    we0_s  vddb 0 sg13g2_buf_2
Xwe1   we1    we1_s  vddb 0 sg13g2_buf_2
Xwe2   we2    we2_s  vddb 0 sg13g2_buf_2
Xwe3   we3    we3_s  vddb 0 sg13g2_buf_2
Xwe4   we4    we4_s  vddb 0 sg13g2_buf_2
Xwe5   we5    we5_s  vddb 0 sg13g2_buf_2
Xwe6   we6    we6_s  vddb 0 sg13g2_buf_2
Xwe7   we7    we7_s  vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Trim search started in cycle 0
* ------------------------------------------------------------------------------
Vstart start_s 0 PWL(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n 0)
Xstart start   start_s vddb 0 sg13g2_buf_2
Xtrim  clk rstn start dout 0 0 0 0 0 hs code0 code1 code2 code3 busy done vdda 0
+      kairel_trim_io

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
Xcol   ple ose rst sae vref dwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 d
+      we0 we1 we2 we3 we4 we5 we6 we7 code0 code1 code2 code3 busy
+      hs dout out bl pl vos vdda vpla 0 kairel_column

* ------------------------------------------------------------------------------
* Stated start
* ------------------------------------------------------------------------------
* Each cell latch starts opposite to its datum, so that every write must flip
* it. The hold latch starts at DOUT = 1, opposite to the first decision of the
* search (codes below 8). The shifters of the wordline drivers, the plate
* driver and the cells are decided by their inputs.
.ic v(xcol.xbl.xcell0_q)=0     v(xcol.xbl.xcell0_q_bar)={vpl}
+   v(xcol.xbl.xcell1_q)={vpl} v(xcol.xbl.xcell1_q_bar)=0
+   v(xcol.xbl.xcell2_q)=0     v(xcol.xbl.xcell2_q_bar)={vpl}
+   v(xcol.xbl.xcell3_q)=0     v(xcol.xbl.xcell3_q_bar)={vpl}
+   v(xcol.xbl.xcell4_q)={vpl} v(xcol.xbl.xcell4_q_bar)=0
+   v(xcol.xbl.xcell5_q)={vpl} v(xcol.xbl.xcell5_q_bar)=0
+   v(xcol.xbl.xcell6_q)=0     v(xcol.xbl.xcell6_q_bar)={vpl}
+   v(xcol.xbl.xcell7_q)={vpl} v(xcol.xbl.xcell7_q_bar)=0
+   v(xcol.xsa.hold)={vdd}     v(xcol.xsa.hold_n)=0

.control
save v(out) v(bl) v(pl) v(rst) v(sae) v(dout) v(vref) v(busy) v(done) v(xcol.xdum.storage)
+    v(code0) v(code1) v(code2) v(code3) v(xcol.xsa.set) v(xcol.xsa.clear)
+    v(vdda) v(vpla) i(vdda) i(vpla)
+    v(xcol.xbl.xcell0_q) v(xcol.xbl.xcell1_q) v(xcol.xbl.xcell2_q) v(xcol.xbl.xcell3_q)
+    v(xcol.xbl.xcell4_q) v(xcol.xbl.xcell5_q) v(xcol.xbl.xcell6_q) v(xcol.xbl.xcell7_q)
let stop = 50n + 11*cycle
tran 100p $&stop

let supply  = v(vdda)[0]
let plate   = v(vpla)[0]
let half    = supply/2
let plhalf  = plate/2
let decision = abs(v(xcol.xsa.set) - v(xcol.xsa.clear))
let pattern = 0*vector(7)
let pattern[0] = 1
let pattern[2] = 1
let pattern[3] = 1

* latch states as each WE rises and at the end of the write cycle
let written = 0*vector(8)
let written[0] = 1
let written[2] = 1
let written[3] = 1
let written[6] = 1
let before = vector(8)
let stored = vector(8)
meas tran p0 find v(xcol.xbl.xcell0_q) at=1.4n
meas tran p1 find v(xcol.xbl.xcell1_q) at=6.4n
meas tran p2 find v(xcol.xbl.xcell2_q) at=11.4n
meas tran p3 find v(xcol.xbl.xcell3_q) at=16.4n
meas tran p4 find v(xcol.xbl.xcell4_q) at=21.4n
meas tran p5 find v(xcol.xbl.xcell5_q) at=26.4n
meas tran p6 find v(xcol.xbl.xcell6_q) at=31.4n
meas tran p7 find v(xcol.xbl.xcell7_q) at=36.4n
let before[0] = p0 gt plhalf
let before[1] = p1 gt plhalf
let before[2] = p2 gt plhalf
let before[3] = p3 gt plhalf
let before[4] = p4 gt plhalf
let before[5] = p5 gt plhalf
let before[6] = p6 gt plhalf
let before[7] = p7 gt plhalf
meas tran q0 find v(xcol.xbl.xcell0_q) at=48n
meas tran q1 find v(xcol.xbl.xcell1_q) at=48n
meas tran q2 find v(xcol.xbl.xcell2_q) at=48n
meas tran q3 find v(xcol.xbl.xcell3_q) at=48n
meas tran q4 find v(xcol.xbl.xcell4_q) at=48n
meas tran q5 find v(xcol.xbl.xcell5_q) at=48n
meas tran q6 find v(xcol.xbl.xcell6_q) at=48n
meas tran q7 find v(xcol.xbl.xcell7_q) at=48n
let stored[0] = q0 gt plhalf
let stored[1] = q1 gt plhalf
let stored[2] = q2 gt plhalf
let stored[3] = q3 gt plhalf
let stored[4] = q4 gt plhalf
let stored[5] = q5 gt plhalf
let stored[6] = q6 gt plhalf
let stored[7] = q7 gt plhalf
let write_errors = 0
let unflipped_writes = 0
let k = 0
while k lt 8
  if stored[k] <> written[k]
    let write_errors = write_errors + 1
  end
  if before[k] eq written[k]
    let unflipped_writes = unflipped_writes + 1
  end
  let k = k + 1
end

* search result, and the dummy at the first trial code (8) at the strobe
let searched = 50n + 4*cycle - 1n
meas tran c0 find v(code0) at=$&searched
meas tran c1 find v(code1) at=$&searched
meas tran c2 find v(code2) at=$&searched
meas tran c3 find v(code3) at=$&searched
meas tran busy_end find v(busy) at=$&searched
let first_strobe = 50n + t_sae
meas tran dummy_out find v(out) at=$&first_strobe
meas tran reference find v(vref) at=$&first_strobe
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half)

* reads of cells 0 to 5, then cell 1 again
let errors   = 0
let out_zero = 10
let out_one  = -10
let settle   = 0
let decide   = 0
let latch    = 0
let energy   = 0
let blmin    = 10
let rstsae   = 100
let previous = -1
let read = 0
let bits = 0*vector(7)
let levels = vector(7)
let k = 0
while k lt 7
  let t0 = 50n + cycle*(4 + k)
  let at_sae = t0 + t_sae
  let at_late = t0 + t_rst_end - 0.5n
  let at_dout = t0 + t_rst_end
  let t_end = t0 + cycle
  let t_bl0 = t0 + t_rst
  let t_bl1 = t0 + t_rst_end
  let t_sae0 = t0 + t_sae - 1n
  meas tran o_sae find v(out) at=$&at_sae
  meas tran o_late find v(out) at=$&at_late
  meas tran bit find v(dout) at=$&at_dout
  meas tran bl_low min v(bl) from=$&t_bl0 to=$&t_bl1
  meas tran tpl when v(pl)=$&plhalf rise=1 from=$&t0
  meas tran tsae when v(sae)=$&half rise=1 from=$&t0
  meas tran trst when v(rst)=$&half rise=1 from=$&t_sae0
  meas tran tdecide when decision=$&half rise=1 from=$&t_sae0 to=$&t_end
  let levels[k] = o_sae
  meas tran qvdd integ i(vdda) from=$&t0 to=$&t_end
  meas tran qvpl integ i(vpla) from=$&t0 to=$&t_end
  let e = -1e12*(supply*qvdd + plate*qvpl)
  let value = bit gt half
  let read = 10*read + value
  let bits[k] = value
  if value <> pattern[k]
    let errors = errors + 1
  end
  if pattern[k] eq 1
    if o_sae gt out_one
      let out_one = o_sae
    end
  else
    if o_sae lt out_zero
      let out_zero = o_sae
    end
  end
  if abs(o_late - o_sae) gt settle
    let settle = abs(o_late - o_sae)
  end
  if tdecide - tpl gt decide
    let decide = tdecide - tpl
  end
  if value <> previous
    if previous ge 0
      meas tran tq when v(dout)=$&half cross=1 from=$&t_sae0 to=$&t_end
      if tq - tdecide gt latch
        let latch = tq - tdecide
      end
    end
  end
  let previous = value
  if e gt energy
    let energy = e
  end
  if bl_low lt blmin
    let blmin = bl_low
  end
  if trst - tsae lt rstsae
    let rstsae = trst - tsae
  end
  let k = k + 1
end

* Memory of the last read: cell 1's "0" read after a "1" (cell 0) against
* its "0" read after a "0" (cell 5), so that cells that differ do not count
let memory = levels[1] - levels[6]

* Unselected dummy: its storage node follows PL through the 96 fF
let reads_from = 50n + 4*cycle
meas tran dummy_peak max v(xcol.xdum.storage) from=$&reads_from

let vsig     = 1000*(out_zero - out_one)
let t_read   = 1e9*(decide + latch)
let settle   = 1000*settle
let blmin    = 1000*blmin
let rstsae   = 1e9*rstsae
let zero_out_mv  = 1000*out_zero
let one_out_mv   = 1000*out_one
let dummy_out_mv = 1000*dummy_out
let memory_mv    = 1000*abs(memory)
let mid_signed_mv = 1000*((out_zero + out_one)/2 - reference)
let strobe_ns    = 1e9*strobe
let cycle_ns     = 1e9*cycle
let t_ose_ns     = 1e9*t_ose
let t_rst_ns     = 1e9*t_rst
let t_ose_end_ns = 1e9*t_ose_end
let t_ple_ns     = 1e9*t_ple
let t_sae_ns     = 1e9*t_sae
let t_rst_end_ns = 1e9*t_rst_end
let t_ple_end_ns = 1e9*t_ple_end
let t_wl_end_ns  = 1e9*t_wl_end
let t_sae_end_ns = 1e9*t_sae_end
let t_clk_ns     = 1e9*t_clk
echo "code = $&code"
echo "read = $&read"
echo bits read: $&bits
echo "write_errors = $&write_errors"
echo "unflipped_writes = $&unflipped_writes"
echo "errors = $&errors"
echo "vsig_mv = $&vsig"
echo "t_read_ns = $&t_read"
echo "energy_pj = $&energy"
echo "rst_minus_sae_ns = $&rstsae"
echo "settle_mv = $&settle"
echo "bl_min_mv = $&blmin"
echo "dummy_peak_v = $&dummy_peak"
echo "zero_out_mv = $&zero_out_mv"
echo "one_out_mv = $&one_out_mv"
echo "dummy_out_mv = $&dummy_out_mv"
echo "memory_mv = $&memory_mv"
echo "mid_signed_mv = $&mid_signed_mv"
echo "strobe_ns = $&strobe_ns"

* cycle edges at the sources, for the datasheet
echo "cycle_ns = $&cycle_ns"
echo "t_ose_ns = $&t_ose_ns"
echo "t_rst_ns = $&t_rst_ns"
echo "t_ose_end_ns = $&t_ose_end_ns"
echo "t_ple_ns = $&t_ple_ns"
echo "t_sae_ns = $&t_sae_ns"
echo "t_rst_end_ns = $&t_rst_end_ns"
echo "t_ple_end_ns = $&t_ple_end_ns"
echo "t_wl_end_ns = $&t_wl_end_ns"
echo "t_sae_end_ns = $&t_sae_end_ns"
echo "t_clk_ns = $&t_clk_ns"
.endc

.end
