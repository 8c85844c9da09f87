* ==============================================================================
* kairel_bitline.spice  eight emulated ferroelectric cells on one bitline
* ==============================================================================

* ------------------------------------------------------------------------------
* One cell
* ------------------------------------------------------------------------------

.subckt kairel_cell BL PL WL D D_BAR WE VPL VSS

* Access and capacitors
XMaccess  BL       WL          storage   VSS  sg13_hv_nmos  w=2u      l=0.45u   as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ 1 kOhm at WL=VPL, fs_hot
XCone     storage  plate_one                  cap_cmim      w=9.745u  l=9.745u                                      $ 144.0 fF
XCzero    storage  plate_zero                 cap_cmim      w=5.604u  l=5.604u                                      $ 48.0 fF

* Plate switches
XMone_n     plate_one   q      PL   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ low end of the swing only
XMone_p     plate_one   q_bar  PL   VPL  sg13_hv_pmos  w=1.5u  l=0.45u  as=0.6p   ad=0.6p   ps=3.8u  pd=3.8u  $ 2 ns plate edge, light on PL
XMone_gnd   plate_one   q_bar  VSS  VSS  sg13_hv_nmos  w=1u    l=0.45u  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u  $ holds the idle plate
XMzero_n    plate_zero  q_bar  PL   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ low end of the swing only
XMzero_p    plate_zero  q      PL   VPL  sg13_hv_pmos  w=1.5u  l=0.45u  as=0.6p   ad=0.6p   ps=3.8u  pd=3.8u  $ as the one plate
XMzero_gnd  plate_zero  q      VSS  VSS  sg13_hv_nmos  w=1u    l=0.45u  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u  $ holds the idle plate

* Data latch
XMq_p      q      q_bar  VPL  VPL  sg13_hv_pmos  w=0.4u  l=3u     as=0.16p  ad=0.16p  ps=1.6u  pd=1.6u  $ weak, write wins at sf_cold
XMq_n      q      q_bar  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ holds q against plate coupling
XMq_bar_p  q_bar  q      VPL  VPL  sg13_hv_pmos  w=0.4u  l=3u     as=0.16p  ad=0.16p  ps=1.6u  pd=1.6u  $ weak, write wins at sf_cold
XMq_bar_n  q_bar  q      VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  as=0.24p  ad=0.24p  ps=2u    pd=2u    $ holds q_bar against plate coupling

* Write stacks
* Write only while PL is low. A latch that flips under a high PL swaps the
* plates and dumps the cell's charge onto BL.
XMclear_d  q          D_BAR  clear_mid  VSS  sg13_hv_nmos  w=2u  l=0.45u  as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ 3x the latch p at 1.08 V gate
XMclear_e  clear_mid  WE     VSS        VSS  sg13_hv_nmos  w=2u  l=0.45u  as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ as the data device
XMset_d    q_bar      D      set_mid    VSS  sg13_hv_nmos  w=2u  l=0.45u  as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ 3x the latch p at 1.08 V gate
XMset_e    set_mid    WE     VSS        VSS  sg13_hv_nmos  w=2u  l=0.45u  as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ as the data device

* Wire share
XWbl  BL  VSS  cparasitic  c=1.25f
XWpl  PL  VSS  cparasitic  c=1f

.ends kairel_cell

* ------------------------------------------------------------------------------
* Bitline
* ------------------------------------------------------------------------------

.subckt kairel_bitline BL PL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 D WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD VPL VSS

Xdata_inv  d_bar  D  VDD  VSS  sg13g2_inv_1

Xcell0  BL  PL  WL0  D  d_bar  WE0  VPL  VSS  kairel_cell
Xcell1  BL  PL  WL1  D  d_bar  WE1  VPL  VSS  kairel_cell
Xcell2  BL  PL  WL2  D  d_bar  WE2  VPL  VSS  kairel_cell
Xcell3  BL  PL  WL3  D  d_bar  WE3  VPL  VSS  kairel_cell
Xcell4  BL  PL  WL4  D  d_bar  WE4  VPL  VSS  kairel_cell
Xcell5  BL  PL  WL5  D  d_bar  WE5  VPL  VSS  kairel_cell
Xcell6  BL  PL  WL6  D  d_bar  WE6  VPL  VSS  kairel_cell
Xcell7  BL  PL  WL7  D  d_bar  WE7  VPL  VSS  kairel_cell

.ends kairel_bitline
