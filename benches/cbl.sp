Kairel bitline-capacitance sensitivity: V_SIG with 0 to 200 fF added on BL
* ==============================================================================
* cbl.sp  added bitline capacitance sweep
* ==============================================================================

.include ../cells/kairel_column.spice
.include kairel_tb_drivers.inc
.include kairel_tb_timing.inc
.param hs = 0
.include kairel_tb_cycle.inc

* side of the added cap_cmim; 0 means nothing added. The sign-off row needs
* 0 and 200 fF alone, since V_SIG falls steadily with the load; make sweep-cbl
* sets sweep for the points between.
.param wadd  = 0
.param sweep = 0
.csparam sweep = {sweep}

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
* Reads of cell 0 and cell 1 at a fixed mid-range code (0111), half step in
* ------------------------------------------------------------------------------
Vwl0   wl0_s  0 PULSE(0 {vdd} 50n 100p 100p {t_wl_end - 100p} 1)
Vwl1   wl1_s  0 PULSE(0 {vdd} {50n + cycle} 100p 100p {t_wl_end - 100p} 1)
Xwl0   wl0_s  wl0  vddb vplb 0 kairel_tb_wldrv
Xwl1   wl1_s  wl1  vddb vplb 0 kairel_tb_wldrv
Vhi    hi_s   0 {vdd}
Xhi    hi     hi_s vddb 0 sg13g2_buf_2
Xlo    lo     0    vddb 0 sg13g2_buf_2

Xcol   ple ose rst sae vref 0 wl0 wl1 0 0 0 0 0 0 d
+      we0 we1 0 0 0 0 0 0 hi hi hi lo lo
+      0 dout out bl pl vos vdda vpla 0 kairel_column
Xadd   bl 0 cap_cmim w={wadd} l={wadd}

* ------------------------------------------------------------------------------
* Stated start
* ------------------------------------------------------------------------------
* Cells 0 and 1 start opposite to their data, so that both writes must flip
* them. Unwritten cells hold "1", whose storage node follows PL furthest. The
* hold latch starts at DOUT = 1, opposite to the first cell read. The shifters
* of the wordline drivers, the plate driver, the code inputs and the cells are
* decided by their inputs. Each run of the sweep starts from this state again.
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
save v(out) v(vdda)

* 0, 50, 100, 150 and 200 fF
let sides = vector(5)
let sides[1] = 5.72e-6
let sides[2] = 8.11e-6
let sides[3] = 9.947e-6
let sides[4] = 11.494e-6
let signal = vector(5)
let stop = 50n + 2*cycle
let zero_at = 50n + t_sae
let one_at = 50n + cycle + t_sae
let stride = 4
if sweep gt 0.5
  let stride = 1
end
let k = 0
while k lt 5
  let side = sides[k]
  alterparam wadd = $&side
  reset
  tran 100p $&stop
  meas tran zero_out find v(out) at=$&zero_at
  meas tran one_out find v(out) at=$&one_at
  let signal[k] = 1000*(zero_out - one_out)
  let k = k + stride
end

let change = 0
let k = stride
while k lt 5
  let step = 100*abs(signal[k] - signal[0])/signal[0]
  if step gt change
    let change = step
  end
  let k = k + stride
end

let vsig_0ff_mv = signal[0]
let vsig_50ff_mv = signal[1]
let vsig_100ff_mv = signal[2]
let vsig_150ff_mv = signal[3]
let vsig_200ff_mv = signal[4]
echo "vsig_0ff_mv = $&vsig_0ff_mv"
if stride eq 1
  echo "vsig_50ff_mv = $&vsig_50ff_mv"
  echo "vsig_100ff_mv = $&vsig_100ff_mv"
  echo "vsig_150ff_mv = $&vsig_150ff_mv"
end
echo "vsig_200ff_mv = $&vsig_200ff_mv"
echo "vsig_change_pct = $&change"
.endc

.end
