* ==============================================================================
* kairel_bitline.spice  eight emulated ferroelectric cells on one bitline
* ==============================================================================

* ------------------------------------------------------------------------------
* One cell
* ------------------------------------------------------------------------------

* The nodes that testbenches preset are ports, so that the bitline names
* them xcellN_q, xcellN_q_bar and xcellN_we_level_bar, as its flat
* extraction does, and one preset reaches both netlists.
.subckt kairel_cell BL PL WL DATA DATA_BAR WE Q Q_BAR WE_LEVEL_BAR VDD VPL VSS

* Access and capacitors
XMaccess  BL       WL          storage   VSS  sg13_hv_nmos  w=2u      l=0.45u   as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ 1 kOhm at WL=VPL, fs_hot
XCone     storage  plate_one                  cap_cmim      w=9.745u  l=9.745u                                      $ 144.0 fF
XCzero    storage  plate_zero                 cap_cmim      w=5.604u  l=5.604u                                      $ 48.0 fF

* Plate feed
* The cell's plates follow PL only while its wordline is up, as a plate line
* of one row would. An unselected cell's chosen plate would otherwise drive
* its capacitor into the floating storage node, about 40 fF from PL in each
* of the seven, 4.5 pJ a read at a 3.6 V plate.
XMwl_inv_p  wl_bar   WL      VPL  VPL  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u  $ two gates, WL settles 15 ns before PL
XMwl_inv_n  wl_bar   WL      VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ as the p
XMfeed_p    plate_feed  wl_bar  PL   VPL  sg13_hv_pmos  w=3u    l=0.45u  as=1.2p   ad=1.2p   ps=6.8u  pd=6.8u  $ as wide as the plate switch it feeds, in series with it
XMfeed_n    plate_feed  WL      PL   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ low end of the swing only
XMfeed_gnd  plate_feed  wl_bar  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ holds both plates low when unselected

* Plate switches
XMone_n     plate_one   q      plate_feed  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ low end of the swing only
XMone_p     plate_one   q_bar  plate_feed  VPL  sg13_hv_pmos  w=3u    l=0.45u  as=1.2p   ad=1.2p   ps=6.8u  pd=6.8u  $ two fingers, in series with the feed
XMone_gnd   plate_one   q_bar  VSS         VSS  sg13_hv_nmos  w=1u    l=0.45u  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u  $ holds the idle plate
XMzero_n    plate_zero  q_bar  plate_feed  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ low end of the swing only
XMzero_p    plate_zero  q      plate_feed  VPL  sg13_hv_pmos  w=3u    l=0.45u  as=1.2p   ad=1.2p   ps=6.8u  pd=6.8u  $ as the one plate
XMzero_gnd  plate_zero  q      VSS         VSS  sg13_hv_nmos  w=1u    l=0.45u  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u  $ holds the idle plate

* Data latch
XMq_p      q      q_bar  VPL  VPL  sg13_hv_pmos  w=0.5u  l=1u     as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u  $ holds q through the PL fall, a tenth of XMwrite_q
XMq_n      q      q_bar  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ holds q against plate coupling
XMq_bar_p  q_bar  q      VPL  VPL  sg13_hv_pmos  w=0.5u  l=1u     as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u  $ as XMq_p
XMq_bar_n  q_bar  q      VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ holds q_bar against plate coupling

* Write enable shifter
* WE is shifted to VPL in each cell. With a 1.08 V gate an hv NMOS gives about
* 33 uA/um at sf_cold, too little to flip the latch within the pulse.
XMwe_inv_n  we_bar        WE            VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u  as=0.2516p  ad=0.2516p  ps=2.16u  pd=2.16u  $ sg13g2_inv_1's own n, drawn
XMwe_inv_p  we_bar        WE            VDD  VDD  sg13_lv_pmos  w=1.12u  l=0.13u  as=0.3808p  ad=0.3808p  ps=2.92u  pd=2.92u  $ sg13g2_inv_1's own p, drawn
XMwe_in     we_level_bar  WE            VSS  VSS  sg13_hv_nmos  w=4u     l=0.45u  as=1.6p     ad=1.6p     ps=8.8u   pd=8.8u   $ beats the load at sf_cold, 1.08 V gate
XMwe_inb    we_level      we_bar        VSS  VSS  sg13_hv_nmos  w=4u     l=0.45u  as=1.6p     ad=1.6p     ps=8.8u   pd=8.8u   $ as its pair
XMwe_ld     we_level_bar  we_level      VPL  VPL  sg13_hv_pmos  w=0.5u   l=1u     as=0.2p     ad=0.2p     ps=1.8u   pd=1.8u   $ narrow and long for sf_cold
XMwe_ldb    we_level      we_level_bar  VPL  VPL  sg13_hv_pmos  w=0.5u   l=1u     as=0.2p     ad=0.2p     ps=1.8u   pd=1.8u   $ as its pair
XMwe_p      write         we_level_bar  VPL  VPL  sg13_hv_pmos  w=1u     l=0.45u  as=0.4p     ad=0.4p     ps=2.8u   pd=2.8u   $ two write gates, light on the shifter
XMwe_n      write         we_level_bar  VSS  VSS  sg13_hv_nmos  w=0.6u   l=0.45u  as=0.24p    ad=0.24p    ps=2u     pd=2u     $ light on the shifter

* Write gates
* Write only while PL is low. A latch that flips under a high PL swaps the
* plates and dumps the cell's charge onto BL. Both latch nodes are driven, so
* the node that rises does not wait for the latch PMOS.
XMwrite_q      q      write  DATA      VSS  sg13_hv_nmos  w=1u  l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u  $ 10x the latch p with a VPL gate
XMwrite_q_bar  q_bar  write  DATA_BAR  VSS  sg13_hv_nmos  w=1u  l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u  $ as XMwrite_q

.ends kairel_cell

* ------------------------------------------------------------------------------
* Bitline
* ------------------------------------------------------------------------------

.subckt kairel_bitline BL PL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 D WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD VPL VSS

* Data shifter and line drivers
XMdata_inv_n  d_bar           D               VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u  as=0.2516p  ad=0.2516p  ps=2.16u  pd=2.16u  $ sg13g2_inv_1's own n, drawn
XMdata_inv_p  d_bar           D               VDD  VDD  sg13_lv_pmos  w=1.12u  l=0.13u  as=0.3808p  ad=0.3808p  ps=2.92u  pd=2.92u  $ sg13g2_inv_1's own p, drawn
XMdata_in     data_level_bar  D               VSS  VSS  sg13_hv_nmos  w=4u     l=0.45u  as=1.6p     ad=1.6p     ps=8.8u   pd=8.8u   $ beats the load at sf_cold, 1.08 V gate
XMdata_inb    data_level      d_bar           VSS  VSS  sg13_hv_nmos  w=4u     l=0.45u  as=1.6p     ad=1.6p     ps=8.8u   pd=8.8u   $ as its pair
XMdata_ld     data_level_bar  data_level      VPL  VPL  sg13_hv_pmos  w=0.5u   l=1u     as=0.2p     ad=0.2p     ps=1.8u   pd=1.8u   $ narrow and long for sf_cold
XMdata_ldb    data_level      data_level_bar  VPL  VPL  sg13_hv_pmos  w=0.5u   l=1u     as=0.2p     ad=0.2p     ps=1.8u   pd=1.8u   $ as its pair

XMdata_p      data      data_level_bar  VPL  VPL  sg13_hv_pmos  w=2u  l=0.45u  as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ eight write gates and the line
XMdata_n      data      data_level_bar  VSS  VSS  sg13_hv_nmos  w=1u  l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u  $ as strong as the p
XMdata_bar_p  data_bar  data_level      VPL  VPL  sg13_hv_pmos  w=2u  l=0.45u  as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ as XMdata_p
XMdata_bar_n  data_bar  data_level      VSS  VSS  sg13_hv_nmos  w=1u  l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u  $ as XMdata_n

* Cells
Xcell0  BL  PL  WL0  data  data_bar  WE0  xcell0_q  xcell0_q_bar  xcell0_we_level_bar  VDD  VPL  VSS  kairel_cell
Xcell1  BL  PL  WL1  data  data_bar  WE1  xcell1_q  xcell1_q_bar  xcell1_we_level_bar  VDD  VPL  VSS  kairel_cell
Xcell2  BL  PL  WL2  data  data_bar  WE2  xcell2_q  xcell2_q_bar  xcell2_we_level_bar  VDD  VPL  VSS  kairel_cell
Xcell3  BL  PL  WL3  data  data_bar  WE3  xcell3_q  xcell3_q_bar  xcell3_we_level_bar  VDD  VPL  VSS  kairel_cell
Xcell4  BL  PL  WL4  data  data_bar  WE4  xcell4_q  xcell4_q_bar  xcell4_we_level_bar  VDD  VPL  VSS  kairel_cell
Xcell5  BL  PL  WL5  data  data_bar  WE5  xcell5_q  xcell5_q_bar  xcell5_we_level_bar  VDD  VPL  VSS  kairel_cell
Xcell6  BL  PL  WL6  data  data_bar  WE6  xcell6_q  xcell6_q_bar  xcell6_we_level_bar  VDD  VPL  VSS  kairel_cell
Xcell7  BL  PL  WL7  data  data_bar  WE7  xcell7_q  xcell7_q_bar  xcell7_we_level_bar  VDD  VPL  VSS  kairel_cell

.ends kairel_bitline
