* ==============================================================================
* kairel_tb_timing.inc  read-cycle edges and strobe
* ==============================================================================

* ------------------------------------------------------------------------------
* Edges from the start of a read cycle, where the wordline rises
* ------------------------------------------------------------------------------
* The strobe is one value for every corner, chosen by make strobe. RST is high
* for 21 ns, 11 ns at the end of a cycle and 10 ns at the start of the next.
* The auto-zero switch is sized for 20 ns at slow_cold, but 20 ns there left
* 2.2 mV of the previous read on the next one. In the high-signal mode OSE
* starts to fall 0.5 ns after PLE starts to rise (t_ose_hs), because OSE's
* path through the driver is the faster: with both edges together VOS led PL
* by 0.33 ns at typ.
.param strobe    = 14n
.param t_ose     = 2n
.param t_rst     = 10n
.param t_ose_end = 12n
.param t_ple     = 15n
.param t_ose_hs  = {t_ple + 0.5n}
.param t_sae     = {t_ple + strobe}
.param t_rst_end = {t_sae + 2.5n}
.param t_ple_end = {t_rst_end + 2n}
.param cycle     = {t_rst_end + 11n}
.param t_wl_end  = {cycle - 5n}
.param t_sae_end = {cycle - 3n}
.param t_clk     = {t_sae + 4n}

* for the control sections
.csparam strobe    = {strobe}
.csparam cycle     = {cycle}
.csparam t_ose     = {t_ose}
.csparam t_rst     = {t_rst}
.csparam t_ose_end = {t_ose_end}
.csparam t_ose_hs  = {t_ose_hs}
.csparam t_ple     = {t_ple}
.csparam t_sae     = {t_sae}
.csparam t_rst_end = {t_rst_end}
.csparam t_ple_end = {t_ple_end}
.csparam t_wl_end  = {t_wl_end}
.csparam t_sae_end = {t_sae_end}
.csparam t_clk     = {t_clk}
