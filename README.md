# Kairel Read Column

Kairel is one read column of a ferroelectric memory for an accelerator's non-volatile cache, built as a
hard macro on IHP SG13G2 with a 1.2 V core and a 3.3 V plate line. A capacitive-feedback
charge-integration preamplifier holds the bitline at ground, so the cell's charge lands on the feedback
capacitor C_F and the read signal V_SIG does not depend on the bitline capacitance. An auto-zeroed
sg13_lv inverter is the amplifier. Before the plate edge, a trimmed injection array C_OS puts charge
opposite to the read onto the bitline, so the output starts near the top of its swing and the whole swing
serves the read. The kit has no ferroelectric film, so each cell is emulated by two cap_cmim capacitors
(144 fF for a switching "1", 48 fF for a "0") selected by a written latch.

## 1 Block Diagram

The column is shown below. Clocks, wordlines and VREF come from the testbench through real drivers.

```
   RST OSE PLE          WL[7:0] D WE[7:0]       DWL                  SAE        VREF
    |   |   |               |                    |                    |           |
    |  +v---v-----------+   |  +--------------+  |  +--------------+  |  +--------v--+
    |  | kairel_pldrv   |PL-+->| kairel_bitline|  +->| kairel_dummy |  +->| kairel_sa  |--> DOUT
    |  | shifters, hv   |--+-->| 8 FE cells    |     | 96 fF        |     | StrongARM, |
    |  | tapered chains |  |   +------+-------+     +------+-------+     | p-input    |
    |  +----------------+  |VOS       | BL                 | BL          +-----^------+
    |                      |   +------v--------------------v---------+         | OUT
    +----------------------+-->| kairel_preamp                       |---------+
                               | inverter, reset, C_C, C_F, BL reset |
                               | C_OS base, 4 binary bits, half step |<-- CODE[3:0], BUSY -- kairel_trim
                               | hv switches, level shifters         |       (SAR, SystemVerilog)
                               +-------------------------------------+
```

Each block is one SPICE subcircuit in `cells/`, and `cells/kairel_column.spice` wires them with their
wire loads. The trim logic is `rtl/kairel_trim.sv`, co-simulated in ngspice through d_cosim on Icarus. The
preamplifier with its trim array is drawn in Magic Tcl (`layout/core.tcl`) from the kit's device
generators, 51.4 by 50.6 um (2,602 um2), and every sign-off row simulates its extracted netlist. The
real-number model of the column is `model/kairel_column.sv`, whose parameters come from block benches at
each corner, and the datasheet is `doc/datasheet.rst`, built by `make datasheet` from the runs.

![Drawn core](doc/plots/core_layout.png)

## 2 Results

The table below gives most figures at the five corners twice. The extracted figures come from the sign-off
run `signoff run signoff/kairel.toml`, in which the preamplifier is the extracted core and the other
blocks are schematics. The schematic figures come from `signoff sim signoff/kairel.toml BENCH --corner C
--schematic` on the same sources (the schematic corner set of `make datasheet`). The limits are those of
the specification, except the energy at every corner and the read memory, which are rows of the
project's own in `signoff/kairel.toml`.

| Figure | Netlist | typ | slow_cold | fast_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|---|
| Read errors, pattern 1,0,1,1,0,0 | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| | schematic | 0 | 0 | 0 | 0 | 0 | |
| V_SIG (mV) | extracted | 484.4 | 435.7 | 513.4 | 529.9 | 431.7 | at least 400 |
| | schematic | 488.2 | 442.0 | 517.8 | 534.2 | 436.9 | |
| Read time, PL edge to latched data (ns) | extracted | 12.50 | 12.90 | 12.33 | 12.77 | 12.27 | at most 25 (stretch 15) |
| | schematic | 12.50 | 12.90 | 12.33 | 12.77 | 12.28 | |
| Energy per read (pJ) | extracted | 12.2 | 9.4 | 15.9 | 13.5 | 9.7 | at most 16 (typ: specification; every corner: own row) |
| | schematic | 11.3 | 8.7 | 14.7 | 12.5 | 8.9 | |
| Read memory, "0" after "1" (mV) | extracted | 0.00 | 1.58 | 0.01 | 0.09 | 0.27 | at most 2 (own row) |
| | schematic | 0.01 | 1.37 | 0.01 | 0.08 | 0.13 | |
| Trim code | extracted | 5 | 5 | 5 | 4 | 6 |  |
| | schematic | 6 | 6 | 6 | 5 | 7 | |
| Midpoint error after trim (mV) | extracted | 6.0 | 3.3 | 6.2 | 10.5 | 4.6 | at most 30 |
| | schematic | 8.9 | 3.5 | 0.7 | 7.8 | 5.1 | |
| V_SIG change, 0 to 200 fF added (%) | extracted | 1.33 | 3.11 | 1.50 | 1.43 | 2.36 | at most 8 |
| Phase margin, 200 fF added (deg) | extracted | 102.3 | 99.6 | 104.0 | 100.5 | 102.6 | at least 55 |
| | schematic | 104.4 | 100.7 | 106.5 | 101.9 | 104.5 | |
| Phase margin, nothing added (deg) | extracted | 106.1 | 102.7 | 107.2 | 103.7 | 106.1 |  |
| | schematic | 111.0 | 105.8 | 112.1 | 107.5 | 110.9 | |
| Lowest BL after the VOS fall (mV) | extracted | -113 | -153 | -95 | -170 | -102 | above -250 |
| | schematic | -154 | -200 | -129 | -219 | -134 | |
| Start-up read errors | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| Model V_SIG against transistors (%) | extracted | 0.04 | 1.67 | 0.21 | 0.07 | 1.06 | at most 10 |
| Unselected dummy node peak (V) | extracted | 3.24 | 2.95 | 3.53 | 3.54 | 2.93 |  |

The model rows compare the model's V_SIG after its own trim search with a transistor trim and read at
the same corner (model bench in the sign-off run, extracted core), and the trim codes agree except at
sf_cold (model 5, transistors 4) and fs_hot (model 7, transistors 6). The model takes the outputs as
settled, while at the 13 ns strobe the transistors' "1" at slow_cold still stands 8 mV above its settled
level (section 3). The unselected
dummy's storage node follows the plate, and at a 3.6 V plate it reaches 3.54 V, above the 3.3 V for which
the kit gives its thick-oxide devices. The datasheet states this stress.

The trim logic has its own rows, which run once with no corner. In the sign-off run its testbench around
the model runs 115
cases (the search against dummy levels across the whole code range and past both ends, loads, a START
during a search and a reset in the middle of one) with no failure, and the reset test in Icarus leaves no
output unknown. The kit's stock OpenROAD flow places and routes it at a 10 ns clock (the sign-off run's
flow bench, which `make flow` also runs: 76 cells and the flow's fill in a 100 by 102 um core) with a setup slack of 6.63 ns and a hold slack of 0.116 ns,
the worst of the slow and fast corners with a 5 % derate, and no routing violation.

Four planted faults, each a patch in `tests/faults/`, are caught in the sign-off runs.

| Fault | Slip | Caught by |
|---|---|---|
| dummy_cap_size | the dummy capacitor given the 150 fF side | trim_midpoint |
| sa_reference_width | the latch's reference input device at half width, which moves the model's V_OFF | trim_midpoint |
| trim_next_bit | the search never sets the next trial bit | logic_bench |
| missing_cc_tab_via (core.toml) | a missing via on C_C's tab | lvs |

The read time meets its stretch row of 15 ns at every corner, at 12.3 to 12.9 ns. The V_SIG stretch row
is not met, with at least 431.7 mV against 550 mV. Over the sign-off run's 40 mismatch samples at
slow_cold the read margin after trim has a mean of 216.0 mV and a sigma of 2.30 mV, so the mean less 4.5
sigma is 205.6 mV against a bound of 50 mV, and no sample lost a write. Every part of the specification
is built. What is not met, the V_SIG stretch figure, is listed in `signoff/pending`, which `make test`
prints.

The drawn core is signed off on its own by `signoff run signoff/core.toml`, which ends SIGNOFF PASS with
no KLayout DRC error, an LVS match, its planted layout fault caught, and the closed-loop output step for
a 96 fF x VPL charge given below (extracted core alone, its own row of at least 400 mV).

| Corner | typ | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Output step (mV) | 466.3 | 416.4 | 476.0 | 481.4 | 415.5 |

`make core` prints the couplings of the extracted core against the budgets of the design review.

| Coupling | Extracted | Budget |
|---|---|---|
| BL to OUT and FB | 2.05 fF | 10 fF |
| Inverter input to OUT and FB | 1.22 fF | 3 fF |
| Worst bit against binary weight | -0.11 fF (bit 2) | 0.3 fF |
| Half step against half a unit | -0.08 fF | 0.3 fF |

V_SIG against added bitline capacitance comes from `make sweep-cbl` (extracted core, other blocks
schematic).

![V_SIG against added bitline capacitance](doc/plots/vsig_cbl.png)

`make mc SEED=7` draws a second set of 40 mismatch samples at slow_cold with seed 7 and reruns the trim
search and both reads for each (extracted core, other blocks schematic). The read margin has a mean of
215.2 mV and a sample sigma of 2.01 mV, so the mean less 4.5 sigma is 206.2 mV, and no sample lost a
write.

Records too long for CI use the model. `make sweep-code` runs the model bench at the five corners and
then the model through all 16 codes, with and without the half step (`doc/plots/out_code.png`, model
with parameters from the extracted core, the dummy's output rising by 18.8 to 23.5 mV a code). `make yield SEED=7` runs the model bench over 40 mismatch
samples at slow_cold, takes the sigma of each model parameter over them, and trims and reads 10,000
seeded model columns (model, with parameter sigmas from the extracted core's samples). No column read wrong, and the worst margin from the latch threshold was 212.8 mV
(mean 219.2 mV, sigma 2.44 mV). Both are recorded in the datasheet with their runs. `make yield` was
run on the former 50 ns cycle with its 19 ns strobe and has not been run on the 41.5 ns cycle.

| Set | Samples | Mean (mV) | Sigma (mV) | Mean - 4.5 sigma (mV) | Lost writes |
|---|---|---|---|---|---|
| sign-off run | 40 | 216.0 | 2.30 | 205.6 | 0 |
| `make mc SEED=7` | 40 | 215.2 | 2.01 | 206.2 | 0 |

The trim rounds to within half a code because of the half step. `make vref-step` moves VREF by 2 mV
from -12 to +12 mV at sf_cold (3.6 V plate, the largest code step) and reruns the trim bench each time
(extracted core, other blocks schematic). The code changes from 4 to 5 between 0 and +2 mV, and the
midpoint error steps from -10.5 to +10.5 mV there, so one code is 20.9 mV. The largest error over the
sweep is 10.5 mV, within half a step plus the offset terms of the midpoint budget.

| VREF shift (mV) | -12 | -8 | -4 | 0 | +2 | +6 | +10 | +12 |
|---|---|---|---|---|---|---|---|---|
| Code | 4 | 4 | 4 | 4 | 5 | 5 | 5 | 5 |
| Midpoint - VREF (mV) | 1.5 | -2.5 | -6.5 | -10.5 | 10.5 | 6.5 | 2.5 | 0.5 |

Each block's shortest bench and the trim bench were run by `make crossings` at ten crossings of supply,
temperature and passives (extracted core, other blocks schematic), on the 41.5 ns cycle. No block failed
there. The trim results are given below, and every bench's figures are in `doc/crossings.rst`. The
bitline bench wrote both ways with WE cut to 1.4 ns at every crossing with no write error, the plate line
rose in 0.62 to 1.13 ns, and the latch decided in 0.34 to 1.06 ns.

| Crossing | Core (V) | Plate (V) | Temp. (C) | Code | Midpoint error (mV) | Read margin (mV) |
|---|---|---|---|---|---|---|
| ff, bcs passives | 1.08 | 3.0 | 105 | 5 | 2.9 | 212 |
| ss, bcs passives | 1.08 | 3.0 | -20 | 5 | 6.7 | 213 |
| ss, bcs passives | 1.08 | 3.0 | 105 | 5 | 4.5 | 210 |
| ff, wcs passives | 1.32 | 3.6 | -20 | 6 | 4.0 | 260 |
| ff, wcs passives | 1.32 | 3.6 | 105 | 5 | 1.6 | 257 |
| sf | 1.32 | 3.0 | -20 | 4 | 0.7 | 221 |
| sf | 1.32 | 3.0 | 105 | 3 | 3.1 | 215 |
| fs | 1.08 | 3.6 | -20 | 6 | 6.8 | 258 |
| fs | 1.08 | 3.6 | 105 | 6 | 3.0 | 255 |
| ss, wcs passives | 1.32 | 3.6 | -20 | 5 | 2.8 | 264 |

## 3 Read Cycle

One 41.5 ns cycle serves every corner. RST is high for 21 ns of it, and SAE rises 13 ns after PLE. The
edges below are those of the testbench sources (`benches/kairel_tb_timing.inc`), as the sign-off run's
column bench drives them, counted from the start of a cycle. The block pins follow them through kit
buffers. In that run a read takes 12.3 to 12.9 ns and 9.4 to 15.9 pJ, the most at fast_hot, and each
corner's figures are in the table of section 2 (extracted core).

| Time (ns) | Event |
|---|---|
| 0 | RST high, inverter at its trip point, BL at VSS; WL or DWL rises to VPL |
| 2 | OSE rises; VOS rises to VPL and charges the enabled C_OS elements |
| 10 | RST falls and the loop closes |
| 12 | OSE falls; VOS falls and puts the C_OS charge onto BL |
| 15 | PLE rises; PL rises and the read time counts from its 50 % point |
| 28 | SAE rises and DOUT is latched |
| 30.5 | RST rises and grounds BL again |
| 32 | CLK rises; the trim logic takes its decision |
| 32.5 | PLE falls |
| 36.5 | WL or DWL falls |
| 38.5 | SAE falls |
| 41.5 | the next cycle starts |

The strobe is the earliest at which V_SIG at every corner lies within 2 % of its value with a strobe 40 ns
after PLE, with the midpoint within 30 mV, at that strobe and at every later one. `make strobe` reads the
pattern with the strobe stepped from 10 to 40 ns at the five corners, in a cycle that grows with the
strobe, and writes `doc/strobe.rst` (extracted core, other blocks schematic). Its shortfall of V_SIG
from the 40 ns value, in percent, is given below. The "1" settles last, with a time constant of about
2.35 ns at slow_cold (read bench at a 40 ns strobe, extracted core), so slow_cold sets the strobe at 13 ns.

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

The shorter strobe costs V_SIG its last 1 to 2 % at the slow corners. The worst V_SIG, at fs_hot, is
431.7 mV against 435.9 mV with the former 19 ns strobe (sign-off runs of both cycles, extracted core),
which leaves 31.7 mV over the specification's 400 mV. A 14 ns strobe would keep 0.7 % more of V_SIG at
slow_cold and 0.4 % more at fs_hot, but it reads 15.99 pJ at fast_hot against the project's row of 16 pJ
(`make strobe`).

## 4 Use

The commands below cover daily work. Each runs from a clean clone.

| Command | What it does |
|---|---|
| `make typ` | builds the core, writes 1,0,1,1,0,0, runs the trim search, reads back; prints the bits, V_SIG, read time |
| `make trim` | runs the trim search at typical and prints the code |
| `make core` | draws the core in Magic, signs it off (KLayout DRC, netgen LVS, extraction), prints its couplings, then reads the pattern through it |
| `make corners` | every bench at the five corners, one table |
| `make mc SEED=7` | the trim bench's 40 mismatch samples at slow_cold with that seed: mean, sigma, mean less 4.5 sigma |
| `make sweep-cbl` | V_SIG against added bitline capacitance at the five corners, and `doc/plots/vsig_cbl.png` |
| `make vref-step` | the trim midpoint at sf_cold with VREF stepped by 2 mV across one code |
| `make strobe` | the column bench at the five corners with the strobe stepped from 10 to 40 ns after PLE, into `doc/strobe.rst` |
| `make sweep-code` | the model bench at the five corners, then the model's output against all 16 codes, and `doc/plots/out_code.png` |
| `make yield SEED=7` | the model bench's 40 mismatch samples at slow_cold, then 10,000 seeded model columns, recorded in `doc/yield.rst` |
| `make flow` | the kit's stock OpenROAD flow on the trim logic, with its slacks and routing violations |
| `make datasheet` | builds `doc/datasheet.rst` and its plots from the sign-off run, schematic runs and sweeps, making each run that is missing |
| `make crossings` | block benches and the trim bench at the supply, temperature and passive crossings, into `doc/crossings.rst` (outside CI) |
| `make test` | builds the logic and the core, runs the Icarus and script tests, then `signoff run` on each configuration |

`make corners` judges every row at each of the five corners, the energy row of the specification too,
and ends with exit status 0. Its only unmet row is the V_SIG stretch row.

## 5 Tools

The project needs these tools on the PATH: ngspice 45 with the kit's OSDI models and d_cosim, Icarus
Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, netgen, KLayout, tclsh
with tcllib, GNU make, and `signoff`, the sign-off command. The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`. `make sweep-cbl` installs gnuplot-nox from
Debian's packages where gnuplot is missing, as do `make sweep-code` and `make datasheet`, and `make core-picture` draws the layout picture with KLayout's
Python module (`$PYTHON_EXE`). `.ci/run` installs what is missing from Debian's packages and runs
`make test`.

`signoff run signoff/kairel.toml --release`, which applies the release bars, was run once, on the
circuits, benches, logic, layout and configuration of commit 73d67f4, with the 50 ns read cycle. It has
not been run on the shorter cycle. Its last line was:

```
SIGNOFF PASS kairel: 4 passed; not applicable: logic, liberty, arcs, reference, rebuilt
```

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN would mean that
everything that failed stands in `signoff/pending`. Both configurations end SIGNOFF PASS today, and
`signoff/pending` holds only the V_SIG stretch figure, which is printed and gates nothing.
