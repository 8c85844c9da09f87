# Kairel Design Notes

Each entry is a failure met while the column was built and its core drawn, with its cause and its fix.
Figures name the bench and corner that gave them, and come from the schematic unless they say that the
extracted core was simulated.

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
-200 mV at slow_cold (column bench, schematic, runs before the bitline write was redesigned). On the
extracted core, whose BL carries about 63 fF of strays, it stays at -170 mV or above at every corner
(sign-off run). At fs_hot
the tail of the fall overlaps the PL edge at 15 ns. Both charges end on C_F well before the strobe, so
only the path of the output changes.

**The auto-zero switch did not close at slow_cold.** The first reset switch was an lv transmission gate.
At 1.08 V and -20 C both halves sit in subthreshold with the inverter input at 0.48 V, and after the 20 ns
reset OUT still stood 0.1 V from the input. The reset point then carried the previous read, and the
outputs of equal cells spread by 0.2 V (column bench, slow_cold). The switch is now an sg13_hv NMOS whose
gate is driven to VPL by its own level shifter, and V_SIG at slow_cold went from 245 to 450 mV.

**The bare loop seemed to ring.** The first loop bench gave 34 deg of phase margin at fs_hot and 36 deg
at fast_hot with nothing added on BL. A fixed 130 fF cap_cmim from BL to VSS was placed in the core to
lower beta and the crossover (widths of 8.1 to 11.5 um were run), which raised the printed bare margin to
63 deg. The failing case later proved to be the bench's own (see section 2, the Tian copies). With the
bench mended, the bare margin is above 100 deg at every corner, and it was 122 deg at fs_hot without the
capacitor (loop bench, schematic). The capacitor stays in the drawn core because it also lifts BL at the
VOS fall, by 34 mV at sf_cold, at a cost of about 4 mV of V_SIG at fs_hot (column bench, schematic).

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
(0.56) missed the Miller part. The loop deck's 1 GH inductor was tried first and stopped this deck's
transient with a timestep too small on the reset shifter. A 1 GOhm from OUT to the input then held them
8 mV apart at typ but 33 mV apart at fast_hot, where the leakage is largest. It is now 100 MOhm, which
holds them within 3.4 mV at every corner (594 and 597 mV at fast_hot) and is still open beside C_in at
1 MHz. With the Miller part and the BL capacitor, cin_ff is 185 fF and beta 0.38 at typ (preamp bench,
extracted core).

**The Tian copies of the loop bench talked to each other.** The four copies (voltage and current
injection, with and without 200 fF) shared their RST, CODE, BUSY and wordline drivers and the reference
resistor. The current-injection copies are driven with 1 A, so their nodes swing by kilovolts in the AC
analysis, and a few fF of coupling into a shared driver output reached the other copies. Every loop figure
of the first column was read from that mix. The extracted core made it plain: its couplings from BL and FB
to RST, CODE0 and BUSY (1.3 to 2.6 fF each) took the margin at 200 fF from 81 to 56 deg at typ, and the
same couplings taken to VSS gave 86 deg. Each copy now has its own drivers and reference resistor, and the
margin is 99 to 104 deg with 200 fF added and 102 to 107 deg bare over the five corners (loop bench,
extracted core). The two copies of the preamplifier and noise benches were given their own
drivers in the same way. Their figures moved by less than 0.2 %.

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

## 4 Bitline

**A cell write was lost at sf_cold.** A cell held at "1" and written "0" with the 2 ns WE pulse ended the
pulse at q = 0.81 V and q_bar = 0.10 V and fell back to "1", and the other direction failed the same way.
The write stacks were hv NMOS with a 1.08 V gate, which gives about 33 uA/um at sf_cold against about
480 uA/um with a 3.6 V gate (operating points of one cell, scratch runs), and the opposite node rose only
through the 0.4/3 um latch PMOS. The column bench did not show it, because its operating point left every
cell latch near mid-rail and the first write then set it. Each cell now shifts WE to VPL, and two
1/0.45 um write gates drive both latch nodes from a data line pair at VPL, shared by the bitline. The latch
PMOS went to 0.5/1 um, which holds q better through the PL fall. With WE cut to 1.4 ns the cell flips
0.44 ns after WE rises at sf_cold and 0.46 ns at slow_cold. The original cell gives write_errors = 4 at
sf_cold on the bitline bench, all four with the short WE. Every deck that writes now presets each cell
latch to the complement of its first datum.

**The bitline bench miscounted at first.** ngspice's vector(8) holds 0 to 7, not zeros, so the first
counts were wrong. The counters now start from 0*vector(8).

## 5 Sense amplifier

**Too slow at slow_cold.** The first sizing decided in 1.49 ns at slow_cold (sa bench), at the 1.5 ns
budget. The input pair was weak at 1.08 V and -20 C, and the cross pair loaded the set and clear nodes.
The pair went to 6/0.4 um and the cross pair to 1.4/0.7 um, and the decision now takes 1.08 ns.

**The previous decision shifts the offset by up to 0.5 mV.** At fast_hot a strobe 0.05 mV above the
reference still decides 0 right after a 1. The cause is not isolated. The shift is within the offset
budget and is listed here so that the mismatch run is read with it in mind.

## 6 Drawn core

**The generator rounded the unit capacitor up.** Magic's cap_cmim generator has a 2 um minimum, so the
1.54 um unit came out at 2 um. The script passes a 1.14 um minimum, which the KLayout deck allows (MIM.a
1.14 um, MIM.f 1.3 um2).

**Small pads and vias broke the deck.** The generator's Metal2 via pads broke area and spacing rules, and
narrow devices broke Via1 spacing and Metal1 area. The script draws its own stubs and cuts (viagate 0),
and label points are snapped to the 5 nm grid, because half-grid centres left 5 nm slivers.

**The first floorplan was too large.** The first clean cut was 4,148 um2 against 3,000 um2. C_F and C_C
now lie over the level-shifter strip, and C_OS0 and the compensation capacitor over the plate-switch
strip, which gives 2,602 um2. The inverter sits in a 5 um gap between C_F and C_C, so that neither G nor
OUT runs under a plate.

**LVS found three slips while the floorplan moved.** The compensation capacitor's bottom plate floated,
C_F's top plate was off BL after the caps moved, and a label on the wrong well tap shorted VDD to VPL. A
Via4 riser, a pad of C_F's own and labels on known taps mended them.

**The half-step node carried too much stray capacitance.** With the bleed device in the plate strip, HM
carried 11.6 fF to other nets. The device now sits under the near unit, and a Metal4 and Metal2 stack
under the far unit adds 2.24 fF from HM to FH, which brings the half step to 1.99 fF against 2.07 fF
(extracted, couplings report).

**Plates over the shifters couple BL and FB to the control pins.** C_C's bottom plate (BL) and C_F's
(FB) lie over the shifter strip, so the extraction gives 1.3 to 2.6 fF from BL and FB to RST, CODE0 to
CODE3 and BUSY. These pins are driven by buffers, so the couplings act as a small load. They exposed the
loop bench fault of section 2. The RST fall is estimated to put about 3 fC onto BL as the loop closes,
the same in the trim and in the read, so the trim takes it out. This was not simulated apart. The trimmed
code at typ is 5 on the extracted core against 6 on the schematic (column bench).

## 7 Model and trim logic

**The latch bench cannot see a large offset.** The sa bench ramps its input from +12 to -12 mV about
VREF, which covers six sigma of the designed pair. A reference device drawn at half width (the planted
fault sa_reference_width) gives an offset beyond that range, so DOUT never set and the offset measure
failed (sa bench, typ and sf_cold) instead of printing the offset. The model bench then stops on that
deck. The fault is still caught, by trim_midpoint, which reads 57 mV at typ and 35 mV at sf_cold under it
(trim bench on a patched copy, extracted core, other blocks schematic). The ramp was left as it is, because a wider one would lengthen the deck that
every model run repeats.

**Model levels clip at the ends of the gain table.** The model holds OUT within the levels at which the
preamplifier deck measured its chord gain (200 to 900 mV where the swing reaches them). At codes far from
the trimmed one a "0" or a "1" then clips, and the model's V_SIG falls (332 mV at code 15, fast_hot, in
``make sweep-code``) where the transistors would still swing further. Near the trimmed code both outputs
lie inside the table, and the model agreed with the transistor read within 0.22 % at every corner on the
50 ns cycle. With the 13 ns strobe it agrees within 1.67 %, because the transistors' "1" has not fully
settled at slow_cold and fs_hot (``make sweep-code``, extracted core, section 8).

**The model bench let ngspice errors pass.** Its first cut matched error lines with the Tcl pattern
`\b`, which is a backspace in Tcl and not a word boundary, so an `Error:` line of a failed measure would
not have failed the run. Its tests found it, and the pattern is now `\y`. The netlist reader also
counted a capacitor after `.ends` as part of the cell before, which its tests found as well.

## 8 Read cycle

**A strobe 11 ns after PLE left V_SIG 4.7 % short at slow_cold.** The plan put the strobe at about four
time constants of the loop. At slow_cold the "1" output, which falls from near the top of the swing to
0.26 V, still stood 20 mV above its settled level 11 ns after PLE and settled with a time constant of
about 2.35 ns, while the "0" had settled within 1 mV. V_SIG was 423 mV against 444 mV with a 40 ns strobe
(column bench, extracted core, scratch runs at strobes of 11 and 40 ns; the waveform from the read bench
at a 40 ns strobe). The strobe is now 13 ns, the earliest step of ``make strobe`` at which V_SIG lies
within 2 % of its 40 ns value at every corner.

**Energy at fast_hot is mostly the plate line, so the cycle alone could not bring it under 16 pJ.** A
read at fast_hot took 15.94 pJ in a 39 ns cycle and 19.13 pJ in a 68 ns cycle (column bench, extracted
core, scratch runs), so about 11.65 pJ is fixed and about 0.11 pJ is added a nanosecond. VPL gave
11.4 pJ of the 68 ns cycle, and VDD drew about 88 uA throughout, the inverter's trip current (scratch copy
of the read bench with supply currents averaged, fast_hot, extracted core). The plate-line driver took
10.1 pJ, of which 7.3 pJ went into PL and VOS and 2.8 pJ stayed in its shifters and chains (pldrv bench,
fast_hot). The overlap current of the last PL stage was 0.07 pJ (scratch copy of the pldrv bench with a
probe in its source), so the chains' share is gate charge. A 13 ns strobe in the planned cycle would
have read about 16.2 pJ, an estimate from the two column runs. The VOS chain had been sized to raise VOS in about
1 ns, but VOS rises 8 ns before RST falls, so its second to fourth stages were made about half as wide,
keeping the weak last pull-down that shapes the VOS fall, and PL's last pull-down, which acts only in
reset, went from 4 to 2 um. The driver's energy at fast_hot fell from 10.10 to 9.76 pJ, with the PL rise
and the VOS fall within 0.03 ns of their former values and VOS rising in 1.3 to 2.4 ns (pldrv bench,
five corners). RST also rises 2.5 ns after SAE, where the 50 ns cycle had 6 ns.

**A 20 ns reset left 2.2 mV of the previous read at slow_cold.** With the reset at 20 ns, a "0" read after
a "1" stood 2.1 mV away from a "0" read after a "0" at slow_cold, at every strobe from 10 to 40 ns
(column bench, memory_mv, extracted core, in a first strobe sweep with the 20 ns reset). Just before RST fell, the inverter input stood 3 mV lower
after a "1" than after a "0" (scratch copy of the column deck). A PL fall 1.5 ns earlier in the reset made
it 2.25 mV, and a 22 ns reset 0.81 mV (scratch three-read deck, slow_cold). The reset is now 21 ns, which
costs about 0.11 pJ a read at fast_hot.

**The earlier strobe costs the slow corners part of their margins.** At 13 ns the "1" at slow_cold still
stands 8.4 mV above its 40 ns level, and the trim does not take it out, because the dummy settles within
0.4 mV as the "0" does (``make strobe``, extracted core). Against the former 19 ns strobe in the 50 ns
cycle, V_SIG fell from 443.0 to 435.7 mV at slow_cold and from 435.9 to 431.7 mV at fs_hot. The read
margin over the 40 samples at slow_cold went from a mean of 221.3 mV and a sigma of 1.38 mV to 216.0 mV
and 2.30 mV, because the residue follows each sample's loop speed. The bitline sensitivity rose from
1.25 to 3.11 % at slow_cold, because added BL capacitance slows the loop, and the model, which takes the
outputs as settled, now differs from the transistors by 1.67 % there in place of 0.20 % (sign-off runs,
extracted core). Every row is still met. A 14 ns strobe would have kept 0.7 % more of V_SIG at slow_cold,
but it reads 15.99 pJ at fast_hot against the 16 pJ row (``make strobe``).

## 9 Drawn leaves

The figures of this section come from each block's own sign-off run (``signoff run
signoff/BLOCK.toml``, the block extracted alone) unless they name another run.

**The first latch layout carried up to 14.6 mV of offset.** The first extraction gave -3.5 to -14.6 mV.
Each drain and each of set and clear sat on its own track with different neighbours, the A fingers' drains
faced the VDD dummies, and the reset drains faced the strobe NMOS on one side only. 0.5 fF on one drain
node moves the offset by about 9 mV at typ (schematic sa bench with an added capacitor). The fingers now
face drain to drain, drain_out and drain_ref share two tracks and change places at the pair's axis, as
set and clear do, and the reset NMOS devices are flipped so that both drains face a VSS source. A set over
clear crossing on Metal4 added 3.6 mV, so it stays on Metal2, and swapping hold and hold_n at the axis
added about 4 mV, because only set sees hold_n fall during a decision from a cleared latch, so they are
not swapped. The last -1.0 to -1.8 mV was taken out by shortening drain_out's low Metal3 piece from 2.46
to 1.0 um. The extracted offset is now 0.64 to 0.73 mV at the five corners.

**The latch's layout fault has a thin margin.** The planted slip moves the balancing Metal3 from drain_out
to drain_ref and gives 1.90 to 2.88 mV, outside the 2 mV row at four corners of five. It is caught in
every sign-off run, by 0.1 to 0.9 mV.

**The dummy gave 0.97 % too much charge.** The extraction adds 0.72 fF from the storage node to PL, mostly
the fringe of the generator's top-plate pad, and 0.13 fF from BL to PL. The MIM is drawn at 7.91 um
against the schematic's 7.947 um, within LVS's 1 %, and the charge is now within -0.12 to +0.07 % of a kit
MIM of the schematic's size on the same edge (dummy bench).

**Long risers in the driver cost 1.4 pJ at fast_hot.** With the shifter holds in the detector row, the
level nets ran 52 um risers. Moving each hold into its shifter's row cut the driver's extra energy over
its schematic to 0.7 to 0.9 pJ (pldrv_load bench), about 80 fF of wiring on the switching VPL nets.

**The first bitline coupled 0.28 fF from each storage node to BL.** That is about 4 fC of background
difference at 3.6 V. Most of it was the access device's Metal2 stripe on the storage side, which is now
one via pair at its foot, leaving 0.198 fF. A 1.05 um Metal2 finger of plate_zero beside BL gave a "0"
cell the same charge back, and the difference between an all-"0" and an all-"1" background was then at
most 0.012 fC (bitline bench). The finger went with the plate feed (below), which keeps the unselected
storage nodes still.

**Testbench presets missed the extracted latches.** The column decks preset the cell latches as
v(xcol.xbl.xcell0.q). signoff renames such a node to the flat extraction's xcell0_q only under an instance
in the deck itself, so under the column's instance ngspice found no node and stopped. The cell's q and
q_bar are now ports, which the bitline names xcell0_q and xcell0_q_bar, and the decks preset those names,
which both netlists have.

**The drawn leaves took the energy past 16 pJ at fast_hot.** With every leaf extracted a read at fast_hot
took 17.79 pJ against 15.88 pJ with the core alone extracted, and 13.85 against 12.10 pJ at typ (column
bench). The first attempt re-estimated the PL wire between blocks from 25 to 3 fF, because the run along
the cells is now drawn; with it and the 14 ns strobe the sign-off run read 17.64 pJ at fast_hot, still
over the row. A split of that read by block and by load (the column bench's extracted netlist at
fast_hot with a zero-volt source in each block's supply and in PL and VOS, a scratch copy of the deck)
gave 11.93 pJ from the driver's VPL, of which 6.65 pJ went into PL and 2.15 pJ into VOS, 4.77 pJ for
the preamplifier's VDD, 0.67 pJ for its VPL and 0.13 pJ for the latch. PL took 1.85 pC, about 513 fF,
against the 144 fF of the cell read. Every cell's chosen plate followed PL whether or not the cell was
selected, and in an unselected cell it drove its capacitor into the floating storage node, which the
other capacitor holds to the grounded plate: 144 fF in series with about 55 fF in a "1" cell, 48 fF
with about 151 fF in a "0", about 40 fF a cell with the plate's own 7 to 12 fF of strays, seven times
in every read.

The second attempt feeds each cell's plates from PL only while its wordline is up, as a plate line of one
row would: a wordline inverter and a transmission gate from PL to the cell's plate_feed, with an NMOS
holding plate_feed at VSS otherwise, drawn at the cell's far edge from BL, where PL now runs. The plate
switches beside BL reach only their own cell's plate_feed. On the schematic bitline with the other
leaves extracted, fast_hot fell from 16.55 to 13.29 pJ with V_SIG within 0.1 mV (the same split deck).
With every leaf extracted, the driver's PL hold below and the two-finger plate switches below, the
sign-off run reads 14.00 pJ at fast_hot and 7.6 to 11.3 pJ elsewhere, V_SIG 514.8 mV there against
508.0 mV, and the read time 0.06 ns longer. The unselected storage nodes no longer move, so the plate_zero finger that
matched their coupling to BL in both states has gone, and the background difference is within 0.0063 fC
(bitline bench, extracted bitline). The bitline is 25.10 um wide against 20.80 um, still under the core.

**The plate feed in series slowed the read at slow_cold.** With the feed of 3 um in series with plate
switches of 1.5 um, `make strobe` chose 16 ns: V_SIG at slow_cold was 434.6 mV at 14 ns, as before, but
446.3 mV at 40 ns, 2.62 % short, because the plate now settles through two switches (the driver had the
clamp and the 20 fF capacitor). On the extracted netlist at slow_cold and 14 ns (scratch copies of the
strobe runs), twice the feed gave 437.4 mV, twice the plate switches 438.9 mV and both 440.8 mV, against
446.3 mV at 40 ns. The plate switches, which no longer load PL in unselected cells, now have two fingers
each; the inner finger of each faces BL inside the shields, at the same distance on either side. With
them the strobe script chose 14 ns again, slow_cold being 1.64 % short there and 2.03 % at 13.5 ns.

**The plate feed moved the trim midpoint.** In the sign-off run after the plate feed, the column bench's
signed midpoint (the mean of a "0" and a "1" less VREF) is -12.7, -3.7, -1.2, -18.8 and -8.9 mV at typ,
slow_cold, fast_hot, sf_cold and fs_hot, and the trim codes went down by one at three corners. The worst
midpoint error after trim is 18.8 mV at sf_cold, against 12.1 mV before, within the 30 mV of the
specification but with less margin. The background charge that the unselected cells put on BL in every
dummy and cell read is gone, and the two differed by one cell's share of it, about 0.6 fC or 1 mV; the
rest has not been traced.
The wordline's gate load grows by two hv gates in each cell, and the wordline driver is outside the
column, so that charge is not in the column's energy; it is about 5 fF, 0.07 pJ at 3.6 V.

**The drawn driver let PL follow a VPL ramp further.** With VPL ramped first and VDD absent, PL peaked
at 321 mV at slow_cold against 223 mV with the driver as a schematic, above the 300 mV of the start-up
review, and at 332 mV once the plate feed kept the plates off PL (startup bench, every leaf extracted).
Traced in a scratch copy of the startup deck at slow_cold: PL rose with 0.41 of the ramp through the
wells and gates of the PMOS devices on it until about 28 ns (VPL 0.85 V), where the pull-down turned on,
because no NMOS on PL conducts before VPL passes its threshold. The drawn bitline had taken away the
grounded plates that had divided the coupling before. On the extracted netlist a clamp of 1 um from PL
to VSS gated by vdd_missing, which follows the ramp from its start, gave 332 mV (384 mV without it), an
8 um clamp 314 mV, and 30 fF more from PL to VSS 204 mV. The driver now has the 1 um clamp and a 20 fF
MIM from PL to VSS, drawn over its PL strip, and PL peaks at 225 mV at slow_cold and 224 mV at sf_cold
(startup bench, every leaf extracted). The capacitor costs 0.26 pJ a read at a 3.6 V plate and slows
the PL rise into 500 fF to 0.60 to 1.07 ns (pldrv_load bench, extracted driver).

**The drawn leaves moved the strobe from 13 to 14 ns.** With every leaf extracted, V_SIG at slow_cold is
2.67 % short of its 40 ns value at 13 ns and 2.15 % at 13.5 ns, against 1.94 % at 13 ns with the core
alone extracted (strobe script at 12.5, 13, 13.5, 14 and 40 ns, five corners). The drawn driver takes
1.73 ns from PLE to the 50 % point of PL at typ against 1.36 ns on its schematic (pldrv_load bench), so
the loop has less time after the plate edge, and the drawn bitline adds capacitance on BL. The strobe is
now 14 ns (1.74 % at slow_cold) and the cycle 42.5 ns, which adds about 0.11 pJ a read at fast_hot.

**Every leaf extracted took CI past its CPU budget.** CI on a clean clone of fd2dc45 took 13,699 s of CPU
against 13,000 s, 12,971 s of it in `signoff run signoff/kairel.toml`. The trim deck, run 45 times there
and 10 more under the planted faults, was the largest part; ngspice's own statistics for it at typ (a
copy of the sign-off run's deck with `rusage all`) gave 79 of 94 s in loading the devices, 3,282
equations and 2,708 of 12,196 time points rejected, and the bitline's eight cells hold 260 of the
column's 405 transistors. KLU would have saved 11 %, but it breaks the noise bench's .noise (known
traps). The column configuration now runs at reltol 5e-4, against 1e-4 in the block configurations:
the trim runs took 3,619 s against 5,482 s in all (wall time of each run folder), and the sign-off run
of 549009e with it took 8,474 s of CPU against 12,971 s. No figure of its report moved by more than 0.07 mV from the run of fd2dc45 at 1e-4
(549009e changed a netlist comment only): V_SIG at fs_hot 432.85 against 432.89 mV, the trim midpoint
at sf_cold 18.72 against 18.78 mV, read_memory at slow_cold 1.670 against 1.671 mV. CI on a clean clone of
b1c8fb4 then took 8,697 s of CPU and 23.4 minutes.

## 10 High-signal mode

The figures of this section come from scratch copies of the sign-off run's trim deck (every leaf
extracted, the core's C_F split by hand in its extracted netlist, the OSE fall moved to the PLE rise,
VREF at 0.45 VDD, 14 ns strobe), unless they name another run.

**C_F0 of 460 fF left V_SIG in the high-signal mode short at fs_hot.** With C_F0 = 460 fF and C_FX =
140 fF, the high-signal read gave 548.7 mV at fs_hot against the 550 mV of the stretch figure, as R20
estimated, while the standard read with the same netlist and HS low gave 432.8 mV, within 0.05 mV of the
sign-off run. C_F0 is now 440 fF: 569.1 mV at fs_hot, 590.6 mV at slow_cold and 703.8 mV at sf_cold,
where the "1" reaches 132 mV, and the 40 ns strobe gives 576.0, 600.3 and 704.7 mV, so the 14 ns strobe
is 1.2, 1.6 and 0.1 % short. The trim codes came from the one-code search with HS high.

**A BL riser under C_FX added 3.9 fF to C_F in the standard mode.** In the first drawn core, BL came
down to the BL switch under C_FX's bottom plate, which is FX and so part of C_F in the standard mode:
5.39 fF from BL to FX against the 1.96 fF from BL to FB of the former C_F (extracted core,
`signoff extract signoff/core.toml kairel_preamp`). BL now comes down under C_C's bottom plate, which
is BL itself, and from the reset device's landing: 3.68 fF, most of it C_FX's own edge. C_FX is drawn
0.3 um shorter than its first 5.6 x 18.6 um, so that C_F0, C_FX and their strays to BL add up to 601.8
fF against the former 602.2 fF. The R13 and R16 budgets now count FX with FB: 5.91 fF against 10 fF and
1.65 fF against 3 fF.

**The core grew to 58.79 um.** C_F0 stays where C_F was, C_FX stands to the right of C_C as a 5.6 x
18.3 um plate, and its shifter and two switches close the device strip under it. The core is 58.79 x
50.64 um, 2,977 um2 against the 3,000 um2 of its budget.

**The switches slowed the standard loop at the top of the swing.** In the core's own bench at
slow_cold the start level, 0.91 V and still rising at 19.9 ns, came 6.0 mV lower than with the former
core, and the step 5.3 mV lower (411.1 against 416.4 mV; core bench, extracted core). Removing from the
extracted netlist the couplings from BL to the HS shifter's nets took back 1.1 mV of it, and a switch
ten times as wide lost 24 mV more, so it is the load that the switch junctions, FX and the FB track put
on OUT where the inverter's gain is low. In the column, where the strobe comes 14 ns after the plate
edge, V_SIG fell by 0.9, 1.8 and 1.6 mV at typ, slow_cold and fs_hot, and the read memory at slow_cold
rose from 1.67 to 1.81 mV against its 2 mV (`signoff sim signoff/kairel.toml column --corner C` on the
working tree that became 84083dd, every leaf extracted), within the 2 mV by which
the standard mode may move. The same load takes the strobe rule near its edge: at slow_cold V_SIG at
14 ns is 1.95 % short of its 40 ns value (437.2 against 445.9 mV) against 1.64 % before, and 2.39 % at
13.5 ns (`tclsh scripts/strobe.tcl -corners slow_cold -strobes "13.5 14 40"` on commit 44c1e7a, every
leaf extracted). 14 ns still meets the rule, with 0.05 points left; anything more on OUT moves it.

**The FB switch was over 700 Ohm at fs_hot.** The first CI run with the row at every corner (commit
84083dd) read 403.7 to 834.1 Ohm, 834.1 Ohm at fs_hot against 566.7 Ohm at slow_cold, where the
architecture sets the switch's budget (R19); the row now judges slow_cold, as the architecture does. At
fs_hot the switch adds 0.13 ns with C_FX's 156 fF. A wider switch would load OUT further (above).

**The read margin's sigma grew from 2.02 to 2.69 mV.** Over the 40 samples at slow_cold the mean fell
from 216.6 to 216.0 mV and the sigma rose from 2.02 to 2.69 mV (sign-off runs of fd2dc45 and of CI on
39d6b06), so the margin at 4.5 sigma fell from 207.4 to 203.9 mV against its 50 mV. The core now draws
C_F as two MIMs and has eight more MOS devices (the HS shifter's six and the two switches), so every sample draws a different set of mismatches; a
sigma from 40 samples has a spread of about 11 %, and the cause was not traced further.

## 11 High-signal mode on its benches

The figures of this section come from single runs of `signoff sim signoff/kairel.toml BENCH --corner C`
with every leaf extracted and the kit's standard cells as schematics, on the sources of commits 46ca956
to fb1811d, unless they name another run.

**VOS fell before PL with both edges together.** With OSE falling as PLE rises, VOS started to fall
0.33 ns before PL started to rise at typ (column_hs, 90 % of VPL on VOS against 10 % on PL), because
OSE's path through the driver is the faster. The C_OS charge would then land first and take BL down.
OSE now starts to fall 0.5 ns after PLE (`t_ose_hs`), and VOS starts to fall from 0.01 ns before PL
(fs_hot) to 0.47 ns after it (sf_cold).

**The background deck's worst cycle was not a read.** The first column_hs runs took the energy per
read as the worst of the four read cycles and gave 16.25 pJ at fast_hot against 16 pJ, and the same
deck in the standard mode gave 16.37 pJ. The worst cycle was the "1" read in which the logic takes
START for the next search and switches the code and half-step shifters (0.6 pC more from VPL), and two
other read cycles end with a write. The energy per read is now the last read's, which holds nothing
else: 13.91 pJ at fast_hot in HS, against 13.88 pJ from the column bench with HS high. Each cycle's
worst is still printed as cycle_energy_pj. A read cycle that also starts a search or writes costs up
to 16.4 pJ at fast_hot.

**The half step is short in the high-signal mode at slow_cold.** The CODE_LD sweep of codeld_hs loads
each code with the half step in: the HS search at slow_cold ends on code 5, the last code whose dummy
reads below VREF, as R22 asks, but code 6 lies nearer VREF (10.9 mV above it, code 5 13.6 mV below).
The half step reads 9.8 to 11.7 mV there against a 24.4 mV code, 0.40 to 0.48 of a step, and 0.49 to
0.50 at typ. The spread follows the level of the read before, so read memory takes part of it, which
was not separated. It leaves the HS midpoint at -19.4 to -19.9 mV at slow_cold, fs_hot and typ, within
its 30 mV, and -2.0 to -2.8 mV at the 3.6 V plate. The nearest-code figure is printed (code_error) and
gates nothing.

**The model clipped the "1" in HS.** The model's gain table started at 200 mV, while the HS "1" reaches
132 mV at sf_cold, so the model clipped it and missed V_SIG by 8.8 %. The preamplifier deck now traces
the inverter's DC curve for the ends of the table, 100 to 1,100 mV, within 1.1 % of the ramp's gains
from 200 to 900 mV at typ and sf_cold. The model then agrees with the transistors in HS within 0.03 to
1.41 % (model bench, five corners).

**The HS levels leave the latch's planned input range.** The HS "0" reaches 923 mV at fast_hot and the
"1" 132 mV at sf_cold, against the 0.15 to 0.85 V for which the latch was planned. Every read and every
search decision was right there, and the latch decides within 2.12 ns at slow_cold at VREF (codeld_hs).

**A change of HS cuts a search short.** The trim logic ends a search when HS changes while BUSY, and
keeps the searched mode's register as it stands, the bits decided so far and the next trial bit, with
its flag low. Restoring the register would cost four more flip-flops, and the flag already shows that
the mode is untrimmed. While BUSY the pins show the register under search, so a change of HS shows on
CODE and DONE only after the next clock.

**The high-signal rows took CI past its budget.** `.ci/run` on a clean clone of commit fb1811d, with
every HS row in kairel.toml, ended with every configuration SIGNOFF PASS but took 33.3 minutes and
13,525 s of CPU (kairel.toml 12,836 s), against 30 minutes and 13,000 s. The trim bench's 45 runs took
about 4,600 s of it, startup 1,550, model 1,230, column and background 1,100 each, column_hs 890. A
maximum step of 200 ps in place of 100 ps cut the trim deck by 20 %, but at sf_cold one decision of the
search flipped, the code went from 5 to 4 and the midpoint from 3.9 to 18.8 mV, so it was not taken. The
cuts taken change no figure: the cbl deck reads 0 and 200 fF alone for its row, since V_SIG fell
steadily over 0, 50, 100, 150 and 200 fF at every corner in that run (the row's figure and both end
points are the same to the last digit at slow_cold, 57 s against 118 s), the trim deck stops 1 ns after
its last strobe (the same figures at slow_cold, 6 % shorter), the CODE_LD sweep runs outside CI as `make
hs-codeld`, and the rows are ordered so that the longest runs start first, since signoff starts them in
the order of the rows and the CODE_LD sweep, started last, ran alone for its last 200 s.
With these cuts `.ci/run` on a clean clone of commit 2db086f took 28.8 minutes and 13,086 s of CPU
(kairel.toml 12,312 s), every row with the same figure as on fb1811d. The block configurations took
770 s beside it against 680 s in the run before, so the same sources vary by a few percent of CPU from
run to run, and the 13,000 s bound is still missed by 86 s.
