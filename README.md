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
wire loads. The trim logic is `rtl/kairel_trim.sv`, co-simulated in ngspice through d_cosim on Icarus.

## 2 Results

The figures below come from the schematic, since no layout is drawn yet. They were made by the
sign-off run `signoff run signoff/kairel.toml`, whose column, trim, cbl, loop and startup benches ran at
each corner with the trim search acting in the run. The limits are those of the specification.

| Figure | typ | slow_cold | fast_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Read errors, pattern 1,0,1,1,0,0 | 0 | 0 | 0 | 0 | 0 | 0 |
| V_SIG (mV) | 492 | 450 | 521 | 538 | 443 | at least 400 |
| Read time, PL edge to latched data (ns) | 18.5 | 18.9 | 18.3 | 18.8 | 18.3 | at most 25 |
| Energy per read (pJ) | 12.0 | 9.1 | 15.9 | 13.1 | 9.5 | at most 16 at typ |
| Trim code | 6 | 6 | 5 | 5 | 7 | |
| Midpoint error after trim (mV) | 11.5 | 2.2 | 23.8 | 10.1 | 11.0 | at most 30 |
| V_SIG change, 0 to 200 fF added (%) | 1.19 | 1.03 | 1.51 | 1.13 | 1.30 | at most 8 |
| Phase margin, 200 fF added (deg) | 73.3 | 73.9 | 62.0 | 77.1 | 62.5 | at least 55 |
| Start-up read errors | 0 | 0 | 0 | 0 | 0 | 0 |

The stretch rows are not met: V_SIG is at least 443 mV against 550 mV, and the read time is at most
18.9 ns against 15 ns. Over 40 fixed-seed mismatch samples at slow_cold the read margin after trim
has a mean of 224 mV and a sigma of 1.9 mV, so the mean less 4.5 sigma is 215 mV against a bound of 50 mV. The sign-off run judges every row at every corner. What is not met yet, and every
part not built yet, is listed in `signoff/pending`, which `make test` prints.

## 3 Use

The two commands below write and read the pattern at typical, and run the whole check.

```
make typ     # writes 1,0,1,1,0,0, runs the trim search, reads back; prints the bits, V_SIG, read time
make test    # builds the logic, runs its Icarus test, then signoff run on each configuration
```

`make trim` runs the trim search at typical and prints the code.

## 4 Tools

The project needs these tools on the PATH: ngspice 45 with the kit's OSDI models and d_cosim, Icarus
Verilog 13, Yosys, GNU make, and `signoff`, the sign-off command. The IHP SG13G2 kit is read from
`$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs what is missing from Debian's packages and runs `make test`.

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which is the state of this column today.
