Kairel high-signal trim against a CODE_LD sweep of the dummy
* ==============================================================================
* codeld_hs.sp  HS trim code against a swept dummy
* ==============================================================================

.include ../cells/kairel_column.spice
.include ../cells/kairel_trim_io.spice
.include kairel_tb_drivers.inc
.include kairel_tb_timing.inc
.param hs = 1
.include kairel_tb_cycle.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdda   vdda  0 {vdd}
Vpla   vpla  0 {vpl}
Vddb   vddb  0 {vdd}
Vplb   vplb  0 {vpl}

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The sweep comes first, so that its first load takes the clock edge before
* cycle 0 and no cycle is spent on the searched code. Cycles 0 to 15 read the
* dummy at codes 15 down to 0 with the half step in, and cycles 16 to 19 are
* the search. The sweep ends below VREF, opposite to the search's first
* decision while the code is below 8, so a stale DOUT shows there.
* Every logic input changes 2 ns from a clock edge, after the strobe and
* before the next reset ends.
.param t_code      = {t_clk + 2n}
.param t_first     = {50n - cycle + t_code}
.param t_start     = {50n + 15*cycle + t_clk - 2n}
.param t_start_end = {50n + 15*cycle + t_code}

* ------------------------------------------------------------------------------
* Dummy wordline, up for all 20 cycles
* ------------------------------------------------------------------------------
Vdwl   dwl_s  0 PULSE(0 {vdd} 50n 100p 100p {20*cycle - 5.1n} 1)
Xdwl   dwl_s  dwl  vddb vplb 0 kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Code loads
* ------------------------------------------------------------------------------
* CODE_IN counts down from 15 after every clock edge, one cycle ahead of the
* code that the edge loads. It keeps counting through the search, where
* CODE_LD is low and BUSY high.
Vin0   in0_s  0 PULSE({vdd} 0 {t_first}            100p 100p {cycle - 100p}   {2*cycle})
Vin1   in1_s  0 PULSE({vdd} 0 {t_first + cycle}    100p 100p {2*cycle - 100p} {4*cycle})
Vin2   in2_s  0 PULSE({vdd} 0 {t_first + 3*cycle}  100p 100p {4*cycle - 100p} {8*cycle})
Vin3   in3_s  0 PULSE({vdd} 0 {t_first + 7*cycle}  100p 100p {8*cycle - 100p} {16*cycle})
Vload  load_s 0 PWL(0 {vdd} {t_start} {vdd} {t_start + 0.1n} 0)
Xin0   in0    in0_s  vddb 0 sg13g2_buf_2
Xin1   in1    in1_s  vddb 0 sg13g2_buf_2
Xin2   in2    in2_s  vddb 0 sg13g2_buf_2
Xin3   in3    in3_s  vddb 0 sg13g2_buf_2
Xload  load   load_s vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Trim logic, search started at the clock of cycle 15
* ------------------------------------------------------------------------------
Vstart start_s 0 PWL(0 0 {t_start} 0 {t_start + 0.1n} {vdd} {t_start_end} {vdd} {t_start_end + 0.1n} 0)
Xstart start   start_s vddb 0 sg13g2_buf_2
Xtrim  clk rstn start dout load in0 in1 in2 in3 hs code0 code1 code2 code3 busy done vdda 0
+      kairel_trim_io

* ------------------------------------------------------------------------------
* Column, no cell selected or written
* ------------------------------------------------------------------------------
Xcol   ple ose rst sae vref dwl 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 code0 code1 code2 code3 busy
+      hs dout out bl pl vos vdda vpla 0 kairel_column

* ------------------------------------------------------------------------------
* Stated start
* ------------------------------------------------------------------------------
* No cell is written, so every cell holds "1", the background of the trim
* bench's unwritten cells. The hold latch starts at DOUT = 1, opposite to the
* first read (code 15, dummy above VREF), so a read that fails to decide is
* counted. The shifters of the wordline drivers, the plate driver and the
* preamplifier are decided by their inputs.
.ic v(xcol.xbl.xcell0_q)={vpl} v(xcol.xbl.xcell0_q_bar)=0
+   v(xcol.xbl.xcell1_q)={vpl} v(xcol.xbl.xcell1_q_bar)=0
+   v(xcol.xbl.xcell2_q)={vpl} v(xcol.xbl.xcell2_q_bar)=0
+   v(xcol.xbl.xcell3_q)={vpl} v(xcol.xbl.xcell3_q_bar)=0
+   v(xcol.xbl.xcell4_q)={vpl} v(xcol.xbl.xcell4_q_bar)=0
+   v(xcol.xbl.xcell5_q)={vpl} v(xcol.xbl.xcell5_q_bar)=0
+   v(xcol.xbl.xcell6_q)={vpl} v(xcol.xbl.xcell6_q_bar)=0
+   v(xcol.xbl.xcell7_q)={vpl} v(xcol.xbl.xcell7_q_bar)=0
+   v(xcol.xsa.hold)={vdd}     v(xcol.xsa.hold_n)=0

.control
save v(out) v(vref) v(dout) v(code0) v(code1) v(code2) v(code3) v(busy) v(done) v(vdda)

* The search's code is on the pins 2 ns after its last clock edge.
let stop = 50n + 19*cycle + t_clk + 3n
tran 100p $&stop

let half = v(vdda)[0]/2

* ------------------------------------------------------------------------------
* Levels, DOUT and loaded code of every cycle
* ------------------------------------------------------------------------------
* DOUT is taken at the logic clock, 4 ns after the strobe, as the logic
* takes it. The cycle's code is taken at the strobe.
let levels = vector(20)
let refs   = vector(20)
let bits   = vector(20)
let pins   = vector(20)
let k = 0
while k lt 20
  let at_sae = 50n + k*cycle + t_sae
  let at_clk = 50n + k*cycle + t_clk
  let level = -100
  let reference = -100
  let bit = -100
  let p0 = -100
  let p1 = -100
  let p2 = -100
  let p3 = -100
  meas tran level     find v(out)   at=$&at_sae
  meas tran reference find v(vref)  at=$&at_sae
  meas tran bit       find v(dout)  at=$&at_clk
  meas tran p0        find v(code0) at=$&at_sae
  meas tran p1        find v(code1) at=$&at_sae
  meas tran p2        find v(code2) at=$&at_sae
  meas tran p3        find v(code3) at=$&at_sae
  if level lt -99 or reference lt -99 or bit lt -99 or p0 lt -99 or p1 lt -99 or p2 lt -99 or p3 lt -99
    echo "codeld_hs: a level in cycle $&k was not measured"
    quit 1
  end
  let levels[k] = level
  let refs[k]   = reference
  let bits[k]   = bit gt half
  let pins[k]   = (p0 gt half) + 2*(p1 gt half) + 4*(p2 gt half) + 8*(p3 gt half)
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Strobe to DOUT
* ------------------------------------------------------------------------------
* Every search read changes DOUT, so the slowest decision of the search is
* seen against the 4 ns before the clock.
let previous = 1
let latest = 0
let k = 0
while k lt 20
  if bits[k] <> previous
    let at_sae = 50n + k*cycle + t_sae
    let at_late = 50n + k*cycle + t_clk + 2n
    let t_flip = -1
    meas tran t_flip when v(dout)=$&half cross=1 from=$&at_sae to=$&at_late
    if t_flip lt 0
      echo "codeld_hs: DOUT in cycle $&k did not change"
      quit 1
    end
    if t_flip - at_sae gt latest
      let latest = t_flip - at_sae
    end
  end
  let previous = bits[k]
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Searched code
* ------------------------------------------------------------------------------
let at_end = stop - 1n
let c0 = -100
let c1 = -100
let c2 = -100
let c3 = -100
let busy_end = -100
let done_end = -100
meas tran c0       find v(code0) at=$&at_end
meas tran c1       find v(code1) at=$&at_end
meas tran c2       find v(code2) at=$&at_end
meas tran c3       find v(code3) at=$&at_end
meas tran busy_end find v(busy)  at=$&at_end
meas tran done_end find v(done)  at=$&at_end
if c0 lt -99 or c1 lt -99 or c2 lt -99 or c3 lt -99 or busy_end lt -99 or done_end lt -99
  echo "codeld_hs: the searched code was not measured"
  quit 1
end
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half)
let search_done = (done_end gt half) and (busy_end lt half)

* ------------------------------------------------------------------------------
* Sweep against VREF
* ------------------------------------------------------------------------------
* The search truncates with the half step out. With it in, the searched code
* should be the one nearest VREF (code_error = 0), and the crossing code that
* code or the one below it (crossing_error 0 or 1).
let nearest_code = -1
let crossing_code = -1
let nearest = 10
let load_errors = 0
let k = 0
while k lt 16
  let swept = 15 - k
  if pins[k] <> swept
    let load_errors = load_errors + 1
  end
  let distance = abs(levels[k] - refs[k])
  if distance lt nearest
    let nearest = distance
    let nearest_code = swept
  end
  if levels[k] lt refs[k] and swept gt crossing_code
    let crossing_code = swept
  end
  let k = k + 1
end
let code_error = code - nearest_code
let crossing_error = code - crossing_code

* A level within 2 mV of VREF, the latch's offset limit, may be decided
* either way, so only levels further off are counted.
let dout_errors = 0
let k = 0
while k lt 20
  let below = levels[k] lt refs[k]
  if abs(levels[k] - refs[k]) gt 2e-3 and bits[k] <> below
    let dout_errors = dout_errors + 1
  end
  let k = k + 1
end

let step_mv = 1000*(levels[0] - levels[15])/15
let vref_mv = 1000*mean(refs)
let dout_ns = 1e9*latest

echo "code = $&code"
echo "search_done = $&search_done"
echo "nearest_code = $&nearest_code"
echo "crossing_code = $&crossing_code"
echo "code_error = $&code_error"
echo "crossing_error = $&crossing_error"
echo "step_mv = $&step_mv"
echo "vref_mv = $&vref_mv"
echo "load_errors = $&load_errors"
echo "dout_errors = $&dout_errors"
echo "dout_ns = $&dout_ns"
let k = 15
while k ge 0
  let swept = 15 - k
  let level_mv = 1000*levels[k]
  let bit = bits[k]
  echo dummy_code{$&swept}_mv = $&level_mv
  echo dout_code{$&swept} = $&bit
  let k = k - 1
end
let k = 16
while k lt 20
  let trial = k - 15
  let level_mv = 1000*levels[k]
  let bit = bits[k]
  echo search{$&trial}_mv = $&level_mv
  echo search{$&trial}_dout = $&bit
  let k = k + 1
end
.endc

.end
