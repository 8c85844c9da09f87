Kairel trim: SAR search on the dummy, then reads of "0" and "1"
* ==============================================================================
* trim.sp  trim search and read margin testbench
* ==============================================================================

.include ../cells/kairel_column.spice
.include ../cells/kairel_trim_io.spice
.include kairel_tb_drivers.inc
.include kairel_tb_cycle.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdda   vdda  0 {vdd}
Vpla   vpla  0 {vpl}
Vddb   vddb  0 {vdd}
Vplb   vplb  0 {vpl}

* ------------------------------------------------------------------------------
* Writes: cell 0 holds "0", cell 1 holds "1"
* ------------------------------------------------------------------------------
Vd     d_s    0 PWL(0 0 4.9n 0 5n {vdd} 9.9n {vdd} 10n 0)
Vwe0   we0_s  0 PULSE(0 {vdd} 1.5n 100p 100p 2n 100u)
Vwe1   we1_s  0 PULSE(0 {vdd} 6.5n 100p 100p 2n 100u)
Xd     d      d_s    vddb 0 sg13g2_buf_2
Xwe0   we0    we0_s  vddb 0 sg13g2_buf_2
Xwe1   we1    we1_s  vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Wordlines: dummy for cycles 1 to 4, then cell 0 and cell 1
* ------------------------------------------------------------------------------
Vdwl   dwl_s  0 PWL(0 0 50n 0 50.1n {vdd} 245n {vdd} 245.1n 0)
Vwl0   wl0_s  0 PWL(0 0 250n 0 250.1n {vdd} 295n {vdd} 295.1n 0)
Vwl1   wl1_s  0 PWL(0 0 300n 0 300.1n {vdd} 345n {vdd} 345.1n 0)
Xdwl   dwl_s  dwl  vddb vplb 0 kairel_tb_wldrv
Xwl0   wl0_s  wl0  vddb vplb 0 kairel_tb_wldrv
Xwl1   wl1_s  wl1  vddb vplb 0 kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Trim logic, search started in cycle 0
* ------------------------------------------------------------------------------
Vstart start_s 0 PWL(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n 0)
Xstart start   start_s vddb 0 sg13g2_buf_2
Xtrim  clk rstn start dout 0 0 0 0 0 code0 code1 code2 code3 busy done vdda 0
+      kairel_trim_io

* ------------------------------------------------------------------------------
* Column, unused rows held off
* ------------------------------------------------------------------------------
Xcol   ple ose rst sae vref dwl wl0 wl1 0 0 0 0 0 0 d
+      we0 we1 0 0 0 0 0 0 code0 code1 code2 code3 busy
+      dout out bl pl vos vdda vpla 0 kairel_column

.control
save v(out) v(vref) v(code0) v(code1) v(code2) v(code3) v(busy) v(vdda)
tran 100p 350n

let half = v(vdda)[0]/2
meas tran c0 find v(code0) at=249n
meas tran c1 find v(code1) at=249n
meas tran c2 find v(code2) at=249n
meas tran c3 find v(code3) at=249n
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half)

* levels at the strobe
meas tran zero_out find v(out) at=284n
meas tran one_out find v(out) at=334n
meas tran ref_zero find v(vref) at=284n
meas tran ref_one find v(vref) at=334n
let reference = (ref_zero + ref_one)/2
let mid_err_mv = 1000*abs((zero_out + one_out)/2 - reference)
let margin_mv = 1000*(zero_out - ref_zero)
if 1000*(ref_one - one_out) lt margin_mv
  let margin_mv = 1000*(ref_one - one_out)
end

echo "code = $&code"
echo "mid_err_mv = $&mid_err_mv"
echo "margin_mv = $&margin_mv"
.endc

.end
