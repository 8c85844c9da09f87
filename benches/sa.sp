Kairel sense amplifier offset and decision time
* ==============================================================================
* sa.sp  sense amplifier offset and decision time
* ==============================================================================

.include ../cells/kairel_sa.spice

.param vin = 0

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
* Strobe 0 sees +100 mV and clears DOUT, and strobe 1 sees vin, so every run
* decides from the same cleared state.
Vbase    base       0          {0.45*vdd}
Vinput   out_src    base       PWL(0 100m 4.5n 100m 4.6n {vin})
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

* ------------------------------------------------------------------------------
* Offset by bisection
* ------------------------------------------------------------------------------
* Ten halvings of +-50 mV leave an interval of 0.1 mV. DOUT is set when OUT
* is below the trip point.
set lo = -0.05
set hi = 0.05
repeat 10
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vin = $mid
  reset
  tran 10p 15.5n
  meas tran level find v(dout) at=15.5n
  if level > v(vdd)[0]/2
    set lo = "$mid"
  else
    set hi = "$mid"
  end
end
let offset = 500*($lo + $hi)
set offset = "$&offset"

* ------------------------------------------------------------------------------
* Decision time, kickback and energy
* ------------------------------------------------------------------------------
* Overdrive is taken below the trip point, so the figures stay measurable on
* a latch with a large offset.
let overdrive = $offset/1000 - 0.002
set overdrive = "$&overdrive"
alterparam vin = $overdrive
reset
tran 5p 22n
let half = v(vdd)[0]/2
meas tran t_sae  when v(sae)=$&half  rise=2
meas tran t_dout when v(dout)=$&half rise=1 from=11n to=21n
let decision_2mv = (t_dout - t_sae)*1e9
set decision_2mv = "$&decision_2mv"

let overdrive = $offset/1000 - 0.02
set overdrive = "$&overdrive"
alterparam vin = $overdrive
reset
tran 5p 22n
let half = v(vdd)[0]/2
meas tran t_sae  when v(sae)=$&half  rise=2
meas tran t_dout when v(dout)=$&half rise=1 from=11n to=21n
let decision = (t_dout - t_sae)*1e9

meas tran out_start find v(out) at=12n
meas tran out_max   max  v(out) from=12n to=14.9n
meas tran out_min   min  v(out) from=12n to=14.9n
let kick = 1000*max(out_max - out_start, out_start - out_min)
meas tran charge integ i(vsa) from=12n to=22n
let energy = -charge*v(vdd)[0]*1e12

echo "offset_mv = $offset"
echo "decision_ns = $&decision"
echo "decision_2mv_ns = $decision_2mv"
echo "kick_mv = $&kick"
echo "energy_pj = $&energy"
.endc

.end
