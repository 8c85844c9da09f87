Kairel bitline: cell writes over the opposite state, then a held plate swing
* ==============================================================================
* bitline.sp  cell write, hold and background testbench
* ==============================================================================

.include ../cells/kairel_bitline.spice
.include ../cells/kairel_pldrv.spice
.include ../cells/kairel_dummy.spice
.include kairel_tb_drivers.inc

* WE width of the cells 0 to 3; cells 4 to 7 get we_cut of it
.param we_width = 2n
.param we_cut   = 0.7

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Vpl    vpl   0 {vpl}
Vddb   vddb  0 {vdd}
Vplb   vplb  0 {vpl}

* ------------------------------------------------------------------------------
* Writes: 1,0,1,0 with the full WE, then 1,0,1,0 with WE cut
* ------------------------------------------------------------------------------
* D changes 1.5 ns ahead of each WE and holds for about 1.3 ns after a full
* pulse, as in the column bench.
Vd     d_s    0 PWL(0 {vdd} 4.9n {vdd} 5n 0 9.9n 0 10n {vdd} 14.9n {vdd} 15n 0
+                   19.9n 0 20n {vdd} 24.9n {vdd} 25n 0 29.9n 0 30n {vdd}
+                   34.9n {vdd} 35n 0)
Vwe0   we0_s  0 PULSE(0 {vdd}  1.5n 100p 100p {we_width} 1u)
Vwe1   we1_s  0 PULSE(0 {vdd}  6.5n 100p 100p {we_width} 1u)
Vwe2   we2_s  0 PULSE(0 {vdd} 11.5n 100p 100p {we_width} 1u)
Vwe3   we3_s  0 PULSE(0 {vdd} 16.5n 100p 100p {we_width} 1u)
Vwe4   we4_s  0 PULSE(0 {vdd} 21.5n 100p 100p {we_cut*we_width} 1u)
Vwe5   we5_s  0 PULSE(0 {vdd} 26.5n 100p 100p {we_cut*we_width} 1u)
Vwe6   we6_s  0 PULSE(0 {vdd} 31.5n 100p 100p {we_cut*we_width} 1u)
Vwe7   we7_s  0 PULSE(0 {vdd} 36.5n 100p 100p {we_cut*we_width} 1u)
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
* Plate swings with cell 0, then cell 1 selected
* ------------------------------------------------------------------------------
Vwl0   wl0_s  0 PULSE(0 {vdd} 45n 100p 100p 22n 1u)
Vwl1   wl1_s  0 PULSE(0 {vdd} 70n 100p 100p 22n 1u)
Vple   ple_s  0 PULSE(0 {vdd} 50n 100p 100p 12n 25n 2)
Xwl0   wl0_s  wl0  vddb vplb 0 kairel_tb_wldrv
Xwl1   wl1_s  wl1  vddb vplb 0 kairel_tb_wldrv
Xwl2   0      wl2  vddb vplb 0 kairel_tb_wldrv
Xwl3   0      wl3  vddb vplb 0 kairel_tb_wldrv
Xwl4   0      wl4  vddb vplb 0 kairel_tb_wldrv
Xwl5   0      wl5  vddb vplb 0 kairel_tb_wldrv
Xwl6   0      wl6  vddb vplb 0 kairel_tb_wldrv
Xwl7   0      wl7  vddb vplb 0 kairel_tb_wldrv
Xple   ple    ple_s  vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Bitline and its neighbours
* ------------------------------------------------------------------------------
Xbl    bl pl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 d we0 we1 we2 we3 we4 we5 we6 we7
+      vdd vpl 0 kairel_bitline
Xdum   bl pl 0 0 kairel_dummy
Xdrv   ple 0 pl vos vdd vpl 0 kairel_pldrv
XCos   vos 0 cap_cmim w=9.947u l=9.947u  $ 150.0 fF, C_OS and its switches

* Stands in for the preamplifier's virtual ground
Rbl    bl  0 100

* ------------------------------------------------------------------------------
* Background charge and BL capacitance, on a second bitline
* ------------------------------------------------------------------------------
* Every WL is low and BL is held at 0 V by Vbgbl, which takes the charge.
* All cells are written "0" and PL swings 0 to VPL, then all "1" and PL
* swings again. PL comes from a source, so that both swings are alike. BL
* then steps by bl_step for its capacitance.
.param bl_step = 0.1
Vbgd   bgd_s  0 PWL(0 0 24.9n 0 25n {vdd})
Vbgwe  bgwe_s 0 PWL(0 0 2n 0 2.1n {vdd} 4.1n {vdd} 4.2n 0 26n 0 26.1n {vdd} 28.1n {vdd} 28.2n 0)
Vbgpl  bgpl   0 PWL(0 0 8n 0 10n {vpl} 20n {vpl} 22n 0 32n 0 34n {vpl} 44n {vpl} 46n 0)
Vbgbl  bgbl   0 PWL(0 0 50n 0 51n {bl_step})
Xbgd   bgd    bgd_s  vddb 0 sg13g2_buf_2
Xbgwe  bgwe   bgwe_s vddb 0 sg13g2_buf_2
Xbg    bgbl bgpl 0 0 0 0 0 0 0 0 bgd bgwe bgwe bgwe bgwe bgwe bgwe bgwe bgwe
+      vdd vpl 0 kairel_bitline

* Each latch starts opposite to its datum, so every write must flip it. The
* shifters of D, WE and the plate driver are decided by their inputs.
.ic v(xbl.xcell0_q)=0     v(xbl.xcell0_q_bar)={vpl}
+   v(xbl.xcell1_q)={vpl} v(xbl.xcell1_q_bar)=0
+   v(xbl.xcell2_q)=0     v(xbl.xcell2_q_bar)={vpl}
+   v(xbl.xcell3_q)={vpl} v(xbl.xcell3_q_bar)=0
+   v(xbl.xcell4_q)=0     v(xbl.xcell4_q_bar)={vpl}
+   v(xbl.xcell5_q)={vpl} v(xbl.xcell5_q_bar)=0
+   v(xbl.xcell6_q)=0     v(xbl.xcell6_q_bar)={vpl}
+   v(xbl.xcell7_q)={vpl} v(xbl.xcell7_q_bar)=0
+   v(xbg.xcell0_q)={vpl} v(xbg.xcell0_q_bar)=0 v(xbg.xcell1_q)={vpl} v(xbg.xcell1_q_bar)=0
+   v(xbg.xcell2_q)={vpl} v(xbg.xcell2_q_bar)=0 v(xbg.xcell3_q)={vpl} v(xbg.xcell3_q_bar)=0
+   v(xbg.xcell4_q)={vpl} v(xbg.xcell4_q_bar)=0 v(xbg.xcell5_q)={vpl} v(xbg.xcell5_q_bar)=0
+   v(xbg.xcell6_q)={vpl} v(xbg.xcell6_q_bar)=0 v(xbg.xcell7_q)={vpl} v(xbg.xcell7_q_bar)=0

.control
save v(vdd) v(vpl) v(pl) v(we0) v(we1) v(we2) v(we3) v(we4) v(we5) v(we6) v(we7)
+    v(xbl.xcell0_q) v(xbl.xcell0_q_bar) v(xbl.xcell1_q) v(xbl.xcell1_q_bar)
+    v(xbl.xcell2_q) v(xbl.xcell2_q_bar) v(xbl.xcell3_q) v(xbl.xcell3_q_bar)
+    v(xbl.xcell4_q) v(xbl.xcell4_q_bar) v(xbl.xcell5_q) v(xbl.xcell5_q_bar)
+    v(xbl.xcell6_q) v(xbl.xcell6_q_bar) v(xbl.xcell7_q) v(xbl.xcell7_q_bar)
+    i(vbgbl) v(bgbl) v(xbg.xcell0_q) v(xbg.xcell7_q)
tran 20p 100n

let half       = v(vpl)[0]/2
let logic_half = v(vdd)[0]/2
let datum      = 0*vector(8)
let datum[0]   = 1
let datum[2]   = 1
let datum[4]   = 1
let datum[6]   = 1

* q as WE rises, latch nodes 3 ns after it falls, worst split in the swings
let q_before   = vector(8)
let q          = vector(8)
let q_bar      = vector(8)
let split_low  = vector(8)
let split_high = vector(8)
let k = 0
while k lt 8
  if k eq 0
    meas tran t_rise when v(we0)=$&logic_half rise=1
    meas tran t_fall when v(we0)=$&logic_half fall=1
    let t_judge   = t_fall + 3e-9
    let node_diff = v(xbl.xcell0_q) - v(xbl.xcell0_q_bar)
    meas tran q_start   find v(xbl.xcell0_q)     at=$&t_rise
    meas tran q_k       find v(xbl.xcell0_q)     at=$&t_judge
    meas tran q_bar_k   find v(xbl.xcell0_q_bar) at=$&t_judge
    meas tran diff_low  min  node_diff             from=45n to=98n
    meas tran diff_high max  node_diff             from=45n to=98n
  end
  if k eq 1
    meas tran t_rise when v(we1)=$&logic_half rise=1
    meas tran t_fall when v(we1)=$&logic_half fall=1
    let t_judge   = t_fall + 3e-9
    let node_diff = v(xbl.xcell1_q) - v(xbl.xcell1_q_bar)
    meas tran q_start   find v(xbl.xcell1_q)     at=$&t_rise
    meas tran q_k       find v(xbl.xcell1_q)     at=$&t_judge
    meas tran q_bar_k   find v(xbl.xcell1_q_bar) at=$&t_judge
    meas tran diff_low  min  node_diff             from=45n to=98n
    meas tran diff_high max  node_diff             from=45n to=98n
  end
  if k eq 2
    meas tran t_rise when v(we2)=$&logic_half rise=1
    meas tran t_fall when v(we2)=$&logic_half fall=1
    let t_judge   = t_fall + 3e-9
    let node_diff = v(xbl.xcell2_q) - v(xbl.xcell2_q_bar)
    meas tran q_start   find v(xbl.xcell2_q)     at=$&t_rise
    meas tran q_k       find v(xbl.xcell2_q)     at=$&t_judge
    meas tran q_bar_k   find v(xbl.xcell2_q_bar) at=$&t_judge
    meas tran diff_low  min  node_diff             from=45n to=98n
    meas tran diff_high max  node_diff             from=45n to=98n
  end
  if k eq 3
    meas tran t_rise when v(we3)=$&logic_half rise=1
    meas tran t_fall when v(we3)=$&logic_half fall=1
    let t_judge   = t_fall + 3e-9
    let node_diff = v(xbl.xcell3_q) - v(xbl.xcell3_q_bar)
    meas tran q_start   find v(xbl.xcell3_q)     at=$&t_rise
    meas tran q_k       find v(xbl.xcell3_q)     at=$&t_judge
    meas tran q_bar_k   find v(xbl.xcell3_q_bar) at=$&t_judge
    meas tran diff_low  min  node_diff             from=45n to=98n
    meas tran diff_high max  node_diff             from=45n to=98n
  end
  if k eq 4
    meas tran t_rise when v(we4)=$&logic_half rise=1
    meas tran t_fall when v(we4)=$&logic_half fall=1
    let t_judge   = t_fall + 3e-9
    let node_diff = v(xbl.xcell4_q) - v(xbl.xcell4_q_bar)
    meas tran q_start   find v(xbl.xcell4_q)     at=$&t_rise
    meas tran q_k       find v(xbl.xcell4_q)     at=$&t_judge
    meas tran q_bar_k   find v(xbl.xcell4_q_bar) at=$&t_judge
    meas tran diff_low  min  node_diff             from=45n to=98n
    meas tran diff_high max  node_diff             from=45n to=98n
  end
  if k eq 5
    meas tran t_rise when v(we5)=$&logic_half rise=1
    meas tran t_fall when v(we5)=$&logic_half fall=1
    let t_judge   = t_fall + 3e-9
    let node_diff = v(xbl.xcell5_q) - v(xbl.xcell5_q_bar)
    meas tran q_start   find v(xbl.xcell5_q)     at=$&t_rise
    meas tran q_k       find v(xbl.xcell5_q)     at=$&t_judge
    meas tran q_bar_k   find v(xbl.xcell5_q_bar) at=$&t_judge
    meas tran diff_low  min  node_diff             from=45n to=98n
    meas tran diff_high max  node_diff             from=45n to=98n
  end
  if k eq 6
    meas tran t_rise when v(we6)=$&logic_half rise=1
    meas tran t_fall when v(we6)=$&logic_half fall=1
    let t_judge   = t_fall + 3e-9
    let node_diff = v(xbl.xcell6_q) - v(xbl.xcell6_q_bar)
    meas tran q_start   find v(xbl.xcell6_q)     at=$&t_rise
    meas tran q_k       find v(xbl.xcell6_q)     at=$&t_judge
    meas tran q_bar_k   find v(xbl.xcell6_q_bar) at=$&t_judge
    meas tran diff_low  min  node_diff             from=45n to=98n
    meas tran diff_high max  node_diff             from=45n to=98n
  end
  if k eq 7
    meas tran t_rise when v(we7)=$&logic_half rise=1
    meas tran t_fall when v(we7)=$&logic_half fall=1
    let t_judge   = t_fall + 3e-9
    let node_diff = v(xbl.xcell7_q) - v(xbl.xcell7_q_bar)
    meas tran q_start   find v(xbl.xcell7_q)     at=$&t_rise
    meas tran q_k       find v(xbl.xcell7_q)     at=$&t_judge
    meas tran q_bar_k   find v(xbl.xcell7_q_bar) at=$&t_judge
    meas tran diff_low  min  node_diff             from=45n to=98n
    meas tran diff_high max  node_diff             from=45n to=98n
  end
  let q_before[k]   = q_start
  let q[k]          = q_k
  let q_bar[k]      = q_bar_k
  let split_low[k]  = diff_low
  let split_high[k] = diff_high
  let k = k + 1
end

* A write counts only with both nodes on the datum's side of VPL/2. Margins
* are signed so that a lost write or a flipped latch is negative.
let unflipped_writes = 0
let write_errors = 0
let hold_errors  = 0
let write_margin = 1e3
let hold_margin  = 1e3
let k = 0
while k lt 8
  let sign    = 2*datum[k] - 1
  let written = sign*(q[k] - q_bar[k])
  let held    = split_low[k]
  if datum[k] eq 0
    let held = -split_high[k]
  end
  if sign*(q_before[k] - half) ge 0
    let unflipped_writes = unflipped_writes + 1
  end
  if sign*(q[k] - half) le 0 or sign*(half - q_bar[k]) le 0
    let write_errors = write_errors + 1
  end
  if held le 0
    let hold_errors = hold_errors + 1
  end
  if written lt write_margin
    let write_margin = written
  end
  if held lt hold_margin
    let hold_margin = held
  end
  let k = k + 1
end
let write_margin_mv = 1000*write_margin
let hold_margin_mv  = 1000*hold_margin

* cells 0 to 3 full WE, 4 to 7 cut; even cells 1 over 0, odd cells 0 over 1
let cell0_q = q[0]
let cell0_q_bar = q_bar[0]
echo "cell0_q = $&cell0_q"
echo "cell0_q_bar = $&cell0_q_bar"
let cell1_q = q[1]
let cell1_q_bar = q_bar[1]
echo "cell1_q = $&cell1_q"
echo "cell1_q_bar = $&cell1_q_bar"
let cell2_q = q[2]
let cell2_q_bar = q_bar[2]
echo "cell2_q = $&cell2_q"
echo "cell2_q_bar = $&cell2_q_bar"
let cell3_q = q[3]
let cell3_q_bar = q_bar[3]
echo "cell3_q = $&cell3_q"
echo "cell3_q_bar = $&cell3_q_bar"
let cell4_q = q[4]
let cell4_q_bar = q_bar[4]
echo "cell4_q = $&cell4_q"
echo "cell4_q_bar = $&cell4_q_bar"
let cell5_q = q[5]
let cell5_q_bar = q_bar[5]
echo "cell5_q = $&cell5_q"
echo "cell5_q_bar = $&cell5_q_bar"
let cell6_q = q[6]
let cell6_q_bar = q_bar[6]
echo "cell6_q = $&cell6_q"
echo "cell6_q_bar = $&cell6_q_bar"
let cell7_q = q[7]
let cell7_q_bar = q_bar[7]
echo "cell7_q = $&cell7_q"
echo "cell7_q_bar = $&cell7_q_bar"
echo "unflipped_writes = $&unflipped_writes"
echo "write_errors = $&write_errors"
echo "write_margin_mv = $&write_margin_mv"
echo "hold_errors = $&hold_errors"
echo "hold_margin_mv = $&hold_margin_mv"

* background charge from each PL rise, and BL capacitance from its step
meas tran bg_zero   integ i(vbgbl) from=7n  to=19n
meas tran bg_one    integ i(vbgbl) from=31n to=43n
meas tran bl_charge integ i(vbgbl) from=49n to=58n
meas tran bl_end    find v(bgbl) at=58n
meas tran bg_q_zero find v(xbg.xcell7_q) at=19n
meas tran bg_q_one  find v(xbg.xcell0_q) at=43n
let bg_zero_fc = 1e15*bg_zero
let bg_one_fc  = 1e15*bg_one
let bg_diff_fc = bg_one_fc - bg_zero_fc
let bl_cap_ff  = -1e15*bl_charge/bl_end
let bg_written = 0
if bg_q_zero lt half and bg_q_one gt half
  let bg_written = 1
end
echo "bg_written = $&bg_written"
echo "bg_zero_fc = $&bg_zero_fc"
echo "bg_one_fc = $&bg_one_fc"
echo "bg_diff_fc = $&bg_diff_fc"
echo "bl_cap_ff = $&bl_cap_ff"
.endc

.end
