* ==============================================================================
* kairel_tb_drivers.inc  testbench wordline drivers at VPL
* ==============================================================================

* ------------------------------------------------------------------------------
* Wordline driver: 1.2 V input, output 0 to VPL
* ------------------------------------------------------------------------------
.subckt kairel_tb_wldrv IN OUT VDD VPL VSS
Xinv  INB   IN    VDD VSS sg13g2_inv_1

* shifter
XpdN  LB    IN    VSS VSS sg13_hv_nmos w=2.0u l=0.45u as=0.80p ad=0.80p ps=4.8u pd=4.8u  $ wins at sf_cold
XpdC  LT    INB   VSS VSS sg13_hv_nmos w=2.0u l=0.45u as=0.80p ad=0.80p ps=4.8u pd=4.8u
XldN  LB    LT    VPL VPL sg13_hv_pmos w=0.5u l=0.9u  as=0.20p ad=0.20p ps=1.8u pd=1.8u  $ weak load
XldC  LT    LB    VPL VPL sg13_hv_pmos w=0.5u l=0.9u  as=0.20p ad=0.20p ps=1.8u pd=1.8u

* output inverter from the shifter's low side
XoutP OUT   LB    VPL VPL sg13_hv_pmos w=3.0u l=0.45u as=1.20p ad=1.20p ps=6.8u pd=6.8u  $ one access gate and wire in 1 ns
XoutN OUT   LB    VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.60p ad=0.60p ps=3.8u pd=3.8u
.ends kairel_tb_wldrv

* ------------------------------------------------------------------------------
* Preamplifier neighbours for the block testbenches
* ------------------------------------------------------------------------------
* Cell 0 is selected. Every cell is held written to "1" (D and each WE high),
* so no cell latch is left to its operating point. PL and VOS are driven low
* by the plate-line driver, and the latch loads OUT with its strobe low and
* DOUT driving one gate. The decks state the hold latch's start.
.subckt kairel_tb_neighbours BL OUT VOS HI LO WL VREF VDD VPL
Xbl    BL pl WL LO LO LO LO LO LO LO HI HI HI HI HI HI HI HI HI VDD VPL 0 kairel_bitline
Xdum   BL pl LO 0 kairel_dummy
Xdrv   LO LO pl VOS VDD VPL 0 kairel_pldrv
Xsa    OUT VREF LO dout VDD 0 kairel_sa
Xload  dout_n dout VDD 0 sg13g2_inv_1
.ends kairel_tb_neighbours
