# Kairel Design Notes

Each entry is a failure met while the first transistor-level column was built, with its cause and its fix.
Figures name the bench and corner that gave them. Every figure here comes from the schematic.

## 1 Preamplifier

**Half-step series node had no DC path.** The half-step element is two 3.8 fF units in series. Their
common node touched only capacitors, so the operating point failed with a singular matrix and fell back
to a transient operating point. An off sg13_hv NMOS (0.3/0.45 um, gate and source at VSS) now bleeds the
node to VSS. Its leakage is estimated to move the node by microvolts within a cycle.

**BL dips at the VOS fall.** A 2 ns VOS fall asks more current of the inverter than it gives, so OUT
first follows BL down through C_F and then slews up. BL reached -325 mV at sf_cold and -294 mV at
slow_cold (first sign-off run, column bench, bl_min_mv), against the -0.25 V bound of the architecture.
The charge returned to C_F before the strobe, so the reads were correct. The last VOS pull-down went from
0.6/0.6 um to 0.6/1.2 um, which stretches the fall to 2.9 ns at sf_cold and 4.8 ns at fs_hot (pldrv
bench, 10 to 90 %). With the compensation capacitor below, BL now stays at -218 mV at sf_cold and
-200 mV at slow_cold (column bench, schematic, runs before the bitline write was redesigned). At fs_hot
the tail of the fall overlaps the PL edge at 15 ns. Both charges end on C_F well before the strobe, so
only the path of the output changes.

**The auto-zero switch did not close at slow_cold.** The first reset switch was an lv transmission gate.
At 1.08 V and -20 C both halves sit in subthreshold with the inverter input at 0.48 V, and after the 20 ns
reset OUT still stood 0.1 V from the input. The reset point then carried the previous read, and the
outputs of equal cells spread by 0.2 V (column bench, slow_cold). The switch is now an sg13_hv NMOS whose
gate is driven to VPL by its own level shifter, and V_SIG at slow_cold went from 245 to 450 mV.

**The bare loop rang.** With nothing added on BL the phase margin was 34 deg at fs_hot and 36 deg at
fast_hot (loop bench), against 62 deg with 200 fF added. The access and switch resistances add a zero
below their pole, so the lightest load is the worst case. A load at OUT or less inverter current would
have slowed the answer to the VOS fall and deepened the BL dip. A fixed 130 fF cap_cmim from BL to VSS
inside the core lowers beta and the crossover instead. The bare margin is now at least 63 deg at every
corner (63.5 at fs_hot, 63.6 at fast_hot) and 75 deg or more with 200 fF added. V_SIG at fs_hot fell
from 443 to 440 mV (column bench). Widths of 8.1, 9.3, 10.5 and 11.5 um were run, and 9.3 um was kept as
the smallest with about 8 deg to spare at the corners. At the crossings ff at 1.08 V and ff at -20 C the
bare margin is 65 and 73 deg (loop bench, schematic).

**The loop could not be broken at OUT.** C_F's output plate and the inverter output were one net inside
the block, so no testbench could place a Tian probe in the loop. C_F's output plate now has its own pin,
FB, which the column wires to OUT. The circuit is unchanged.

## 2 Testbenches

**Chord gains were wrong near the reset point.** The preamplifier bench drives OUT with a slow charge ramp.
The ramp current through C_F offsets the inverter input by about 4 mV, so chord gains referred to the
static reset point were wrong by a factor of more than 20 at 700 mV (preamp bench, typ). The reference point is now taken on the
same ramp, where the offset cancels.

**The loop bench had no operating point at the trip point.** With RST low the reset switch is off, and
the junction leakage of its diffusions set the inverter input at 0.58 V with OUT at 0.09 V (typ), where
the loop gain is below one. The loop bench now ties the inverter input to OUT with a 1 GH inductor, the
testbench's DC path, which is open at every analysed frequency.

**The open-loop copy of the preamplifier deck sat off its trip point.** With FB driven and RST low,
junction leakage set the inverter input at 0.574 V and OUT at 0.105 V (typ), so cin_ff (55 fF) and beta
(0.56) missed the Miller part. A 1 GOhm from OUT to the input now holds it within 8 mV of OUT (526 and
534 mV at typ) and is open beside C_in at 1 MHz. The loop deck's 1 GH inductor was tried first and
stopped this deck's transient with a timestep too small on the reset shifter. With the Miller part and
the compensation capacitor, cin_ff is 183 fF and beta 0.40 at typ (preamp bench, schematic).

**Latch kickback shifted the trimmed midpoint.** With VREF driven through 2 kOhm and 97 fF, the kickback
on VREF was larger than on OUT, so the latch tripped about 15 mV above VREF and the trim followed it
(trim bench, typ, mid_err_mv 10 to 23 mV over 40 mismatch samples). The reference now has 330 fF behind
its 2 kOhm, close to the impedance that the kickback sees on OUT.

**One mismatch sample found no operating point.** At slow_cold, sample 33 of the trim bench failed every
operating-point method, and the run gave no figure. The cell storage nodes and the half-step node are
held only by junction and subthreshold leakage. The sign-off configuration now sets rshunt to 1 TOhm from
every node to ground, with which the same sample converges. Its current is under 1 pA.

**Co-simulated logic allows one transient a run.** A second `tran` in the same ngspice run, with or
without `reset`, leaves the d_cosim outputs stuck at 0. Decks that hold the trim logic therefore run one
transient, and the cbl bench, which sweeps with `alterparam`, drives a fixed code instead. The logic
also needs RSTN held low at the start of the run, because the co-simulation does not reset itself.

## 3 Plate-line driver

**The VDD-absent detector was too slow.** With only its long PMOS load, the detector output stayed near
0 V until VPL reached about 2.6 V, and PL and VOS followed VPL up to 2.8 V. A 152 fF cap_cmim from VPL
to the detector output now makes it follow the VPL ramp from the start.

**The hold was lost at low VPL.** A single NMOS hold on each shifter lost below its threshold, and PL
peaked at 1.1 V at sf_cold with the shifter preset high. The chain is now taken from the held node, a
series PMOS cuts the shifter pull-up while VDD is missing, and PMOS holds act on the first and third
stages. The peak fell to 85 mV (scratch hold run, sf_cold).

**The VDD-good node was pulled up during the ramp.** The gates of the hold PMOS devices coupled it to VPL.
A 38 fF capacitor to VSS holds it.

**VOS floats while VPL is absent.** With VDD first and VPL still at 0 V, nothing drives VOS, and it
rises to 424 mV at slow_cold during the VDD ramp (startup bench, vdd_first_vos_peak_mv). The coupling path
was not traced. The reads after the VPL ramp are correct at every corner, so nothing was changed.

## 4 Sense amplifier

**Too slow at slow_cold.** The first sizing decided in 1.49 ns at slow_cold (sa bench), at the 1.5 ns
budget. The input pair was weak at 1.08 V and -20 C, and the cross pair loaded the set and clear nodes.
The pair went to 6/0.4 um and the cross pair to 1.4/0.7 um, and the decision now takes 1.08 ns.

**The previous decision shifts the offset by up to 0.5 mV.** At fast_hot a strobe 0.05 mV above the
reference still decides 0 right after a 1. The cause is not isolated. The shift is within the offset
budget and is listed here so that the mismatch run is read with it in mind.
