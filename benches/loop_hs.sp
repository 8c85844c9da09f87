Kairel preamplifier loop in the high-signal mode: phase margin by Tian probe at OUT
* ==============================================================================
* loop_hs.sp  integrator loop stability, HS high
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
Vref   vref_s 0 {0.45*vdd}

* ------------------------------------------------------------------------------
* Loop with C_F0 alone, every C_OS element in and a "1" cell on BL
* ------------------------------------------------------------------------------
* HS is driven high, so C_FX's far plate sits on BL and only C_F0 feeds back.
* The inductor is the DC path for the floating inverter input: a short at DC
* and open at every analysed frequency, which puts the operating point at the
* trip point as a reset would. Each copy has its own control drivers and
* reference resistor, because the core couples BL and FB to RST, CODE, BUSY
* and HS by a few fF and shared drivers would carry one copy's injection into
* the others.
.subckt kairel_tb_loop_hs OUT FB VREFS VDDA VDDB VPLB wadd=0
Xhi    hi     VDDB VDDB 0 sg13g2_buf_2
Xlo    lo     0    VDDB 0 sg13g2_buf_2
Xwl    VDDB   wl   VDDB VPLB 0 kairel_tb_wldrv
Rref   VREFS  vref 2k
Xpre   bl OUT FB lo hi hi hi hi lo hi vos VDDA VPLB 0 kairel_preamp
Xnb    bl OUT vos hi lo wl vref VDDB VPLB kairel_tb_neighbours
Xadd   bl 0 cap_cmim w={wadd} l={wadd}
Ldc    OUT xpre.g 1g
.ends kairel_tb_loop_hs

* ------------------------------------------------------------------------------
* Tian probes: voltage and current injection, 200 fF added and nothing added
* ------------------------------------------------------------------------------
Xv200  outv200 fbv200 vref_s vdda vddb vplb kairel_tb_loop_hs wadd=11.5u
Vv200  fbv200  outv200 DC 0 AC 1
Xi200  outi200 fbi200 vref_s vdda vddb vplb kairel_tb_loop_hs wadd=11.5u
Vi200  fbi200  outi200 DC 0 AC 0
Ii200  0       outi200 DC 0 AC 1
Xv0    outv0   fbv0   vref_s vdda vddb vplb kairel_tb_loop_hs wadd=0
Vv0    fbv0    outv0  DC 0 AC 1
Xi0    outi0   fbi0   vref_s vdda vddb vplb kairel_tb_loop_hs wadd=0
Vi0    fbi0    outi0  DC 0 AC 0
Ii0    0       outi0  DC 0 AC 1

* The hold latches behind the strobe start at DOUT = 0, as in the standard
* loop deck. No strobe reaches them, so their state only sets DOUT's load.
.nodeset v(xv200.xnb.xsa.hold)=0 v(xv200.xnb.xsa.hold_n)={vdd}
+        v(xi200.xnb.xsa.hold)=0 v(xi200.xnb.xsa.hold_n)={vdd}
+        v(xv0.xnb.xsa.hold)=0   v(xv0.xnb.xsa.hold_n)={vdd}
+        v(xi0.xnb.xsa.hold)=0   v(xi0.xnb.xsa.hold_n)={vdd}

.control
save v(outv200) v(fbv200) i(vi200) v(outv0) v(fbv0) i(vi0)
ac dec 40 100k 20g

let tv = -v(outv200)/v(fbv200)
let ti = -(1 + i(vi200))/i(vi200)
let gain200 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(outv0)/v(fbv0)
let ti = -(1 + i(vi0))/i(vi0)
let gain0 = (tv*ti - 1)/(tv + ti + 2)

let db200 = db(gain200)
let phase200 = 180/pi*cph(gain200)
let db0 = db(gain0)
let phase0 = 180/pi*cph(gain0)

* A missed crossing would leave the figures of an earlier measure, so each
* one is checked and a miss stops the deck without figures.
let ugf200 = -1
let lag200 = -1000
let ugf0 = -1
let lag0 = -1000
let dc_gain_db = -1000
meas ac ugf200 when db200=0 fall=1
meas ac lag200 find phase200 at=ugf200
meas ac ugf0 when db0=0 fall=1
meas ac lag0 find phase0 at=ugf0
meas ac dc_gain_db find db200 at=100k
if ugf200 le 0 or ugf0 le 0 or lag200 le -999 or lag0 le -999 or dc_gain_db le -999
  echo "loop_hs: a loop crossing was not found"
  quit 1
end

* pm_deg is the worse of 200 fF added and nothing added
let pm_200ff_deg = 180 + lag200
let pm_bare_deg = 180 + lag0
let pm_deg = pm_200ff_deg
if pm_bare_deg lt pm_deg
  let pm_deg = pm_bare_deg
end
let ugf_mhz = ugf200/1e6
let ugf_bare_mhz = ugf0/1e6
echo "pm_deg = $&pm_deg"
echo "pm_200ff_deg = $&pm_200ff_deg"
echo "pm_bare_deg = $&pm_bare_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_bare_mhz = $&ugf_bare_mhz"
echo "loop_gain_db = $&dc_gain_db"
.endc

.end
