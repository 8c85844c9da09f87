Kairel preamplifier core: output step for the dummy's charge
* ==============================================================================
* core.sp  preamplifier core alone, one read of 96 fF
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdda   vdda   0 {vdd}
Vddb   vddb   0 {vdd}
Vplb   vplb   0 {vpl}

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
* Code 6 with the half step in is the typical trim result, so the output
* starts near the top of its swing and ends near VREF.
Vrst   rst_s  0 PWL(0 {vdd} 10n {vdd} 10.1n 0 45n 0 45.1n {vdd})
Vhi    hi_s   0 {vdd}
Xrst   rst    rst_s vddb 0 sg13g2_buf_2
Xhi    hi     hi_s  vddb 0 sg13g2_buf_2
Xlo    lo     0     vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Injection pulse and plate line through their source resistances
* ------------------------------------------------------------------------------
* VOS falls in 3 ns and PL rises in 1 ns, near what the plate-line driver
* gives at typical. PL rises 5 ns later than in the column cycle, so that the
* start level is settled where it is measured.
Vvos   vos_s  0 PWL(0 0 2n 0 3n {vpl} 12n {vpl} 15n 0)
Rvos   vos_s  vos 1k
Vpl    pl_s   0 PWL(0 0 20n 0 21n {vpl})
Rpl    pl_s   pl  500

* ------------------------------------------------------------------------------
* Dummy cell, bitline and latch loads
* ------------------------------------------------------------------------------
* The access junctions of the eight cells and the bitline wire are lumped
* into one MIM to VSS of about 31 fF.
Xacc   bl     dwl   store  0 sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xcmid  store  pl    cap_cmim w=7.947u l=7.947u
Xcbl   bl     0     cap_cmim w=4.3u   l=4.3u
Vdwl   dwl    0     {vpl}
Xcout  out    0     cap_cmim w=3.4u   l=3.4u

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
Xpre   bl out out rst lo hi hi lo lo lo vos vdda vplb 0 kairel_preamp

.control
save v(out) v(bl) v(vos) v(pl)
tran 50p 47n

meas tran v_rst     find v(out) at=9.9n
meas tran out_start find v(out) at=19.9n
meas tran out_end   find v(out) at=39n
meas tran bl_low    min  v(bl)  from=10n to=45n

let step_mv      = 1000*(out_start - out_end)
let v_rst_mv     = 1000*v_rst
let out_start_mv = 1000*out_start
let out_end_mv   = 1000*out_end
let bl_min_mv    = 1000*bl_low
echo "step_mv = $&step_mv"
echo "v_rst_mv = $&v_rst_mv"
echo "out_start_mv = $&out_start_mv"
echo "out_end_mv = $&out_end_mv"
echo "bl_min_mv = $&bl_min_mv"
.endc

.end
