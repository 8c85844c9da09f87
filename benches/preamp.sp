Kairel preamplifier: gain table, reset point, input capacitance, feedback factor
* ==============================================================================
* preamp.sp  preamplifier block testbench
* ==============================================================================

.include ../cells/kairel_preamp.spice
.include ../cells/kairel_bitline.spice
.include ../cells/kairel_dummy.spice
.include ../cells/kairel_pldrv.spice
.include ../cells/kairel_sa.spice
.include kairel_tb_drivers.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vamp   vdda  0 {vdd}
Vddb   vddb  0 {vdd}
Vplb   vplb  0 {vpl}

* ------------------------------------------------------------------------------
* Controls: reset for 10 ns, every code bit on, search idle
* ------------------------------------------------------------------------------
Vrst   rst_s  0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
Vhi    hi_s   0 {vdd}
Xrst   rst    rst_s vddb 0 sg13g2_buf_2
Xhi    hi     hi_s  vddb 0 sg13g2_buf_2
Xlo    lo     0     vddb 0 sg13g2_buf_2

* wordline 0 on, so cell 0 loads the bitline
Xwl    hi_s   wl   vddb vplb 0 kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Closed loop with a slow charge ramp into BL
* ------------------------------------------------------------------------------
* The ramp drives OUT up to about 1.02 V and then down to the bottom, slowly
* enough that the loop is settled at every point. A fixed top pushed OUT
* against VDD at fast_hot, and BL then lost charge through its junctions.
Vinj   inj_s  0 PWL(0 0 20n 0 110n {-3*(1.02 - 0.45*vdd)} 330n {1.2*vdd})
Rinj   inj_s  inj 1k
Xcinj  inj    bl  cap_cmim w=11.5u l=11.5u
Xpre   bl out out rst hi hi hi hi lo lo vos vdda vplb 0 kairel_preamp
Xnb    bl out vos hi lo wl vref vddb vplb kairel_tb_neighbours
Vref   vref_s 0 {0.45*vdd}
Rref   vref_s vref 2k

* ------------------------------------------------------------------------------
* Open loop at FB for the feedback factor
* ------------------------------------------------------------------------------
* With RST low nothing holds the inverter input, which leakage pulls off the
* trip point, and cin_ff then misses the Miller part. The 100 MOhm from OUT
* holds the input near the trip point and is open at 1 MHz beside C_in. The
* loop testbench's inductor stopped this deck's transient (timestep too small).
* This copy has its own control drivers and reference resistor, because the
* core couples BL and FB to its control pins by a few fF.
Xhi2   hi2    hi_s  vddb 0 sg13g2_buf_2
Xlo2   lo2    0     vddb 0 sg13g2_buf_2
Xwl2   hi_s   wl2   vddb vplb 0 kairel_tb_wldrv
Rref2  vref_s vref2 2k
Vfb    fb2    0 DC 0 AC 1
Xpre2  bl2 out2 fb2 lo2 hi2 hi2 hi2 hi2 lo2 hs2 vos2 vdda vplb 0 kairel_preamp
Xnb2   bl2 out2 vos2 hi2 lo2 wl2 vref2 vddb vplb kairel_tb_neighbours
Rdc2   out2   xpre2.g 100meg
* Test current into C_FX's far plate for the switch resistance, set after
* the AC run. C_FX blocks it, so it leaves through the FB switch.
Ifx    0      xpre2.fx DC 0

* HS low through every analysis, raised at the end for the high-signal beta
Vhs2   hs2_s  0 0
Xhs2   hs2    hs2_s vddb 0 sg13g2_buf_2
.csparam hs_high = {vdd}

* Test current into the inverter input for its DC curve. With G = OUT + I x
* 100 MOhm the sweep carries OUT from rail to rail.
Igate  0      xpre2.g DC 0

* The hold latches behind the strobe start at DOUT = 0.
.nodeset v(xnb.xsa.hold)=0  v(xnb.xsa.hold_n)={vdd}
+        v(xnb2.xsa.hold)=0 v(xnb2.xsa.hold_n)={vdd}

.control
save v(out) v(xpre.g) v(bl) v(vdda) i(vamp) v(xpre2.g) v(bl2) v(out2) v(xpre2.fx) v(fb2)
tran 50p 330n

let supply = v(vdda)[0]
meas tran v_rst find v(out) at=9.9n
meas tran i_rst find i(vamp) at=9.9n
meas tran out0 find v(out) at=19n
meas tran g0 find v(xpre.g) at=19n
meas tran bl_top find v(bl) at=110n

* The ramp current offsets the input by a few mV, so the reference point is
* taken on the same ramp.
meas tran g_ref find v(xpre.g) when v(out)=$&out0 fall=1 from=110n

* chord gain from the start point to each output level, on the falling ramp
* A level outside the swing of a corner (200 mV at fast_hot) is not printed.
foreach level 200 300 400 700 800 900
  let g_level = -1
  let out_level = $level/1000
  meas tran g_level find v(xpre.g) when v(out)=$&out_level fall=1 from=110n
  if g_level > -1
    let gain = (out0 - out_level)/(g_level - g_ref)
    echo "gain_out_{$level}mv = $&gain"
  end
end

let v_rst_mv = 1000*v_rst
let itrip_ua = -1e6*i_rst
echo "v_rst_mv = $&v_rst_mv"
echo "itrip_ua = $&itrip_ua"

* feedback factor and input capacitance at 1 MHz
op
let open_out_mv = 1000*v(out2)
let open_in_mv = 1000*v(xpre2.g)
echo "open_out_mv = $&open_out_mv"
echo "open_in_mv = $&open_in_mv"
ac dec 5 1meg 1meg
let beta = mag(v(xpre2.g))
let cin_ff = 800*(mag(v(bl2))/mag(v(xpre2.g)) - 1)
echo "beta = $&beta"
echo "cin_ff = $&cin_ff"

* R19: the FB switch of C_FX in the standard mode, FB from 0.1 to 1.1 V,
* its gate at VPL through its shifter
alter @ifx[dc] = 1e-6
dc vfb 0.1 1.1 0.05
let fx_ohm = (v(xpre2.fx) - v(fb2))/1e-6
let fx_switch_ohm = vecmax(fx_ohm)
let fx_switch_min_ohm = vecmin(fx_ohm)
echo "fx_switch_ohm = $&fx_switch_ohm"
echo "fx_switch_min_ohm = $&fx_switch_min_ohm"

* Ends of the gain table, for the high-signal levels. The ramp stops near
* 1.02 V to keep BL's junctions off and misses the bottom at most corners,
* so these chord gains come from the open-loop DC curve, taken from the same
* start point out0. From 200 to 900 mV they were within 1.1 % of the ramp's
* at typ and sf_cold.
alter @ifx[dc] = 0
dc igate -20n 8n 0.05n
meas dc g_dc_ref find v(xpre2.g) when v(out2)=$&tran1.out0
foreach level 100 150 1000 1100
  let g_level = -1
  let out_level = $level/1000
  meas dc g_level find v(xpre2.g) when v(out2)=$&out_level
  if g_level > -1
    let gain = (tran1.out0 - out_level)/(g_level - g_dc_ref)
    echo "gain_out_{$level}mv = $&gain"
  end
end

* feedback factor in the high-signal mode, C_FX's far plate on BL
alter @vhs2[dc] = $&hs_high
ac dec 5 1meg 1meg
let beta_hs = mag(v(xpre2.g))
echo "beta_hs = $&beta_hs"
.endc

.end
