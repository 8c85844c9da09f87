Kairel start-up: supplies from zero in either order, then write and read
* ==============================================================================
* startup.sp  power-up testbench
* ==============================================================================

.include ../cells/kairel_column.spice
.include kairel_tb_drivers.inc
.include kairel_tb_timing.inc

* supply ramp starts; the first run brings VPL up 1 us ahead of VDD
.param vdd_on = 1u
.param vpl_on = 0

* the two read cycles
.param first  = 1.25u
.param second = {first + cycle}
.csparam first  = {first}
.csparam second = {second}

* ------------------------------------------------------------------------------
* Supplies, 100 ns ramps. Testbench drivers share them.
* ------------------------------------------------------------------------------
Vdda   vdda  0 PWL(0 0 {vdd_on} 0 {vdd_on+100n} {vdd})
Vpla   vpla  0 PWL(0 0 {vpl_on} 0 {vpl_on+100n} {vpl})

* ------------------------------------------------------------------------------
* Controls: idle until 1.2 us, then one write cycle and two read cycles
* ------------------------------------------------------------------------------
Vrst   rst_s  0 PWL(0 0 1.1u 0 1.1001u {vdd}
+                   {first + t_rst} {vdd} {first + t_rst + 100p} 0
+                   {first + t_rst_end} 0 {first + t_rst_end + 100p} {vdd}
+                   {second + t_rst} {vdd} {second + t_rst + 100p} 0
+                   {second + t_rst_end} 0 {second + t_rst_end + 100p} {vdd})
Vose   ose_s  0 PULSE(0 {vdd} {first + t_ose} 100p 100p {t_ose_end - t_ose} {cycle} 2)
Vple   ple_s  0 PULSE(0 {vdd} {first + t_ple} 100p 100p {t_ple_end - t_ple} {cycle} 2)
Vsae   sae_s  0 PULSE(0 {vdd} {first + t_sae} 100p 100p {t_sae_end - t_sae} {cycle} 2)
Vd     d_s    0 PWL(0 0 1.2u 0 1.2001u {vdd} 1.205u {vdd} 1.2051u 0)
Vwe0   we0_s  0 PULSE(0 {vdd} 1.2015u 100p 100p 2n 1)
Vwe1   we1_s  0 PULSE(0 {vdd} 1.2065u 100p 100p 2n 1)
Vwl0   wl0_s  0 PULSE(0 {vdd} {first} 100p 100p {t_wl_end - 100p} 1)
Vwl1   wl1_s  0 PULSE(0 {vdd} {second} 100p 100p {t_wl_end - 100p} 1)
Vhi    hi_s   0 PWL(0 0 {vdd_on} 0 {vdd_on+100n} {vdd})
Xrst   rst    rst_s  vdda 0 sg13g2_buf_2
Xose   ose    ose_s  vdda 0 sg13g2_buf_2
Xple   ple    ple_s  vdda 0 sg13g2_buf_2
Xsae   sae    sae_s  vdda 0 sg13g2_buf_2
Xd     d      d_s    vdda 0 sg13g2_buf_2
Xwe0   we0    we0_s  vdda 0 sg13g2_buf_2
Xwe1   we1    we1_s  vdda 0 sg13g2_buf_2
Xhi    hi     hi_s   vdda 0 sg13g2_buf_2
Xlo    lo     0      vdda 0 sg13g2_buf_2
Xwl0   wl0_s  wl0    vdda vpla 0 kairel_tb_wldrv
Xwl1   wl1_s  wl1    vdda vpla 0 kairel_tb_wldrv

Vref   vref_s 0 PWL(0 0 {vdd_on} 0 {vdd_on+100n} {0.45*vdd})
Rref   vref_s vref 2k

* ------------------------------------------------------------------------------
* Two columns, their shifters tilted opposite ways; cell 0 "1", cell 1 "0"
* ------------------------------------------------------------------------------
Xup    ple ose rst sae vref 0 wl0 wl1 0 0 0 0 0 0 d
+      we0 we1 0 0 0 0 0 0 hi hi hi lo lo
+      0 dout_up out_up bl_up pl_up vos_up vdda vpla 0 kairel_column
Xdown  ple ose rst sae vref 0 wl0 wl1 0 0 0 0 0 0 d
+      we0 we1 0 0 0 0 0 0 hi hi hi lo lo
+      0 dout_down out_down bl_down pl_down vos_down vdda vpla 0 kairel_column

* Both supplies start at 0 V, so every node starts at 0 V and the ramps decide
* the bistable nodes. A stated start here is a 0.4 V tilt on one side of each
* latch. The driver and data shifters lean opposite ways in the two columns.
* In both, the write enables lean off, each cell latch leans to the complement
* of its first datum ("1" where none is written), and the hold latch leans to
* DOUT = 0, opposite to the first read. The preamplifier's shifters are left to
* their inputs, which are defined once VDD is up. VOS is held low until then.
.ic v(xup.xdrv.pl_level)=0.4                v(xup.xdrv.pl_level_bar)=0
+   v(xup.xdrv.os_level)=0.4                v(xup.xdrv.os_level_bar)=0
+   v(xup.xbl.data_level)=0.4               v(xup.xsa.hold_n)=0.4
+   v(xup.xbl.xcell0_q_bar)=0.4             v(xup.xbl.xcell1_q)=0.4
+   v(xup.xbl.xcell2_q)=0.4                 v(xup.xbl.xcell3_q)=0.4
+   v(xup.xbl.xcell4_q)=0.4                 v(xup.xbl.xcell5_q)=0.4
+   v(xup.xbl.xcell6_q)=0.4                 v(xup.xbl.xcell7_q)=0.4
+   v(xup.xbl.xcell0_we_level_bar)=0.4      v(xup.xbl.xcell1_we_level_bar)=0.4
+   v(xup.xbl.xcell2_we_level_bar)=0.4      v(xup.xbl.xcell3_we_level_bar)=0.4
+   v(xup.xbl.xcell4_we_level_bar)=0.4      v(xup.xbl.xcell5_we_level_bar)=0.4
+   v(xup.xbl.xcell6_we_level_bar)=0.4      v(xup.xbl.xcell7_we_level_bar)=0.4
+   v(xdown.xdrv.pl_level)=0                v(xdown.xdrv.pl_level_bar)=0.4
+   v(xdown.xdrv.os_level)=0                v(xdown.xdrv.os_level_bar)=0.4
+   v(xdown.xbl.data_level_bar)=0.4         v(xdown.xsa.hold_n)=0.4
+   v(xdown.xbl.xcell0_q_bar)=0.4           v(xdown.xbl.xcell1_q)=0.4
+   v(xdown.xbl.xcell2_q)=0.4               v(xdown.xbl.xcell3_q)=0.4
+   v(xdown.xbl.xcell4_q)=0.4               v(xdown.xbl.xcell5_q)=0.4
+   v(xdown.xbl.xcell6_q)=0.4               v(xdown.xbl.xcell7_q)=0.4
+   v(xdown.xbl.xcell0_we_level_bar)=0.4    v(xdown.xbl.xcell1_we_level_bar)=0.4
+   v(xdown.xbl.xcell2_we_level_bar)=0.4    v(xdown.xbl.xcell3_we_level_bar)=0.4
+   v(xdown.xbl.xcell4_we_level_bar)=0.4    v(xdown.xbl.xcell5_we_level_bar)=0.4
+   v(xdown.xbl.xcell6_we_level_bar)=0.4    v(xdown.xbl.xcell7_we_level_bar)=0.4

.control
save v(pl_up) v(pl_down) v(vos_up) v(vos_down) v(dout_up) v(dout_down) v(vdda) v(vpla)
+    v(xup.xbl.xcell0_q) v(xup.xbl.xcell1_q) v(xdown.xbl.xcell0_q) v(xdown.xbl.xcell1_q)

let errors = 0
let write_errors = 0
let unflipped_writes = 0
let pl_peak = 0
let vos_peak = 0
let vpl_first_pl_mv = 0
let vpl_first_vos_mv = 0
let vdd_first_pl_mv = 0
let vdd_first_vos_mv = 0
let stop = second + cycle
let one_at = first + t_rst_end
let zero_at = second + t_rst_end
let run = 0
while run lt 2
  tran 200p $&stop
  let half = v(vdda)[length(v(vdda)) - 1]/2
  meas tran pl1 max v(pl_up) from=0 to=1.2u
  meas tran pl2 max v(pl_down) from=0 to=1.2u
  meas tran os1 max v(vos_up) from=0 to=1.2u
  meas tran os2 max v(vos_down) from=0 to=1.2u
  meas tran one_up find v(dout_up) at=$&one_at
  meas tran one_down find v(dout_down) at=$&one_at
  meas tran zero_up find v(dout_up) at=$&zero_at
  meas tran zero_down find v(dout_down) at=$&zero_at
  let errors = errors + (one_up lt half) + (one_down lt half) + (zero_up gt half) + (zero_down gt half)

  * cell 0 is written "1" and cell 1 "0"; each must flip
  let plhalf = v(vpla)[length(v(vpla)) - 1]/2
  meas tran up0_before find v(xup.xbl.xcell0_q) at=1.2014u
  meas tran up1_before find v(xup.xbl.xcell1_q) at=1.2064u
  meas tran down0_before find v(xdown.xbl.xcell0_q) at=1.2014u
  meas tran down1_before find v(xdown.xbl.xcell1_q) at=1.2064u
  meas tran up0_after find v(xup.xbl.xcell0_q) at=1.248u
  meas tran up1_after find v(xup.xbl.xcell1_q) at=1.248u
  meas tran down0_after find v(xdown.xbl.xcell0_q) at=1.248u
  meas tran down1_after find v(xdown.xbl.xcell1_q) at=1.248u
  let unflipped_writes = unflipped_writes + (up0_before gt plhalf) + (down0_before gt plhalf)
  let unflipped_writes = unflipped_writes + (up1_before lt plhalf) + (down1_before lt plhalf)
  let write_errors = write_errors + (up0_after lt plhalf) + (down0_after lt plhalf)
  let write_errors = write_errors + (up1_after gt plhalf) + (down1_after gt plhalf)
  let pl_peak = pl1
  if pl2 gt pl1
    let pl_peak = pl2
  end
  let vos_peak = os1
  if os2 gt os1
    let vos_peak = os2
  end
  if run eq 0
    let vpl_first_pl_mv = 1000*pl_peak
    let vpl_first_vos_mv = 1000*vos_peak
  else
    let vdd_first_pl_mv = 1000*pl_peak
    let vdd_first_vos_mv = 1000*vos_peak
  end
  let run = run + 1
  alterparam vdd_on = 0
  alterparam vpl_on = 1u
  reset
end

* R8 bounds the peaks with VPL first and VDD absent. With VDD first, VPL is
* absent and PL and VOS float, so those peaks are coupling and are printed
* apart.
echo "write_errors = $&write_errors"
echo "unflipped_writes = $&unflipped_writes"
echo "errors = $&errors"
echo "pl_peak_mv = $&vpl_first_pl_mv"
echo "vos_peak_mv = $&vpl_first_vos_mv"
echo "vdd_first_pl_peak_mv = $&vdd_first_pl_mv"
echo "vdd_first_vos_peak_mv = $&vdd_first_vos_mv"
.endc

.end
