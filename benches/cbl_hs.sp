Kairel bitline-capacitance sensitivity in the high-signal mode: V_SIG with 0 and 200 fF added on BL
* ==============================================================================
* cbl_hs.sp  added bitline capacitance, HS high, own trim
* ==============================================================================

.include ../cells/kairel_column.spice
.include kairel_tb_drivers.inc
.include kairel_tb_timing.inc
.param hs = 1
.include kairel_tb_cycle.inc

* ------------------------------------------------------------------------------
* Sweep parameters, set by the control section
* ------------------------------------------------------------------------------
* side of the added cap_cmim, 0 for nothing added
.param wadd   = 0
* 1 for a trial read of the dummy, 0 for the cell reads
.param search = 1
* code on the pins, CODE3 first
.param bit3   = 1
.param bit2   = 0
.param bit1   = 0
.param bit0   = 0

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
* Wordlines: the dummy in a trial, else cell 0 then cell 1
* ------------------------------------------------------------------------------
Vdwl   dwl_s  0 PULSE(0 {search*vdd} 50n 100p 100p {t_wl_end - 100p} 1)
Vwl0   wl0_s  0 PULSE(0 {(1 - search)*vdd} 50n 100p 100p {t_wl_end - 100p} 1)
Vwl1   wl1_s  0 PULSE(0 {(1 - search)*vdd} {50n + cycle} 100p 100p {t_wl_end - 100p} 1)
Xdwl   dwl_s  dwl  vddb vplb 0 kairel_tb_wldrv
Xwl0   wl0_s  wl0  vddb vplb 0 kairel_tb_wldrv
Xwl1   wl1_s  wl1  vddb vplb 0 kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Code and BUSY on pins
* ------------------------------------------------------------------------------
* BUSY is high in a trial, which takes the half step out as the trim logic does.
Vc0    c0_s   0 {bit0*vdd}
Vc1    c1_s   0 {bit1*vdd}
Vc2    c2_s   0 {bit2*vdd}
Vc3    c3_s   0 {bit3*vdd}
Vbusy  busy_s 0 {search*vdd}
Xc0    code0  c0_s   vddb 0 sg13g2_buf_2
Xc1    code1  c1_s   vddb 0 sg13g2_buf_2
Xc2    code2  c2_s   vddb 0 sg13g2_buf_2
Xc3    code3  c3_s   vddb 0 sg13g2_buf_2
Xbusy  busy   busy_s vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Column, HS high from the cycle include
* ------------------------------------------------------------------------------
Xcol   ple ose rst sae vref dwl wl0 wl1 0 0 0 0 0 0 d
+      we0 we1 0 0 0 0 0 0 code0 code1 code2 code3 busy
+      hs dout out bl pl vos vdda vpla 0 kairel_column
Xadd   bl 0 cap_cmim w={wadd} l={wadd}

* ------------------------------------------------------------------------------
* Stated start
* ------------------------------------------------------------------------------
* Cells 0 and 1 start opposite to their data, so that both writes must flip
* them. Unwritten cells hold "1", whose storage node follows PL furthest. The
* hold latch starts at DOUT = 1, opposite to the first trial (codes below 8)
* and to the first cell read. Every run of the search and the sweep starts
* from this state again.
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
save v(out) v(dout) v(vdda)

* Vectors used across transients are made here, before the first tran,
* because a vector made in one transient's plot cannot be seen from the next.
let half = 0
let bits = vector(4)*0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let code = -1
let trial_stop = 50n + t_clk + 0.5n
let clock_at = 50n + t_clk
let sides = vector(2)
let sides[0] = 0
let sides[1] = 11.494e-6
let side = 0
let signal = vector(2)
let zero_level = vector(2)
let one_level = vector(2)
let stop = 50n + 2*cycle
let zero_at = 50n + t_sae
let one_at = 50n + cycle + t_sae

* ------------------------------------------------------------------------------
* HS trim: 4-step search on the dummy, nothing added
* ------------------------------------------------------------------------------
* The co-simulated trim logic allows one transient a run, so the search is
* done here, one short transient a trial. DOUT is taken at the logic clock,
* and DOUT high (dummy below VREF) keeps the trial bit.
let k = 3
while k ge 0
  let bits[k] = 1
  let b0 = bits[0]
  let b1 = bits[1]
  let b2 = bits[2]
  let b3 = bits[3]
  alterparam search = 1
  alterparam wadd = 0
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  tran 100p $&trial_stop
  let half = v(vdda)[0]/2
  let decision = -1
  meas tran decision find v(dout) at=$&clock_at
  if decision lt 0
    echo "cbl_hs: no DOUT at the trial clock"
    quit 1
  end
  if decision lt half
    let bits[k] = 0
  end
  let k = k - 1
end
let code = bits[0] + 2*bits[1] + 4*bits[2] + 8*bits[3]
let b0 = bits[0]
let b1 = bits[1]
let b2 = bits[2]
let b3 = bits[3]

* ------------------------------------------------------------------------------
* Reads of cell 0 and cell 1 at that code, half step in
* ------------------------------------------------------------------------------
* V_SIG falls steadily with added capacitance, so the ends of the range give
* the change and the steps between them are left out.
let k = 0
while k lt 2
  let side = sides[k]
  alterparam search = 0
  alterparam wadd = $&side
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  tran 100p $&stop
  let zero_out = -100
  let one_out = -100
  meas tran zero_out find v(out) at=$&zero_at
  meas tran one_out find v(out) at=$&one_at
  if zero_out lt -99 or one_out lt -99
    echo "cbl_hs: an output level was not measured"
    quit 1
  end
  let zero_level[k] = 1000*zero_out
  let one_level[k] = 1000*one_out
  let signal[k] = 1000*(zero_out - one_out)
  let k = k + 1
end

let vsig_0ff_mv = signal[0]
let vsig_200ff_mv = signal[1]
let vsig_change_pct = 100*abs(signal[1] - signal[0])/signal[0]
let zero_out_mv = zero_level[0]
let one_out_mv = one_level[0]
let zero_200ff_mv = zero_level[1]
let one_200ff_mv = one_level[1]
echo "code = $&code"
echo "vsig_0ff_mv = $&vsig_0ff_mv"
echo "vsig_200ff_mv = $&vsig_200ff_mv"
echo "vsig_change_pct = $&vsig_change_pct"
echo "zero_out_mv = $&zero_out_mv"
echo "one_out_mv = $&one_out_mv"
echo "zero_200ff_mv = $&zero_200ff_mv"
echo "one_200ff_mv = $&one_200ff_mv"
.endc

.end
