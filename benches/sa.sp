Kairel sense amplifier offset and decision time
* ==============================================================================
* sa.sp  sense amplifier offset and decision time
* ==============================================================================

.include ../cells/kairel_sa.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd      vdd        0          {vdd}
Vsa      vdd_sa     0          {vdd}

* ------------------------------------------------------------------------------
* Strobe, every 10 ns from 2 ns, 4 ns high
* ------------------------------------------------------------------------------
Vstrobe  strobe_in  0          PULSE(0 {vdd} 2n 50p 50p 3.95n 10n)
Xstrobe  sae        strobe_in  vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Preamplifier output stand-in
* ------------------------------------------------------------------------------
* Strobe 0 sees +50 mV and clears DOUT, and strobe 1 sees -20 mV for the decision
* time. From strobe 2 the input falls by 0.5 mV a strobe from +12 mV.
Vbase    base       0          {0.45*vdd}
Vinput   out_src    base       PWL(0 50m 4.5n 50m 4.6n -20m 15n -20m 15.1n 12m 22n 12m 502n -12m)
Rout     out_src    out        2k
Cout     out        0          300f

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* VREF gets the same source as OUT because the kickback is mostly common mode.
* A 3 kOhm, 100 fF source here moves the offset by 9 mV at slow_cold and by more
* than 12 mV at typ.
Vref     ref_src    0          {0.45*vdd}
Rref     ref_src    vref       2k
Cref     vref       0          300f

* ------------------------------------------------------------------------------
* Latch and trim-logic load
* ------------------------------------------------------------------------------
Xsa      out vref sae dout vdd_sa 0 kairel_sa
Xload    dout_n     dout       vdd 0 sg13g2_inv_1

.ic v(dout)=0

.control
save v(vdd) v(out) v(vref) v(sae) v(dout) i(vsa)
tran 5p 505n

let half = v(vdd)[0]/2

* Decision time, strobe 1
meas tran t_sae  when v(sae)=$&half  rise=2
meas tran t_dout when v(dout)=$&half rise=1 from=11n to=21n
let decision = (t_dout - t_sae)*1e9

* Kickback and energy, strobe 1
meas tran out_start find v(out) at=12n
meas tran out_max   max  v(out) from=12n to=14.9n
meas tran out_min   min  v(out) from=12n to=14.9n
let kick = 1000*max(out_max - out_start, out_start - out_min)
meas tran charge integ i(vsa) from=12n to=22n
let energy = -charge*v(vdd)[0]*1e12

* Offset, first strobe of the ramp that sets DOUT
meas tran t_flip when v(dout)=$&half rise=1 from=15n
let strobe = floor((t_flip - 2e-9)/10e-9)
let t_hit  = 2e-9 + strobe*10e-9
let t_miss = t_hit - 10e-9
meas tran out_hit  find v(out)  at=$&t_hit
meas tran ref_hit  find v(vref) at=$&t_hit
meas tran out_miss find v(out)  at=$&t_miss
meas tran ref_miss find v(vref) at=$&t_miss
let offset = 500*((out_hit - ref_hit) + (out_miss - ref_miss))

echo "decision_ns = $&decision"
echo "offset_mv = $&offset"
echo "kick_mv = $&kick"
echo "energy_pj = $&energy"
.endc

.end
