.subckt kairel_sa OUT VREF SAE DOUT VDD VSS
XM1 DOUT OUT VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
C1 DOUT VSS 1f
.ends
