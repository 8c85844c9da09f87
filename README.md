# Kairel Read Column

Kairel is one read column of a ferroelectric memory for an accelerator's non-volatile cache, built as a
hard macro on IHP SG13G2 with a 1.2 V core and a 3.3 V plate line. A capacitive-feedback
charge-integration preamplifier holds the bitline at ground, so the cell's charge lands on the feedback
capacitor C_F and the read signal V_SIG does not depend on the bitline capacitance. An auto-zeroed
sg13_lv inverter is the amplifier. Before the plate edge, a trimmed injection array C_OS puts charge
opposite to the read onto the bitline, so the output starts near the top of its swing and the whole swing
serves the read. The kit has no ferroelectric film, so each cell is emulated by two cap_cmim capacitors
(144 fF for a switching "1", 48 fF for a "0") selected by a written latch, whose plates are fed from the
plate line only while the cell's wordline is up, as a plate line of one row would be.

## 1 Block Diagram

The column is shown below. Clocks, wordlines and VREF come from the testbench through real drivers.

```
   RST OSE PLE          WL[7:0] D WE[7:0]       DWL                  SAE        VREF
    |   |   |               |                    |                    |           |
    |  +v---v-----------+   |  +--------------+  |  +--------------+  |  +--------v--+
    |  | kairel_pldrv * |PL-+->| kairel_bitline|  +->| kairel_dummy*|  +->| kairel_sa *|--> DOUT
    |  | shifters, hv   |--+-->| 8 FE cells  * |     | 96 fF        |     | StrongARM, |
    |  | tapered chains |  |   +------+-------+     +------+-------+     | p-input    |
    |  +----------------+  |VOS       | BL                 | BL          +-----^------+
    |                      |   +------v--------------------v---------+         | OUT
    +----------------------+-->| kairel_preamp *                     |---------+
                               | inverter, reset, C_C, C_F, BL reset |
                               | C_OS base, 4 binary bits, half step |<-- CODE[3:0], BUSY -- kairel_trim
                               | hv switches, level shifters         |       (SAR, SystemVerilog)
                               | C_F = C_F0 + C_FX, C_FX off in HS   |<-- HS (mode, from the bench)
                               +-------------------------------------+
   * drawn in Magic Tcl, with its own sign-off configuration and LEF
```

VREF is driven from 0.45 VDD through 2 kOhm, with a 330 fF cap_cmim (14.8 um square) from the pin to
VSS, as in the column and trim testbenches, and the trim midpoint row is specified for that source. When
SAE rises, the p-input latch kicks back onto both of its inputs, so its threshold, and with it the
midpoint that the trim search settles on, moves with the impedance behind VREF. A 5 kOhm source with no
capacitor fails the trim midpoint row at fast_hot, and 10 Ohm puts the midpoint on the other side of
VREF there, still within the row, so VREF is specified as the testbenches drive it, not by a bound on
its impedance. Both sources were seen in column runs with every leaf extracted that are not among the
project's benches.

Each block is one SPICE subcircuit in `cells/`, and `cells/kairel_column.spice` wires them with the
estimated wire loads between them, which stay until the column is drawn whole. The trim logic is
`rtl/kairel_trim.sv`, co-simulated in ngspice through d_cosim on Icarus. Every analog leaf is drawn by a
short Magic Tcl script in `layout/` from the kit's device generators, sourcing the drawing primitives of
`layout/primitives.tcl`, and every sign-off row of the column simulates their extracted netlists. The
real-number model of the column is `model/kairel_column.sv`, whose parameters come from block benches at
each corner, and the datasheet is `doc/datasheet.rst`, built by `make datasheet` from the runs. The
datasheet was last built before the leaves were drawn, from the runs with the core alone extracted, and
has not been rebuilt since.

Each drawn block is signed off on its own by `signoff run signoff/BLOCK.toml` (kind analog, the five
corners, the block extracted alone), which checks KLayout DRC, LVS in netgen, the LEF abstract that Magic
writes from the same layout, and one row on the block. The sizes are Magic's (`make layout`), and every
configuration ends SIGNOFF PASS, each in the run of the table.

| Block | Configuration | Size (um) | Area (um2) | Row on the block alone | Figure, extracted, five corners |
|---|---|---|---|---|---|
| kairel_pldrv | pldrv.toml | 19.72 x 56.72 | 1,119 | PL 10 to 90 % rise into 500 fF, at most 1.5 ns | 0.60 to 1.07 ns |
| kairel_bitline | bitline.toml | 25.10 x 108.10 | 2,713 | write errors, cells preset opposite, WE cut to 1.4 ns | 0 |
| kairel_dummy | dummy.toml | 12.56 x 12.00 | 151 | charge at the PL edge against a kit MIM of 96 fF, within 0.3 % | -0.12 to +0.07 % |
| kairel_preamp | core.toml | 58.79 x 50.64 | 2,977 | closed-loop step for 96 fF x VPL, at least 400 mV | 411.1 to 480.0 mV |
| kairel_sa | sa.toml | 13.20 x 15.79 | 208 | systematic offset by bisection, within +-2 mV | +0.64 to +0.73 mV |

The column has a high-signal mode (architecture section 7.3), selected by the HS pin, in which the
C_OS charge is injected at the plate edge instead of before it. C_F is C_F0 (440 fF, 442.5 fF extracted)
and C_FX (156 fF, with 3.7 fF of extracted edge to BL). An hv switch with its gate at VPL joins C_FX's
far plate to FB while HS is low, so C_F is 600 fF, and another joins it to BL while HS is high, so C_F is
C_F0 alone and C_FX loads nothing. In HS the testbench lets OSE fall 0.5 ns after PLE rises, so VOS
starts to fall with the PL edge, and the net charge on BL is (C_OS - C_cell) x VPL. OUT then moves by
about half V_SIG either way from VREF, which is 0.45 VDD in both modes. The trim logic keeps a code
register and a done flag for each mode: START searches the mode that HS selects, a change of HS while
BUSY ends the search with that mode's flag low, and outside a search CODE and DONE follow HS. Production
trim is START with HS low, then START with HS high. The specification's rows are judged in the standard
mode, and the figures of section 2 are those of the standard mode unless they say otherwise.


The block runs print more. The driver's VOS fall into 150 fF takes 2.97 to 4.97 ns. The drawn bitline
has 23.7 to 24.0 fF on BL against the 25 fF of the plan. Each cell's plates follow PL only while its
wordline is up, so a PL swing with no cell selected puts at most 0.02 fC onto a held BL, the same within
0.011 fC whether the cells hold "0" or "1". The latch decides 20 mV
in 0.43 to 1.38 ns and 2 mV in 0.53 to 1.99 ns for a rising DOUT, the only edge that the sa bench
measures (OUT below the threshold, from a cleared DOUT). A falling DOUT is slower, and no bench of the
project measures it; the read time row is not affected, since the column's reads take both edges. The
unselected dummy's storage node peaks at 2.91 to 3.50 V. The latch's planted layout fault, which moves
the Metal3 that balances drain_out onto drain_ref, is caught by its row at four corners (1.90 to
2.88 mV), and the dummy's planted fault by its row.

![Drawn blocks, from the left: driver, bitline, dummy, core, latch](doc/plots/blocks_layout.png)


## 2 Results

The table below gives most figures at the five corners. The extracted figures come from the sign-off run
`signoff run signoff/kairel.toml` in `.ci/run` on a clean clone of commit fd2dc45 (14 ns strobe, reltol 1e-4; the
configuration now runs at 5e-4, whose run on commit 549009e moved no figure by more than 0.07 mV, design
notes section 9), in which every leaf (the plate-line driver, the
bitline, the dummy, the preamplifier core and the latch) is its extracted layout and the wiring between
them is estimated. The core-only figures come from the same run before the leaves were drawn (commit
7a2a4d5, 13 ns strobe, the preamplifier extracted and the other blocks schematics). The schematic figures
come from `signoff sim signoff/kairel.toml BENCH --corner C --schematic` with the 13 ns strobe, on the
leaves' schematics before the plate feed of the bitline and the PL hold of the driver, and were not rerun
on the current schematics. The limits are
those of the specification, except the energy at every corner, the read memory, the lowest BL, the
background midpoint and the start-up peaks, which are rows of the project's own in
`signoff/kairel.toml`.

| Figure | Netlist | typ | slow_cold | fast_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|---|
| Read errors, pattern 1,0,1,1,0,0 | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| | core only | 0 | 0 | 0 | 0 | 0 | |
| | schematic | 0 | 0 | 0 | 0 | 0 | |
| V_SIG (mV) | extracted | 486.5 | 439.0 | 514.8 | 532.2 | 432.9 | at least 400 |
| | core only | 484.4 | 435.7 | 513.4 | 529.9 | 431.7 | |
| | schematic | 488.5 | 442.6 | 518.2 | 534.5 | 437.3 | |
| Read time, PL edge to latched data (ns) | extracted | 13.36 | 13.99 | 13.13 | 13.74 | 13.06 | at most 25 (stretch 15) |
| | core only | 12.50 | 12.90 | 12.33 | 12.77 | 12.27 | |
| Energy per read (pJ) | extracted | 10.3 | 7.6 | 14.0 | 11.3 | 8.1 | at most 16 (typ: specification; every corner: own row) |
| | core only | 12.2 | 9.4 | 15.9 | 13.5 | 9.7 | |
| | schematic | 10.9 | 8.4 | 14.4 | 12.1 | 8.7 | |
| Read memory, one cell's "0" after "1" (mV) | extracted | 0.01 | 1.67 | 0.17 | 0.10 | 0.51 | at most 2 (own row) |
| Trim code | extracted | 5 | 5 | 5 | 4 | 6 |  |
| | schematic | 6 | 6 | 6 | 5 | 7 | |
| Midpoint error after trim (mV) | extracted | 12.7 | 4.0 | 1.3 | 18.8 | 12.0 | at most 30 |
| | core only | 6.0 | 3.3 | 6.2 | 10.5 | 4.6 | |
| | schematic | 9.1 | 3.1 | 0.8 | 8.0 | 5.4 | |
| Midpoint error, background changed after trim (mV) | extracted | 12.8 | 4.3 | 1.3 | 18.8 | 12.4 | at most 30 (own row) |
| V_SIG change, 0 to 200 fF added (%) | extracted | 1.28 | 2.84 | 1.49 | 1.36 | 2.23 | at most 8 |
| Phase margin, 200 fF added (deg) | extracted | 103.5 | 100.8 | 104.6 | 101.7 | 103.8 | at least 55 |
| Phase margin, nothing added (deg) | extracted | 107.0 | 104.6 | 106.6 | 105.5 | 107.3 |  |
| Lowest BL after the VOS fall (mV) | extracted | -108 | -148 | -92 | -165 | -98 | above -250 (own row) |
| | schematic | -154 | -202 | -130 | -221 | -134 | |
| Start-up read errors | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| PL peak, VPL first (mV) | extracted | 191.8 | 223.0 | 145.6 | 221.4 | 150.4 | at most 300 (own row) |
| VOS peak, VPL first (mV) | extracted | 128.0 | 138.5 | 111.4 | 134.7 | 113.9 | at most 300 (own row) |
| Model V_SIG against transistors (%) | extracted | 0.04 | 1.26 | 0.24 | 0.02 | 0.82 | at most 10 |
| Unselected dummy node peak (V) | extracted | 3.20 | 2.92 | 3.47 | 3.49 | 2.91 |  |

With every leaf extracted the column reads 1 to 3 mV more V_SIG than with the core alone extracted,
and 1.6 to 2.2 pJ less, since each cell's plates follow PL only while its wordline is up (design notes,
section 9). Every row of the specification and every row of the project's own is met, and the sign-off
run ends SIGNOFF PASS. The plate feed moved the trim midpoint towards the reference side: the column
bench's signed midpoint is -1.2 to -18.8 mV at the five corners, and the worst midpoint error after trim
is 18.8 mV at sf_cold against 12.1 mV before the plate feed, within the 30 mV of the specification; this
shift has not been traced (design notes, section 9). The read memory compares cell 1's "0" read after a
"1" with its "0" read after a "0".

The sign-off run of CI on a clean clone of commit fb1811d, with the high-signal mode's benches in the
configuration, gave the standard mode's figures within 0.6 mV of those of CI on commit 39d6b06: V_SIG
431.2 mV at fs_hot, read memory 1.81 mV at slow_cold, worst trim midpoint 13.4 mV at typ, bitline
sensitivity 3.07 %, model agreement 1.49 %, energy 7.6 to 14.0 pJ, and a read margin of 215.6 mV mean
with a sigma of 2.36 mV over the 40 samples, 205.0 mV at 4.5 sigma.

The high-signal mode is judged on rows of the project's own, with the specification's limits where it
has them and 550 mV for V_SIG. Its figures come from the same sign-off run (every leaf extracted, 14 ns
strobe). The levels, read time, energy, lowest BL and midpoint come from column_hs, the background deck
run in HS: it trims in HS with every other cell "0" and reads cell 0 as "0" and "1" with them all "1",
then the reverse, and gives the worse order. Its energy is that of its last read cycle, the one that
holds no write and no start of a search (design notes, section 11). The chord gains are taken from the
reset point to each level.

| Figure (high-signal mode) | typ | slow_cold | fast_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Read errors | 0 | 0 | 0 | 0 | 0 | 0 |
| V_SIG (mV) | 641.3 | 588.2 | 662.2 | 701.3 | 565.3 | at least 550 |
| "0" level (mV) | 842.2 | 760.2 | 923.1 | 833.8 | 749.1 | |
| "1" level (mV) | 200.9 | 172.0 | 260.9 | 132.5 | 183.8 | |
| Chord gain to the "0" | 63.4 | 114.2 | 27.9 | 87.4 | 58.1 | |
| Chord gain to the "1" | 17.3 | 17.0 | 12.4 | 17.0 | 11.2 | |
| Trim code | 5 | 5 | 5 | 5 | 6 | |
| Midpoint error, background changed (mV) | 18.5 | 19.9 | 2.0 | 2.8 | 19.6 | at most 30 |
| Read time (ns) | 13.36 | 14.00 | 13.13 | 13.74 | 12.86 | at most 25 |
| Energy per read (pJ) | 10.3 | 7.7 | 13.9 | 11.4 | 8.2 | at most 16 |
| Lowest BL (mV) | -77 | -92 | -62 | -119 | -57 | above -250 |
| VOS fall after PL rise (ns) | 0.20 | 0.19 | 0.19 | 0.47 | -0.01 | |
| V_SIG change, 0 to 200 fF added (%) | 1.69 | 3.39 | 2.04 | 1.70 | 2.69 | at most 8 |
| Phase margin, worse of 0 and 200 fF (deg) | 104.4 | 101.5 | 105.8 | 102.5 | 104.8 | at least 55 |
| Model V_SIG against transistors (%) | 0.03 | 1.41 | 0.12 | 0.13 | 1.11 | at most 10 |
| Feedback factor beta | 0.304 | 0.312 | 0.301 | 0.300 | 0.314 | |

The bitline sensitivity comes from cbl_hs, which finds each corner's HS code by a four-step search on
the dummy in its own control section before the reads, and the phase margin from loop_hs. A standard
read after an HS read lies within 0.73 mV (slow_cold), 0.06 mV (sf_cold) and 0.42 mV (fs_hot) of one
after a standard read (mode_change, row mode_memory of at most 2 mV, R19). At slow_cold the HS search
ends on code 5, the last code whose dummy, loaded by CODE_LD with the half step in, reads below VREF,
with no decision of the sweep against its level and the slowest DOUT 2.12 ns after the strobe. At
0.45 VDD, the VREF of both modes, the latch decides 20 mV in 1.38 ns and 2 mV in 1.99 ns at slow_cold
for a rising DOUT (sa bench, row latch_offset, in the same run; a falling DOUT is slower, section 1) (R22;
`make hs-codeld`, which runs outside CI, in the sign-off run of CI on commit fb1811d, where it last ran
as a row). The half step is short there, so the code
above lies nearer VREF, and the HS midpoint stays near -19 mV at the 3.0 and 3.3 V plates (design
notes, section 11). The "0" reaches 923 mV at fast_hot and the "1" 132 mV at sf_cold, outside the 0.15
to 0.85 V for which the latch was planned, and both read correctly.

The model rows compare the model's V_SIG after its own trim search with a transistor trim and read at
the same corner (model bench in the sign-off run, every leaf extracted), and the trim codes agree at
every corner. The model takes the outputs as settled, while at the 14 ns strobe the transistors' "1" at
slow_cold still stands above its settled level (section 3). The unselected dummy's storage node follows
the plate, and at a 3.6 V plate it reaches 3.48 V, above the 3.3 V for which the kit gives its
thick-oxide devices. The datasheet states this stress.

The trim logic has its own rows, which run once with no corner. In the sign-off run of CI on commit
fb1811d its testbench around the model runs 222 cases with no failure: the search in each mode against
dummy levels across the whole code range and past both ends, loads in each mode, a START during a
search, a reset in the middle of one, HS toggled at each of the four decisions in each mode, a mode
change between reads, and an untrimmed mode after reset, which shows DONE low and CODE 1000. The reset
test in Icarus leaves no output unknown in either mode. Yosys maps the logic to 77 cells against a bar
of 120 (`make rtl-size`). The kit's stock OpenROAD flow places and routes it at a 10 ns clock (the
sign-off run's flow bench, which `make flow` also runs) with a setup slack of 4.28 ns and a hold slack
of 0.138 ns, the worst of the slow and fast corners with a 5 % derate, and no routing violation.

Five planted faults, each a patch in `tests/faults/`, are caught in the sign-off runs. The two circuit
faults change the schematic and the layout together, so that LVS still matches. In the column's
configuration they aim at short block decks, so that no fault reruns a trim search at five corners. The
figures beside the two new aims are those of the five corners under the fault in CI on commit 2db086f.

| Fault | Slip | Caught by |
|---|---|---|
| dummy_cap_size (kairel.toml, dummy.toml) | the dummy capacitor given the 150 fF side | trim_range (-3.1 to -5.9 codes); dummy_charge |
| sa_reference_width | the latch's reference input device at half width, which moves the model's V_OFF | latch_offset (30.6 to 50.0 mV) |
| trim_next_bit | the search never sets the next trial bit | logic_bench |
| missing_cc_tab_via (core.toml) | a missing via on C_C's tab | lvs |
| sa_pair_balance_on_ref (sa.toml) | the Metal3 that balances drain_out drawn on drain_ref | sa_offset |

The read time meets its stretch row of 15 ns at every corner, at 13.1 to 14.0 ns. The V_SIG stretch row,
judged in the standard mode, is not met, with at least 431.2 mV against 550 mV, while the high-signal
mode reads at least 565.3 mV on its own row. Over the sign-off run's 40 mismatch samples at slow_cold the
read margin after trim has a mean of 216.6 mV and a sigma of 2.02 mV in the run of the table, so the
mean less 4.5 sigma is 207.4 mV against a bound of 50 mV (205.0 mV in CI on commit fb1811d), and no
sample lost a write. Every part of the specification is built. What is not met or not built is listed in
`signoff/pending`, which `make test` prints: the V_SIG stretch figure, the datasheet's table of the two
modes, and the column drawn as one macro.

The drawn core is signed off on its own by `signoff run signoff/core.toml`, which ends SIGNOFF PASS with
no KLayout DRC error, an LVS match, its planted layout fault caught, and the closed-loop output step for
a 96 fF x VPL charge given below (extracted core alone, its own row of at least 400 mV; `signoff run
signoff/core.toml` in CI on a clean clone of commit 39d6b06, with C_F0, C_FX and their switches; the core before
them gave 466.3, 416.4, 476.0, 481.4 and 415.5 mV).

| Corner | typ | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Output step (mV) | 465.2 | 411.1 | 475.2 | 480.0 | 412.6 |

`make core` prints the couplings of the extracted core against the budgets of the design review (the
core of commit 84083dd, `signoff extract` and `layout/couplings.tcl`; FX, C_FX's far plate, counts with
FB, since it is FB in the standard mode; before C_FX the first two were 2.05 and 1.22 fF).

| Coupling | Extracted | Budget |
|---|---|---|
| BL to OUT, FB and FX | 5.91 fF | 10 fF |
| Inverter input to OUT, FB and FX | 1.65 fF | 3 fF |
| Worst bit against binary weight | -0.11 fF (bit 2) | 0.3 fF |
| Half step against half a unit | -0.08 fF | 0.3 fF |

V_SIG against added bitline capacitance comes from `make sweep-cbl` (extracted core, other blocks
schematic, run before the leaves were drawn and not rerun since).

![V_SIG against added bitline capacitance](doc/plots/vsig_cbl.png)

`make mc SEED=7 MODE=hs` draws 40 samples at slow_cold in the high-signal mode, with its own search on
each (outside CI, on the sources of commit 5955517, every leaf extracted). Its read margin has a mean of
278.1 mV and a sigma of 7.20 mV, 245.7 mV at 4.5 sigma, and no sample lost a write. The sigma is three
times the standard mode's, because the HS code is 5 or 6 by the sample, a step of about 24 mV that the
short half step rounds less well (design notes, section 11).

`make mc SEED=7` draws a second set of 40 mismatch samples at slow_cold with seed 7 and reruns the trim
search and both reads for each (extracted core, other blocks schematic, before the leaves were drawn). The read margin has a mean of
215.2 mV and a sample sigma of 2.01 mV, so the mean less 4.5 sigma is 206.2 mV, and no sample lost a
write.

Records too long for CI use the model. `make sweep-code` runs the model bench at the five corners and
then the model through all 16 codes, with and without the half step (`doc/plots/out_code.png`, model
with parameters from the extracted core, the dummy's output rising by 18.8 to 23.5 mV a code). `make yield SEED=7` runs the model bench over 40 mismatch
samples at slow_cold, takes the sigma of each model parameter over them, and trims and reads 10,000
seeded model columns (model, with parameter sigmas from samples of the column with every leaf extracted,
run on commit 1bcabf2 with the 14 ns strobe and the 42.5 ns cycle, recorded in `doc/yield.rst`). No
column read wrong, and the worst margin from the latch threshold was 209.98 mV (mean 216.77 mV, sigma
3.37 mV). Before the leaves were drawn, on the former 50 ns cycle with its 19 ns strobe, it gave 212.8 mV
(mean 219.2 mV, sigma 2.44 mV); the datasheet, which `make datasheet` has not rebuilt since, still gives
that run.

| Set | Samples | Mean (mV) | Sigma (mV) | Mean - 4.5 sigma (mV) | Lost writes |
|---|---|---|---|---|---|
| sign-off run, every leaf extracted | 40 | 216.6 | 2.02 | 207.4 | 0 |
| sign-off run, core only | 40 | 216.0 | 2.30 | 205.6 | 0 |
| `make mc SEED=7`, core only | 40 | 215.2 | 2.01 | 206.2 | 0 |
| `make mc SEED=7 MODE=hs`, every leaf extracted | 40 | 278.1 | 7.20 | 245.7 | 0 |

The trim rounds to within half a code because of the half step. `make vref-step` moves VREF by 2 mV
from -12 to +12 mV at sf_cold (3.6 V plate, the largest code step) and reruns the trim bench each time
(extracted core, other blocks schematic, before the leaves were drawn). The code changes from 4 to 5 between 0 and +2 mV, and the
midpoint error steps from -10.5 to +10.5 mV there, so one code is 20.9 mV. The largest error over the
sweep is 10.5 mV, within half a step plus the offset terms of the midpoint budget.

| VREF shift (mV) | -12 | -8 | -4 | 0 | +2 | +6 | +10 | +12 |
|---|---|---|---|---|---|---|---|---|
| Code | 4 | 4 | 4 | 4 | 5 | 5 | 5 | 5 |
| Midpoint - VREF (mV) | 1.5 | -2.5 | -6.5 | -10.5 | 10.5 | 6.5 | 2.5 | 0.5 |

Each block's shortest bench and the trim bench were run by `make crossings` at ten crossings of supply,
temperature and passives, with every leaf extracted and the 42.5 ns cycle, on the sources of commit
6c70c59. No block failed there. The trim results are given below, and every bench's figures are in
`doc/crossings.rst`. The bitline bench wrote both ways with WE cut to 1.4 ns at every crossing with no
write or hold error, the plate line rose in 0.11 to 0.23 ns into the bitline and the dummy (192 to 221 fF,
driver bench), and the latch decided 20 mV in 0.42 to 1.38 ns and 2 mV in 0.51 to 1.99 ns for a
rising DOUT; a falling DOUT is slower (section 1).

| Crossing | Core (V) | Plate (V) | Temp. (C) | Code | Midpoint error (mV) | Read margin (mV) |
|---|---|---|---|---|---|---|
| ff, bcs passives | 1.08 | 3.0 | 105 | 5 | 3.0 | 213 |
| ss, bcs passives | 1.08 | 3.0 | -20 | 5 | 1.1 | 220 |
| ss, bcs passives | 1.08 | 3.0 | 105 | 5 | 5.5 | 211 |
| ff, wcs passives | 1.32 | 3.6 | -20 | 6 | 3.3 | 262 |
| ff, wcs passives | 1.32 | 3.6 | 105 | 5 | 4.0 | 255 |
| sf | 1.32 | 3.0 | -20 | 4 | 7.1 | 215 |
| sf | 1.32 | 3.0 | 105 | 3 | 7.8 | 211 |
| fs | 1.08 | 3.6 | -20 | 6 | 14.8 | 251 |
| fs | 1.08 | 3.6 | 105 | 6 | 10.5 | 249 |
| ss, wcs passives | 1.32 | 3.6 | -20 | 5 | 9.9 | 258 |

## 3 Read Cycle

One 42.5 ns cycle serves every corner. RST is high for 21 ns of it, and SAE rises 14 ns after PLE. The
edges below are those of the testbench sources (`benches/kairel_tb_timing.inc`), as the sign-off run's
column bench drives them, counted from the start of a cycle. The block pins follow them through kit
buffers. In that run a read takes 13.1 to 14.0 ns and 7.6 to 14.0 pJ, the most at fast_hot, and each
corner's figures are in the table of section 2 (every leaf extracted).

| Time (ns) | Event |
|---|---|
| 0 | RST high, inverter at its trip point, BL at VSS; WL or DWL rises to VPL |
| 2 | OSE rises; VOS rises to VPL and charges the enabled C_OS elements |
| 10 | RST falls and the loop closes |
| 12 | OSE falls; VOS falls and puts the C_OS charge onto BL (standard mode) |
| 15 | PLE rises; PL rises and the read time counts from its 50 % point |
| 15.5 | OSE falls in the high-signal mode; VOS starts to fall with the PL edge |
| 29 | SAE rises and DOUT is latched |
| 31.5 | RST rises and grounds BL again |
| 33 | CLK rises; the trim logic takes its decision |
| 33.5 | PLE falls |
| 37.5 | WL or DWL falls |
| 39.5 | SAE falls |
| 42.5 | the next cycle starts |

The strobe is the earliest at which V_SIG at every corner lies within 2 % of its value with a strobe 40 ns
after PLE, with the midpoint within 30 mV, at that strobe and at every later one. `make strobe` reads the
pattern with the strobe stepped from 10 to 40 ns at the five corners, in a cycle that grows with the
strobe, and writes `doc/strobe.rst`. Before the leaves were drawn (extracted core, other blocks
schematic) its shortfall of V_SIG from the 40 ns value, in percent, is given below. The "1" settles last,
with a time constant of about 2.35 ns at slow_cold (read bench at a 40 ns strobe, extracted core), so
slow_cold set the strobe at 13 ns then.

| Strobe (ns) | typ | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 10 | 0.72 | 7.10 | 0.15 | 0.85 | 4.91 |
| 12 | 0.18 | 3.00 | 0.02 | 0.23 | 1.80 |
| 12.5 | 0.13 | 2.41 | 0.01 | 0.17 | 1.40 |
| 13 | 0.09 | 1.94 | 0.00 | 0.12 | 1.09 |
| 13.5 | 0.06 | 1.57 | -0.01 | 0.08 | 0.85 |
| 14 | 0.04 | 1.26 | -0.01 | 0.06 | 0.66 |
| 16 | 0.01 | 0.53 | -0.01 | 0.01 | 0.24 |
| 19 | 0.00 | 0.14 | -0.01 | 0.00 | 0.05 |

With every leaf extracted, on the sources of commit 6c70c59, the same sweep gives the shortfall below.
It ran in two batches of `tclsh scripts/strobe.tcl` (`-strobes "13 13.5 14 40"`, then `-strobes "10 12
12.5 16 19"` with 40 again) into one folder, and `-reuse 1` then wrote `doc/strobe.rst` and
`build/strobe/strobe.tsv` from both, as `make strobe` would in one run. slow_cold is 2.03 % short at
13.5 ns and 1.64 % at 14 ns, so the strobe stays 14 ns, the earliest step that meets the rule, and the
cycle 42.5 ns. The plate of the read cell now settles through the feed and a two-finger plate switch
(design notes, section 9).

| Strobe (ns) | typ | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 10 | 1.02 | 9.02 | 0.21 | 1.11 | 6.33 |
| 12 | 0.26 | 3.84 | 0.02 | 0.31 | 2.05 |
| 12.5 | 0.18 | 3.10 | 0.00 | 0.23 | 1.49 |
| 13 | 0.13 | 2.51 | -0.01 | 0.16 | 1.06 |
| 13.5 | 0.09 | 2.03 | -0.02 | 0.12 | 0.73 |
| 14 | 0.07 | 1.64 | -0.03 | 0.08 | 0.47 |
| 16 | 0.01 | 0.70 | -0.03 | 0.02 | -0.10 |
| 19 | 0.00 | 0.19 | -0.03 | 0.00 | -0.32 |

With C_F0, C_FX and their switches in the core (commit 44c1e7a, HS low), slow_cold alone was run again
(`tclsh scripts/strobe.tcl -corners slow_cold -strobes "13.5 14 40"` into a scratch folder, every leaf
extracted; `doc/strobe.rst` still gives the run above): 2.39 % short at 13.5 ns and 1.95 % at 14 ns, so
the strobe stays 14 ns with 0.05 points of the 2 % rule left. The other corners were not run again.

`make strobe` and `make strobe MODE=hs` were run again at all five corners on the sources of commit
46ca956 (every leaf extracted, with C_F0, C_FX and their switches), with the strobe stepped over 13.5,
14, 16 and 40 ns in the standard mode and 12, 13, 14, 16 and 40 ns in HS, and `doc/strobe.rst` now gives
both runs. The earliest strobe that meets the rule is 14 ns in each mode. slow_cold binds both: 1.95 %
short at 14 ns and 2.39 % at 13.5 ns in the standard mode, and 1.66 % at 14 ns and 2.60 % at 13 ns in
HS, whose midpoint there stays within 23 mV at every strobe. The high-signal mode therefore keeps the
standard cycle. The tables above are those of the earlier runs.

The shorter strobe costs V_SIG its last 1 to 2 % at the slow corners. With the core alone extracted, the
worst V_SIG, at fs_hot, was 431.7 mV at 13 ns against 435.9 mV with the former 19 ns strobe (sign-off
runs of both cycles). With every leaf extracted the 14 ns strobe reads 7.6 to 14.0 pJ, within the
project's row of 16 pJ at every corner, and fast_hot stays within it up to a 19 ns strobe (14.55 pJ).

## 4 Use

The commands below cover daily work. Each runs from a clean clone.

| Command | What it does |
|---|---|
| `make typ` | builds the core, writes 1,0,1,1,0,0, runs the trim search, reads back; prints the bits, V_SIG, read time |
| `make trim` | runs the trim search at typical and prints the code |
| `make hs-codeld` | the HS trim search at slow_cold against the dummy at every code loaded by CODE_LD (outside CI) |
| `make layout` | draws every block in Magic into `build/BLOCK/` (GDS and LEF) and prints Magic's DRC count, size and area of each |
| `make blocks` | runs each drawn block's own sign-off configuration and prints its verdict, one line a block |
| `make core` | signs off the core (KLayout DRC, netgen LVS, extraction), prints its couplings, then reads the pattern |
| `make corners` | every bench at the five corners, one table |
| `make mc SEED=7` | the trim bench's 40 mismatch samples at slow_cold with that seed: mean, sigma, mean less 4.5 sigma; `MODE=hs` runs them in the high-signal mode |
| `make sweep-cbl` | V_SIG against added bitline capacitance at the five corners, and `doc/plots/vsig_cbl.png` |
| `make vref-step` | the trim midpoint at sf_cold with VREF stepped by 2 mV across one code |
| `make strobe` | the column bench at the five corners with the strobe stepped from 10 to 40 ns after PLE, into `doc/strobe.rst`; `MODE=hs` runs it in the high-signal mode and writes that mode's part |
| `make sweep-code` | the model bench at the five corners, then the model's output against all 16 codes, and `doc/plots/out_code.png` |
| `make yield SEED=7` | the model bench's 40 mismatch samples at slow_cold, then 10,000 seeded model columns, recorded in `doc/yield.rst` |
| `make flow` | the kit's stock OpenROAD flow on the trim logic, with its slacks and routing violations |
| `make datasheet` | builds `doc/datasheet.rst` and its plots from the sign-off run, schematic runs and sweeps, making each run that is missing |
| `make crossings` | block benches and the trim bench at the supply, temperature and passive crossings, into `doc/crossings.rst` (outside CI) |
| `make test` | builds the logic and every block, runs the Icarus and script tests, then `signoff run` on each configuration with its CPU time |

`make corners` judges every row at each of the five corners, the energy row of the specification too,
and ends with exit status 0. Its only unmet row is the V_SIG stretch row.

## 5 Tools

The project needs these tools on the PATH: ngspice 45 with the kit's OSDI models and d_cosim, Icarus
Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, netgen, KLayout, tclsh
with tcllib, GNU make, and `signoff`, the sign-off command. The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`. `make sweep-cbl` installs gnuplot-nox from
Debian's packages where gnuplot is missing, as do `make sweep-code` and `make datasheet`, and `make core-picture` draws the layout pictures with KLayout's
Python module (`$PYTHON_EXE`). `.ci/run` installs what is missing from Debian's packages and runs
`make test`.

`signoff run signoff/kairel.toml --release`, which applies the release bars, was run once, on the
circuits, benches, logic, layout and configuration of commit 73d67f4, with the 50 ns read cycle. It has
not been run on the shorter cycle. Its last line was:

```
SIGNOFF PASS kairel: 4 passed; not applicable: logic, liberty, arcs, reference, rebuilt
```

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, so it is not signed off. The five block
configurations and `signoff/kairel.toml` end SIGNOFF PASS in `.ci/run` on a clean clone of commit
2db086f with an empty HOME, every leaf extracted and the high-signal mode's rows in the column's
configuration: 28.8 minutes and 13,086 s of CPU (user and system, as `time` printed them;
`signoff/kairel.toml` 12,312 s), with nothing else running. That is within the 30 minutes and 86 s
(0.7 %) over the 13,000 s that CI may use, so the CPU budget stands in `signoff/pending`. The same run on
commit fb1811d, before the cuts of design notes section 11, took 33.3 minutes and 13,525 s, and every
row gave the same figure in both. Before the high-signal rows, on commit 39d6b06, it took 25.7 minutes
and 9,536 s. `signoff/pending` lists the V_SIG stretch figure, which is printed and gates nothing, the
CPU budget, the datasheet's table of the two modes and the column drawn as one macro.
