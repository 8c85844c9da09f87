Kairel dummy cell: charge onto a held bitline at the plate edge
* ==============================================================================
* dummy.sp  dummy charge against a reference MIM of 96 fF
* ==============================================================================

.include ../cells/kairel_dummy.spice

* ------------------------------------------------------------------------------
* Plate edge and wordline
* ------------------------------------------------------------------------------
* One source and resistance drive the plate of the dummy and of the
* reference, so both see exactly the same edge. DWL is at VPL 7 ns before it.
Vpl     pl_s   0  PWL(0 0 10n 0 11n {vpl})
Rpl     pl_s   pl  200
Vdwl    dwl_s  0  PWL(0 0 2n 0 3n {vpl})
Rdwl    dwl_s  dwl 1k

* ------------------------------------------------------------------------------
* Selected dummy and reference, each onto its own held node
* ------------------------------------------------------------------------------
* The reference has the schematic's size, so the kit's MIM corner moves both
* alike and only the drawn difference is left.
Xselected  bl  pl  dwl  0  kairel_dummy
Rbl        bl  bl_hold  100
Vbl_sense  bl_hold  0  0

XCref       ref  pl  cap_cmim  w=7.947u  l=7.947u  $ 96.0 fF, as the schematic's plate
Rref        ref  ref_hold  100
Vref_sense  ref_hold  0  0

* ------------------------------------------------------------------------------
* Unselected dummy
* ------------------------------------------------------------------------------
Xunselected  bl_off  pl  0  0  kairel_dummy
Rbl_off      bl_off  0  100

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
save v(pl) v(xunselected.storage) i(vbl_sense) i(vref_sense)
tran 10p 40n

meas tran plate            find v(pl) at=39n
meas tran dummy_charge     integ i(vbl_sense)  from=9n to=40n
meas tran reference_charge integ i(vref_sense) from=9n to=40n
meas tran storage_peak     max v(xunselected.storage) from=9n to=40n

let charge_err_pct  = 100 * (dummy_charge - reference_charge) / reference_charge
let dummy_fc        = dummy_charge * 1e15
let reference_fc    = reference_charge * 1e15
let dummy_cap_ff    = dummy_charge / plate * 1e15
let storage_peak_v  = storage_peak
let storage_drop_mv = 1000 * (plate - storage_peak)

echo "charge_err_pct = $&charge_err_pct"
echo "dummy_fc = $&dummy_fc"
echo "reference_fc = $&reference_fc"
echo "dummy_cap_ff = $&dummy_cap_ff"
echo "storage_peak_v = $&storage_peak_v"
echo "storage_drop_mv = $&storage_drop_mv"
.endc

.end
