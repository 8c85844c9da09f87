* ==============================================================================
* kairel_sa.spice  p-input StrongARM latch and SR hold latch
* ==============================================================================

.subckt kairel_sa OUT VREF SAE DOUT VDD VSS

* ------------------------------------------------------------------------------
* Strobe inverter
* ------------------------------------------------------------------------------
XPS  sae_n     SAE    VDD       VDD sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ about 20 fF of tail and reset gates
XNS  sae_n     SAE    VSS       VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ half of XPS

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
XPT  tail      sae_n  VDD       VDD sg13_lv_pmos w=8u   l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ tail about 10 mV below VDD at slow_cold

* The pair area trades offset against kickback into OUT, which is a high-impedance
* node. The kickback is mostly common mode, so VREF needs a source impedance like OUT's.
XPI  drain_out OUT    tail      VDD sg13_lv_pmos w=6u   l=0.4u  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ 2.4 um2, about 2 mV sigma offset
XPR  drain_ref VREF   tail      VDD sg13_lv_pmos w=6u   l=0.4u  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ matches XPI

* ------------------------------------------------------------------------------
* Regeneration
* ------------------------------------------------------------------------------
XPA  set       clear  drain_out VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u  pd=3.48u  $ light load on set, fastest at slow_cold
XPB  clear     set    drain_ref VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u  pd=3.48u  $ matches XPA
XNA  set       clear  VSS       VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u  pd=2.08u  $ half of XPA, wider is slower
XNB  clear     set    VSS       VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u  pd=2.08u  $ matches XNA

* ------------------------------------------------------------------------------
* Reset while SAE is low
* ------------------------------------------------------------------------------
XNR1 set       sae_n  VSS       VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ small, the reset phase is long
XNR2 clear     sae_n  VSS       VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ matches XNR1
XNR3 drain_out sae_n  VSS       VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ removes the last decision's memory
XNR4 drain_ref sae_n  VSS       VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ matches XNR3

* ------------------------------------------------------------------------------
* SR hold latch
* ------------------------------------------------------------------------------
XPH1 hold_p    clear  VDD       VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pair, twice the n width
XPH2 hold      hold_n hold_p    VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as XPH1
XNH1 hold      clear  VSS       VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ light load on clear
XNH2 hold      hold_n VSS       VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as XNH1

XPH3 hold_np   set    VDD       VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ mirrors XPH1
XPH4 hold_n    hold   hold_np   VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ mirrors XPH2
XNH3 hold_n    set    VSS       VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ light load on set
XNH4 hold_n    hold   VSS       VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ mirrors XNH2

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
XPO  DOUT      hold_n VDD       VDD sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ a few std-cell inputs and wire
XNO  DOUT      hold_n VSS       VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ half of XPO

.ends kairel_sa
