* ==============================================================================
* kairel_preamp.spice  charge-integration preamplifier with C_OS trim array
* ==============================================================================

* ------------------------------------------------------------------------------
* 1.2 V to VPL level shifter, complementary outputs
* ------------------------------------------------------------------------------
.subckt kairel_preamp_shifter IN S SB VDD VPL VSS
* input complement
Xinp INB IN  VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  $ one hv gate load
Xinn INB IN  VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  $ half the p

* pull-downs win over the long p loads at sf_cold, 1.08 V gate
Xpdn SB  IN  VSS VSS sg13_hv_nmos w=2.0u  l=0.45u as=0.80p   ad=0.80p   ps=4.8u  pd=4.8u  $ wins over the long load at sf_cold
Xpdc S   INB VSS VSS sg13_hv_nmos w=2.0u  l=0.45u as=0.80p   ad=0.80p   ps=4.8u  pd=4.8u  $ as its pair
* cross-coupled loads, long to stay weak
Xldn SB  S   VPL VPL sg13_hv_pmos w=0.5u  l=0.9u  as=0.20p   ad=0.20p   ps=1.8u  pd=1.8u  $ long, so the pull-down wins
Xldc S   SB  VPL VPL sg13_hv_pmos w=0.5u  l=0.9u  as=0.20p   ad=0.20p   ps=1.8u  pd=1.8u  $ as its pair
.ends kairel_preamp_shifter

* ------------------------------------------------------------------------------
* Far-plate switch: F follows VOS when S is high, else held at VSS
* ------------------------------------------------------------------------------
.subckt kairel_preamp_plate F VOS S SB VPL VSS
* transmission gate, full swing both ways; 30 fF at most behind it
Xtgn VOS S   F   VSS sg13_hv_nmos w=0.6u  l=0.45u as=0.24p   ad=0.24p   ps=2.0u  pd=2.0u  $ passes the low end of VOS
Xtgp VOS SB  F   VPL sg13_hv_pmos w=1.2u  l=0.45u as=0.48p   ad=0.48p   ps=3.2u  pd=3.2u  $ est. under 5 kOhm into 30 fF
* plate to ground when off
Xoff F   SB  VSS VSS sg13_hv_nmos w=0.6u  l=0.45u as=0.24p   ad=0.24p   ps=2.0u  pd=2.0u  $ holds an idle plate
.ends kairel_preamp_plate

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
.subckt kairel_preamp BL OUT FB RST CODE0 CODE1 CODE2 CODE3 BUSY HS VOS VDD VPL VSS

* reset gate at VPL
XshR  RST RSTH RSTHB VDD VPL VSS kairel_preamp_shifter

* inverter amplifier
XampP OUT G   VDD VDD sg13_lv_pmos w=6.0u  l=0.5u  as=2.04p   ad=2.04p   ps=12.68u pd=12.68u  $ 79 uA at typ trip, loop UGF 130 MHz at slow_cold
XampN OUT G   VSS VSS sg13_lv_nmos w=2.2u  l=0.5u  as=0.748p  ad=0.748p  ps=5.08u  pd=5.08u  $ trip point near 0.45 VDD

* Auto-zero switch. An lv pair is in subthreshold at mid-rail at slow_cold
* and left OUT 0.1 V from the input after 20 ns, so an hv NMOS with its gate
* at VPL is used.
XazN  G   RSTH OUT VSS sg13_hv_nmos w=1.0u  l=0.45u as=0.40p   ad=0.40p   ps=2.8u   pd=2.8u  $ settles G in 20 ns at slow_cold

* bitline reset, takes the C_OS charge at the VOS rise
XblN  BL  RST  VSS VSS sg13_lv_nmos w=2.0u  l=0.13u as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  $ est. 1 kOhm, sinks the VOS charge

* coupling and feedback capacitors. C_F has its own pin FB, wired to OUT
* in the column, so the loop testbench can break the loop there.
XCc   G   BL   cap_cmim w=23.04u l=23.04u  $ 800 fF, 10x C_in

* C_F = C_F0 + C_FX = 600 fF in the standard mode, V_SIG = 96 fF x VPL / C_F.
* In the high-signal mode (HS high) C_FX's far plate leaves FB for BL, so
* that it holds no charge and loads nothing, and C_F is C_F0 alone.
XCf0  BL  FB   cap_cmim w=17.08u l=17.08u  $ 440 fF, HS V_SIG 569 mV at fs_hot where 460 fF gave 549
XCfx  BL  FX   cap_cmim w=5.6u   l=18.3u   $ 156 fF: with the extracted 3.7 fF to BL, 600 fF in all
XshX  HS  SX   SBX VDD VPL VSS kairel_preamp_shifter
* hv switches with their gates at VPL: an lv gate is in weak inversion at
* mid-rail at slow_cold, where OUT and VREF lie.
XfxF  FX  SBX  FB  VSS sg13_hv_nmos w=4.0u  l=0.45u as=1.6p    ad=1.6p    ps=8.8u   pd=8.8u  $ 600 Ohm at FB = 1.1 V, slow_cold: 0.1 ns with C_FX
XfxB  FX  SX   BL  VSS sg13_hv_nmos w=1.0u  l=0.45u as=0.40p   ad=0.40p   ps=2.8u   pd=2.8u  $ holds FX at BL, both near 0 V

* Fixed BL load. It takes part of the VOS-fall charge, so BL dips less, and it
* lowers beta and the crossover without slowing the loop's answer, as a load
* at OUT would.
XCbl  BL  VSS  cap_cmim w=9.3u  l=9.3u   $ 130 fF, BL 34 mV higher at sf_cold, 4 mV of V_SIG

* ------------------------------------------------------------------------------
* Injection array C_OS
* ------------------------------------------------------------------------------

* base C_OS0, always in; 67 fF centres the code at typ with VREF = 0.45 VDD
XCos0 BL  VOS  cap_cmim w=6.63u l=6.63u  $ 67 fF

* code shifters and plate switches
Xsh0  CODE0 S0 SB0 VDD VPL VSS kairel_preamp_shifter
Xsh1  CODE1 S1 SB1 VDD VPL VSS kairel_preamp_shifter
Xsh2  CODE2 S2 SB2 VDD VPL VSS kairel_preamp_shifter
Xsh3  CODE3 S3 SB3 VDD VPL VSS kairel_preamp_shifter
Xpl0  F0  VOS S0 SB0 VPL VSS kairel_preamp_plate
Xpl1  F1  VOS S1 SB1 VPL VSS kairel_preamp_plate
Xpl2  F2  VOS S2 SB2 VPL VSS kairel_preamp_plate
Xpl3  F3  VOS S3 SB3 VPL VSS kairel_preamp_plate

* binary bits from 3.8 fF units
XCu0a BL  F0   cap_cmim w=1.54u l=1.54u  $ 3.8 fF unit, 21 mV a code at typ
XCu1a BL  F1   cap_cmim w=1.54u l=1.54u
XCu1b BL  F1   cap_cmim w=1.54u l=1.54u
XCu2a BL  F2   cap_cmim w=1.54u l=1.54u
XCu2b BL  F2   cap_cmim w=1.54u l=1.54u
XCu2c BL  F2   cap_cmim w=1.54u l=1.54u
XCu2d BL  F2   cap_cmim w=1.54u l=1.54u
XCu3a BL  F3   cap_cmim w=1.54u l=1.54u
XCu3b BL  F3   cap_cmim w=1.54u l=1.54u
XCu3c BL  F3   cap_cmim w=1.54u l=1.54u
XCu3d BL  F3   cap_cmim w=1.54u l=1.54u
XCu3e BL  F3   cap_cmim w=1.54u l=1.54u
XCu3f BL  F3   cap_cmim w=1.54u l=1.54u
XCu3g BL  F3   cap_cmim w=1.54u l=1.54u
XCu3h BL  F3   cap_cmim w=1.54u l=1.54u

* half step, two units in series; in circuit only while BUSY is low.
* The shifter outputs are swapped for that sense.
XshH  BUSY SBH SH VDD VPL VSS kairel_preamp_shifter
XplH  FH  VOS SH SBH VPL VSS kairel_preamp_plate
XCha  BL  HM   cap_cmim w=1.54u l=1.54u
XChb  HM  FH   cap_cmim w=1.54u l=1.54u
* The series node needs a DC path, so an off device bleeds it to VSS.
* Its leakage moves HM by microvolts within a cycle.
XhmN  HM  VSS  VSS VSS sg13_hv_nmos w=0.3u  l=0.45u as=0.12p   ad=0.12p   ps=1.4u  pd=1.4u  $ off, smallest

.ends kairel_preamp
