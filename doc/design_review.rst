==============================
Kairel Design Review Findings
==============================

1 Findings
==========

The architecture was reviewed before any circuit was designed. The findings are listed below with the
failing case, the fix taken and the run that covers each. Status gives what the latest runs show, all
on the schematic. The runs are ``signoff sim signoff/kairel.toml BENCH --corner C`` and the sign-off run.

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
     - RST rises at 40 ns, SAE at 15 ns + 19 ns; one strobe time for every corner
     - column bench: rst_minus_sae_ns, settle_mv, t_read_ns
     - met at the five corners (6.1 ns, settle within 1.3 mV, read 18.3 to 18.9 ns)
   * - R2
     - sf_cold or fast_hot: the SAR truncates, so the midpoint lands up to a full step low
     - serious
     - half-step element, out of circuit while BUSY is high
     - trim bench mid_err_mv; the VREF step across one code at sf_cold is not run yet
     - open: the half step is built and trim_midpoint is met at typ; the VREF-step run is not built
   * - R3
     - slow_cold, "1" read: beta and the chord gain were lower than planned
     - serious
     - L = 0.5 um, C_C = 800 fF, C_F = 600 fF, chord gain per output level
     - preamp bench (gain table, cin_ff, beta); column vsig_mv; model bench
     - partly met: V_SIG 443 to 538 mV over the corners, 450 mV at slow_cold; the model bench is not
       built
   * - R4
     - slow_cold: the inverter is in weak inversion at its trip point
     - serious
     - inverter sized at slow_cold for a loop UGF of at least 50 MHz
     - loop bench ugf_mhz; preamp bench itrip_ua
     - met: loop UGF 130 MHz at slow_cold with 200 fF added, 278 MHz at typ; trip current 79 uA at typ (preamp bench)
   * - R5
     - sf at 1.32 V with a 3.0 V plate: the code span missed the reset-point spread
     - serious
     - VREF at 0.45 VDD; C_OS0 = 67 fF and C_u = 3.8 fF from the simulated reset point
     - trim bench at the supply crossings (make crossings)
     - open: the crossing runs are not built
   * - R6
     - typ and fs_hot: the plate line carries about 450 fF, not 250 fF
     - minor
     - PL chain sized for 500 fF in 1.5 ns at fs_hot
     - pldrv bench pl_rise_ns, pl_load_ff; column energy_pj
     - met: 1.10 ns and 464 fF at fs_hot (pldrv bench); 12.0 pJ at typ (column bench)
   * - R7
     - sf_cold: a "1" ended below the linear range with VREF at 0.35 VDD
     - minor
     - VREF at 0.45 VDD with C_F = 600 fF; BL must stay above -0.25 V
     - preamp bench gain table; column bl_min_mv
     - open: BL reaches -0.29 V at slow_cold and -0.33 V at sf_cold while the loop slews after the
       VOS fall; the reads are correct
   * - R8
     - VPL first with VDD at 0: PL and VOS could rise and fall again unseen
     - minor
     - VDD-absent detector holds PL and VOS low
     - startup bench pl_peak_mv, vos_peak_mv, errors
     - met at the five corners: PL at most 262 mV and VOS at most 106 mV, no read error
   * - R9
     - the access and switch resistances make the bare loop the worst case for phase margin
     - note
     - none; the locked row stays at the largest load and the bare margin is printed
     - loop bench pm_deg, pm_bare_deg
     - printed: 62 to 77 deg with 200 fF added, but 34 to 61 deg bare, the least at fs_hot

2 Changes after the review
==========================

One change to a block boundary was made after the review and has not been through a review of its own.
C_F's output plate has its own pin, FB, which the column wires to OUT, so that the loop testbench can
break the loop with a Tian probe. The circuit of the column is unchanged by it.
