Kairel trim logic co-simulated with a code-dependent dummy
* ==============================================================================
* trim_logic.sp  trim search with a gate-level dummy
* ==============================================================================

.include ../cells/kairel_trim_io.spice

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

Vdd      vdd       0  {vdd}
Vclk     clk_s     0  PULSE(0 {vdd} 45n 100p 100p 4.8n 50n)
Vsae     sae_s     0  PULSE(0 {vdd} 38n 100p 100p 8.8n 50n)
Vrstn    rstn_s    0  PWL(0 0 20n 0 20.1n {vdd})
Vstart   start_s   0  PWL(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 410n 0 410.1n {vdd} 460n {vdd} 460.1n 0)
Vload    load_s    0  PWL(0 0 310n 0 310.1n {vdd} 360n {vdd} 360.1n 0)
Vhs      hs_s      0  PWL(0 0 400n 0 400.1n {vdd} 700n {vdd} 700.1n 0)

Xclk     clk       clk_s    vdd 0 sg13g2_buf_2
Xsae     sae       sae_s    vdd 0 sg13g2_buf_2
Xrstn    rstn      rstn_s   vdd 0 sg13g2_buf_2
Xstart   start     start_s  vdd 0 sg13g2_buf_2
Xload    load      load_s   vdd 0 sg13g2_buf_2
Xhs      hs        hs_s     vdd 0 sg13g2_buf_2

* Loaded code 0101
Xhi0     in0       vdd 0 sg13g2_tiehi
Xlo1     in1       vdd 0 sg13g2_tielo
Xhi2     in2       vdd 0 sg13g2_tiehi
Xlo3     in3       vdd 0 sg13g2_tielo

* ------------------------------------------------------------------------------
* Dummy and sense latch
* ------------------------------------------------------------------------------

* The dummy stays below VREF (DOUT = 1) for codes up to 1011 in the standard mode
* and up to 0111 in HS, so the two searches must end there.
Xdummy   below     code2 hs code3 vdd 0 sg13g2_o21ai_1
Xlatch   dout      sae   below rstn vdd 0 sg13g2_dfrbpq_1

* RSTN holds the latch reset from the start, so DOUT starts low.
.ic v(dout)=0

* ------------------------------------------------------------------------------
* Trim logic
* ------------------------------------------------------------------------------

Xtrim    clk rstn start dout load in0 in1 in2 in3 hs code0 code1 code2 code3 busy done vdd 0
+ kairel_trim_io

.control
save vdd clk hs dout code0 code1 code2 code3 busy done
tran 100p 750n

* Reset, standard search and load
meas tran vd        find v(vdd)   at=300n
meas tran r0        find v(code0) at=15n
meas tran r1        find v(code1) at=15n
meas tran r2        find v(code2) at=15n
meas tran r3        find v(code3) at=15n
meas tran rb        find v(busy)  at=15n
meas tran rd        find v(done)  at=15n
meas tran b_mid     find v(busy)  at=120n
meas tran c0        find v(code0) at=300n
meas tran c1        find v(code1) at=300n
meas tran c2        find v(code2) at=300n
meas tran c3        find v(code3) at=300n
meas tran b_end     find v(busy)  at=300n
meas tran d_end     find v(done)  at=300n
meas tran l0        find v(code0) at=390n
meas tran l1        find v(code1) at=390n
meas tran l2        find v(code2) at=390n
meas tran l3        find v(code3) at=390n
meas tran t_done    when v(done)=vd/2 rise=1
meas tran t_clk     when v(clk)=vd/2 rise=5

* HS before and after its own search, then the standard register again
meas tran u0        find v(code0) at=430n
meas tran u1        find v(code1) at=430n
meas tran u2        find v(code2) at=430n
meas tran u3        find v(code3) at=430n
meas tran ud        find v(done)  at=430n
meas tran h0        find v(code0) at=690n
meas tran h1        find v(code1) at=690n
meas tran h2        find v(code2) at=690n
meas tran h3        find v(code3) at=690n
meas tran hb        find v(busy)  at=690n
meas tran hd        find v(done)  at=690n
meas tran s0        find v(code0) at=740n
meas tran s1        find v(code1) at=740n
meas tran s2        find v(code2) at=740n
meas tran s3        find v(code3) at=740n
meas tran sd        find v(done)  at=740n

let half        = vd / 2
let code_reset  = 8 * (r3 gt half) + 4 * (r2 gt half) + 2 * (r1 gt half) + (r0 gt half)
let code        = 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
let code_loaded = 8 * (l3 gt half) + 4 * (l2 gt half) + 2 * (l1 gt half) + (l0 gt half)
let busy_reset  = rb gt half
let done_reset  = rd gt half
let busy_mid    = b_mid gt half
let busy_end    = b_end gt half
let done_end    = d_end gt half
let done_delay_ps = (t_done - t_clk) * 1e12
let code_hs_before = 8 * (u3 gt half) + 4 * (u2 gt half) + 2 * (u1 gt half) + (u0 gt half)
let done_hs_before = ud gt half
let code_hs        = 8 * (h3 gt half) + 4 * (h2 gt half) + 2 * (h1 gt half) + (h0 gt half)
let busy_hs_end    = hb gt half
let done_hs        = hd gt half
let code_std_after = 8 * (s3 gt half) + 4 * (s2 gt half) + 2 * (s1 gt half) + (s0 gt half)
let done_std_after = sd gt half

echo "code_reset = $&code_reset"
echo "busy_reset = $&busy_reset"
echo "done_reset = $&done_reset"
echo "busy_mid = $&busy_mid"
echo "code = $&code"
echo "busy_end = $&busy_end"
echo "done_end = $&done_end"
echo "code_loaded = $&code_loaded"
echo "done_delay_ps = $&done_delay_ps"
echo "code_hs_before = $&code_hs_before"
echo "done_hs_before = $&done_hs_before"
echo "code_hs = $&code_hs"
echo "busy_hs_end = $&busy_hs_end"
echo "done_hs = $&done_hs"
echo "code_std_after = $&code_std_after"
echo "done_std_after = $&done_std_after"
.endc

.end
