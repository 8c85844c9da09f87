* MIMs and extracted capacitors of three cells
.subckt kairel_other BL FB
XCother  BL   FB   cap_cmim  w=10u     l=10u
.ends kairel_other

.subckt kairel_preamp BL OUT FB RST VSS
XCf      BL   FB   cap_cmim  w=19.95u  l=19.95u  $ 600 fF
XCf2     fb   bl   CAP_CMIM  W=2U      L=3U
XCsplit  BL   FB   cap_cmim
+        w=4e-6    l=5u
XCc      G    BL   cap_cmim  w=23.04u  l=23.04u
XCout    BL   OUT  cap_cmim  w=2u      l=2u
XMrst    BL   FB   RST  VSS  sg13_lv_nmos  w=1u  l=0.13u
Cw5      BL   FB   1.96191e-15
Cw6      FB   bl   0.5f
Cw7      BL   OUT  3f
.ends kairel_preamp

.subckt kairel_sa OUT VREF
C1       OUT  VREF 2f
.ends kairel_sa
