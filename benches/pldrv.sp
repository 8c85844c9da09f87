kairel plate-line driver into the written bitline and the dummy
* ==============================================================================
* pldrv.sp  plate-line driver loaded by its real neighbours
* ==============================================================================

.include ../cells/kairel_pldrv.spice
.include ../cells/kairel_bitline.spice
.include ../cells/kairel_dummy.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd         vdd         0  {vdd}
Vpl         vpl         0  {vpl}
Vpl_driver  vpl_driver  0  {vpl}

* ------------------------------------------------------------------------------
* Clocks and write data
* ------------------------------------------------------------------------------

* Cells 0 to 7 are written 1,0,1,1,0,0,1,0 in 5 ns slots. Cell 0 is read in
* the cycles at 50 ns and 100 ns, and the figures come from the second.
Vple_clock  ple_clock  0  pulse(0 {vdd} 65n 100p 100p 27n 50n)
Vose_clock  ose_clock  0  pulse(0 {vdd} 52n 100p 100p 10n 50n)
Vwl_clock   wl_clock   0  pulse(0 {vdd} 50n 100p 100p 45n 50n)
Vdata       data       0  pwl(0 {vdd}  5.5n {vdd}  5.6n 0  10.5n 0  10.6n {vdd}  20.5n {vdd}  20.6n 0
+                             30.5n 0  30.6n {vdd}  35.5n {vdd}  35.6n 0)
Vwe0  write0  0  pulse(0 {vdd}  1.5n 100p 100p 3n 1u)
Vwe1  write1  0  pulse(0 {vdd}  6.5n 100p 100p 3n 1u)
Vwe2  write2  0  pulse(0 {vdd} 11.5n 100p 100p 3n 1u)
Vwe3  write3  0  pulse(0 {vdd} 16.5n 100p 100p 3n 1u)
Vwe4  write4  0  pulse(0 {vdd} 21.5n 100p 100p 3n 1u)
Vwe5  write5  0  pulse(0 {vdd} 26.5n 100p 100p 3n 1u)
Vwe6  write6  0  pulse(0 {vdd} 31.5n 100p 100p 3n 1u)
Vwe7  write7  0  pulse(0 {vdd} 36.5n 100p 100p 3n 1u)

Xple_buf   ple    ple_clock  vdd  0  sg13g2_buf_2
Xose_buf   ose    ose_clock  vdd  0  sg13g2_buf_2
Xwl_buf    wl_in  wl_clock   vdd  0  sg13g2_buf_2
Xdata_buf  d      data       vdd  0  sg13g2_buf_2
Xwe0_buf   we0    write0     vdd  0  sg13g2_buf_2
Xwe1_buf   we1    write1     vdd  0  sg13g2_buf_2
Xwe2_buf   we2    write2     vdd  0  sg13g2_buf_2
Xwe3_buf   we3    write3     vdd  0  sg13g2_buf_2
Xwe4_buf   we4    write4     vdd  0  sg13g2_buf_2
Xwe5_buf   we5    write5     vdd  0  sg13g2_buf_2
Xwe6_buf   we6    write6     vdd  0  sg13g2_buf_2
Xwe7_buf   we7    write7     vdd  0  sg13g2_buf_2

* ------------------------------------------------------------------------------
* Wordline driver
* ------------------------------------------------------------------------------

Xwl_inv     wl_in_bar     wl_in         vdd  0    sg13g2_inv_1
XMwl_in_n   wl_level_bar  wl_in         0    0    sg13_hv_nmos  w=2u    l=0.45u  as=0.8p   ad=0.8p   ps=4.8u  pd=4.8u  $ beats the load at sf_cold
XMwl_inb_n  wl_level      wl_in_bar     0    0    sg13_hv_nmos  w=2u    l=0.45u  as=0.8p   ad=0.8p   ps=4.8u  pd=4.8u  $ as its pair
XMwl_ld_p   wl_level_bar  wl_level      vpl  vpl  sg13_hv_pmos  w=0.4u  l=1u     as=0.16p  ad=0.16p  ps=1.6u  pd=1.6u  $ weak cross-coupled load
XMwl_ldb_p  wl_level      wl_level_bar  vpl  vpl  sg13_hv_pmos  w=0.4u  l=1u     as=0.16p  ad=0.16p  ps=1.6u  pd=1.6u  $ weak cross-coupled load
XMwl_p      wl0           wl_level_bar  vpl  vpl  sg13_hv_pmos  w=2u    l=0.45u  as=0.8p   ad=0.8p   ps=4.8u  pd=4.8u  $ one access gate
XMwl_n      wl0           wl_level_bar  0    0    sg13_hv_nmos  w=1u    l=0.45u  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u  $ one access gate

* ------------------------------------------------------------------------------
* Driver and loads
* ------------------------------------------------------------------------------

Xdriver     ple        ose  pl_drive  vos_drive  vdd  vpl_driver  0  kairel_pldrv
Vpl_sense   pl_drive   pl   0
Vvos_sense  vos_drive  vos  0

Xbitline  bl  pl  wl0  0  0  0  0  0  0  0  d  we0  we1  we2  we3  we4  we5  we6  we7  vdd  vpl  0  kairel_bitline
Xdummy    bl  pl  0    0  kairel_dummy

* Stands in for the preamplifier's virtual ground
Rbl   bl   0  100

XCos  vos  0  cap_cmim  w=9.947u  l=9.947u  $ 150.0 fF, C_OS and its switches

* Each cell latch starts opposite to its datum, so that every write must flip
* it and the plate load is that of the written pattern. The shifters of the
* driver, the data and the write enables are decided by their inputs.
.ic v(xbitline.xcell0_q)=0     v(xbitline.xcell0_q_bar)={vpl}
+   v(xbitline.xcell1_q)={vpl} v(xbitline.xcell1_q_bar)=0
+   v(xbitline.xcell2_q)=0     v(xbitline.xcell2_q_bar)={vpl}
+   v(xbitline.xcell3_q)=0     v(xbitline.xcell3_q_bar)={vpl}
+   v(xbitline.xcell4_q)={vpl} v(xbitline.xcell4_q_bar)=0
+   v(xbitline.xcell5_q)={vpl} v(xbitline.xcell5_q_bar)=0
+   v(xbitline.xcell6_q)=0     v(xbitline.xcell6_q_bar)={vpl}
+   v(xbitline.xcell7_q)={vpl} v(xbitline.xcell7_q_bar)=0

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
save v(pl) v(vos) v(ple) v(vdd) v(vpl) i(vpl_sense) i(vvos_sense) i(vpl_driver)
tran 10p 150n

meas tran core   find v(vdd) at=100n
meas tran plate  find v(vpl) at=100n
let low      = 0.1 * plate
let mid      = 0.5 * plate
let high     = 0.9 * plate
let half_vdd = 0.5 * core

meas tran pl_rise   trig v(pl)  val=$&low      rise=2  targ v(pl)  val=$&high  rise=2
meas tran pl_delay  trig v(ple) val=$&half_vdd rise=2  targ v(pl)  val=$&mid   rise=2
meas tran vos_rise  trig v(vos) val=$&low      rise=2  targ v(vos) val=$&high  rise=2
meas tran vos_fall  trig v(vos) val=$&high     fall=2  targ v(vos) val=$&low   fall=2
meas tran pl_charge      integ i(vpl_sense)  from=113n to=126n
meas tran vos_charge     integ i(vvos_sense) from=101n to=110n
meas tran driver_charge  integ i(vpl_driver) from=100n to=150n

let pl_rise_ns       = pl_rise * 1e9
let pl_delay_ns      = pl_delay * 1e9
let vos_rise_ns      = vos_rise * 1e9
let vos_fall_ns      = vos_fall * 1e9
let pl_load_ff       = pl_charge / plate * 1e15
let vos_load_ff      = vos_charge / plate * 1e15
let driver_energy_pj = -driver_charge * plate * 1e12
let chain_energy_pj  = driver_energy_pj - (pl_charge + vos_charge) * plate * 1e12

echo "pl_rise_ns = $&pl_rise_ns"
echo "pl_delay_ns = $&pl_delay_ns"
echo "pl_load_ff = $&pl_load_ff"
echo "vos_rise_ns = $&vos_rise_ns"
echo "vos_fall_ns = $&vos_fall_ns"
echo "vos_load_ff = $&vos_load_ff"
echo "driver_energy_pj = $&driver_energy_pj"
echo "chain_energy_pj = $&chain_energy_pj"
.endc

.end
