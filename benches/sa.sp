probe
.include ../cells/kairel_sa.spice
V1 vdd 0 {vdd}
Vin in 0 0.6
X1 in 0 0 dout vdd 0 kairel_sa
R1 dout vdd 10k
XC a 0 cap_cmim w=10u l=10u
R2 a vdd 1k
.control
tran 1n 20n
meas tran vd find v(dout) at=10n
echo "probe = $&vd"
.endc
.end
