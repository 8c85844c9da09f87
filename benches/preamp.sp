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
* The ramp drives OUT to the top of its swing and then down to the bottom,
* slowly enough that the loop is settled at every point.
Vinj   inj_s  0 PWL(0 0 20n 0 110n {-1.4*vdd} 330n {1.2*vdd})
Rinj   inj_s  inj 1k
Xcinj  inj    bl  cap_cmim w=11.5u l=11.5u
Xpre   bl out out rst hi hi hi hi lo vos vdda vplb 0 kairel_preamp
Xnb    bl out vos hi lo wl vref vddb vplb kairel_tb_neighbours
Vref   vref_s 0 {0.45*vdd}
Rref   vref_s vref 2k

* ------------------------------------------------------------------------------
* Open loop at FB for the feedback factor
* ------------------------------------------------------------------------------
* With RST low nothing holds the inverter input, which leakage pulls off the
* trip point, and cin_ff then misses the Miller part. The 1 GOhm from OUT
* holds the input near the trip point and is open at 1 MHz beside C_in. The
* loop testbench's inductor stopped this deck's transient (timestep too small).
Vfb    fb2    0 DC 0 AC 1
Xpre2  bl2 out2 fb2 lo hi hi hi hi lo vos2 vdda vplb 0 kairel_preamp
Xnb2   bl2 out2 vos2 hi lo wl vref vddb vplb kairel_tb_neighbours
Rdc2   out2   xpre2.g 1g

* The hold latches behind the strobe start at DOUT = 0.
.nodeset v(xnb.xsa.hold)=0  v(xnb.xsa.hold_n)={vdd}
+        v(xnb2.xsa.hold)=0 v(xnb2.xsa.hold_n)={vdd}

.control
save v(out) v(xpre.g) v(bl) v(vdda) i(vamp) v(xpre2.g) v(bl2) v(out2)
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
meas tran g_200 find v(xpre.g) when v(out)=0.2 fall=1 from=110n
let gain_out_200mv = (out0 - 0.2)/(g_200 - g_ref)
echo "gain_out_200mv = $&gain_out_200mv"
meas tran g_300 find v(xpre.g) when v(out)=0.3 fall=1 from=110n
let gain_out_300mv = (out0 - 0.3)/(g_300 - g_ref)
echo "gain_out_300mv = $&gain_out_300mv"
meas tran g_400 find v(xpre.g) when v(out)=0.4 fall=1 from=110n
let gain_out_400mv = (out0 - 0.4)/(g_400 - g_ref)
echo "gain_out_400mv = $&gain_out_400mv"
meas tran g_700 find v(xpre.g) when v(out)=0.7 fall=1 from=110n
let gain_out_700mv = (out0 - 0.7)/(g_700 - g_ref)
echo "gain_out_700mv = $&gain_out_700mv"
meas tran g_800 find v(xpre.g) when v(out)=0.8 fall=1 from=110n
let gain_out_800mv = (out0 - 0.8)/(g_800 - g_ref)
echo "gain_out_800mv = $&gain_out_800mv"
meas tran g_900 find v(xpre.g) when v(out)=0.9 fall=1 from=110n
let gain_out_900mv = (out0 - 0.9)/(g_900 - g_ref)
echo "gain_out_900mv = $&gain_out_900mv"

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
.endc

.end
