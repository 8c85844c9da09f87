* ==============================================================================
* kairel_dummy.spice  midpoint reference cell of 96 fF
* ==============================================================================

.subckt kairel_dummy BL PL DWL VSS

XMaccess  BL       DWL  storage   VSS  sg13_hv_nmos  w=2u      l=0.45u   as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u  $ as a cell, 1 kOhm at fs_hot
XCmid     storage  PL                  cap_cmim      w=7.947u  l=7.947u                                      $ 96.0 fF

.ends kairel_dummy
