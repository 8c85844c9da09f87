* HM loaded by 2.4 fF with no make-up on the far unit
.subckt kairel_preamp BL OUT FB RST CODE0 CODE1 CODE2 CODE3 BUSY VOS VDD VPL VSS
X0 BL f0 cap_cmim l=1.54u w=1.54u
X1 BL f1 cap_cmim l=1.54u w=1.54u
X2 BL f1 cap_cmim l=1.54u w=1.54u
X3 BL f2 cap_cmim l=1.54u w=1.54u
X4 BL f2 cap_cmim l=1.54u w=1.54u
X5 BL f2 cap_cmim l=1.54u w=1.54u
X6 BL f2 cap_cmim l=1.54u w=1.54u
X7 BL f3 cap_cmim l=1.54u w=1.54u
X8 BL f3 cap_cmim l=1.54u w=1.54u
X9 BL f3 cap_cmim l=1.54u w=1.54u
X10 BL f3 cap_cmim l=1.54u w=1.54u
X11 BL f3 cap_cmim l=1.54u w=1.54u
X12 BL f3 cap_cmim l=1.54u w=1.54u
X13 BL f3 cap_cmim l=1.54u w=1.54u
X14 BL f3 cap_cmim l=1.54u w=1.54u
X15 BL hm cap_cmim l=1.54u w=1.54u
X16 hm fh cap_cmim
+ l=1.54u w=1.54u
X90 OUT g VDD VDD sg13_lv_pmos l=0.5u w=6u
C0 BL OUT 2e-15
C1 FB BL 3f
C2 g OUT 1.5e-15
C3 BL f0 0.1e-15
C4 f1 BL 0.2e-15
C5 BL f2 0.4e-15
C6 BL f3 8e-16
C7 BL hm 0.2e-15
C8 hm fh 0
C9 hm VSS 2.0e-15
C10 VOS hm 0.4f
C11 BL VSS 20e-15
.ends kairel_preamp
