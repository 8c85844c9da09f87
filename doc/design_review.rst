==============================
Kairel Design Review Findings
==============================

1 Findings
==========

The architecture was reviewed before any circuit was designed, and the landed column was reviewed again
by running it with cases of its own at the corners and crossings (R10 to R13) and by a review of those
changes (R14 to R16). The signed-off column and the plan beyond the specification were reviewed next
(R17 to R23), the shorter read cycle (R24 to R31), and the high-signal mode's trim and budget last (R32
to R34). The shorter read cycle has taken R21 in its standard-mode part and the reviewer's minor finding
on the reset time, the drawn leaves the findings of section 4 and the high-signal mode those of section
5; the rest are listed in section 6 with the step that takes them. Each finding is listed below with the failing case, the fix taken and the run that
covers it. The statuses of section 1 come from the sign-off run ``signoff run signoff/kairel.toml`` on
the 41.5 ns cycle before the leaves were drawn, in which the preamplifier is the extracted core and the
other blocks are schematics, unless a status says otherwise. They have not been rerun with every leaf
extracted, except where section 4 gives new figures. Single-bench runs are ``signoff sim signoff/kairel.toml BENCH --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - slow_cold, a "1" read: RST rose during the strobe and pulled OUT above VREF
     - serious
     - RST rises 2.5 ns after SAE; one strobe time for every corner, now 15 ns + 13 ns (R21)
     - column bench: rst_minus_sae_ns, settle_mv, t_read_ns
     - met at the five corners: RST 2.6 ns after SAE, read 12.3 to 12.9 ns; OUT moves by 6.8 to
       10.6 mV in the 2 ns after the strobe, as the latch kicks back
   * - R2
     - sf_cold or fast_hot: the SAR truncates, so the midpoint lands up to a full step low
     - serious
     - half-step element, out of circuit while BUSY is high
     - trim bench mid_err_mv at every corner; ``make vref-step`` steps VREF by 2 mV from -12 to +12 mV at
       sf_cold and prints the signed midpoint error
     - met: trim_midpoint at most 10.5 mV (sf_cold); with VREF stepped, the code moves from 4 to 5 and
       the error from -10.5 to +10.5 mV, at most 10.5 mV over the sweep (``make vref-step``)
   * - R3
     - slow_cold, "1" read: beta and the chord gain were lower than planned
     - serious
     - L = 0.5 um, C_C = 800 fF, C_F = 600 fF, chord gain per output level
     - preamp bench (gain table, cin_ff, beta); column vsig_mv; model bench
     - met: V_SIG 432 to 530 mV over the corners, 436 mV at slow_cold; the model, with the chord gain
       taken at each output level, agrees with the transistors within 1.67 % (model bench), against
       0.22 % before the strobe moved to 13 ns (design notes, section 8)
   * - R4
     - slow_cold: the inverter is in weak inversion at its trip point
     - serious
     - inverter sized at slow_cold for a loop UGF of at least 50 MHz
     - loop bench ugf_mhz; preamp bench itrip_ua
     - met: loop UGF 61 MHz at slow_cold with 200 fF added; trip current 90 uA at typ (preamp bench,
       extracted core, ``make corners``)
   * - R5
     - sf at 1.32 V with a 3.0 V plate: the code span missed the reset-point spread
     - serious
     - VREF at 0.45 VDD; C_OS0 = 67 fF and C_u = 3.8 fF from the simulated reset point
     - trim bench at the crossings (``make crossings``); codes at the corners
     - met: codes 4 to 6 at the five corners and 3 to 6 at the ten crossings of ``make crossings``,
       each at least 3 codes from either end, with the midpoint error at most 6.8 mV there
   * - R6
     - typ and fs_hot: the plate line carries about 450 fF, not 250 fF
     - minor
     - PL chain sized for 500 fF in 1.5 ns at fs_hot
     - pldrv bench pl_rise_ns, pl_load_ff; column energy_pj
     - met: 1.10 ns and 464 fF at fs_hot (pldrv bench, first column); 12.2 pJ at typ and at most
       15.9 pJ at fast_hot in the 41.5 ns cycle
   * - R7
     - sf_cold: a "1" ended below the linear range with VREF at 0.35 VDD, and BL must stay above
       -0.25 V after the VOS fall
     - minor
     - VREF at 0.45 VDD with C_F = 600 fF; the last VOS pull-down stretches the fall to 3 to 5 ns; the
       130 fF BL capacitor of R11 and the extracted BL load take part of the charge
     - preamp bench gain table; column bl_min_mv
     - met: BL stays at -170 mV or above (sf_cold), against -325 mV in the first column
   * - R8
     - VPL first with VDD at 0: PL and VOS could rise and fall again unseen
     - minor
     - VDD-absent detector holds PL and VOS low
     - startup bench pl_peak_mv, vos_peak_mv, errors
     - met at the five corners: PL at most 223 mV and VOS at most 139 mV, no read error (sign-off run,
       every leaf extracted; the drawn driver has a PL clamp and a 20 fF hold capacitor, design notes,
       section 9)
   * - R9
     - the access and switch resistances make the bare loop the worst case for phase margin
     - note
     - none; the locked row stays at the largest load and the bare margin is printed
     - loop bench pm_deg, pm_bare_deg
     - printed: 99 to 104 deg with 200 fF added and 102 to 107 deg bare
   * - R10
     - sf_cold: a cell held at "1" and written "0" with the 2 ns WE ended at q = 0.81 V, q_bar = 0.10 V
       and fell back; slow_cold only just completed
     - serious
     - WE shifted to VPL in each cell; two write gates at VPL drive both latch nodes from a VPL data
       line pair; latch PMOS 0.5/1 um
     - bitline bench (both directions, 2 ns and 1.4 ns WE, latches preset opposite) at the corners and
       crossings; write_errors in the column, trim and start-up benches
     - met: no write error at the five corners and at the ten crossings of ``make crossings``, with
       WE cut to 70 % (bitline bench, schematic); no write error in the column, trim and start-up runs,
       nor in the 40 mismatch samples
   * - R11
     - fs_hot, nothing added on BL: the loop bench gave 34 deg of phase margin
     - serious
     - 130 fF cap_cmim from BL to VSS in the core; the loop bench's Tian copies now have their own
       drivers, because the failing case came from copies that shared them (design notes, section 2)
     - loop bench pm_deg and pm_bare_deg at every corner
     - met: bare margin 102 to 107 deg on the extracted core; without the capacitor the mended bench
       gives 122 deg bare at fs_hot (schematic)
   * - R12
     - sf_cold: the operating point left every cell latch near its metastable point, which hid R10
     - minor
     - every deck that writes presets its cell latches to the complement of their first datum; the
       hold latch is preset against the first decision; the logic resets on an RSTN edge at 1 ns
     - column, trim, cbl, start-up and bitline benches (unflipped_writes counts writes that found the
       latch at its datum already)
     - met: unflipped_writes = 0 in every writing run; the preamplifier, loop and noise neighbours hold
       every cell written and state the hold latch by nodeset
   * - R13
     - fs_hot, drawn core: capacitance that extraction adds between BL and OUT or FB adds to C_F
     - serious
     - BL runs between C_F, C_C and the array, away from OUT and FB; budget 10 fF
     - ``make core`` prints the extracted BL-to-OUT and BL-to-FB capacitance; column vsig at every
       corner on the extracted core
     - met: 2.05 fF (BL to FB 1.96 fF, BL to OUT 0.08 fF); V_SIG 431.7 mV at fs_hot against 436.9 mV
       on the schematic
   * - R14
     - preamp deck, open-loop copy: OUT at 0.105 V and input at 0.574 V, so cin_ff missed the Miller part
     - minor
     - 100 MOhm from OUT to the inverter input in that copy (the loop bench's inductor stopped its
       transient); the copy has its own control drivers
     - preamp bench open_out_mv, open_in_mv, cin_ff, beta
     - met: OUT and input within 3.4 mV at every corner (594 and 597 mV at fast_hot); cin_ff 185 fF
       and beta 0.38 at typ (preamp bench, extracted core)
   * - R15
     - sf_cold: slowing the loop for phase margin would deepen the BL dip at the VOS fall
     - serious
     - no load at OUT and no cut in inverter current; the BL capacitor and a slower VOS fall instead
     - loop bench and column bl_min_mv, vsig_mv at every corner
     - met: see R7 and R11
   * - R16
     - sf_cold or fast_hot, drawn core: strays on the half-step node and uneven BL coupling to the bits
       unbalance the array
     - serious
     - common-centroid array with a dummy ring; the far unit of the half step carries a metal stack that
       makes up the series node's strays; inverter input kept off OUT
     - ``make core`` prints each bit's stray to BL, the half step and the input-to-OUT coupling;
       trim_midpoint at every corner on the extracted core
     - met: worst bit error -0.11 fF, half-step error -0.08 fF (both within 0.3 fF), input to OUT and
       FB 1.22 fF (within 3 fF); trim_midpoint at most 10.5 mV
   * - R21
     - slow_cold, standard mode: a strobe of about 11 ns, four loop time constants, judged against the
       19 ns strobe; the "1" settles last and the 19 ns value is itself short of the settled one
     - serious
     - the strobe is the earliest at which V_SIG lies within 2 % of its value with a strobe 40 ns after
       PLE, and the trim midpoint within 30 mV, at every corner; 13 ns in a 41.5 ns cycle with the core
       alone drawn, 14 ns in a 42.5 ns cycle with every leaf drawn
     - ``make strobe`` (column bench with the strobe stepped from 10 to 40 ns at the five corners,
       ``doc/strobe.rst``); t_read_stretch and trim_midpoint in the sign-off run
     - standard mode met: V_SIG at most 1.94 % short at 13 ns (slow_cold) and 2.41 % at 12.5 ns;
       read 12.3 to 12.9 ns; midpoint at most 10.5 mV. With every leaf extracted, 1.74 % at 14 ns and
       2.15 % at 13.5 ns (strobe script at 12.5 to 14 and 40 ns, design notes, section 9). The
       high-signal part is planned for that mode
   * - R21, reset
     - slow_cold: a 35 ns cycle leaves about 14 ns of reset against the 20 ns for which the auto-zero
       switch is sized
     - minor
     - reset kept at 21 ns; 20 ns left 2.2 mV of the previous read (design notes, section 8)
     - column bench memory_mv, a "0" after a "1" against a "0" after a "0"; row read_memory
     - met: at most 1.58 mV (slow_cold), within 0.27 mV at the other corners

2 Changes after the reviews
===========================

C_F's output plate has its own pin, FB, which the column wires to OUT, so that the loop testbench can
break the loop with a Tian probe. The circuit of the column is unchanged by it. The write path of the
cell (R10) and the slower VOS fall (R7) change blocks after the second review and have not been through a
review of their own. The drawn core places C_F and C_C over the level-shifter strip to meet the area
budget, which couples BL and FB to RST, CODE and BUSY by 1.3 to 2.6 fF each (design notes, section 6).

3 Notes
=======

The review noted that the unselected dummy's storage node couples up to about 3.5 V at a 3.6 V plate,
above the 3.3 V for which the kit gives its sg13_hv devices. The column bench now prints the peak, which
is 3.54 V at sf_cold and 3.52 V at fast_hot (sign-off run, extracted core), and the datasheet states the stress in its
section on the dummy storage node. No reliability analysis of it was run. The review also asked that
planted faults aim at short rows. The two circuit faults of the column's configuration are caught by
the latch offset (sa bench) and the C_OS range (array bench), the logic fault by logic_bench and the
layout faults by the block configurations' own rows, and none of them reruns a trim or the mismatch set
(R34).

4 Findings on the drawn leaves
==============================

The review of the shorter read cycle (R24 to R31) and the open findings of the review before it are
taken by three steps: the leaf blocks drawn, the high-signal mode and the column drawn as one macro. The
first of them has taken the findings below. Their figures come from each block's own sign-off run
(``signoff run signoff/BLOCK.toml``, the block extracted alone) and from the sign-off run of the column
with every leaf extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R17
     - sf_cold, data read: the unselected dummy's storage node follows the plate to 3.54 V
     - minor
     - withdrawn by R26: no capacitor to VSS
     - dummy bench storage_peak_v at every corner; column bench dummy_peak_v
     - printed: 2.91 to 3.50 V (dummy bench, extracted dummy); stated in the datasheet
   * - R18
     - the latch bench ramped its input over +-12 mV, so a larger offset failed the deck
     - minor
     - bisection over +-50 mV in ten steps
     - sa bench offset_mv, clean and under sa_reference_width
     - met: 0.64 to 0.73 mV clean (extracted latch); 30.6 to 49.2 mV under the fault at four corners,
       and at fast_hot the fault takes the offset to the +50 mV end of the range (49.95 mV printed)
   * - R23
     - 3.6 V plate: the drawn bitline's background charge moves the trim midpoint
     - serious
     - BL shielded by VSS along the array, a cell's two plates at equal distance from BL; each cell's
       plates fed from PL only while its wordline is up, so that no unselected storage node moves
       (design notes, section 9)
     - bitline bench bg_zero_fc, bg_one_fc, bg_diff_fc; background bench mid_err_mv, row
       background_midpoint (30 mV)
     - met: background difference at most 0.011 fC (bitline bench); background midpoint at most 18.8 mV (sf_cold) at the five corners, against at most 18.8 mV with one background (trim bench)
   * - R25
     - drawn bitline: read_memory compared the "0" of different cells
     - minor
     - cell 1 is read again after a "0", and its two "0" reads are compared
     - column bench memory_mv, row read_memory
     - met: at most 1.64 mV (slow_cold), within 0.11 mV at the other corners
   * - R26
     - fast_hot: R17's capacitor costs 0.6 pJ a read against 0.12 pJ left
     - minor
     - no capacitor; the stress is stated
     - dummy bench storage_peak_v; energy_corners
     - the dummy has no capacitor. energy_corners is met with every leaf extracted, at most 14.00 pJ
       (fast_hot), once each cell's plates follow PL only while its wordline is up (design notes,
       section 9); it was 17.64 pJ before
   * - dummy row
     - the dummy's row of 1 % is 5.8 mV of midpoint
     - minor
     - row of 0.3 %
     - dummy bench charge_err_pct, row dummy_charge
     - met: -0.12 to +0.07 % (extracted dummy against a kit MIM of its schematic size)
   * - VOS fall
     - the driver's row covered the PL rise only
     - minor
     - the driver's own run prints the drawn VOS fall; the lowest BL is a row of its own
     - pldrv_load bench vos_fall_ns; column bench bl_min_mv, row bl_lowest (above -250 mV)
     - met: PL rise 0.60 to 1.07 ns, VOS fall 2.97 to 4.97 ns (extracted driver); lowest BL -92 to -165 mV (sf_cold)

5 Findings on the high-signal mode
==================================

The high-signal mode takes R19 to R22 and the review of its trim and budget, R32 to R34. Its figures come
from single-bench runs with every leaf extracted (``signoff sim signoff/kairel.toml BENCH --corner C`` on
the sources of commits 46ca956 to fb1811d) and the sign-off run of CI on commit fb1811d, from ``make strobe MODE=hs`` and from the logic bench, unless a
status names the sign-off run of CI. The specification's rows stay judged in the standard mode.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R19
     - slow_cold, standard mode: an lv switch in series with part of C_F is open in mid-rail
     - serious
     - C_FX reaches FB through a 4 um sg13_hv NMOS with its gate at VPL through its own shifter, and BL
       through a 1 um one in HS
     - model bench fx_switch_ohm (row fx_switch at slow_cold); mode_change bench, row mode_memory at
       slow_cold, sf_cold and fs_hot
     - met: 566.7 Ohm at slow_cold; a standard read after an HS read within 0.73 mV (slow_cold), 0.06 mV
       (sf_cold) and 0.42 mV (fs_hot) of one after a standard read
   * - R20
     - fs_hot, high-signal mode: V_SIG loses more than the standard mode's 9 %
     - serious
     - C_FX's far plate on BL in HS, C_F0 of 440 fF (442.5 fF extracted) sized from the measured loss
     - column_hs vsig_mv, zero_out_mv, one_out_mv, gain_zero, gain_one (row hs_vsig); model bench beta_hs
     - met: V_SIG 565.3 mV (fs_hot) to 701.3 mV (sf_cold) against 550 mV; chord gains 28 to 114 to the
       "0" and 11.2 to 17.3 to the "1"; beta in HS 0.300 to 0.314
   * - R21, high-signal
     - the C_OS charge lands after the PL edge, so the residue at the strobe is not cancelled by the trim
     - serious
     - each mode has its own strobe by the rule of architecture section 7.1, against a 40 ns strobe
     - ``make strobe MODE=hs`` and ``make strobe``, both into the strobe document
     - met: 14 ns in both modes; at slow_cold V_SIG is 1.66 % short in HS (2.60 % at 13 ns) and 1.95 % in
       the standard mode (2.39 % at 13.5 ns)
   * - R22
     - slow_cold, high-signal trim: a higher VREF starves the p-input latch
     - serious
     - VREF stays 0.45 VDD in HS, so the latch works at its standard common mode
     - sa bench at every corner (row latch_offset, decision_ns, decision_2mv_ns); ``make hs-codeld`` at
       slow_cold, outside CI since the CPU budget (R34), a row in CI on commit fb1811d
     - met: at 0.45 VDD the latch decides 20 mV in 1.38 ns and 2 mV in 1.99 ns at slow_cold (0.88 and
       1.18 ns at sf_cold, 0.91 and 1.16 ns at fs_hot) with an offset of 0.63 to 0.73 mV; the HS
       search at slow_cold ends on code 5, the last code of the CODE_LD sweep below VREF, with
       no DOUT against OUT and the slowest decision 2.12 ns after the strobe; the half step is short
       there, so code 6 lies nearer VREF (design notes, section 11)
   * - R32
     - sf_cold, HS raised during a standard search: one mode's register fills from reads of the other
     - serious
     - a change of HS while BUSY ends the search, and that mode's done flag stays low
     - logic bench: HS toggled at each of the four decisions in each mode, before the read and after its
       strobe, both registers and flags checked
     - met: 222 cases, no failure (logic bench in Icarus)
   * - R33
     - reset, START with HS low, then HS high: DONE high over an untrimmed register
     - serious
     - a code register and a done flag for each mode; CODE and DONE follow HS outside a search
     - logic bench: reset, START, HS high gives DONE low and CODE 1000; a START one cycle early; CODE_LD
       in each mode; reset test over both registers
     - met: no failure, no unknown output; 77 cells against 120
   * - R34
     - the HS rows pass CI's 30 minutes before its 13,000 s of CPU
     - serious
     - column_hs is the background deck in HS; kairel.toml at -j 8; the circuit faults aim at the latch
       offset and the C_OS range, none at the trim or model bench
     - ``.ci/run`` with each configuration's CPU time printed
     - not met: every configuration SIGNOFF PASS in 28.8 minutes and 13,086 s of CPU on a clean clone
       of commit 2db086f, 0.7 % over the 13,000 s; 27.8 minutes and 12,591 s on commit 441608e, whose
       benches and circuits are those of 2db086f, so the two runs differ by more than the room left;
       33.3 minutes and 13,525 s before the cuts of design notes section 11 (commit fb1811d)

6 Open findings
===============

The findings below are taken by the column drawn as one macro and have not been built or run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 45 10 40

   * - No.
     - Failing case
     - Severity
     - Taken with
   * - R24
     - slow_cold, 1 pF added on BL: the 13 ns strobe loses up to a fifth of V_SIG
     - serious
     - the macro: the strobe for each bitline length in the datasheet, ``make sweep-long``
   * - R27
     - fast_hot: only the macro's own row would see the wiring between blocks
     - serious
     - the macro: the loads between blocks from its extraction in one bench include
   * - R28
     - sf_cold or fast_hot: routes between blocks couple PL and VOS onto nodes that the trim does not share
     - serious
     - the macro: VOS beside the C_OS array, couplings on the macro against budgets
   * - R29
     - the strobe for each bitline length chosen where neither midpoint nor energy binds
     - serious
     - the macro: ``make sweep-long`` at all five corners
   * - R30
     - CI cannot hold the three steps beyond the specification within its CPU budget
     - serious
     - the macro: 13,000 s of CPU, printed for each configuration by ``make test`` (already printed)
   * - R31
     - stacking the leaves sets the column pitch at the core's width
     - serious
     - the macro: the floorplan first, the core refolded to the column's width if needed. The leaves are
       drawn at most 25.1 um wide (bitline), against 51.4 um for the core
