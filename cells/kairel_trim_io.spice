* ==============================================================================
* kairel_trim_io.spice  trim logic co-simulated through d_cosim
* ==============================================================================

.subckt kairel_trim_io CLK RSTN START DOUT CODE_LD CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 HS
+ CODE0 CODE1 CODE2 CODE3 BUSY DONE VDD VSS

* ------------------------------------------------------------------------------
* Input gates
* ------------------------------------------------------------------------------

Xclk     clk_b     CLK      VDD VSS sg13g2_buf_1   $ one gate load, as a synthesised input
Xrstn    rstn_b    RSTN     VDD VSS sg13g2_buf_1   $ one gate load, as a synthesised input
Xstart   start_b   START    VDD VSS sg13g2_buf_1   $ one gate load, as a synthesised input
Xdout    dout_b    DOUT     VDD VSS sg13g2_buf_1   $ one gate load, as a synthesised input
Xload    load_b    CODE_LD  VDD VSS sg13g2_buf_1   $ one gate load, as a synthesised input
Xin0     in0_b     CODE_IN0 VDD VSS sg13g2_buf_1   $ one gate load, as a synthesised input
Xin1     in1_b     CODE_IN1 VDD VSS sg13g2_buf_1   $ one gate load, as a synthesised input
Xin2     in2_b     CODE_IN2 VDD VSS sg13g2_buf_1   $ one gate load, as a synthesised input
Xin3     in3_b     CODE_IN3 VDD VSS sg13g2_buf_1   $ one gate load, as a synthesised input
Xhs      hs_b      HS       VDD VSS sg13g2_buf_1   $ one gate load, as a synthesised input

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Bit order follows the packed vectors of kairel_trim_cosim, MSB first.
Asense [hs_b in3_b in2_b in1_b in0_b load_b dout_b start_b rstn_b clk_b]
+ [hs_d in3_d in2_d in1_d in0_d load_d dout_d start_d rstn_d clk_d] kairel_trim_adc
Alogic [hs_d in3_d in2_d in1_d in0_d load_d dout_d start_d rstn_d clk_d]
+ [done_d busy_d code3_d code2_d code1_d code0_d] kairel_trim_vvp
Adrive [done_d busy_d code3_d code2_d code1_d code0_d]
+ [done_a busy_a code3_a code2_a code1_a code0_a] kairel_trim_dac

* XSPICE bridges and d_cosim default to 1 ns, so every delay is set here.
.model kairel_trim_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model kairel_trim_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.model kairel_trim_vvp d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/kairel_trim.vvp"]

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

Xcode0   CODE0     code0_a  VDD VSS sg13g2_buf_2   $ C_OS switch and shifter load
Xcode1   CODE1     code1_a  VDD VSS sg13g2_buf_2   $ C_OS switch and shifter load
Xcode2   CODE2     code2_a  VDD VSS sg13g2_buf_2   $ C_OS switch and shifter load
Xcode3   CODE3     code3_a  VDD VSS sg13g2_buf_2   $ C_OS switch and shifter load
Xbusy    BUSY      busy_a   VDD VSS sg13g2_buf_2   $ half-step switch and shifter load
Xdone    DONE      done_a   VDD VSS sg13g2_buf_2   $ light load, buf_2 kept for a sharp edge

.ends
