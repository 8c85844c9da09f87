* ==============================================================================
* kairel_tb_cycle.inc  read-cycle controls, reference and logic clock
* ==============================================================================

* ------------------------------------------------------------------------------
* Read cycles from 50 ns on
* ------------------------------------------------------------------------------
* Cycle 0 (0 to 50 ns) is left for writes with RST high. The edges, set in
* kairel_tb_timing.inc, are those of the sources. The block pins follow
* through the kit buffers. The deck's hs sets the mode for every cycle. In
* the high-signal mode OSE falls with the plate edge, so that the C_OS charge
* lands with the cell's.
.param t_ose_fall = {hs > 0.5 ? t_ose_hs - 100p : t_ose_end}
Vhs    hs_s    0 {hs*vdd}
Xhs    hs      hs_s    vddb 0 sg13g2_buf_2
Vrst   rst_s   0 PULSE({vdd} 0 {50n + t_rst} 100p 100p {t_rst_end - t_rst} {cycle})
Vose   ose_s   0 PULSE(0 {vdd} {50n + t_ose} 100p 100p {t_ose_fall - t_ose} {cycle})
Vple   ple_s   0 PULSE(0 {vdd} {50n + t_ple} 100p 100p {t_ple_end - t_ple} {cycle})
Vsae   sae_s   0 PULSE(0 {vdd} {50n + t_sae} 100p 100p {t_sae_end - t_sae} {cycle})
Xrst   rst     rst_s   vddb 0 sg13g2_buf_2
Xose   ose     ose_s   vddb 0 sg13g2_buf_2
Xple   ple     ple_s   vddb 0 sg13g2_buf_2
Xsae   sae     sae_s   vddb 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Reference through its source resistance
* ------------------------------------------------------------------------------
* The 330 fF matches the impedance that the latch kickback sees on OUT, so
* the kickback stays common mode.
.param vref_shift = 0
Vref   vref_s  0 {0.45*vdd + vref_shift}
Rref   vref_s  vref 2k
Xcref  vref    0 cap_cmim w=14.8u l=14.8u

* ------------------------------------------------------------------------------
* Trim logic clock and reset
* ------------------------------------------------------------------------------
* CLK rises 4 ns after the strobe, once DOUT is held, and the code then has
* until the next VOS pulse to settle. Its first edge falls in cycle 0, where
* it takes START.
Vclk   clk_s   0 PULSE(0 {vdd} {50n + t_clk - cycle} 100p 100p 5n {cycle})
* RSTN starts high and falls at 1 ns. The co-simulated logic resets on that
* edge, so the code pins are stated from the start of the first cycle.
Vrstn  rstn_s  0 PWL(0 {vdd} 1n {vdd} 1.1n 0 10n 0 10.1n {vdd})
Xclk   clk     clk_s   vddb 0 sg13g2_buf_2
Xrstn  rstn    rstn_s  vddb 0 sg13g2_buf_2
