Kairel plate-line driver into its rated loads
* ==============================================================================
* pldrv_load.sp  PL into 500 fF and VOS into 150 fF, column cycle order
* ==============================================================================

.include kairel_tb_timing.inc
.include ../cells/kairel_pldrv.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd         vdd         0  {vdd}
Vddb        vddb        0  {vdd}
Vpl_driver  vpl_driver  0  {vpl}

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
* Cycles start at 10 ns, and the figures come from the second one.
.param   t_start = 10n
.csparam t_start = {t_start}
Vose   ose_s  0  PULSE(0 {vdd} {t_start + t_ose} 100p 100p {t_ose_end - t_ose} {cycle})
Vple   ple_s  0  PULSE(0 {vdd} {t_start + t_ple} 100p 100p {t_ple_end - t_ple} {cycle})
Xose   ose    ose_s  vddb  0  sg13g2_buf_2
Xple   ple    ple_s  vddb  0  sg13g2_buf_2

* ------------------------------------------------------------------------------
* Driver and loads
* ------------------------------------------------------------------------------
Xdriver     ple  ose  pl_drive  vos_drive  vdd  vpl_driver  0  kairel_pldrv
Vpl_sense   pl_drive   pl   0
Vvos_sense  vos_drive  vos  0

XCpl   pl   0  cap_cmim  w=18.204u  l=18.204u  $ 500.0 fF, the rated PL load
XCvos  vos  0  cap_cmim  w=9.947u   l=9.947u   $ 150.0 fF, C_OS and its switches

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
save v(pl) v(vos) v(ple) v(vdd) v(vpl_driver) i(vpl_driver)
let t0   = t_start + cycle
let stop = t_start + 2 * cycle
tran 10p $&stop

meas tran core   find v(vdd) at=$&stop
meas tran plate  find v(vpl_driver) at=$&stop
let low      = 0.1 * plate
let mid      = 0.5 * plate
let high     = 0.9 * plate
let half_vdd = 0.5 * core

meas tran pl_rise   trig v(pl)  val=$&low      rise=2  targ v(pl)  val=$&high  rise=2
meas tran pl_delay  trig v(ple) val=$&half_vdd rise=2  targ v(pl)  val=$&mid   rise=2
meas tran vos_fall  trig v(vos) val=$&high     fall=2  targ v(vos) val=$&low   fall=2
meas tran driver_charge  integ i(vpl_driver) from=$&t0 to=$&stop

let pl_rise_ns       = pl_rise * 1e9
let pl_delay_ns      = pl_delay * 1e9
let vos_fall_ns      = vos_fall * 1e9
let driver_energy_pj = -driver_charge * plate * 1e12

echo "pl_rise_ns = $&pl_rise_ns"
echo "pl_delay_ns = $&pl_delay_ns"
echo "vos_fall_ns = $&vos_fall_ns"
echo "driver_energy_pj = $&driver_energy_pj"
.endc

.end
