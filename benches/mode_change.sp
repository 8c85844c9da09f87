Kairel mode change: a standard read after a high-signal read against one after a standard read
* ==============================================================================
* mode_change.sp  memory of the high-signal mode in a standard read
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

* ------------------------------------------------------------------------------
* Read schedule, cycles 1 to 7 from 50 ns on
* ------------------------------------------------------------------------------
*   cycle  1    2    3    4    5    6    7
*   cell   0    1    0    1    0    0    1
*   mode   std  std  std  HS   std  HS   std
* Cycles 3 and 5 read the "0" after a standard and after a high-signal read of
* the "1", and cycles 2 and 7 the "1" after a standard and a high-signal read
* of the "0".
.param start2 = {50n + cycle}
.param start3 = {50n + 2*cycle}
.param start4 = {50n + 3*cycle}
.param start5 = {50n + 4*cycle}
.param start6 = {50n + 5*cycle}
.param start7 = {50n + 6*cycle}

* ------------------------------------------------------------------------------
* Mode pin
* ------------------------------------------------------------------------------
* HS changes 4 ns after the strobe of the read before (t_clk), with RST high,
* as the trim logic's clock would change it.
Vhs    hs_s   0 PWL(0 0
+                   {start3 + t_clk} 0 {start3 + t_clk + 100p} {vdd}
+                   {start4 + t_clk} {vdd} {start4 + t_clk + 100p} 0
+                   {start5 + t_clk} 0 {start5 + t_clk + 100p} {vdd}
+                   {start6 + t_clk} {vdd} {start6 + t_clk + 100p} 0)
Xhs    hs     hs_s   vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Read-cycle controls
* ------------------------------------------------------------------------------
* OSE falls at t_ose_end in a standard cycle and at t_ose_hs in a high-signal
* one. It takes the same single buffer as kairel_tb_cycle.inc.
Vose   ose_s   0 PWL(0 0
+  {50n + t_ose}    0 {50n + t_ose + 100p}    {vdd} {50n + t_ose_end}    {vdd} {50n + t_ose_end + 100p}    0
+  {start2 + t_ose} 0 {start2 + t_ose + 100p} {vdd} {start2 + t_ose_end} {vdd} {start2 + t_ose_end + 100p} 0
+  {start3 + t_ose} 0 {start3 + t_ose + 100p} {vdd} {start3 + t_ose_end} {vdd} {start3 + t_ose_end + 100p} 0
+  {start4 + t_ose} 0 {start4 + t_ose + 100p} {vdd} {start4 + t_ose_hs}  {vdd} {start4 + t_ose_hs + 100p}  0
+  {start5 + t_ose} 0 {start5 + t_ose + 100p} {vdd} {start5 + t_ose_end} {vdd} {start5 + t_ose_end + 100p} 0
+  {start6 + t_ose} 0 {start6 + t_ose + 100p} {vdd} {start6 + t_ose_hs}  {vdd} {start6 + t_ose_hs + 100p}  0
+  {start7 + t_ose} 0 {start7 + t_ose + 100p} {vdd} {start7 + t_ose_end} {vdd} {start7 + t_ose_end + 100p} 0)
Vrst   rst_s   0 PULSE({vdd} 0 {50n + t_rst} 100p 100p {t_rst_end - t_rst} {cycle})
Vple   ple_s   0 PULSE(0 {vdd} {50n + t_ple} 100p 100p {t_ple_end - t_ple} {cycle})
Vsae   sae_s   0 PULSE(0 {vdd} {50n + t_sae} 100p 100p {t_sae_end - t_sae} {cycle})
Xose   ose     ose_s   vddb 0 sg13g2_buf_2
Xrst   rst     rst_s   vddb 0 sg13g2_buf_2
Xple   ple     ple_s   vddb 0 sg13g2_buf_2
Xsae   sae     sae_s   vddb 0 sg13g2_buf_2

* reference through its source resistance, as in the other column decks
Vref   vref_s  0 {0.45*vdd}
Rref   vref_s  vref 2k
Xcref  vref    0 cap_cmim w=14.8u l=14.8u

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
* Wordlines
* ------------------------------------------------------------------------------
Vwl0   wl0_s  0 PWL(0 0
+                   50n 0 50.1n {vdd} {50n + t_wl_end} {vdd} {50n + t_wl_end + 100p} 0
+                   {start3} 0 {start3 + 100p} {vdd} {start3 + t_wl_end} {vdd} {start3 + t_wl_end + 100p} 0
+                   {start5} 0 {start5 + 100p} {vdd} {start5 + t_wl_end} {vdd} {start5 + t_wl_end + 100p} 0
+                   {start6} 0 {start6 + 100p} {vdd} {start6 + t_wl_end} {vdd} {start6 + t_wl_end + 100p} 0)
Vwl1   wl1_s  0 PWL(0 0
+                   {start2} 0 {start2 + 100p} {vdd} {start2 + t_wl_end} {vdd} {start2 + t_wl_end + 100p} 0
+                   {start4} 0 {start4 + 100p} {vdd} {start4 + t_wl_end} {vdd} {start4 + t_wl_end + 100p} 0
+                   {start7} 0 {start7 + 100p} {vdd} {start7 + t_wl_end} {vdd} {start7 + t_wl_end + 100p} 0)
Xwl0   wl0_s  wl0  vddb vplb 0 kairel_tb_wldrv
Xwl1   wl1_s  wl1  vddb vplb 0 kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Code 0111 and BUSY low on pins
* ------------------------------------------------------------------------------
Vhi    hi_s   0 {vdd}
Xhi    hi     hi_s vddb 0 sg13g2_buf_2
Xlo    lo     0    vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
Xcol   ple ose rst sae vref 0 wl0 wl1 0 0 0 0 0 0 d
+      we0 we1 0 0 0 0 0 0 hi hi hi lo lo
+      hs dout out bl pl vos vdda vpla 0 kairel_column

* ------------------------------------------------------------------------------
* Stated start
* ------------------------------------------------------------------------------
* Cells 0 and 1 start opposite to their data, so that both writes must flip
* them. Unwritten cells hold "1", whose storage node follows PL furthest. The
* hold latch starts at DOUT = 1, opposite to the first cell read.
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
save v(out) v(dout) v(hs) v(ose) v(vdda)
let stop = 50n + 7*cycle
tran 100p $&stop

* ------------------------------------------------------------------------------
* Levels at the strobe
* ------------------------------------------------------------------------------
let levels = vector(7)
let bits = vector(7)
let half = v(vdda)[0]/2
let k = 0
while k lt 7
  let at_sae = 50n + k*cycle + t_sae
  let at_dout = 50n + k*cycle + t_rst_end
  let o_sae = -100
  let bit = -100
  meas tran o_sae find v(out) at=$&at_sae
  meas tran bit find v(dout) at=$&at_dout
  if o_sae lt -99 or bit lt -99
    echo "mode_change: a level was not measured"
    quit 1
  end
  let levels[k] = 1000*o_sae
  let bits[k] = bit gt half
  let k = k + 1
end

* HS high and OSE still high just before the PLE edge, in cycles 4 and 6 only
let mode_errors = 0
let k = 0
while k lt 7
  let before_ple = 50n + k*cycle + t_ple - 0.5n
  let hs_level = -100
  let ose_level = -100
  meas tran hs_level find v(hs) at=$&before_ple
  meas tran ose_level find v(ose) at=$&before_ple
  let want = (k eq 3) + (k eq 5)
  if (hs_level gt half) <> want or (ose_level gt half) <> want
    let mode_errors = mode_errors + 1
  end
  let k = k + 1
end

* reads in the order cell 0, 1, 0, 1, 0, 0, 1
let pattern = vector(7)*0
let pattern[1] = 1
let pattern[3] = 1
let pattern[6] = 1
let errors = 0
let k = 0
while k lt 7
  if bits[k] <> pattern[k]
    let errors = errors + 1
  end
  let k = k + 1
end

let zero_after_std_mv = levels[2]
let zero_after_hs_mv = levels[4]
let one_after_std_mv = levels[1]
let one_after_hs_mv = levels[6]
let zero_hs_mv = levels[5]
let one_hs_mv = levels[3]
let mode_memory_zero_mv = abs(zero_after_hs_mv - zero_after_std_mv)
let mode_memory_one_mv = abs(one_after_hs_mv - one_after_std_mv)
let mode_memory_mv = mode_memory_zero_mv
if mode_memory_one_mv gt mode_memory_mv
  let mode_memory_mv = mode_memory_one_mv
end
echo "mode_memory_mv = $&mode_memory_mv"
echo "mode_memory_zero_mv = $&mode_memory_zero_mv"
echo "mode_memory_one_mv = $&mode_memory_one_mv"
echo "zero_after_std_mv = $&zero_after_std_mv"
echo "zero_after_hs_mv = $&zero_after_hs_mv"
echo "one_after_std_mv = $&one_after_std_mv"
echo "one_after_hs_mv = $&one_after_hs_mv"
echo "zero_hs_mv = $&zero_hs_mv"
echo "one_hs_mv = $&one_hs_mv"
echo "errors = $&errors"
echo "mode_errors = $&mode_errors"
.endc

.end
