Kairel preamplifier reset noise, an estimate from .noise
* ==============================================================================
* noise.sp  reset and hold noise estimate at OUT
* ==============================================================================

.include ../cells/kairel_preamp.spice
.include ../cells/kairel_bitline.spice
.include ../cells/kairel_dummy.spice
.include ../cells/kairel_pldrv.spice
.include ../cells/kairel_sa.spice
.include kairel_tb_drivers.inc

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
Vdda   vdda  0 {vdd}
Vddb   vddb  0 {vdd}
Vplb   vplb  0 {vpl}
Vhi    hi_s  0 {vdd}
Xhi    hi    hi_s vddb 0 sg13g2_buf_2
Xlo    lo    0    vddb 0 sg13g2_buf_2
Xwl    hi_s  wl   vddb vplb 0 kairel_tb_wldrv
Vref   vref_s 0 DC {0.45*vdd} AC 1
Rref   vref_s vref 2k

* ------------------------------------------------------------------------------
* One preamplifier held in reset, one in hold with the loop closed
* ------------------------------------------------------------------------------
Xrs    bl1 out1 out1 hi hi hi hi lo lo lo vos1 vdda vplb 0 kairel_preamp
Xnb1   bl1 out1 vos1 hi lo wl vref vddb vplb kairel_tb_neighbours

* The hold copy has its own control drivers and reference resistor, so that
* the two copies share only ideal sources.
Xhi2   hi2    hi_s  vddb 0 sg13g2_buf_2
Xlo2   lo2    0     vddb 0 sg13g2_buf_2
Xwl2   hi_s   wl2   vddb vplb 0 kairel_tb_wldrv
Rref2  vref_s vref2 2k
Xhd    bl2 out2 out2 lo2 hi2 hi2 hi2 lo2 lo2 lo2 vos2 vdda vplb 0 kairel_preamp
Xnb2   bl2 out2 vos2 hi2 lo2 wl2 vref2 vddb vplb kairel_tb_neighbours

* The hold latches behind the strobe start at DOUT = 0.
.nodeset v(xnb1.xsa.hold)=0 v(xnb1.xsa.hold_n)={vdd}
+        v(xnb2.xsa.hold)=0 v(xnb2.xsa.hold_n)={vdd}

.control
* ngspice has no periodic noise analysis, so the sampled reset noise is
* estimated as the total noise at OUT in reset, and the noise added during
* the read as the total in hold. Both are integrated to 10 GHz.
noise v(out1) vref dec 20 1k 10g
let reset_uv = 1e6*onoise_total
set reset_value = "$&reset_uv"
noise v(out2) vref dec 20 1k 10g
let hold_uv = 1e6*onoise_total
let reset_uv = $reset_value
let noise_uv = sqrt(reset_uv^2 + hold_uv^2)
echo "noise_reset_uv = $&reset_uv"
echo "noise_hold_uv = $&hold_uv"
echo "noise_uv = $&noise_uv"
echo "estimate = 1"
.endc

.end
