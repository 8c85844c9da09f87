* ==============================================================================
* kairel_pldrv.spice  plate-line and injection-pulse drivers
* ==============================================================================

.subckt kairel_pldrv PLE OSE PL VOS VDD VPL VSS

* ------------------------------------------------------------------------------
* Input complements
* ------------------------------------------------------------------------------

* The kit's sg13g2_inv_1, drawn as its two transistors
XMple_inv_n  ple_bar  PLE  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u  as=0.2516p  ad=0.2516p  ps=2.16u  pd=2.16u  $ sg13g2_inv_1 n
XMple_inv_p  ple_bar  PLE  VDD  VDD  sg13_lv_pmos  w=1.12u  l=0.13u  as=0.3808p  ad=0.3808p  ps=2.92u  pd=2.92u  $ sg13g2_inv_1 p
XMose_inv_n  ose_bar  OSE  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u  as=0.2516p  ad=0.2516p  ps=2.16u  pd=2.16u  $ sg13g2_inv_1 n
XMose_inv_p  ose_bar  OSE  VDD  VDD  sg13_lv_pmos  w=1.12u  l=0.13u  as=0.3808p  ad=0.3808p  ps=2.92u  pd=2.92u  $ sg13g2_inv_1 p

* ------------------------------------------------------------------------------
* VDD-absent detector
* ------------------------------------------------------------------------------

* With VDD missing, both shifter inputs are low and each shifter would keep
* whatever state it powered up in. vdd_missing follows VPL through XCdet, so the
* holds below act from the start of a VPL ramp, before any long load could
* charge the node.
XMdet_n   vdd_missing   VDD          VSS           VSS  sg13_hv_nmos  w=1u    l=0.45u  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u  $ sinks the load with 1.08 V gate
XMdet_p1  vdd_missing   VDD          detector_mid  VPL  sg13_hv_pmos  w=0.4u  l=12u    as=0.16p  ad=0.16p  ps=1.6u  pd=1.6u  $ 1 uA or less with VDD up
XMdet_p2  detector_mid  VDD          VPL           VPL  sg13_hv_pmos  w=0.4u  l=12u    as=0.16p  ad=0.16p  ps=1.6u  pd=1.6u  $ second half of the long load
XCdet     VPL           vdd_missing                     cap_cmim      w=10u   l=10u                                          $ 152 fF, about 0.9 of a VPL ramp

XMgood_p  vdd_good  vdd_missing  VPL       VPL  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.2p  ad=0.2p  ps=1.8u  pd=1.8u  $ weak, output stays low in a ramp
XMgood_n  vdd_good  vdd_missing  VSS       VSS  sg13_hv_nmos  w=1u    l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u  $ 2x the p, input near 0.9 VPL
XCgood    vdd_good  VSS                         cap_cmim      w=5u    l=5u                                         $ 38 fF, outweighs the hold gates to VPL

* ------------------------------------------------------------------------------
* PL level shifter
* ------------------------------------------------------------------------------

XMpl_in_n   pl_level_bar  PLE           VSS        VSS  sg13_hv_nmos  w=4u    l=0.45u  as=1.6p  ad=1.6p  ps=8.8u  pd=8.8u  $ beats the load at sf_cold, 1.08 V gate
XMpl_inb_n  pl_level      ple_bar       VSS        VSS  sg13_hv_nmos  w=4u    l=0.45u  as=1.6p  ad=1.6p  ps=8.8u  pd=8.8u  $ as its pair
XMpl_ld_p   pl_level_bar  pl_level      VPL        VPL  sg13_hv_pmos  w=0.5u  l=1u     as=0.2p  ad=0.2p  ps=1.8u  pd=1.8u  $ narrow and long for sf_cold
XMpl_ldb_p  pl_level      pl_level_bar  pl_supply  VPL  sg13_hv_pmos  w=0.5u  l=1u     as=0.2p  ad=0.2p  ps=1.8u  pd=1.8u  $ as its pair
XMpl_gate   pl_supply     vdd_missing   VPL        VPL  sg13_hv_pmos  w=1u    l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u  $ small drop in series with the load
XMpl_hold   pl_level      vdd_missing   VSS        VSS  sg13_hv_nmos  w=2u    l=0.45u  as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ 10x the load it overrides

* ------------------------------------------------------------------------------
* PL chain
* ------------------------------------------------------------------------------

XMpl1_p     pl_stage1  pl_level  VPL  VPL  sg13_hv_pmos  w=1u    l=0.45u  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u  $ light load on the shifter
XMpl1_n     pl_stage1  pl_level  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ light load on the shifter
XMpl1_hold  pl_stage1  vdd_good  VPL  VPL  sg13_hv_pmos  w=2u    l=0.45u  as=0.8p   ad=0.8p   ps=4.8u  pd=4.8u  $ 3x the n it overrides

XMpl2_p  pl_stage2  pl_stage1  VPL  VPL  sg13_hv_pmos  w=2u    l=0.45u  as=0.8p   ad=0.8p   ps=4.8u  pd=4.8u  $ fast rise turns the next n on
XMpl2_n  pl_stage2  pl_stage1  VSS  VSS  sg13_hv_nmos  w=0.8u  l=0.45u  as=0.32p  ad=0.32p  ps=2.4u  pd=2.4u  $ taper of about 1.7

XMpl3_p     pl_stage3  pl_stage2  VPL  VPL  sg13_hv_pmos  w=2u    l=0.45u  as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ taper of about 1.7
XMpl3_n     pl_stage3  pl_stage2  VSS  VSS  sg13_hv_nmos  w=2.5u  l=0.45u  as=1p    ad=1p    ps=5.8u  pd=5.8u  $ fast fall turns the last p on
XMpl3_hold  pl_stage3  vdd_good   VPL  VPL  sg13_hv_pmos  w=3u    l=0.45u  as=1.2p  ad=1.2p  ps=6.8u  pd=6.8u  $ beats the 2.5u n it overrides

XMpl4_p  PL  pl_stage3  VPL  VPL  sg13_hv_pmos  w=12u  l=0.45u  as=4.8p  ad=4.8p  ps=24.8u  pd=24.8u  $ 500 fF in 1.1 ns at fs_hot
XMpl4_n  PL  pl_stage3  VSS  VSS  sg13_hv_nmos  w=2u   l=0.45u  as=0.8p  ad=0.8p  ps=4.8u   pd=4.8u   $ PL falls in reset, not timed

* With VDD absent, no NMOS on PL conducts until VPL passes a threshold, and PL
* follows the ramp through the wells and gates of its PMOS devices, about 0.4
* of it with the bitline attached. vdd_missing follows the ramp from its start,
* and XCpl_hold divides the coupling down until the clamp takes over.
XMpl_clamp  PL  vdd_missing  VSS  VSS  sg13_hv_nmos  w=1u  l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u  $ holds PL low from about one threshold of VPL
XCpl_hold   PL  VSS                       cap_cmim      w=3.6u  l=3.6u                                        $ 20 fF, 0.26 pJ a read at 3.6 V

* ------------------------------------------------------------------------------
* VOS level shifter
* ------------------------------------------------------------------------------

XMos_in_n   os_level_bar  OSE           VSS        VSS  sg13_hv_nmos  w=4u    l=0.45u  as=1.6p  ad=1.6p  ps=8.8u  pd=8.8u  $ beats the load at sf_cold, 1.08 V gate
XMos_inb_n  os_level      ose_bar       VSS        VSS  sg13_hv_nmos  w=4u    l=0.45u  as=1.6p  ad=1.6p  ps=8.8u  pd=8.8u  $ as its pair
XMos_ld_p   os_level_bar  os_level      VPL        VPL  sg13_hv_pmos  w=0.5u  l=1u     as=0.2p  ad=0.2p  ps=1.8u  pd=1.8u  $ narrow and long for sf_cold
XMos_ldb_p  os_level      os_level_bar  os_supply  VPL  sg13_hv_pmos  w=0.5u  l=1u     as=0.2p  ad=0.2p  ps=1.8u  pd=1.8u  $ as its pair
XMos_gate   os_supply     vdd_missing   VPL        VPL  sg13_hv_pmos  w=1u    l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u  $ small drop in series with the load
XMos_hold   os_level      vdd_missing   VSS        VSS  sg13_hv_nmos  w=2u    l=0.45u  as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ 10x the load it overrides

* ------------------------------------------------------------------------------
* VOS chain
* ------------------------------------------------------------------------------

XMos1_p     os_stage1  os_level  VPL  VPL  sg13_hv_pmos  w=1u    l=0.45u  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u  $ light load on the shifter
XMos1_n     os_stage1  os_level  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ light load on the shifter
XMos1_hold  os_stage1  vdd_good  VPL  VPL  sg13_hv_pmos  w=2u    l=0.45u  as=0.8p   ad=0.8p   ps=4.8u  pd=4.8u  $ 3x the n it overrides

XMos2_p  os_stage2  os_stage1  VPL  VPL  sg13_hv_pmos  w=1u    l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u  $ light, VOS rises in reset
XMos2_n  os_stage2  os_stage1  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p ad=0.24p ps=2u    pd=2u    $ light, VOS rises in reset

XMos3_p     os_stage3  os_stage2  VPL  VPL  sg13_hv_pmos  w=1.5u  l=0.45u  as=0.6p  ad=0.6p  ps=3.8u  pd=3.8u  $ fast rise turns the last n on
XMos3_n     os_stage3  os_stage2  VSS  VSS  sg13_hv_nmos  w=0.8u  l=0.45u  as=0.32p ad=0.32p ps=2.4u  pd=2.4u  $ turns the last p on
XMos3_hold  os_stage3  vdd_good   VPL  VPL  sg13_hv_pmos  w=2u    l=0.45u  as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ beats the 0.8u n it overrides

* The last pull-down is kept narrow and long on purpose. It stretches the VOS
* fall to 3 to 5 ns so that the preamplifier can follow it, and BL stays above
* -0.25 V at sf_cold.
XMos4_p  VOS  os_stage3  VPL  VPL  sg13_hv_pmos  w=1.5u  l=0.45u  as=0.6p   ad=0.6p   ps=3.8u  pd=3.8u  $ 150 fF in 2.4 ns at most, 8 ns before RST falls
XMos4_n  VOS  os_stage3  VSS  VSS  sg13_hv_nmos  w=0.6u  l=1.2u   as=0.24p  ad=0.24p  ps=2u    pd=2u    $ 2.9 ns fall at sf_cold, 4.8 ns at fs_hot

.ends kairel_pldrv
